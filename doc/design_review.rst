Design review
=============

The plan was reviewed before any design work, by reading and hand calculation against the
specification. Each finding below gives the failing case, its severity, the fix taken into the
plan, and the test or run that covers it. A second review of the plan added case S1. Status says
what the project runs today; "pending" rows are listed in ``signoff/pending``.

Case S1 held for the plan, whose start-up row allows 20 us. With the bias as built, which settles
in 8.1 us at tt and 10.0 us at ss_cold after the ramp starts, a hand run of the ``powerup`` deck
with RST_N released after the old 8 cycles (11.65 us) also gave a valid first code at tt (328
against 328.3 ideal at +0.45 V), as did the bench at the new release time. The new rule keeps
its margin for any bias that meets the start-up row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - Reading an offset as CODE plus y[64] counts the last decision twice, because k[65] already
       quantizes y[64]. Each seed is then off by Vref (k65 - 3.5)/224, about 2.2 mV, and a perfect
       circuit reads 7 to 8 mV as absolute mean plus 3 sigma against 4 mV.
     - serious
     - The reading uses S64 = CODE - k[65]: u = Vref (S64 - 224)/224 + y[64]/(64 g), with y[64]
       taken in phase 1 of cycle 65 before the latch.
     - ``tests/test_measure.py``: ideal-loop conversions at +1 mV and -1 mV, in both orders, with
       k[65] forced to 3 and to 4; a missing or garbled residue fails.
     - covered
   * - 2
     - At ss_cold and 1.62 V a thin-oxide switch on a node near 0.83 V does not conduct, so
       comparator sampling, tap tracking, CMFB refresh and the integrator reset stop.
     - serious
     - Native NMOS (nfet_03v3_nvt, L 0.5 um) on every node between 0.6 and 1.1 V; the output
       chopper sits inside the OTA at the fold and PMOS-source nodes.
     - Bench ``switches``: on-resistance and off-leakage of each switch type from 0.4 to 1.4 V
       at ss_cold and ff_hot; ``dc_transfer`` at ss_cold.
     - covered
   * - 3
     - A pfet_01v8 input pair at 0.47 V common mode leaves 0.05 to 0.25 V for the tail at
       ss_cold, so slewing and settling fail.
     - serious
     - OTA and preamplifier pairs are pfet_01v8_lvt.
     - Bench ``ota_op`` prints the least Vsd - Vdsat of the tail and current sources (row
       ``tail_headroom``, at least 50 mV); ``ota_settle`` at ss_cold.
     - covered
   * - 4
     - In a one-conversion transient the CMFB control, SUM and comparator inputs start undefined,
       and one reset cycle is far short of the cycles the SC-CMFB needs.
     - serious
     - ``.ic`` on the floating nodes at their held-phase values, RST_N low for 8 cycles, SC-CMFB
       sized to settle within 8 cycles.
     - ``dc_transfer`` prints the output CM error at the end of reset for every input (row
       ``reset_cm_point`` at -0.9 V, within 10 mV).
     - covered
   * - 5
     - A converter of 1,000 or more transistors takes 4 to 10 CPU minutes a conversion, and five
       conversions in one deck pass the 30-minute run limit.
     - serious
     - At most 600 transistor instances; one conversion per ngspice process, and never more
       processes than cores (see S2); the conversion is timed at every corner.
     - Timed conversion at tt in the README; CI wall time recorded there.
     - covered
   * - 6
     - Faults judged by ``dc_transfer`` or ``offset`` rerun 10 to 25 conversions each, past the
       time aim of CI.
     - serious
     - Circuit faults aim at ``ota_ac``, ``ota_settle``, ``startup`` or the model.
     - A full sign-off run with all four faults, with wall time recorded. In the CI run of
       commit 5ae6dcf the faults took 283 s of the converter's run after 2,783 s of rows, and
       the layout fault 3 s of the OTA's: ``early_chop`` failed ``controller_bench`` (100 failed
       checks), ``open_startup`` failed ``startup_current`` at every corner, ``tail_on_vcp``
       failed ``settling`` at four corners (602 mV at ss_cold) and moved the model's SNDR from
       53.86 to 53.30 dB at ss_cold, and ``chopper_phase_line`` failed LVS.
     - covered; the OTA fault is caught by ``settling``, and the DAC fault ``dac_unit_size`` by
       the model's SNDR (finding R3)
   * - 7
     - With outputs of about 20 Mohm the OTA's CM gain is 1e4, so an AC bench that copies the
       CMFB control voltage puts the outputs at a rail.
     - serious
     - ``ota_ac`` closes the CM loop at DC only, through the bench, and breaks the loops above DC.
     - ``ota_ac`` prints the output CM error of its operating point (row ``ota_cm_point``, within
       10 mV).
     - covered
   * - 8
     - A supply ramp alone starts a self-biased reference through junction charging, so a ramp
       bench passes with the start-up branch removed.
     - serious
     - A second start-up run at full VDD from the zero-current state; the figures are the worse
       of the two runs.
     - ``startup`` at every corner; a planted fault opens the start-up branch and must fail
       ``startup_current``.
     - covered
   * - 9
     - In phase 1 the feedback factor rises to about 0.9, the crossing to 33 to 48 MHz, and the
       hold-phase margin to 27 to 47 degrees; the comparators' kick takes up to 60 ns to settle.
     - minor
     - Phase-2 margin aimed at 66 degrees at tt, hold-phase margins printed, 60 ns recovery
       budget.
     - ``ota_ac`` prints the hold-phase margins at every corner; ``ota_settle`` runs the OTA in
       the real sampler with seven comparators and prints the recovery from their kick in the
       phase 1 after the largest step. The chop transient of cycle 33 is not measured on its
       own; every whole conversion passes through it.
     - printed
   * - 10
     - Charge sharing throws y about 0.6 V the wrong way before it slews to its final value, so
       1.17 V of slewing is needed, and SUM moves by up to 0.35 V.
     - minor
     - Budget restated; the SUM switches are native devices sized for the excursion.
     - ``ota_settle``, in the real sampler, prints the peak of y, the SUM extremes and the
       slewing time.
     - printed
   * - 11
     - Tap pairs centred on 0.9 V with y centred on 0.829 V put the preamplifier inputs 60 mV
       below their planned level.
     - minor
     - Tap pairs centred on tap 6 (VCMO).
     - Bench ``comparator`` at each threshold +-2 mV (row ``comparator_thresholds``), printing
       the preamplifier input level.
     - covered
   * - 12
     - The supply bench runs the controller as RTL, which draws no current.
     - minor
     - The datasheet says so and adds the routed controller's power from the flow.
     - Power report of ``controller_flow``: 25.4 uW at 5 MHz on the routed controller (CI run
       of commit 5ae6dcf), given in the datasheet on its own line beside 0.427 mA of analog
       supply current.
     - covered
   * - S1
     - After power-up the bias may take until 20 us to settle and still meet its start-up row,
       yet 8 cycles of reset end at 11.6 us after a 10 us ramp. The first conversion would then
       run with an unsettled bias and CMFB, and the benches would miss it because they start
       with VDD up and ``.ic`` on the floating nodes.
     - serious
     - RST_N must stay low until 20 us after the ramp starts and then for 8 more cycles (stated
       in the datasheet).
     - Bench ``powerup``: one conversion at tt from a 10 us ramp with no initial conditions and
       RST_N released at 21.65 us (row ``powerup_conversion``, within 9 codes of the ideal).
     - covered
   * - S2
     - A clean-clone CI run ended in SIGNOFF FAIL because ``dc_transfer`` at ff_cold passed its
       40-minute time-out. Its five conversions ran side by side in one slot of the sign-off
       run, which then held up to 28 ngspice processes on 8 cores, and a conversion at ff_cold
       needs about 2.5 times the Newton iterations of one at tt.
     - serious
     - Every whole-converter bench holds one ngspice process, so the run never holds more
       processes than cores. Conversions use KLU and start from a direct operating point at
       every corner (starting guesses generated from the five corners' operating points). The
       cold cost came from the kit's ff model of wide NMOS at minimum length, so every NMOS wider
       than 0.65 um outside the OTA is drawn at L = 0.18 um. Time-outs are set from measured runs.
     - CPU time of one conversion at each corner and the CI wall time in the README; every
       bench ends within half of its time-out in the sign-off run.
     - covered
   * - S3
     - The locked corners pair slow devices with a low supply and fast devices with a high one,
       so a block that works only because its corner is consistent would pass. At fs, 1.98 V,
       105 C with low resistors and capacitors the phase generator's non-overlap fell to
       2.98 ns, and at three crossings the OTA benches found no operating point from their
       fixed starting guesses.
     - serious
     - The non-overlap delay resistors are 60 um long instead of 56 um. The OTA benches solve
       their operating point twice, first with the floating nodes pulled to their levels.
     - ``make crossed``: each block's short bench at ten crossings (``doc/crossed.rst``, 70 of
       70 runs met); row ``phase_nonoverlap_supply`` holds the gap at both supply ends of every
       corner in the sign-off run.
     - covered
   * - S4
     - With one preamplifier ahead of the latch the seven thresholds drifted by 10 to 18 mV sigma
       each under mismatch, 84.8 mV as absolute mean plus 3 sigma of the worst threshold at tt
       against the 20 mV budget. An offset that large widens the final residue and costs SNDR.
     - serious
     - Two preamplifier stages, each with its offset stored on coupling capacitors in phase 2,
       and a larger latch pair. The sampling capacitors stay at 50 fF, so the load on the OTA
       does not grow. Each comparator draws about 40 uA instead of 30 uA. The dynamic comparator
       of finding R9 replaced this design: an nfet_01v8 input pair three times better matched,
       250 fF plates and a larger latch, with no stored offset.
     - Row ``comparator_offset``: the worst of the seven threshold offsets within 20 mV as
       absolute mean plus 3 sigma over 10 seeds at tt and ss_cold; the comparator bench prints
       the nominal offsets at every corner.
     - covered

Review of the built converter
-----------------------------

The converter as built (OTA drawn and extracted, model, controller, datasheet) was reviewed by
reading its netlists, benches, model and layout script, and by clean-clone CI runs on eight and
on two cores. Its findings R1 to R5 are below. R6 (the reference and input impedances that the
datasheet must state) is taken up with the drawn sampler.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - CI took 321 CPU minutes and 55 minutes on eight cores, and held to two cores it did not end
       within CI's two hours. A conversion took 254 to 350 CPU s under load, 434 to 525 s at
       ff_cold, and the model's block runs about 250 s a corner, each run twice.
     - serious
     - The converter's benches simulate the OTA's extraction with its parallel fingers joined (126
       devices become 36); a 20 ns largest step in the conversions; ota_settle's phase 2 halved
       with a 2 ns step ceiling outside the step itself; a narrow threshold search first; the
       model skips the comparator's decision rows and the OTA's range ends; mismatch samples of
       the comparator run the threshold search alone. Solver settings that moved the residue
       reading by more than 0.05 LSB (device bypass at ff_cold) were refused
       (``doc/failures.rst``, Conversion cost).
     - The CI run of commit ebe4671 held to two cores: 246 CPU minutes and 2 h 8.5 min of wall
       time, against 160 CPU minutes and 100 minutes. A conversion still took 214 to 300 CPU s
       (321 to 438 s at ff_cold). Closed under R7: the CI run of commit f203f8f took 80 CPU
       minutes and 41 minutes.
     - covered
   * - R2
     - Gain error, offset and line error came from integer codes, which an ideal loop reproduces
       exactly, so they said nothing of the circuit.
     - serious
     - ``dc_transfer`` reads each DC point as u = Vref (CODE - k[65] - 224)/224 + y[64]/(64 g),
       with g from the DAC run at the corner, and prints the gain error, offset and line error of
       the five readings. The integer-code rows stay, with their half-LSB resolution stated.
     - ``tests/test_measure.py``: readings with known gain errors and offsets of both signs, a
       0.1 % gain error that the codes cannot see, a residue scaled by 2, a missing residue and
       a garbled gain.
     - covered
   * - R3
     - The model's DAC units came from w and l and carried no mismatch, so the model gave the ideal
       SNDR at every corner and no circuit fault could reach it.
     - serious
     - A DAC bench (``benches/dac.sp``) flips each thermometer bit alone and prints each unit's
       charge against the mean and the integrator gain g; the model takes both from it at every
       corner.
     - Fault ``dac_unit_size`` (one P-side unit drawn at 50 fF instead of 100 fF) must fail
       ``model_sndr``; 32.5 to 32.7 dB at the five corners by hand (``doc/model.rst``). No run
       gives the model mismatched units yet, so its SNDR is still the ideal 53.85 dB; the
       mismatch runs over 10 seeds (``make model-mismatch``) come with the drawn sampler.
     - covered for the DAC bench and the DAC fault; open for the model's mismatch
   * - R4
     - At ss_hot the extracted OTA's PMOS cascode fell to 58 to 65 mV of Vsd at the range ends of
       a conversion, and no bench looked at the OTA away from its balanced point.
     - minor
     - The OTA's top sources take a gate line of their own (VBPO) from a diode at a quarter of
       the tail's density, VCP is the OTA's own cascode level, and RN is 50.5 k. The margins at
       y = +-0.57 V are now 65 to 76 mV, against -90.7 mV at ss_hot before.
     - Project row ``cascode_headroom`` (``ota_op``, at least 50 mV at every corner); ``ota_ac``
       prints the DC gain at the ends.
     - covered
   * - R5
     - ``conversion.inc`` read CODE's bits into one vector without clearing it, so a failed
       measure reused the previous bit, and read them at EOC's fall, 50 ns before the run ended.
     - minor
     - Every measure starts from a sentinel and a missing one stops the conversion with no
       figure; the bits are read 100 ns after EOC rises, 150 ns inside the run. The powerup deck
       reads its code the same way.
     - A copy of the measure block on fixed sources gave the code and k[65] it was set to, and
       the same block on a run cut at 15.05 us reported nine missing bits and printed no code.
     - covered

Review of the cost step
-----------------------

The landing that read the DC figures from code plus residue and put the DAC bench into the model
was reviewed by a clean-clone CI run held to two cores, a trial of device bypass, a cost test
with the comparators copied, the short benches at the ten crossings, and a reading of the change.
Its findings R7 to R10 are below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R7
     - Held to two cores, CI ended 6.6 minutes inside its 120-minute limit with 216 CPU minutes
       (246 in another run). Seven more comparators copied onto the same nodes raised a
       conversion's CPU time by about three quarters, and solver settings are spent.
     - serious
     - Dynamic comparators of 22 transistors in place of 35, and DAC drivers of 32 transistors
       in place of 84 (with 28 reference devices in place of 28 switches), which take the
       converter from 511 to 368 transistors (483 counting fingers).
     - The CI run of commit f203f8f held to two cores: 80 CPU minutes and 41 minutes of wall
       time, with conversions of 52 to 129 CPU s; ``make cost`` gives the counts before and
       after (README, Run time).
     - covered
   * - R8
     - The review table marked R3 covered while no run gave the model mismatched units, and the
       README quoted the DAC fault's SNDR under a run that did not make it.
     - serious
     - R3 reads open for the model's mismatch; every figure names the run that made it.
     - This table and the README.
     - covered
   * - R9
     - The comparators' static preamplifiers drew about 0.28 mA of the converter's 0.443 mA at tt,
       for one decision a cycle.
     - serious
     - A double-tail comparator whose first stage draws current only while it integrates, and
       whose latch holds the decision through phase 2.
     - Project row ``supply_current_budget`` (at most 0.20 mA at tt), the supply bench's split by
       block, the comparator rows over 10 seeds, and the planted comparator slip
       ``open_precharge``, which must fail ``comparator_thresholds``. In the CI run of commit
       f203f8f the converter drew 0.175 mA at tt, 0.023 mA of it in the comparators, whose
       offset row gave 15.0 mV at tt and 14.2 mV at ss_cold.
     - covered
   * - R10
     - At ff, 1.62 V, 105 C with low passives the PMOS cascodes kept 39.7 mV of margin with y at
       the top of its range, against 50 mV, while the top sources below them kept 128 mV.
     - serious
     - The OTA's cascode level moved up by a smaller RPO (44.6 k in place of 47 k), which shares
       the room between the two. The top sources' shorter VSD costs 0.2 to 0.5 dB of DC gain.
     - ``make crossed`` of commit 820724a: 70 of 70 bench runs met their rows, 54.6 mV of
       cascode margin and 66.24 dB of gain at that crossing (``doc/crossed.rst``). Design
       failures, Crossed corners, gives the two attempts.
     - covered
