Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic at the corner named.

OTA
---

- **Gain of 52 dB in the first cut.** The bias levels put the unit sinks and top sources at or
  below their saturation voltage, so their intrinsic gain collapsed. Halving the output branches
  to 25 uA gained 4 dB, and the rest is tracked under the OTA gain row.
- **Output common mode 26 to 33 mV above VCMO.** Channel charge of the native CMFB switches
  landed on the control node. We narrowed the switches to 0.84 um, added half-size dummies and
  enlarged Cc and Cs. The error is now within 3.4 mV, and 9.4 mV at ff_hot.
- **CMFB control 39 mV above VBN.** The tail runs at a larger Vds than the bias reference and
  carried 8% more current per unit, while the chopper switch drops pulled the sinks below their
  level. All sinks are now under CMFB control, the chopper switches are larger, and the tail has
  28 units instead of 30.
- **Reset left y at -0.25 V in the settling bench.** The open differential loop drifted during
  reset. The reset now also shorts OUTP to OUTN with a native switch.
- **CMFB 10.9 mV off after 8 cycles with Cs = Cc.** Cs is now 1.5 Cc.
- **A settling run that passed on a wrong operating point.** In the full network at ff_cold,
  gmin and source stepping both failed, and ngspice fell back to a transient operating point that
  dropped every ``.ic``. SUM started at 1.55 V, yet the error printed 0.003 mV. The settling
  bench now uses KLU with more iterations, which finds the operating point at all five corners,
  and prints nothing when SUM or the outputs do not start at their ``.ic`` values.
- **No port reaches the CMFB loop for a loop-gain probe.** The AC bench injects at the internal
  control node through replica capacitors and controlled sources. The method was checked on the
  differential loop against a true port probe (82.9 degrees and 59.2 MHz both ways).
- **The first probe mixed the CM excitation into the differential one.** It used single-ended
  voltages. It now uses differential and sum quantities.

Bias and phases
---------------

- **Runaway to a high-current state.** Moving the resistor to the diode side of the core gave a
  loop gain above 1 (27 uA, VBP at 15 mV). The resistor is back in the source of the K side.
- **Supply sensitivity of 12 %/V.** The K-side NMOS had no cascode. Adding one at VBN gives
  about 1.5 %/V at tt.
- **A one-transistor start-up left a DC state at ss_cold.** A high VCP starved the PMOS
  cascodes. The start-up is now an inverter-driven kick that pulls VBP low and lifts the core
  gate.
- **The kick switched itself off too early.** Sensing the core gate raised its own sense node.
  It now senses VBN, which rises only once the PMOS mirror conducts.
- **The kick held VBP high.** Connected from VBP to the core gate, lifting the gate also lifted
  VBP. The kick now pulls VBP to VSS.
- **No pfet model bin at L = 80 um** for the weak pull-up. It is L = 20 um with its gate at VBN.
- **Non-overlap of 2.94 ns at ff_hot** with a 49 um delay resistor. The resistor is 56 um.

Comparator
----------

- **Threshold shift from the y switches.** The latch decides after P1 opens, while the
  preamplifier inputs already float, so the charge the y switches leave on the plates moved every
  threshold by 5 mV at tt with 1 um switches. Minimum-size switches and an 8 ns pole at the
  preamplifier output keep that step away from the latch until it has decided.
- **Wrong decisions at ff_cold that looked like hysteresis.** The default time-step control
  stepped over a 0.3 ns latch decision. The comparator bench runs at reltol 1e-4, and results
  then match a 50 ps maximum step.
- **557 nA of apparent off-leakage.** The far terminal of the switch bench sat below the node
  instead of above it.
- **Threshold offsets far above the 20 mV budget under mismatch.** The first comparator, one
  resistor-loaded preamplifier ahead of the latch, gave the worst of the seven offsets as
  84.8 mV at tt and 78.4 mV at ss_cold (absolute mean plus 3 sigma over 10 seeds, schematic),
  with 10 to 18 mV sigma for each comparator. Nominal offsets stayed within 2.25 mV at all five
  corners. A run of the comparator's device pairs alone over the same 10 seeds at tt gave
  11.6 mV rms of Vgs mismatch for the pfet_01v8_lvt input pair (w=4 l=0.35), 10 mV for the
  latch pair (divided by the preamplifier gain of about 3.5) and 1.1% for the load resistors,
  so the input pair set the offset. Its mismatch follows about 14 mV um over the square root of
  the gate area, and a pair large enough would attenuate the 50 fF sampling capacitors' signal.
  The preamplifier's offset is therefore stored on coupling capacitors in phase 2. The attempts
  below led to the present design.
- **One stored stage with 70 k loads (attempt 1).** Coupling capacitors of 50 fF from the
  preamplifier to the latch gates, reset to VCMI in phase 2, and loads doubled to 70 k gave
  32.6 mV at tt (signoff sim, seeds 1 to 10), 4.0 to 8.7 mV sigma per comparator. The short lvt
  pair's output resistance caps the resistor-loaded gain at 3.8 at tt (2.7 with 35 k), so the
  latch's offset still came through. The higher gain also raised the plates' kick on y from
  21.6 to 34.6 fC at tt through Miller charge at the input pair.
- **One stored stage with a larger latch pair (attempt 2).** Loads of 48 k, a latch pair of
  w=4 l=0.6 and 150 fF coupling capacitors gave 22.8 mV at tt (hand runner, seeds 1 to 10).
  Cross-coupled devices twice as large gave 20.8 mV, so they were not the cause. Each seed's
  ladder error, read from the tap voltages of its operating point, accounts for up to 2.4 mV
  sigma at the outer thresholds. Without it 1.8 to 4.1 mV sigma per comparator remained, which
  is the latch pair's offset over a gain of only about 2.3 from y.
- **Two stored stages with the latch gates at VCMI (attempt 3).** A second resistor-loaded
  stage with its own offset storage gave 10.8 mV at tt (hand runner, seeds 1 to 10), 0.7 to
  1.2 mV sigma per comparator without the ladder. With its gates at 0.47 V the w=4 l=0.6 latch
  pair then needed 6.85 ns to decide 2 mV at ss_cold, against 3 ns. The latch gates are now
  reset to VSS with a w=4 l=0.3 pair, which decides in 1.15 ns there. The first stage returned
  to 35 k loads, which brings the kick on y back to its old value (21.7 fC at tt), and the
  second stage has a w=8 l=0.5 pair for gain. This design gives 13.1 mV at tt and 10.6 mV at
  ss_cold (signoff sim, seeds 1 to 10, schematic), which meets the 20 mV budget. The ladder's
  res_high_po units (w=0.69 l=4) now set most of what remains at the outer thresholds.
- **The parallel threshold search read 1.5 mV off at cycle 1.** The search gives each comparator
  its own y pair, so all seven decide in one cycle. Read at the latch of cycle 1, the outer
  thresholds of the old comparator moved by up to 1.5 mV against a read at cycle 2 (tt, hand
  runner), and a cycle 0 spent at 1/7 V below each threshold changed nothing. The start from the
  operating point is therefore the likely cause, for example the charge that the top plates'
  first reset draws from VCMI through the ladder, but no run isolated it. The search reads from
  cycle 2 on. Its nominal offsets for the old comparator at tt are then within 0.25 mV, against
  -1.25 to 0.75 mV from the old one-at-a-time search. That search ran every comparator on the
  shared y, whose plate charge on the taps differs, and the ramp's decisions at each threshold
  +-2 mV still run that way.
- **Eight transients for eight steps cost 33 of the bench's 57 s.** Each step restarted from an
  operating point and spent two cycles before its decision. The eight steps now run in one
  transient, with the estimate held on a capacitor and moved in phase 2 of cycles 2 to 9. On
  the present comparator at tt (hand runner, nominal and seeds 1 and 2) the two forms agree
  within 0.5 mV except one threshold of seed 2 (1.0 mV), which is the size of a decision that
  depends on the previous cycle's input or on the 1e-4 tolerance near the last steps.

Whole converter
---------------

- **OTA at a rail in the first operating point.** SUM has no DC path, so the DC solution left the
  OTA's outputs at VDD and SUM at 0 V. The conversion bench starts SUM, the outputs, the CMFB
  control and the comparator inputs with ``.ic`` at their held-phase values, and gives the bias
  starting guesses.
- **SUM common mode held by no switch.** The reset shorted SUMP to SUMN but tied neither to
  VCMI, and the units reach SUM only in integration phases. Its common mode was then set only by
  ``.ic`` in simulation, or by power-up history on the chip. In an ff_cold run that lost its
  ``.ic``, SUM fell only from 1.30 to 1.13 V in the first integration, and that step was 4 mV
  off. The reset now ties SUMP and SUMN to VCMI.
- **Timestep too small at the first clock edge (200 ns).** The seeded input noise stepped exactly
  on the clock edges. Its steps are now offset by 37 ns, and the conversion runs through.
- **10.7 CPU minutes for one conversion at tt**, against a budget of 4. The print step of 0.5 ns
  also capped the time step at 0.5 ns, and the XSPICE bridges cut trtol from 7 to 1 for the
  whole circuit. A print step of 5 ns and ``set xtrtol=7`` bring it to 3.2 to 4 minutes, with
  the same CODE (295 at +0.3 V) and y[64] within 0.1 mV of the 0.5 ns run.
- **Mismatch of a fingered device drawn as that of one finger.** Copies made with ``m`` share one
  mismatch draw, and the kit scales the draw by the area of one finger. Every fingered device
  now repeats its ``m`` as ``mult``, which the kit's mismatch terms divide by. The standard
  deviation of a 20-finger device's current then falls from 1.4 to 0.31 uA over eight seeds at
  tt, the expected factor of 4.5.

Crossed corners
---------------

- **Non-overlap of 2.98 ns at fs, 1.98 V, 105 C with low passives**, against 3 ns. The RC copy of
  each phase sets the gap, and that crossing has the low res_high_po and MIM corners together
  with the fast NMOS. The delay resistors are now 60 um long instead of 56 um. The gap is then
  3.19 ns there and 3.47 ns at ff, 1.62 V, 105 C with low passives (hand runner), and 3.47 to
  7.50 ns at the five locked corners at 1.62 and 1.98 V (signoff sim). The phases bench has a
  second row that holds the gap at both supply ends of every corner, which covers the crossed
  supply but not the fs process.
- **No operating point in the AC bench at ss, 1.62 V, -40 C with low passives and at sf,
  1.62 V, -40 C with high passives (open).** Gmin and source stepping fail, and the transient
  operating point that ngspice falls back on leaves SUM at 1.1 to 1.3 V with the 1e9 H bias
  inductors open. The bench's guard refuses it and prints no figure. Starting guesses for the
  CMFB control node and the tail, a smaller gmin, and KLU with 1,000 iterations all failed the
  same way. The fixed starting guesses are the cause. At ss, 1.62 V, -40 C with low passives the
  tail sits at 1.22 V against a guess of 1.02 V, the folds at 0.30 V against 0.35 V and the
  CMFB control at 0.82 V against 0.77 V. With every guess taken from the operating-point bench's
  final state at the same crossing, the AC bench finds its operating point without stepping and
  gives 72.6 and 73.7 dB of gain, 73.7 and 77.5 degrees differential and 82.0 and 83.0 degrees
  common-mode margin (schematic, hand runner, the two crossings in the order above). The AC bench
  still carries the fixed guesses, so the crossed table lists these two runs as failed.
- **No operating point in the settling bench at fs, 1.62 V, -40 C with high passives (open).**
  The DC solution fails as above, the transient operating point drops the ``.ic`` values, and
  the bench's guard prints no error figure.

