Real-number model
=================

The model (``model/frontend.sv``) describes the sampler, the chopped integrator and the flash in
real numbers, and runs with the controller's RTL (``rtl/controller.sv``) in Icarus. The testbench
``model/converter_tb.sv`` drives a tone or a list of DC inputs and writes one CODE per
conversion. Records too long for transistors use it: the SNDR row, the model's agreement with
the transistors, and the linearity over every code.

Operation
---------

The model acts at each falling CLK edge, which ends phase 1. The flash compares y with its
thresholds g (2j/7) Vref plus each comparator's offset, and u is sampled with its noise. In
phase 2 the seven units deliver (Cu_j/Cf)(u -+ Vref - the OTA offset), the offset changing sign
with CHOP.

- Charge balance on SUM with the OTA's finite gain gives the integrator's leak and gain error.
  Cp, the parasitic capacitance at SUM, enters there.
- The charge-sharing kick throws y against the step by kick_ratio times the step when phase 2
  starts. The output then slews at the slew rate until the error left is within the linear
  range, and settles with tau for the rest of the settling window.
- An output short of its target when phase 2 ends leaves SUM off by the feedback factor times
  the error. Only the charge that this leaves on the units is lost, a share
  Cu_tot / (Cf + Cu_tot + Cp) of the error, because the hold phase settles the rest. We assume
  that the hold phase completes, which flatters a very slow OTA.

Parameters
----------

The model reads 26 parameters from the file named by ``+frontend_params``. A missing, repeated,
unknown or garbled parameter stops it. ``tests/cases/ideal.params`` is the ideal set.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - source in the model bench
   * - vref_v
     - VREFP - VREFN
     - the corner's parameters
   * - cu_ff
     - mean unit
     - cap_mim_m3_1 w and l of the sampler's units in signoff's netlist, with the kit's area
       capacitance and edge growth at the corner (printed by the noise bench)
   * - dac_unit_0 to 6
     - each unit's charge relative to the mean unit's
     - dac bench, second differences of y
   * - cf_ff
     - feedback capacitor per side
     - 7 cu_ff / g, with the integrator gain g from the dac bench
   * - cp_ff
     - parasitic at one SUM node
     - estimate: the pair's gates at 2/3 Cox W L (toxe 4.148 nm), the extracted wiring on SUMP
       and GATEP, and the sampler's wire-load estimate on SUM. Switch junctions are left out.
   * - ota_gain_db
     - OTA DC gain
     - ota_ac, dc_gain_db
   * - ota_offset_mv
     - OTA offset, input-referred, sign flips with CHOP
     - ota_op, ota_offset_mv
   * - slew_v_per_ns
     - slew rate of y
     - ota_settle: mean slope from the kick's peak to half-way to the final value, or to 90 ns
       into phase 2 if that comes first
   * - tau_ns
     - linear settling time constant
     - ota_settle: last times the error leaves 10 mV and 1 mV
   * - kick_ratio
     - kick over step
     - ota_settle: peak distance from y before the step over the step
   * - settle_ns
     - settling window of phase 2
     - half a clock period less the delay from the CLK fall to P2I rising, plus the delay from
       the CLK rise to P2I falling (ota_settle)
   * - noise_uv
     - input-referred noise per sample, rms
     - estimate: .noise of the integration network (``benches/noise.sp``) and kT/C of phase 1
   * - seed
     - seed of the noise source
     - fixed at 1
   * - threshold_offset_0_mv to 6
     - comparator threshold offsets at y
     - comparator bench, threshold search

ngspice has no periodic noise analysis, so the noise of this clocked circuit is an estimate. The
noise bench holds the sampler, the OTA, the bias and the ladder at their phase-2 levels with the
preset code, and integrates the noise of the charge that the units keep when phase 2 ends, over
7 Cu, from 1 kHz to 10 GHz. The units' kT/C of phase 1, 2kT/(7 Cu) differential, is added in
power. The bench also checks that the bias cell's res_high_po resistors make thermal noise at
VBN. No KLU is used in it, because KLU breaks .noise.

DAC run
-------

The dac bench measures the charge that each unit delivers in phase 2 and the integrator gain
g = 7 Cu / Cf. It holds the sampler, the OTA, the bias, the ladder and the phase generator as in
the core, with the flash's input network on y (the comparator cell's switches, capacitors and
wire loads, and its estimate of the first stage's input gate). The comparators' latches are
left out because they nearly doubled the CPU time, and y is read only at the ends of phase 2,
when the flash is off y. The bench drives D0 to D6 and DB0 to DB6 through 1 kohm with 1 ns
edges, halfway through phase 1, at u = 0. One reset cycle, one integration cycle that lets the
output settle after the reset, and nine measured cycles take 2.3 us.

Units 0, 2, 4 and 6 start high and unit j flips in cycle j + 2, with unit 0 also low in the
opening cycle 0. Cycles j + 1 and j + 2 therefore differ in unit j alone, while the other six
stay three high and three low. y moves one unit step up and down in turn and stays within
72 mV of its reset level. With y_c read 1 ns before phase 2 of cycle c ends, unit j's step is
the second difference

.. math::

   s_j = (-1)^j \, (y_{j+2} - 2 y_{j+1} + y_j)

in which the other units, the OTA's offset and the switches' fixed charge cancel. The bench
prints the nine readings (y_end_0_v to y_end_8_v), dac_unit_j = s_j / mean(s) and
integrator_gain = 7 mean(s) / (2 Vref), with Vref the mean of VREFP - VREFN at the sampler's pins
(0.99937 V at tt, 0.3 mV lost in each 10 ohm source). No figure needs a nominal run, so the
bench runs per mismatch seed as well.

The model takes dac_unit_0 to 6 from the run and sets Cf to 7 Cu / g. Cu stays the netlist's
mean unit, which also sizes kT/C and the parasitic ratio. The units and g are computed again in
Python from the nine readings, and the block run fails when they differ from the printed ones by
more than 1e-4.

The measured g already holds the OTA's finite gain A, which lowers it by a share
(1 + (7 Cu + Cp) / Cf) / A. The model applies its finite gain again, so the gain that it runs
with is lower than the measured g by that share, 5.1e-4 at tt (model_integrator_gain 0.49897
against integrator_gain 0.49922). This is a gain error common to the input and the reference,
so it moves no code. The model's ideal thresholds are g (2j/7) Vref, so they move with the
measured g, by 0.7 mV at the outer thresholds for a g 0.16% below 0.5 (tt).

Model bench
-----------

The ``model`` command bench runs ota_ac, ota_settle, ota_op, the comparator bench, the noise
bench and the dac bench one after the other, through signoff's header and netlist at the corner that signoff sets,
so the OTA is the extracted one. It prints each parameter as ``param_NAME`` and writes the file
to its run folder, then runs the model over 2048 conversions of a 998.76 Hz tone (27 cycles) at
-1 dBFS (0.891 V) and prints ``sndr_db`` from a coherent FFT. A figure that a block run does not
print fails the bench.

dc_transfer runs the same block simulations and the model at its five DC inputs after the five
conversions, and prints each model code and ``model_diff_codes``, the worst difference from the
transistors' codes.

Results
-------

We ran the model bench with ``signoff sim signoff/binnacle.toml model --corner CORNER`` at tt,
ss_cold and ff_cold (extracted OTA, the other blocks from their schematics), before the DAC run
existed, so the units and Cf then came from w and l. The CPU seconds are
those of one thread on the 8-core machine, with two to three other simulations beside the run.

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR (dB)
     - OTA gain (dB)
     - slew (V/ns)
     - tau (ns)
     - kick
     - noise (uV rms)
     - CPU (s)
   * - tt
     - 53.86
     - 73.7
     - 0.0447
     - 3.29
     - 0.66
     - 165
     - 257
   * - ss_cold
     - 53.86
     - 73.7
     - 0.0311
     - 3.56
     - 0.75
     - 136
     - 320
   * - ff_cold
     - 53.86
     - 74.1
     - 0.0504
     - 2.46
     - 0.63
     - 116
     - 317

At tt the CPU time of that run split into ota_settle 143 s, the comparator bench 71 s, ota_op 19 s,
the model's tone 14 s, ota_ac 3 s and the noise bench 3 s. At ff_cold ota_ac and the noise bench
took 26 and 24 s, because their operating points converge slowly at -40 C.

Since then the block runs are cheaper. ota_settle lets its time step grow to 2 ns outside the
first 80 ns of phase 2 and ends phase 2 after 500 ns, and the model runs the comparator bench's
threshold search alone, with its narrow range first. ``signoff sim signoff/binnacle.toml model``
of commit 720e3dd at tt and ff_cold (extracted OTA, load average 5 to 6 on the 8 cores) gave
these block costs. The offsets were the same, tau, slew and kick were within 1.2 % of the table
above, and the SNDR was 53.86 dB at both corners.

.. list-table::
   :header-rows: 1

   * - corner
     - ota_ac (s)
     - ota_settle (s)
     - ota_op (s)
     - comparator (s)
     - noise (s)
   * - tt
     - 1.6
     - 40.9
     - 29.2
     - 36.4
     - 3.0
   * - ff_cold
     - 24.8
     - 51.5
     - 28.9
     - 30.4
     - 27.2

In the CI run of commit f203f8f (``signoff run signoff/binnacle.toml`` held to two cores,
extracted OTA, dynamic comparators, the DAC run in place) the model bench gave these parameters
and SNDRs. The CPU column adds the six block runs and the tone, one thread
with one other simulation beside it.

.. list-table::
   :header-rows: 1

   * - corner
     - SNDR (dB)
     - g
     - OTA gain (dB)
     - slew (V/ns)
     - tau (ns)
     - noise (uV rms)
     - worst unit
     - CPU (s)
   * - tt
     - 53.85
     - 0.49896
     - 69.1
     - 0.0453
     - 3.50
     - 167
     - 0.99999
     - 43
   * - ss_hot
     - 53.85
     - 0.49905
     - 68.7
     - 0.0403
     - 4.41
     - 184
     - 1.00001
     - 45
   * - ss_cold
     - 53.85
     - 0.49918
     - 69.2
     - 0.0308
     - 3.89
     - 138
     - 0.99994
     - 43
   * - ff_cold
     - 53.86
     - 0.49913
     - 69.3
     - 0.0504
     - 2.63
     - 129
     - 0.99982
     - 66
   * - ff_hot
     - 53.85
     - 0.49888
     - 67.3
     - 0.0642
     - 3.07
     - 199
     - 1.00020
     - 44

The SNDR is that of the quantization (53.8 dB for an ideal loop), since the noise of about
0.17 mV a sample averages to about 20 uV over a conversion and every step settles.

``make linearity`` (``doc/model_linearity.rst``) gives the same SNDR at all five corners from
block runs on the schematic, with DNL and INL within the ramp's resolution and the chopper
cancelling an OTA offset of 0.48 mV (mismatch seed 1) to 0.01 mV.

The planted OTA fault (``tests/faults/tail_on_vcp.patch``) moves the tail's gate to VCP in the
schematic and the layout script. At ss_cold (extracted) the model bench then reads 57.9 dB of
gain, 0.0049 V/ns, a 56 ns time constant and a kick of 0.81, and the largest step is still 602 mV
from its end 90 ns into phase 2. The model's SNDR moves from 53.86 to 53.30 dB only, because
incomplete settling is a gain error common to the input and the reference. The fault is
therefore caught by the settling row. In the CI run of commit 5ae6dcf the fault's largest step
ended 0.22 to 602 mV from its final value over the five corners, and the row failed at four of
them (602 mV at ss_cold against 2 mV).

DAC run and the planted DAC fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the model bench with the DAC run (``signoff sim signoff/binnacle.toml model --corner
CORNER``, extracted OTA, the other blocks from their schematics) on commit 9bf278e and on a copy
of it with ``tests/faults/dac_unit_size.patch`` applied. The fault draws unit 2's capacitor on
the P side at 50 fF (w = l = 4.85 um), so the unit delivers about three
quarters of a unit's charge. The CPU seconds are those of the dac block run alone, without and
with the fault, with five to seven other simulations on the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - g
     - model's gain
     - units, largest distance from 1
     - SNDR (dB)
     - fault: dac_unit_2
     - fault: g
     - fault: SNDR (dB)
     - dac CPU (s)
   * - tt
     - 0.49922
     - 0.49897
     - 1.2e-5
     - 53.862
     - 0.777
     - 0.4814
     - 32.60
     - 22, 24
   * - ss_cold
     - 0.49926
     - 0.49902
     - 1.1e-5
     - 53.861
     - 0.779
     - 0.4816
     - 32.68
     - 29, 26
   * - ff_cold
     - 0.49946
     - 0.49921
     - 4.1e-5
     - 53.864
     - 0.774
     - 0.4814
     - 32.52
     - 41, 50
   * - ss_hot
     - 0.49906
     - 0.49875
     - 2.7e-5
     - 53.854
     - 0.779
     - 0.4814
     - 32.67
     - 26, 27
   * - ff_hot
     - 0.49853
     - 0.49814
     - 5.0e-4
     - 53.859
     - 0.774
     - 0.4805
     - 32.46
     - 27, 29

Without the fault the seven units agree within 4.1e-5 at four corners and 5.0e-4 at ff_hot
(unit 0, see below), so the SNDR stays that of the quantization. The measured g lies 0.11 to
0.29% below the drawn ratio of 0.5. The fault's unit 2 reads 0.774 to 0.779 of the mean, the
other six 1.035 to 1.039, and the thermometer DAC's nonlinearity takes the SNDR to 32.5 to
32.7 dB at the five corners, far under the 48 dB row. The fault's entry therefore names
model_sndr. Note that the drawn sizes would show this slip as well. A slip that leaves every
capacitor as drawn, such as a reference switch too weak to settle, reaches the model only through
the DAC run. We have not run one.

In these runs the opening cycle directly followed the reset. At ff_hot y had not settled by its
end, and unit 0 read 0.9995. The bench now has a settling cycle before the opening cycle. We ran it
alone at the five corners (``signoff sim signoff/binnacle.toml dac --corner CORNER``, extracted
OTA), with five to seven other simulations on the machine.

.. list-table::
   :header-rows: 1

   * - corner
     - g
     - units, largest distance from 1
     - CPU (s)
   * - tt
     - 0.49922
     - 2e-6
     - 28
   * - ss_cold
     - 0.49926
     - 1.0e-5
     - 24
   * - ss_hot
     - 0.49907
     - 3.2e-5
     - 27
   * - ff_cold
     - 0.49947
     - 4.0e-5
     - 47
   * - ff_hot
     - 0.49856
     - 2.5e-4
     - 28

At ff_hot unit 6, which flips in the last cycle, now reads 0.99975, because the last step is
37 uV short of the trend of the others. A longer transient (2.32 us) gave the same reading, and we
have not found the cause. It is half the error of the earlier arrangement and far below
any unit error that moves the SNDR. ff_cold takes 47 s against an aim of 30, because Newton needs
about twice the iterations per time point there. A run by hand on the schematic at tt with
mismatch seed 3 (``python -m binnacle.sim benches/dac.sp --corner tt --seed 3``) spread the
units from 0.99927 to 1.00078, so the bench resolves the MIM mismatch of one seed.
