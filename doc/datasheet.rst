binnacle-chop datasheet
=======================

binnacle-chop is a fully differential, first-order incremental ADC with a 3-bit flash quantizer
and one-step chopping, on SKY130 at 1.8 V. Seven comparators close the loop through a
seven-unit MIM DAC. The OTA is chopped once per conversion, after 32 of its 64 integrations, so
its offset and 1/f noise cancel in the accumulated code.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V; VDD feeds the sampler, the phase generator and the control buffers
   * - VDDOTA, VDDBIAS, VDDCMP
     - supply
     - the OTA's, the bias network's and the comparators' own supply pins, joined to VDD at the
       chip's top level, so that each block's current can be read
   * - VINP, VINN
     - analog input
     - 0.4 to 1.4 V per pin, 0.9 V common mode, +-1.0 V differential full scale
   * - VREFP, VREFN
     - analog input
     - 1.4 V and 0.4 V from the system's reference; the threshold ladder draws about 33 uA
   * - CLK
     - digital input
     - 5 MHz; high is phase 1 (sampling), low is phase 2 (integration)
   * - RST_N
     - digital input
     - active low; holds the converter in its reset cycle
   * - CODE[8:0]
     - digital output
     - result, 0 to 455, registered at the end of each conversion
   * - EOC
     - digital output
     - one-cycle pulse when CODE is new

Operation
---------

A conversion takes 66 cycles of CLK (13.2 us, 75.76 kS/s). In phase 1 (CLK high) the unit
capacitors sample the input while the OTA holds the integrator output y, and the comparators
latch on y at the end of the phase. In phase 2 (CLK low) the units go to VREFP or VREFN by the
latched thermometer bits and their charge moves onto Cf. Conversions follow each other without a
gap while RST_N is high.

.. list-table::
   :header-rows: 1

   * - Cycle
     - Integrator
     - DAC code in phase 2
     - Controller outputs
   * - 0
     - reset
     - none
     - RSTI
   * - 1
     - integrates
     - preset, k = 4
     - PRESET, INTEN
   * - 2 to 32
     - integrates
     - flash decision on y
     - INTEN
   * - 33 to 64
     - integrates, OTA chopped
     - flash decision on y
     - INTEN, CHOP
   * - 65
     - holds
     - none, the flash decides on the final residue
     - CHOP

The controller (``rtl/controller.sv``) adds the thermometer count at each rising edge that ends
cycles 1 to 65, so CODE holds k[1] to k[65]. It registers CODE and pulses EOC for one cycle at the
edge that starts the next conversion's cycle 0. CODE is held until the next EOC or a reset.

Reset
-----

RST_N low holds the converter in cycle 0 and clears the accumulator, CODE and EOC, and a
conversion starts from cycle 0 when it is released. A reset in the middle of a conversion abandons it, and no EOC
comes for it.

After power-up RST_N must stay low until 20 us after the supply ramp starts and then for at least
8 more cycles of CLK. The bias network may take up to 20 us to settle after a 10 us ramp, and the
SC-CMFB needs 8 cycles with the bias up. A conversion that starts earlier runs with an unsettled
bias and its first CODE is not valid.

Transfer
--------

With the differential input u and Vref = VREFP - VREFN = 1.0 V, the ideal transfer is

    CODE = 227.5 + 224 u / Vref   (1 LSB = 4.46 mV)

An input of more than about +-1.01 V clips the code at 4 and 452. The gain does not depend on a
capacitor ratio, because the same units sample u and deliver Vref.

The final residue y[64] reads an input to a few hundredths of an LSB, which the offset test and
the DC figures use:

    u = Vref (CODE - k[65] - 224)/224 + y[64]/(64 g)

Here g is the integrator gain that the DAC bench measures at the same corner, 0.4984 to 0.4994
against 0.5 by capacitor ratio. An error in g moves a reading by y[64]/(64 g) times its relative
size. At the five DC inputs |y[64]| stays below 0.4 V, so 1 % of g moves a reading by at most
0.12 mV (0.03 LSB), and the offset at 0 V, where y[64] is near zero, by less than 0.01 mV.

Figures
-------

Each figure names its source:

- extracted: the converter's benches with the OTA extracted from its layout by Magic, wiring
  capacitance included and parallel fingers joined, and every other block from its schematic
  with junction areas and estimated wire loads;
- schematic: every block from its schematic;
- model: ``model/frontend.sv`` with the controller's RTL in Icarus, its parameters taken from
  block runs (extracted OTA) at the same corner by the ``model`` bench.

Unless stated, a figure comes from the CI run of commit f203f8f (``bash .ci/run`` in a clean
clone held to two cores, ``signoff run`` of the converter's configuration) and is the worst over
the five corners (tt, ss_hot, ss_cold, ff_cold, ff_hot). ``figures.rst`` gives every corner of
this run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - Value
     - Source
   * - Codes at -0.9, -0.45, 0, +0.45, +0.9 V
     - every corner
     - 26, 127, 227, 328, 429 (228 at 0 V at ff_hot)
     - extracted
   * - Distance from the ideal transfer
     - five DC inputs, every corner, untrimmed
     - 0.5 codes
     - extracted
   * - Distance from the best-fit line
     - five DC inputs, every corner
     - 0.4 codes
     - extracted
   * - Gain error, from code plus residue
     - five DC inputs, every corner, untrimmed
     - -0.109 % (ff_hot) to +0.155 % (ff_cold)
     - extracted
   * - Offset, from code plus residue
     - five DC inputs, every corner, untrimmed
     - -0.019 to +0.008 mV
     - extracted
   * - Distance from the line through the readings
     - five DC inputs, every corner
     - 0.199 mV (ff_hot)
     - extracted
   * - Offset after one-step chopping, absolute mean plus 3 sigma
     - ss_hot, 1.62 V, 105 C, 10 mismatch seeds, untrimmed
     - 0.47 mV
     - extracted
   * - OTA input-referred offset, no chopping
     - ss_hot, 10 mismatch seeds (``make ota-offset``, earlier run)
     - -0.20 mV mean, 1.80 mV sigma
     - schematic
   * - SNDR, 998.8 Hz at -1 dBFS, 2048 conversions
     - every corner
     - 53.85 dB (ff_hot)
     - model
   * - DAC units against their mean, integrator gain
     - every corner, DAC bench
     - within 2.1e-4, g 0.4989 to 0.4992, from the block runs of dc_transfer
     - extracted
   * - Code difference between the model and the transistors
     - five DC inputs, every corner
     - 1 code (tt, ss_hot, ss_cold)
     - model and extracted
   * - DNL and INL
     - every corner, 8192-point ramp (``make linearity``, commit f57f257)
     - 0.07 and 0.04 LSB, the ramp's resolution
     - model, block runs on the schematic
   * - Worst comparator threshold offset, absolute mean plus 3 sigma
     - tt and ss_cold, 10 mismatch seeds
     - 15.0 mV (tt), 14.2 mV (ss_cold)
     - schematic
   * - OTA DC gain
     - integration-phase network, every corner
     - 67.3 dB (ff_hot)
     - extracted
   * - OTA DC gain with y at +-0.57 V
     - every corner
     - 58.4 dB (ff_hot)
     - extracted
   * - OTA headroom with y at +-0.57 V, least Vds - Vdsat
     - every corner
     - 64.9 mV (ff_hot)
     - extracted
   * - OTA phase margin, differential and common-mode loops
     - integration-phase network, every corner
     - 74.8 and 89.6 degrees
     - extracted
   * - Error of the largest integrator step at 90 ns
     - every corner
     - 0.012 mV (ss_hot)
     - extracted
   * - Bias start-up time and reference current
     - 10 us supply ramp and a start at full VDD, every corner
     - 9.8 us, 3.74 uA (ss_cold)
     - schematic
   * - First conversion after power-up, distance from ideal
     - tt, 10 us ramp, reset rule above
     - 0.3 codes
     - extracted
   * - Analog supply current
     - tt, 1.8 V, 27 C, one conversion at +0.45 V
     - 0.175 mA
     - extracted
   * - Controller power, routed
     - 5 MHz, sky130_fd_sc_hd tt Liberty at 1.8 V, 0.5 toggles a cycle on each input
     - 25.4 uW (14 uA from 1.8 V)
     - routed layout, flow's own extraction
   * - Input-referred noise, one sample
     - tt
     - 167 uV rms, estimate
     - .noise and kT/C, extracted
   * - OTA area
     - drawn core with guard rings
     - 9,428 um2 (84.9 by 111.1 um)
     - layout

DC transfer
~~~~~~~~~~~

The five DC inputs give codes 26, 127, 227, 328 and 429 at every corner but ff_hot, where 0 V
gives 228 (ideal 227.5), and the model's codes differ from them by at most one. Integer codes
resolve the transfer to half an LSB, and an ideal loop gives exactly these codes, so the
gain error, offset and line error below are read from code plus residue instead. Each input is
read as u = Vref (CODE - k[65] - 224)/224 + y[64]/(64 g) with the g of the DAC bench at the same
corner, and a line is fitted to the five readings (CI run of commit f203f8f, extracted OTA).

.. list-table::
   :header-rows: 1

   * - Corner
     - g
     - Gain error (%)
     - Offset (mV)
     - Worst distance from the line (mV)
   * - tt
     - 0.49896
     - +0.069
     - +0.003
     - 0.012
   * - ss_hot
     - 0.49905
     - +0.007
     - +0.008
     - 0.038
   * - ss_cold
     - 0.49918
     - +0.058
     - -0.001
     - 0.007
   * - ff_cold
     - 0.49913
     - +0.155
     - +0.007
     - 0.008
   * - ff_hot
     - 0.49888
     - -0.109
     - -0.019
     - 0.199

The gain error is the slope of the readings against the input, untrimmed. At ff_hot the
readings lie up to 0.20 mV (0.04 LSB) from the line through them, a bow that the other corners
show at a fifth of that or less. The integer-code figures of the same run are a gain error of -0.099 %,
an offset of +-0.1 codes and a line error of 0.4 codes, each at the resolution of half an LSB.

The offset bench reads a grounded-input conversion the same way, and gives 0.47 mV as
absolute mean plus 3 sigma over 10 seeds at ss_hot (0.021 mV mean, 0.150 mV sigma), against 1.80 mV sigma of the OTA's own
offset (``make ota-offset``, before the top sources moved to their own gate line). In the model with the OTA offset of one mismatch seed (0.48 mV at tt), a chopper held in
either state leaves -0.48 or +0.47 mV, and one-step chopping leaves -0.01 mV (``make
linearity``, a model-only comparison).

The DAC bench (``benches/dac.sp``) flips each thermometer bit alone at u = 0 and reads each
unit's delivered charge against the mean of the seven, and the integrator gain. In the block
runs of dc_transfer in the same CI run the units lie within 2.1e-4 of their mean at every corner
(1.00020 for the last unit at ff_hot), and g lies 0.16 to 0.22 % below its ratio of 0.5 (0.4989
to 0.4992). The OTA's finite
gain accounts for about 0.05 % of that (Real-number model, section DAC run). The units carry no mismatch in
these nominal runs, and the MIM capacitors carry no wiring of their own until the sampler is
drawn.

.. image:: dc_transfer.png
   :alt: code errors at the five DC inputs, every corner, generated by make plots

Dynamic performance
~~~~~~~~~~~~~~~~~~~

The model bench runs ota_ac, ota_settle, ota_op, the comparator's threshold search, a .noise
run and the DAC bench at the corner, then converts the tone. Its parameters and SNDR in the CI run:

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA gain (dB)
     - Slew (V/ns)
     - Tau (ns)
     - Noise (uV rms)
     - SNDR (dB)
   * - tt
     - 69.1
     - 0.045
     - 3.50
     - 167
     - 53.85
   * - ss_hot
     - 68.7
     - 0.040
     - 4.41
     - 184
     - 53.85
   * - ss_cold
     - 69.2
     - 0.031
     - 3.89
     - 138
     - 53.85
   * - ff_cold
     - 69.3
     - 0.050
     - 2.63
     - 129
     - 53.86
   * - ff_hot
     - 67.3
     - 0.064
     - 3.07
     - 199
     - 53.85

The SNDR is that of quantization, 53.8 dB for an ideal loop. Every step settles well inside
phase 2, the leak of 67.3 to 69.3 dB of gain is small over 64 cycles, and the noise averages to about
21 uV over a conversion against 1.29 mV of quantization noise. The stretch target of 51 dB is
met at every corner. The nominal runs hold no mismatch, so the comparators' offsets enter the
model at their nominal values (within 0.25 mV at every corner).

.. image:: model_spectrum.png
   :alt: model output spectrum at tt, generated by make plots

The ramp of ``make linearity`` finds no DNL or INL beyond its own step of 0.055 LSB at any
corner (``model_linearity.rst``).

Noise
~~~~~

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise
figure is an estimate. The noise bench holds the sampler, OTA, bias and ladder at their phase-2
levels with the preset code and integrates, from 1 kHz to 10 GHz, the noise of the charge that
the units keep at the end of phase 2 (127 uV at tt in the CI run of commit f203f8f). The kT/C
noise of phase 1 on the seven units (109 uV differential) is added in power. The estimate leaves out the aliasing of the OTA's
wideband noise in the hold phase, the comparators' noise, which the loop corrects like an offset,
the reference's noise and clock jitter.

OTA
~~~

Gain and phase margins are read with the loops broken in the integration-phase network (bench
``ota_ac``). Below about 100 Hz the bench's DC-only closure of the common-mode loop shapes the
curves, so the plot starts at 1 kHz. The table and the plot come from the CI run of commit
f203f8f (extracted OTA).

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Differential margin (deg)
     - Common-mode margin (deg)
   * - tt
     - 69.1
     - 75.8
     - 89.7
   * - ss_hot
     - 68.7
     - 75.6
     - 89.8
   * - ss_cold
     - 69.2
     - 76.5
     - 89.6
   * - ff_cold
     - 69.3
     - 75.3
     - 89.9
   * - ff_hot
     - 67.3
     - 74.8
     - 90.3

.. image:: ota_loop.png
   :alt: OTA loop gains, every corner, generated by make plots

The integrator output reaches +-0.571 V differential. We hold it at +0.57 V and at -0.57 V
about VCMO and read the least Vsd - Vdsat of the output cascodes, the top sources and the sinks
(bench ``ota_op``), and the DC gain at 1 Hz (bench ``ota_ac``), both with the extracted OTA in
the CI run of commit f203f8f. The row on these margins (cascode_headroom, at least 50 mV) is met at every
corner. The NMOS cascodes at ff_hot and the sinks elsewhere have the least. Design failures,
section Output range ends, gives the budget behind it and the mend that was not kept.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least margin (mV)
     - PMOS cascodes (mV)
     - NMOS cascodes (mV)
     - Top sources (mV)
     - Sinks (mV)
     - DC gain at the ends (dB)
   * - tt
     - 70.6
     - 335.5
     - 172.7
     - 105.1
     - 70.6
     - 67.1
   * - ss_hot
     - 76.4
     - 95.9
     - 92.0
     - 117.6
     - 76.4
     - 62.1
   * - ss_cold
     - 72.7
     - 241.7
     - 255.9
     - 79.3
     - 72.7
     - 68.2
   * - ff_cold
     - 67.6
     - 560.4
     - 238.8
     - 97.7
     - 67.6
     - 68.3
   * - ff_hot
     - 64.9
     - 404.6
     - 64.9
     - 134.9
     - 65.2
     - 58.4

At the balanced operating point the least Vsd - Vdsat of the tail, top sources and sinks
(tail_headroom, at least 50 mV) is 72.2 mV at tt, 78.7 mV at ss_hot, 74.1 mV at ss_cold,
69.1 mV at ff_cold and 68.1 mV at ff_hot, the sinks having the least at every corner (same run).
The OTA's cascode level was raised for the crossing at ff, 1.62 V, 105 C with low passives (Design
failures, Crossed corners), which took 0.2 to 0.5 dB of DC gain and 10 to 16 mV of top-source
margin at the locked corners.

Comparators
~~~~~~~~~~~

Each comparator samples its tap pair on two 250 fF plates in phase 2 and moves the plates to y
in phase 1, so the gates of its nfet_01v8 input pair (w=8 l=1), reset to VCMO in phase 2, carry
the difference between y and the threshold. Shorted dummy switches on P1B take back the charge
that the y switches leave on the plates as P1 opens. A double-tail latch decides when LAT rises
at the end of phase 1: the first stage integrates on two nodes precharged to VDD, and the second
stage regenerates and then holds D and DB statically through phase 2, with no current once it
has decided. Phase 1 clears both outputs to VSS, so THERMO is valid from the decision until P1
rises again, at least the 3 ns non-overlap after the rising CLK edge at which the controller
registers it. PRESET holds one output low through the decision of cycle 1. A comparator holds
22 transistors.

The figures come from the comparator bench (schematic, nominal, CI run of commit f203f8f),
which drives y through 5 kohm and places P2 2.5 ns after LAT, and from 10 mismatch
seeds at tt and ss_cold for the offset row.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision after LAT (ns)
     - Phase-1 kick on one y node (fC)
     - Decision kick on y, left when P2 rises (mV)
     - Taps at the end of phase 2 (mV)
     - Idle current, all seven (uA)
   * - tt
     - 2.75
     - 307
     - 3.6, 2.0
     - 1.2
     - 0.04
   * - ss_hot
     - 2.75
     - 344
     - 3.3, 1.9
     - 2.6
     - 0.06
   * - ss_cold
     - 3.15
     - 312
     - 3.2, 1.7
     - 1.5
     - 0.04
   * - ff_cold
     - 2.85
     - 274
     - 3.9, 2.1
     - 0.4
     - 0.03
   * - ff_hot
     - 2.60
     - 310
     - 4.0, 2.4
     - 0.8
     - 0.59

Every nominal threshold lies within 0.25 mV of its ideal value, the step of the threshold search,
at every corner. The worst of the seven threshold offsets is 15.0 mV at tt and 14.2 mV at ss_cold
as absolute mean plus 3 sigma over 10 seeds, against 20 mV (ladder included, same run). At ss_cold the phase generator raises P2I 8.43 ns after LAT (phases bench
copy, hand runner), which leaves 5.3 ns between the slowest decision and the DAC drivers. In the
converter the OTA recovers from the phase-1 kick within 31.4 ns at tt (``ota_settle``,
kick_recovery_ns), against the 60 ns budget before the latch.

Supply current
~~~~~~~~~~~~~~

The supply bench converts +0.45 V at tt and reads the mean current of each supply pin over the
conversion (``supply`` bench, CI run of commit f203f8f, extracted OTA). The comparators draw
current only while they decide and settle, so the OTA and the bias now take most of it.

.. list-table::
   :header-rows: 1

   * - Block
     - Pin
     - Current at tt (mA)
   * - OTA with its CMFB
     - VDDOTA
     - 0.1027
   * - Bias network
     - VDDBIAS
     - 0.0365
   * - Seven comparators
     - VDDCMP
     - 0.0230
   * - Sampler, phase generator and control buffers
     - VDD
     - 0.0127
   * - All
     -
     - 0.1749

The project holds the whole to 0.20 mA at tt (row supply_current_budget), beside the
specification's 1.0 mA. With the clock stopped the seven comparators draw under 0.6 uA at every
corner (comparator bench). Over the conversions of dc_transfer the mean current is highest at
ff_hot (0.252 mA). The controller runs as RTL in these simulations and draws nothing, so its
power comes from the routed layout: 25.4 uW at 5 MHz, or 14 uA from 1.8 V, which gives about
0.189 mA at tt in all. The ladder's current (about 33 uA) comes from the reference and is not
included.

With the model's SNDR at its worst corner (53.85 dB), the Nyquist bandwidth of 37.88 kHz and
0.1749 mA from 1.8 V, the Schreier figure of merit SNDR + 10 log10(BW/P) is 134.7 dB, or
134.3 dB with the controller's power. The converter as first built drew 0.443 mA at tt (130.6 dB).

Controller
~~~~~~~~~~

The controller was taken through the stock OpenROAD flow on sky130hd (``controller_flow``
bench, in the same CI run) and timed on its routed layout, one Liberty corner at a time, with a
5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Setup slack, ss_n40C_1v60
     - 8.02 ns
   * - Hold slack, ss_n40C_1v60
     - 0.97 ns
   * - Setup slack, ff_n40C_1v95
     - 9.36 ns
   * - Hold slack, ff_n40C_1v95
     - 0.29 ns
   * - Violations after detailed routing
     - 0
   * - Cells, area
     - 160 cells, 1,887 um2 on a 4,323 um2 die

Its testbench around the model (``controller_bench``) ran 46 conversions with no failed check,
and the reset test left no output unknown after power-up or after a reset in mid-conversion.

Layout
~~~~~~

.. image:: ota_layout.png
   :alt: OTA layout, drawn by layout/ota.py
