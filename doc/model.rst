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
   * - cu_ff, dac_unit_0 to 6
     - mean unit and each unit relative to it
     - cap_mim_m3_1 w and l of the sampler in signoff's netlist, with the kit's area capacitance
       and edge growth at the corner (printed by the noise bench)
   * - cf_ff
     - feedback capacitor per side
     - as the units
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

Model bench
-----------

The ``model`` command bench runs ota_ac, ota_settle, ota_op, the comparator bench and the noise
bench one after the other, through signoff's header and netlist at the corner that signoff sets,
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
ss_cold and ff_cold (extracted OTA, the other blocks from their schematics). The CPU seconds are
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
