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
- **Dynamic comparator: the gates follow the first stage's source.** The double-tail comparator
  decides after P1 has opened, so each gate and its plate float together. When LAT starts the
  first stage, its source falls by about half a volt and both gates follow it, and the plates with
  them. The plate on the lower tap went down to 0.1 to 0.3 V, where its native switches (gates at
  VSS) conduct. The outer thresholds moved by 6.75 mV at tt with the gates reset to VCMO and by
  20.75 mV at ss_cold with the gates reset to tap 9 (hand runner). With the switches' gates taken
  to -0.4 V in a copy of the bench every nominal offset fell within 0.25 mV at tt, which
  confirmed the cause. A 76 fF MIM capacitor on each bottom plate now holds the plates up, and the
  outer thresholds lie within 1.75 mV at tt, ss_cold, ff_cold and ff_hot (commit b80ca00).
- **A first stage switched at its drains lost its signal by charge sharing.** With the input pair's
  sources on VSS and the clocked switches between the pair and DIP and DIN, the gates no longer
  move, but the pair's channel in triode loads its drain with about half its gate capacitance.
  As LAT rose, DIP and DIN fell from 1.62 to 0.43 V at once, before any difference built up, and
  the latch resolved slowly from almost nothing. At ss_cold every threshold search ended at its
  range end (hand runner). Not kept.
- **A weak first-stage tail decided too late.** A tail of w=0.42 l=2 keeps the source from moving
  much, but at tt the first stage had not finished when P2 reset the gates 2.5 ns after LAT, and
  the outer thresholds moved by 25 mV (hand runner). The tail is w=2 l=0.18.
- **Plates held on y through the decision.** Gating the y switches from P2B keeps the plates on
  y until phase 2, but the gates' fast common-mode step then flows through switches of unequal
  on-resistance (y near 0.61 and 1.04 V at the outer thresholds), and the outer thresholds moved
  by 19 to 22 mV at tt and ss_cold, with a 74 mV step on y (hand runner). Not kept.
- **Threshold offsets far above the budget under mismatch.** The first cut of the dynamic
  comparator gave 65.6 mV at tt for the worst of the seven threshold offsets (signoff sim, seeds
  1 to 10, commit b80ca00), with 7.6 to 15 mV sigma for each comparator. We split it with hand
  runs at tt (seeds 1 to 4) in which every device but one group carried ``mult=1e8``, which
  removes its mismatch term and nothing else. The rms offsets at y were 9.4 mV for the latch
  PMOS pair (w=1 l=0.15), 3.9 mV for the input pair, 3.5 mV for the clearing pair, 1.5 mV for the
  ladder (2.2 mV at the outer thresholds), 1.2 mV for the latch NMOS pair and 1.2 mV for every
  other device together. The latch PMOS pair, at full overdrive and stronger than the clearing
  pair, released D while DIP was still high, where the first stage has little gain.
- **A slow latch and a larger input network (attempt 1).** Latch PMOS of w=2 l=0.5, latch NMOS of
  w=1 l=0.5, a clearing pair of w=6 l=0.5, an input pair of w=8 l=1 on 75 fF plates and ladder
  units of w=1.38 l=8 gave 24.3 mV at tt (signoff sim, seeds 1 to 10). The split then gave 2.8 mV
  for the input pair, 2.2 mV for the latch PMOS, 0.9 mV for the ladder and 0.8 mV for the
  clearing pair. The long latch devices decided 2 mV only 4 to 7 ns after LAT at ss_cold, and
  comparator 0 decided wrong in cycle 1 of the ramp at tt and ss_cold.
- **The larger input pair disturbs the taps (attempt 2).** With the latch at l=0.25 the ss_cold
  decisions took 2.0 to 2.7 ns again, but the cycle-1 error stayed. The taps then ended phase 2
  2.9 to 3.1 mV away from their quiet level, against 1.3 mV before (tap_settle_mv, hand runner),
  with the same result for a w=8 l=1 pair on 50 fF plates. The larger pair pulls its gates further
  down as the first stage starts, and the gate reset in phase 2 takes that charge from tap 6:
  at tt it fell by 30 mV and had not recovered by the end of phase 2. The outer thresholds keep
  their nominal 1.75 mV, so 0.25 mV of the ramp's 2 mV is left and the disturbance takes it.
- **Second stage and ladder alone (attempt 3).** The input network of the first
  cut (w=4 l=1 pair, 50 fF plates) with the new second stage (latch PMOS w=2 l=0.25, latch NMOS
  w=1 l=0.25, clearing pair w=6 l=0.5) and the w=1.38 l=8 ladder units gives 26.8 mV at tt and
  26.5 mV at ss_cold (signoff sim, seeds 1 to 10, commit 0292058, schematic), with 3.5 to 6.3 mV
  sigma for each comparator. That still misses the 20 mV budget. The split at tt (seeds 1 to 4)
  gives 3.8 mV for the input pair, 1.7 mV for the latch PMOS, 0.9 mV for the clearing pair and
  0.3 mV for the latch NMOS, so the input pair now sets the offset. It can only grow once its
  gates no longer follow the first stage's source, because that movement both lets the plates
  drift and disturbs tap 6.
- **Larger plates and a larger second stage (attempt 4).** The pair's share at y is its own
  offset over the fraction of the plate's step that reaches the gate, Cs / (Cs + Cgate). On the
  w=4 l=1 pair, plates of 100 fF gave 21.3 mV at tt and plates of 150 fF 19.5 mV at tt and
  19.8 mV at ss_cold (commit 51cd817). The phase-1 kick barely moved (239 to 247 fC at tt),
  because the floating gate leaves the plate in series with the small gate capacitance. A w=6 l=1
  pair then gave 18.1 mV at tt, and a latch PMOS pair of w=4 l=0.25 with a w=12 l=0.5 clearing
  pair 17.1 mV at tt and 17.0 mV at ss_cold (commit 07cb95b). The preset devices of w=0.42 lost
  28 decisions to the stronger pull-ups and are now w=1. Plates of 250 fF gave 16.0 mV at tt and
  16.4 mV at ss_cold (commit 870f32f), and the nominal offsets fell from 1.75 to 0.25 mV. None of
  the following was kept. Ladder units of w=2.07 l=12 gave 17.0 mV against 17.1 mV, and a
  w=1 l=0.18 tail 17.9 mV. Plates of 400 fF gave 15.9 mV. A latch PMOS pair of w=4 l=0.5 gave
  15.5 mV at tt, but two of the ten searches at ss_cold printed no offsets, with a nominal delay
  of 4.7 ns. A w=8 l=1 pair gave 15.3 mV at tt with two wrong decisions, a 7.75 ns decision and
  3.0 mV of tap_settle_mv, and 4 pF on tap 6 made tap_settle_mv 4.2 mV without removing the wrong
  decisions. All figures are signoff sim, seeds 1 to 10, schematic.
- **Wrong ramp decisions at ss_hot and ff_cold from a slow gate reset.** The nominal run of
  commit 870f32f at all five corners gave two wrong decisions at ss_hot (comparator 0 in cycle 1,
  tap_settle_mv 3.8) and eight at ff_cold, where each outer and inner comparator repeated its
  previous decision 2 mV past its threshold. Commit 07cb95b already failed at ss_hot, and the
  w=4 pair on 250 fF plates failed at ff_cold with twelve. The w=0.42 native switches reset the
  gates through the larger plates too slowly, so part of each decision's pull on the gates
  remained in the next cycle. Reset switches of w=2 l=0.5 remove every wrong decision at the five
  corners and halve tap_settle_mv (1.30 against 2.35 mV at ss_hot, w=4 pair, hand runner), so the
  slow recovery of tap 6 in attempt 2 was probably the same slow reset. With them the w=6 pair
  gives 16.7 mV at tt and 17.1 mV at ss_cold (commit 404bdaa), and w=1 switches gave 16.3 mV at
  tt but 3.4 mV of tap_settle_mv at ss_hot. The w=8 pair still failed at ss_hot with w=2
  switches (4.2 mV, two wrong decisions).
- **Present design (attempt 5).** A w=8 l=1 pair on 250 fF plates with gate reset switches of
  w=4 l=0.5, the latch PMOS pair at w=4 l=0.25, the clearing pair at w=12 l=0.5 and the
  w=1.38 l=8 ladder units give 14.9 mV at tt and 15.0 mV at ss_cold (signoff sim, seeds 1 to 10,
  commit 1650936, schematic), with 1.8 to 3.4 mV sigma for each comparator. The split at tt
  (seeds 1 to 4, hand runner) gives 2.25 mV rms at y for the input pair and 1.26 mV for the latch
  PMOS. On commit 870f32f (w=6 pair) it gave 2.3 mV for the pair, 0.74 mV for the latch PMOS,
  0.7 mV for the ladder (0.9 mV at the outer thresholds) and 0.47 mV for the clearing pair. Four
  seeds resolve these figures to about 15 %.
- **Checks of the present design.** The nominal comparator bench at the five corners (signoff sim)
  has no wrong decision and no preset error. The nominal offsets lie within 1.25 mV except at
  ss_hot (1.75 mV at the outer thresholds). Decisions come within 3.55 ns of LAT (ss_cold), the
  kick is at most 348 fC (ss_hot, 267 fC before) and tap_settle_mv at most 2.81 mV (ss_hot). The
  seven draw at most 0.59 uA idle (ff_hot, 0.39 uA before). The precharge fault, applied by hand,
  gives 98 wrong decisions at tt and ss_cold. With the extracted OTA, ota_settle gives 0.0103 mV at
  tt and 0.0127 mV at ss_hot, with kick recovery in 31.4 and 38.1 ns (29.4 and 36.1 ns before). The
  DAC bench, whose copy of the flash input network follows the cell, gives an integrator gain of
  0.49909 at tt (0.49910 with the old network). One conversion at tt gives CODE 295, y[64] of 178.7
  mV and 0.176 mA of supply current against 0.161 mA before. Its CPU time moved with the machine's
  load, 98 s for the old comparator and 101 s for commit 404bdaa in runs one after the other, so
  the comparator does not change it.

- **Two wrong decisions at sf, 1.62 V, -40 C with high passives.** ``make crossed`` on the present
  design (commit 3c55977) failed the ramp's +-2 mV decisions there, and its nominal
  outer thresholds sat 1.75 mV off at ss_hot and at that crossing, growing with the threshold
  (0.25, 0.75, 1.25, 1.75 mV for thresholds 0 to 3/7 V). The cause is the y switches' channel
  charge, which they leave on the plates as P1 opens: the plate at the lower level sees more gate
  drive and takes more charge, so the error follows the threshold. Plates of 150 fF to VSS in
  place of 76 fF (hand runner) removed the wrong decisions and brought the outer offsets to
  1.25 mV at four corners, but raised the phase-1 kick to 455 to 506 fC and tap_settle_mv to
  3.7 mV at ss_hot. Not kept. Shorted native dummies of the y switches' size on P1B take the
  charge back instead: every nominal threshold then lies within 0.25 mV (the search's step) at the
  five corners and at the crossing, with no wrong decision, the kick unchanged (307 fC at tt) and
  tap_settle_mv at most 2.6 mV (ss_hot). The offset row gives 15.0 mV at tt and 14.1 mV at
  ss_cold, ota_settle 0.0105 mV with kick recovery in 31.4 ns at tt, and one conversion at
  +0.45 V 0.175 mA (signoff sim, schematic comparator, extracted OTA). The cell has 22 transistors.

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
- **Cascode margin of 39.7 mV at ff, 1.62 V, 105 C with low passives**, against the 50 mV of
  cascode_headroom (``make crossed`` on commit 3375726, schematic OTA). With y at the top end of
  its range (1.114 V) the PMOS stack has about 170 mV left over its two saturation voltages, and
  the cascode level VCP gave 128 mV of it to the top sources and 40 mV to the PMOS cascodes. The
  low passives raise every bias current, so both VDSATs grow, while the level is a ratio of
  resistors and does not move. The figures below are from ota_op and ota_ac by the hand runner
  (schematic OTA) on that commit with RPO changed.

  - Attempt 1, RPO from 47 k to 43 k (l = 90 um). The cascode margin at the crossing rose to
    59.8 mV (then set by the sinks) and the top sources kept 103 mV, but the top sources' shorter
    VSD cost gain: 65.98 dB at the crossing against the 66 dB row, and 67.12 dB at ff_hot. Not
    kept.
  - Attempt 2, RPO 44.6 k (l = 94 um). The crossing gives 54.6 mV of cascode margin, 114 mV for
    the top sources and 66.24 dB of gain, and fs, 1.98 V, 105 C with low passives 66.52 dB. At the
    locked corners every margin holds (cascode_headroom unchanged, least 65.4 mV at ff_hot, set
    by the NMOS cascodes) and the gain falls by 0.2 to 0.5 dB, to 67.32 dB at ff_hot. Kept.

  A larger margin on both rows needs a lower VDSAT in the PMOS stack, that is wider or more top
  source or cascode fingers in the drawn OTA. We have not redrawn it for this.
- **No operating point in the AC bench at ss, 1.62 V, -40 C with low passives and at sf,
  1.62 V, -40 C with high passives.** Gmin and source stepping failed, and the transient
  operating point that ngspice falls back on left SUM at 1.1 to 1.3 V with the 1e9 H bias
  inductors open. The bench's guard refused it and printed no figure. Starting guesses for the
  CMFB control node and the tail, a smaller gmin, and KLU with 1,000 iterations all failed the
  same way. The fixed starting guesses were the cause: at the first crossing the tail sits at
  1.22 V against a guess of 1.02 V, the folds at 0.30 V against 0.35 V and the CMFB control at
  0.82 V against 0.77 V. The bench now solves its operating point twice. The first solve pulls
  the outputs to VCMO, SUM to VCMI and the control node to VBN through 1 S each, which opens the
  high-gain loops and gives every node a DC path, so even the transient fallback reaches the
  right state. The second solve is the real network, started from the first one's levels. At
  both crossings the first solve still needs the fallbacks and the second converges by plain
  Newton, with 72.6 and 73.7 dB of gain, 73.7 and 77.5 degrees differential and 81.9 and
  82.9 degrees common-mode margin (schematic, hand runner, in the order above).
- **No operating point in the settling bench at fs, 1.62 V, -40 C with high passives.** The DC
  solution failed as above, the transient operating point dropped the ``.ic`` values, and the
  bench's guard printed no error figure. Nodesets on every node from a converged solution at
  the same crossing fixed it. At ss_cold, guesses for the comparators' preamplifier tails and
  outputs were enough, while this crossing also needed the latch outputs and phases. The settling
  bench now uses the same two-step start as the AC bench. Its first solve holds every ``.ic``
  node with a 1 S pull, which, unlike ``.ic``, stays in the transient fallback. The latches and
  phases start from the levels that PRESET and a low CLK give them. The error is then 0.0051 mV
  at this crossing (schematic, hand runner). The operating-point bench got the same start.
- **A bench with ``.if`` failed to load in the hand runner.** ngspice evaluated every
  parameter of the kit's capacitor models, many of them undefined (``crdlm1`` and others), and
  stopped. The pulls of the first solve are therefore voltage-controlled current sources whose
  gain is set to zero for the second solve, rather than elements left out by ``.if``.
- **A plot name changed by the two-step start.** After ``reset`` the AC bench's plots are
  numbered on, so the fixed name ``op1`` pointed at the first solve, and in one draft the
  guard read a vector that did not exist and passed silently. The bench now keeps the plot name
  and the guard's verdict in variables, and a run with the guard forced to reject prints
  "operating point rejected" and no figure.

Layout
------

The layout figures are from ``signoff run signoff/ota.toml`` on the GDS of ``make layout``.

- **Wells and implants of stacked rows 0.04 um apart.** Each row's nwell and tap implant ended
  just short of the next row's, which broke nwell.2a, nsdm.1 and psdm.1 in the KLayout deck and
  hvi.5 in Magic. Rows on one well now share a ring side, and a change of well leaves 2 um.
- **Contacts of a shared ring side placed twice.** The two rows centred their contacts on rings
  of different widths, so the cuts overlapped with an offset (156 mcon.2 errors). Ring contacts
  are now placed on a pitch grid from the origin, and both rows draw the same cuts.
- **1.1 pF of extracted wiring in the first cut.** Every met3 trunk ran the full height of the
  block. The trunks now end at the last row of their net, and the wiring fell to 852 fF. OUTP and
  OUTN still carry about 80 fF each because they reach the capacitors, the CMFB switches and
  both cascode rows.
- **No operating point in ota_settle at ss_cold with an earlier drawing.** Dynamic and true gmin
  stepping and source stepping all failed, ngspice fell back on a transient operating point that
  drops the ``.ic`` values, and the bench rightly printed no error. The schematic converges with
  dynamic gmin stepping alone. In hand runs of that netlist, neither removing every extracted
  capacitor nor merging the fingers back into 36 devices helped, while giving the ten native
  CMFB devices the schematic's junction areas did, and so did ``.option rshunt=1e12`` (error
  0.0069 mV). The present drawing has the same devices and junction areas, and its operating
  point converges with dynamic gmin stepping (error 0.0035 mV). The point is therefore marginal
  at ss_cold and can be lost by a change as small as the order of the extracted netlist. Note
  that on CMC, BASEP and BASEN, Magic's junction areas add up to about 1.7 times the drawn
  diffusion, because each S=D dummy carries its whole net's area on one terminal and a strip of
  it on the other. A later run of the same bench found no operating point at ss_cold on the
  present drawing and on the schematic alike. The two-step start described under crossed
  corners fixed it, and the extracted OTA now gives 0.0035 mV at ss_cold with both solves
  converging by plain Newton.
- **The headroom row could not read the extracted OTA.** The operating-point bench read vds and
  vdsat of the tail, top sources and sinks by device name, and Magic's netlist renumbers the
  devices, so the run stopped on "no such vector as mtail". The bench now places one unit of
  each current source outside the IP, driven by controlled sources that copy the labelled
  drain (``tail``, ``topa``, ``topb``, ``draina``, ``drainb``), gate and supply levels, and
  reads vdsat from these replicas. On the schematic the replicas read 0.3 to 1.2 mV above the
  device readings (least margin 159.1 against 158.0 mV at tt and 121.6 against 120.7 mV at
  ss_cold, hand runner).

Run cost and operating points
-----------------------------

- **10.7 CPU minutes for one conversion at tt**, against a budget of 4. The print step of 0.5 ns
  also capped the time step at 0.5 ns, and the XSPICE bridges cut trtol from 7 to 1 for the
  whole circuit. A print step of 5 ns and ``set xtrtol=7`` bring it to 3.2 to 4 minutes, with
  the same CODE (295 at +0.3 V) and y[64] within 0.1 mV of the 0.5 ns run.
- **Operating point by source stepping at every corner but tt.** The bench's starting guesses
  were the bias levels at tt. From them Newton failed at the other four corners, and after gmin
  stepping failed, source stepping took 3,800 to 4,800 iterations (about 20 CPU seconds) and
  left every comparator latch metastable, with SET and RESET at 0.76 to 0.92 V and D0 at 0.63 V
  at ss_cold. Guesses on the bias and the latches alone did not help, and no subset of the nodes
  that we tried was enough. The bench now gives every node a starting guess from the operating
  points of the five corners, chosen by VDD, and every latch a decided state. Newton then
  converges in 16 to 30 iterations at all five corners.
- **Operating point by stepping again after the two-stage comparator.** The second stage and
  its stores (TAIL2, AMP2N, AMP2P, MIDN, MIDP, GATEN, GATEP) had no starting guess and started at
  0 V. Every one of them has a DC path in phase 2 (MIDN and MIDP through XMSTN and XMSTP to VCMI,
  the latch gates through XMST2N and XMST2P to VSS, the stage outputs through their loads), and no
  guess contradicted them. Still, Newton and gmin stepping failed at tt, ss_cold and ff_cold
  (hand runner), and source stepping or the transient fallback left the latches metastable (D0
  to D6 at 0.59 V and SET and RESET at 0.86 V at tt). A guess on any one of TAIL2, MIDN or the AMP2 pair was
  enough at tt. The generator now sets MIDN and MIDP to VCMI and the latch gates to 0 V by rule,
  and its own operating point starts from its rules, so a file older than a change of the
  comparator still converges.
- **The guess generator wrote a file that no corner could solve from.** Three faults showed once
  it ran on the new comparator. Its plain ``op`` ignores ``.ic``, so SUM floated and the OTA's
  nodes were written at the rails. Its rail rule took anything below 10% of VDD as 0 V, which put
  the bias resistor's node (49 mV) at the bias's zero-current state. And it accepted the levels of
  a transient fallback, which drops every ``.ic``. The generator now reads the operating point of
  a 1 ps transient, treats a node as a rail only within 2% of VDD, and stops on a fallback. From
  the regenerated file the operating point converges directly in 16, 19, 30, 20 and 20 iterations
  at tt, ss_hot, ss_cold, ff_cold and ff_hot (extracted OTA, +0.3 V), and a second run writes the
  same file. A conversion at +0.3 V gives CODE 295 at tt and ff_cold (hand runner), and dc_transfer
  at ss_cold gives 26, 127, 228, 328 and 429 (signoff sim).
- **No operating point in ota_settle at ss_cold with the two-stage comparator.** Both solves
  failed and fell back to the transient operating point, and the guard printed no error. With the
  second stage's nodes in the bench's guesses, ss_cold solved directly, but at ff_cold both
  solves still needed source stepping. A hand run of the first solve there (extracted OTA) fell
  back after 6,424 iterations, and took 29 once the phase generator's inner nodes and the
  bootstrap nodes (BT, BB, G, K, GX) were guessed as well. Neither group alone was enough. The
  bench now guesses both groups and carries them into the second solve. Both solves then converge
  directly at all five corners, and the error is 0.0024 to 0.082 mV.
- **dc_transfer held five ngspice processes in one slot of the sign-off run.** The sign-off run
  starts as many benches as it has cores, and a clean-clone run on 8 cores held 28 processes,
  so dc_transfer at ff_cold passed its 40-minute time-out. The five conversions now run one after
  another, and the bench never holds more than one process.
- **Twice the Newton iterations per time point at -40 C with a tt or ff process** (mended later, see below).
  Over the first 2.5 us at +0.3 V (schematic, seed 1, the conversion deck stopped early) a
  conversion at tt and -40 C took 11.4 iterations per accepted point, against 6.0 at 27 C. For
  diagnosis we replaced one block at a time by ideal sources (bias, bootstrap, controller
  buffers, DAC drivers, OTA, comparators), and none of them lowered the count.
  Ideal phase signals brought it to 4.4 (3.7 at 27 C), and ideal copies of the phase generator's
  outputs to 7.0 (6.4 at 27 C), but buffering the phase inputs of any one block, or any one group
  of phase signals, changed little. The slowdown appears without this design as well. A plain
  chain of four minimum-length inverters takes 7.4 iterations per point at ff, 1.98 V and -40 C,
  against 3.2 at 27 C, 3.7 at tt and 3.4 at ss at -40 C. It falls with VDD (5.8 at 1.8 V and 4.5
  at 1.62 V) and with temperature (4.6 at 0 C), and 20 fF on the chain's inner nodes removes it.
  We found no node in the converter that oscillates or fights, and the output curves of both
  devices are smooth at -40 C, so we read it as a property of the models in fast switching
  logic and left the circuit as it is. The direct operating point and KLU bring a whole
  conversion at ff_cold to 201 CPU seconds.

- **Cold Newton cost with wire loads on the logic nodes** (mended later, see below). The inner nodes of the
  phase generator, the first stages of the controller buffers and INTEN, the DAC drivers, the
  bootstrap nodes and KICK had no wire-load estimate. They now carry 2 to 5 fF, and the ladder
  taps 10 to 25 fF, by the rule stated in the phase generator's netlist. The loads do not
  remove the cold cost. At +0.3 V (schematic, KLU, one thread, conversion deck with
  ``rusage all``) the first 2.5 us took 11.3 iterations per accepted point at tt and -40 C
  (12.2 before) and 15.6 at ff_cold (14.2 before), against 5.7 at tt and 27 C (6.4 before).
  A whole conversion took 170 CPU seconds and 14.4 iterations per point at ff_cold (172 s and
  14.9 before) and 57 s and 6.2 at tt (54 s and 6.5 before). CODE stayed 295 and k[65] 5, y[64]
  moved from 188.2 to 189.2 mV at ff_cold and stayed 181.1 mV at tt, and the operating point
  converged directly in 20 and 16 iterations.

  The phases bench alone shows the effect, 7.5 iterations per point at ff_cold against 4.6 at
  ff, 1.98 V and 27 C with a 5 ns print step. The extra iterations fall where the two driver
  chains switch (P1E to P1 and Z2 to P2B), and Z2 rings to 2.13 V in the solution. More load is
  not the lever. With 20 fF on every node named above the conversion still took 14.3 per point
  at ff_cold, and 100 fF on every inner node of the phase generator left 5.8 in its bench. The
  count also stays without junction areas (6.6), with the body resistor network switched off in
  a copy of the models (7.5), and with a larger gmin or itl4 of 30. A time step held below
  0.2 ns makes both temperatures equal, but it triples the iterations.

  In the phases bench the non-overlap grew by 0.15 to 0.5 ns at the five locked corners (least
  3.63 ns at ff_hot and 1.62 V, 3.47 ns before), because the delay nodes and the latch outputs
  carry 3 fF more. The head start of P1E, the LAT delay and the edges moved by less than 0.03 ns.
- **Cause of the cold Newton cost: wide nfet_01v8 at minimum length.** A chain of four inverters
  at ff, 1.98 V and -40 C (ngspice, 4 us, Newton iterations per accepted point) takes 3.5 with
  NMOS of 0.42 to 0.65 um at L = 0.15 um, but 5.0 to 9.2 with NMOS of 0.74 to 5 um, against 3.4 to
  3.7 at 27 C. The width of the PMOS changes nothing, and at L = 0.18 um a 2 um NMOS takes 3.6.
  So the kit's ff model of a wide nfet_01v8 at minimum length is what Newton struggles with at
  -40 C. Every NMOS wider than 0.65 um in the phase generator, the controller buffers, the
  comparator's preset and set-reset latch and the sampler is now drawn at L = 0.18 um. One
  conversion at ff_cold and +0.3 V (hand runner, two-stage comparator) took 283 CPU seconds
  before, 216 s with the logic changed and 178 s with the sampler's switches as well, with
  CODE 295 in each. The phase non-overlap stays at least 3.65 ns and the settling error at
  0.082 mV at ff_hot. The OTA's chopper switches (4 and 10 um at L = 0.15 um) keep their size,
  because they switch once per conversion and the OTA is drawn.

Controller testbench
--------------------

The controller passed its testbench and its reset test on the first run (``make controller-bench``,
Icarus 13.0, front-end model with the ideal and the non-ideal case files, 23 conversions each). It
gave no failed check and no unknown output. We also ran both testbenches, with the ideal case file, on thirteen hand-made
changes of ``rtl/controller.sv`` in a scratch folder: CHOP a cycle early or never back low, k[1] or
k[65] left out of CODE, a LAST of 64, PRESET in cycle 2, RSTI for two cycles, INTEN into cycle 65,
EOC never asserted, CODE changed in cycle 1, and no reset of the sum, CHOP or EOC. Every change gave
failures. The three without a reset also gave unknown outputs in the reset test, and the one
without EOC stopped the reset test, because it registers no CODE.

- **vvp could not open its image.** ``binnacle.icarus.run`` writes ``FOLDER/TOP.vvp`` and then
  starts vvp inside FOLDER, so a relative run folder names a file that does not exist from there.
  The runner now resolves the folder itself.

Controller flow
---------------

The controller went through the stock OpenROAD flow on sky130hd at the first attempt, with no
routing violation and no negative slack (``make flow``). Two points needed care.

- **Removal checks on RST_N before repair.** After the clock tree was built, the registers'
  reset pins missed their removal check, the worst by 0.99 ns (30 endpoints, both corners in
  one timing run). RST_N has a minimum input delay of 0 ns, while the clock reaches the registers
  about 0.26 ns late and the removal time is about 0.26 ns at the fast corner. The hold repair
  in our hook after the tree placed two delay cells on RST_N, and the routed layout meets
  removal with 0.48 ns to spare at the fast corner.
- **Choice of the slow Liberty.** At 1.60 V the ss view at -40 C is slower than the one at
  100 C (8.04 against 8.16 ns of setup slack on the same routed layout), so the flow and its
  timing use the cold view.

Model
-----

The model's figures are from ``signoff sim signoff/binnacle.toml model`` (extracted OTA) unless
the entry names the schematic.

- **The model slewed a smaller step than the transistors.** The first model started each phase 2
  from y, but charge sharing first throws y against the step, by 0.38 V for the full-scale step
  at tt (ota_settle, extracted), so the OTA slews 0.95 V, not 0.571 V. With the tail's gate on
  VCP (schematic, ss_cold) the step was still 857 mV from its end 90 ns into phase 2, against
  about 0.35 V by the model's equations. The model now throws y by kick_ratio times the step, which ota_settle
  measures (0.67 at tt, 0.89 with that fault).
- **The whole phase-2 error stayed in y.** With the kick, the same fault gave 3 dB of SNDR,
  because the model kept y where phase 2 left it. Only the charge left on the units when phase 2
  ends is lost, Cu_tot / (Cf + Cu_tot + Cp) of the output's error (about 0.2), and the hold phase
  settles the rest. With that share the fault's parameters give 52.7 dB. The hold phase is
  assumed to complete.
- **Gate capacitance 1000 times low in the Cp estimate.** Cox was written in fF/um2 with the oxide
  thickness in nm, which gave 1.25 fF for the input pair in the first run at tt. It is now
  8.32 fF/um2 (1.25 pF for the pair's gates), and a test holds its value.
- **The noise bench rejected a faulted OTA.** It required the output common mode within 20 mV of
  VCMO, and with the tail's gate on VCP the DC servo left it 57 mV low at ss_cold, so the model
  bench stopped with no figure, which a fault run cannot count. The bench now accepts the
  operating point as ota_ac does (SUM at VCMI and the bias on) and prints the common-mode error.
- **A fault in cells/ota.spice alone does not reach the converter's benches.** They simulate the
  OTA extracted from the GDS that layout/ota.py draws. With the tail's gate moved to VCP in the
  schematic only, ota_ac at ss_cold still gave 73.7 dB and 40.7 MHz, the unpatched figures,
  against 72.6 dB and 4.1 MHz for the patched schematic. The planted OTA fault therefore patches
  the layout script as well.
- **No plausible OTA slip that we tried takes the model's SNDR below 48 dB.** Incomplete linear
  settling is a gain error common to the input and the reference, and the leak of finite gain is
  small over 64 cycles. In the model alone (ideal set otherwise) the OTA gain must fall to about
  15 dB (14 dB gives 46.5 dB of SNDR, 20 dB gives 51.6 dB), or the slew rate below about
  0.002 V/ns with a kick of 0.9 and Cp of 1.33 pF (0.0015 V/ns gives 45.5 dB, 0.0025 V/ns gives
  52.7 dB), before the SNDR drops under 48 dB. The tail on VCP (extracted, ss_cold) gives 0.0049 V/ns, a 56 ns time constant and
  57.9 dB of gain, and the model still gives 53.3 dB. The fault is caught by the settling row
  instead (602 mV at 90 ns against 2 mV), which the fault entry names.
- **Two more OTA slips left the model's SNDR where it was.** We ran the model bench at ss_cold
  with the OTA's schematic patched in a scratch copy of the tree (``signoff sim
  signoff/binnacle.toml model --corner ss_cold --schematic``, commit ee01ef3 plus the patch).
  The output cascodes at their minimum lengths (0.15 um NMOS, 0.35 um lvt PMOS) gave 58.0 dB of
  gain and 53.85 dB of SNDR, and the sinks at 0.15 um gave 61.4 dB of gain, 207 uV of sampled
  noise and 53.87 dB, against 53.86 dB unpatched. Both would fail the OTA gain row (66 dB),
  and neither moves the model. With tail_on_vcp that makes three slips, so the OTA fault stays
  on the settling row and the model's part stands in ``signoff/pending``.

Block run cost
--------------

The figures below are from ``signoff sim`` of ota_settle and the comparator bench (extracted OTA)
and from the same decks run by hand with the corner's header, at 1 ngspice thread.

- **A 0.2 ns step left y drifting in a settled phase 2.** At ff_cold the old ota_settle deck
  (``tran 0.2n 1915n``) read an error of 0.033 mV and tau of 2.46 ns, because y crept by 33 uV
  over the 1 us phase 2. A run with a 0.1 ns step showed no creep, 0.0026 mV and 2.44 ns, so the
  creep was numerical. The deck now takes steps up to 2 ns outside the step's first 80 ns and
  reads 0.0028 mV and 2.43 ns there. At tt and ff_hot it agrees with the old deck within 0.005 mV
  and 1 %.
- **A larger time step alone lost the kick.** With a 1 ns ceiling and the default truncation
  tolerance, the kick ratio at tt read 0.36 instead of 0.66, because the peak at the start of
  phase 2 lasts about a nanosecond. A 2 ns ceiling and trtol=3 missed it as well (0.52). trtol=1
  finds it (0.661), and a sine on a capacitor of its own, present only in the first 80 ns of
  phase 2, holds the step short enough for tau (3.29 ns, against 3.14 ns without it).
- **One reset cycle was not enough at ff_hot.** With the preset cycle two cycles earlier, the
  final y at ff_hot moved by 0.17 mV and the error at 90 ns read 0.120 mV against 0.082 mV, since
  a slow part of the start-up was not over. The three reset cycles stay. Phase 2 now ends after
  500 ns, where y at ff_hot is within 1 uV of its value after 1 us.
- **The threshold search is not stable to a coarser step.** A 2 ns ceiling in the search moved
  nominal offsets from 0.25 to 0.75 mV in size. Adding one node to the circuit (a controlled
  source to select the step schedule) flipped the sign of comparator 3's nominal offset at tt.
  Its threshold lies so close to the ideal one that the first decision, taken there, follows the
  numerical noise. The search keeps its step and circuit, and only its schedule changes: six steps
  from 8 mV, and the old eight from 32 mV only when an estimate ends at 15.75 mV. At tt, ss_cold
  and ff_cold it gives the old offsets exactly.

DAC run
-------

The DAC figures are from ``benches/dac.sp`` by the hand runner (schematic OTA) or by ``signoff
sim signoff/binnacle.toml dac`` (extracted OTA), as each entry says. CPU times were taken with
five to seven other simulations on the 8-core machine.

- **144 CPU seconds at tt for the first cut** (hand runner). It ran 2.5 us with a 0.2 ns step
  limit, three reset cycles and the seven comparators in full. A 2 ns limit gave the same units
  and g to 1e-5 in 34 s, and the comparators' input network in place of the
  comparators took it to 19 s. With one reset cycle the bench took 25 s at tt and 48 s at
  ff_cold (extracted), where Newton needs 8.5 iterations a time point against 4.7 at tt. The
  settling cycle below brings it to 28 and 47 s.
- **Figures that ngspice did not print.** ``echo "dac_unit_$unit = $&dac_unit_$unit"`` gave
  "no such variable", because the ``$&`` expansion ends at the loop variable, and
  ``"y_end_$cycle""_v"`` kept its quotes. The value now goes through a plain vector, and the
  name is written ``y_end_{$cycle}_v``.
- **Unit 0 read 0.9995 at ff_hot** (model bench, extracted, commit 9bf278e). The opening cycle
  followed the reset directly, and y at its end was 85 uV from where the later cycles put it, so
  the first step came out short. A settling cycle now comes between the reset and the opening cycle,
  and unit 0 reads 1.00007. Unit 6, which flips in the last cycle, then read 0.99975 at ff_hot,
  with the last step 37 uV short of the others' trend. A longer transient gave the same, and
  the cause is still open. The other four corners stay within 4e-5.

DAC drivers
-----------

Each unit side is now a reference inverter on VREFP and VREFN, driven by its decision, and a
transmission gate from the inverter to the bottom plate. The figures are from ``benches/dac.sp``
at tt by the hand runner (schematic OTA), or from copies of it in a scratch folder where the entry
says so.

- **Gates on the phase generator's P2IB and on P2I moved g by -0.8 %.** P2IB leads P2I by one
  stage, so the PMOS half opened at the end of phase 2 while the top-plate switch still
  conducted. The NMOS half on P2I opened before it as well, because it needs about 1 V on its gate
  to pass VREFN, while the native top-plate switch conducts down to about 0.5 V. The channel
  charge of both reached Cf, and g read 0.49554 against 0.49997 for the old drivers. A local
  inverter on the PMOS alone gave 0.49822. Two local inverters in series, P2IBL for the PMOS and
  P2ID for the NMOS, restore the old order (top plate, then PMOS, then NMOS) and give 0.49966,
  or 0.49980 with the wire loads of the cell as committed. The units stayed within 3e-5 of their
  mean in every case.
- **Decisions released before P2I fell.** In a copy of the bench whose decisions sit both low in
  phase 1 and arrive 3 ns after P2I rises, as the comparators' reset state will, the window first
  ended 0.2 ns before P2I fell, because its width used the bench's own ``hold`` parameter, which the
  second solve sets to zero. Every plate then headed for VREFP while the gates were still on, and g
  read 0.49775 against 0.49980 with held decisions (0.49767 with a 0.2 ns step, so not numerical).
  The NAND drivers had left a plate floating when both decisions were low, while the gates pass
  whatever the inverter drives. With the window ending 0.4 ns after P2I's mid-fall, g read 0.49988,
  and with 2 ns, 0.49987. D and DB must therefore hold until P2ID has fallen, 0.47 to 0.73 ns after
  P2I's mid-fall at ff_hot and ss_cold.

Output range ends
-----------------

Figures are from ``signoff sim signoff/binnacle.toml ota_op ota_ac`` (extracted OTA, commit
67439a1) unless the entry names the schematic.

- **The cascodes lose saturation at the hot corners.** With the differential output held at
  +-0.57 V about VCMO, the least Vsd - Vdsat is -90.7 mV at ss_hot (PMOS cascode, 64 mV of Vsd
  against 155 mV of Vdsat in triode; the NMOS cascode has -18.3 mV) and -51.8 mV at ff_hot
  (NMOS cascode). The DC gain at the ends falls to 48.5 dB at ss_hot and 45.1 dB at ff_hot. The
  NMOS side has the room: at ff_hot the 0.54 V low end holds the sinks' 254 mV and the
  cascodes' 147 mV of Vdsat with 137 mV over, but the sink level (5 uA into RN) puts 174 mV of it
  on the sinks. The PMOS side has not: at ss_hot the 0.51 V from the 1.11 V top end to VDD holds
  the top sources' 296 mV, 10 mV of source chopper and the cascodes' 122 mV, which leaves 83 mV
  for two margins of 50 mV. The top sources' Vdsat is set by the 5 uA unit on VBP, which the
  comparators share. Not fixed, see below.
- **A slower-rising VCP level did not rise more slowly.** As a first mend (schematic OTA,
  ss_hot and ss_cold) we drew the PMOS cascodes as 8 units (Vdsat 96 mV at ss_hot), put the bias
  cascodes at that density, made MPC5 an lvt device of L = 8 um with RP at 10.5 k, and cut RN to
  52 k. The NMOS side then met (cascodes 75.7 mV, sinks 96.5 mV at ss_hot), and so did the PMOS
  cascodes (86.8 mV), but the top sources kept 14.9 mV at ss_hot and 8.7 mV at ss_cold, and
  tail_headroom fell to 13.2 mV. The long diode's VSG step over the cascodes was meant to grow
  more slowly with temperature than a PTAT level. In the bias its source sits near VDD, without
  the body effect of our device sweep, and the source level came out at 0.217 V below VDD at
  ss_cold and 0.323 V at ss_hot, a ratio of 0.67, as for PTAT. The change was not kept. DRC
  and LVS of the 8-unit cascodes passed (``signoff run signoff/ota.toml --only drc,lvs``).
- **Why no second mend was run.** Every level this bias can make (a PTAT current into a
  resistor, or a VSG step) rises with temperature about as fast as the top sources' Vdsat (200 mV
  at ss_cold, 296 mV at ss_hot), so their margin at ss_cold is about 0.67 times that at ss_hot.
  50 mV at ss_cold needs about 75 mV at ss_hot, and the cascodes then need a Vdsat under about
  80 mV at ss_hot, which takes about 16 units of the present size and four times their
  capacitance on the source node. VCMO is the comparators' centre tap, so the range cannot move down from the
  ladder alone. What is left needs a change beyond the OTA and its bias: a VBP unit of lower
  density (the comparators' tails share it), a VCMO tap of its own for the OTA, or a cascode
  level made with a temperature-flat part. The row stays failing at ss_hot and ff_hot.
- **Mended with a gate line of their own for the top sources.** The second mend went to the
  cause, the top sources' 5 uA units on VBP. They now take their gate from VBPO, a line of the
  bias cell whose diode (four w = 2, l = 1 units sharing 5 uA, cascoded at the OTA's source
  level) runs at a quarter of the tail's current density. Each top source is 16 such fingers, so
  its Vdsat is 110 mV at ss_cold and 180 mV at ff_hot instead of 200 to 330 mV. The OTA's cascode
  level VCP is now a branch of its own, 5 uA into RPO (47 k), which puts the source node 0.21 V
  below VDD at ss_cold and 0.34 V at ff_hot. Because the top sources' Vdsat now rises with
  temperature as a PTAT level does, both ends of the PMOS stack keep their margin at the cold
  and the hot corners. The bias cell's own cascodes stay on the old level (now VCPB), so VBP and
  the comparators' tails do not move. RN went from 70 k to 50.5 k, which moves the sink drain
  level down by about 100 mV at the hot corners and shares the room below the low end between
  sinks and NMOS cascodes. Extracted OTA at commit 31596ae (``signoff sim signoff/binnacle.toml
  ota_op ota_ac``, every corner): cascode_headroom is met at every corner, least 64.9 mV at ff_hot
  (NMOS cascodes), and tail_headroom least 68.1 mV at ff_hot (sinks). The price is gain: the DC
  gain fell by 2 to 3 dB at every corner, to 67.5 dB at ff_hot against the 66 dB row. The sinks'
  lower drain level and the top sources' lower overdrive both cost output resistance, and we
  have not separated the two. The gain at the range ends rose from 48.5 dB to 62.1 dB at ss_hot and
  from 45.1 dB to 58.5 dB at ff_hot. The two new bias branches add 10 uA to the converter's
  supply current, and the OTA itself draws 1 to 2 uA more (102.8 uA at tt).

  The other rows were run on the same tree (extracted OTA, bias and the rest from their
  schematics). ota_ac met gain, both phase margins and cm_error at every corner (binnacle-chop
  datasheet, section OTA). ota_settle left 0.0124 mV at ss_cold and 0.010 mV at ff_hot at 90 ns. startup
  settled in 9.92 us with 3.74 uA at ss_cold and in 6.81 us with 7.06 uA at ff_hot. The range-end
  part of ota_op now holds each end for 0.7 us with a faster servo integrator, and misses the
  target by under 0.2 mV. ota_op took 49 to 70 CPU s a corner at a load of 5 to 7, against 77 and
  89 s for the 6.2 us run at the same load. With ``range_ends=0`` it stops at 3 us. ota_ac at
  tt and ff_cold still takes 88 and 118 CPU s, because its solves fall back to source stepping
  at tt and to a transient operating point at ff_cold. The other corners take about 10 s.

Conversion cost
---------------

The figures below are from one conversion at +0.45 V (the supply deck, extracted OTA of commit
3c0071a) run by hand with ``rusage all``, alone or beside one to seven other ngspice runs on an
8-core machine. CPU seconds moved by up to 30 % with the load, so settings were compared by their
Newton iterations and time points, and accuracy by CODE, k[65] and the residue reading.

- **Where the time goes.** At tt the conversion took 12,781 time points (2,222 rejected) and
  61,397 Newton iterations on 3,372 equations, 329 CPU s, of which 257 s was loading the devices.
  At ff_cold it took 14,681 points and 104,154 iterations, 518 CPU s. About 4 ms a Newton
  iteration goes into some 600 MOS evaluations, and a 200 ns cycle holds about 145 points, most of
  them within a few ns of the clock and latch edges.
- **Device bypass moved the ff_cold reading.** ``.option bypass=1`` saved about 16 % at tt and
  moved y[64] by 1.1 mV, but at ff_cold it moved y[64] by 11 mV (0.34 mV at the input, 0.08 LSB)
  and CODE by one, against a limit of 0.05 LSB, and saved 8 %. Not kept.
- **Looser tolerances took out time points, not iterations.** Over the first 6 us at ff_cold,
  reltol = 3e-3 cut the points by 27 % and the iterations by 8 %, chgtol = 1e-13 the points by
  29 % and the iterations by 7 %, and a 20 ns largest step the points by 10 % and the iterations
  by 4 %. abstol = 1e-10 with vntol = 1e-5, and rshunt = 1e12, changed nothing. Gear integration
  added 57 % of points. The Newton iterations gather at the switching edges, so the step control
  reaches only a small part of the cost. Only the 20 ns largest step is kept, whose reading at tt
  moved by 0.01 mV at the input.
- **The ff_cold iterations are not the co-simulation and not the short devices.** With the
  controller replaced by fixed sources the iteration count was the same to 0.01 %. Every NMOS at
  L = 0.15 um drawn at 0.18 um cut the iterations by 3.5 %, and every pfet_01v8 at 0.18 um added
  4 %.
- **The extracted OTA carried every finger as its own device.** Magic's netlist of the OTA holds
  126 transistors where the schematic has 40 with m. The converter's benches now simulate that
  netlist with the parallel fingers joined (``binnacle/fingers.py``, ``make layout``), 36 devices
  with m and mult, which gave ota_ac's figures at tt to 0.001 dB and 0.001 deg. The joined OTA
  with the 20 ns step took 57,991 iterations and 11,355 points at tt against 61,397 and 12,781.
- **The DAC bench missed the OTA's new bias line.** It was written beside the change that gave the
  OTA's top sources a gate line of their own, kept the old port list, and stopped with an empty
  netlist in the model's block runs at ff_cold. Its bias and OTA instances now carry VBPO.
- **The OTA's layout fault no longer reached LVS.** Once ``make layout`` also ran ``signoff
  extract``, whose match of layout against schematic stops on a mismatch, the planted
  ``chopper_phase_line`` fault stopped its own build, and the OTA's configuration reported the
  fault as not caught (CI run of commit ebe4671). The extraction and the finger joining moved to a
  target of their own, ``make extracted``, which the sign-off and the OTA's circuit fault
  (``tail_on_vcp``) build, while the layout fault builds ``make layout`` alone.
- **Fewer reset cycles moved the output common mode.** Reset-only transients of the conversion
  at -0.9 V (extracted OTA, commit 4fa7825, hand runs to 10 ns before cycle 1) left the output
  common mode at -4.9 mV at tt and -6.6 mV at ff_cold after eight cycles. Five cycles gave -5.3
  and -6.9 mV, three cycles -7.4 and -8.5 mV, which leaves 1.5 mV to the reset_cm_point row, and
  two cycles -10.6 mV at tt. Five cycles held CODE, k[65] and the residue readings at +-0.9 V
  (readings within 0.044 mV) but saved only about 6 CPU s a conversion, and at 0 V they changed
  CODE through the input noise (next entry). The conversion benches keep the eight cycles.
- **A CODE that moved with the reset length came from the input noise.** With five reset cycles the
  conversion at 0 V gave CODE 227 and k[65] = 3 against 228 and 4 after eight, at tt and at
  ff_cold, while its residue reading moved by 0.02 mV. y[64] lies within 0.6 mV of comparator 3's
  threshold there, and the seeded input noise steps at fixed times, so an earlier conversion
  draws other samples. An eight-cycle run at ff_cold with the noise delayed by the same three
  cycles gave 227 and 3 as well. A lead-in is therefore compared with the noise moved along.
- **CPU seconds did not show the shorter reset's saving.** Five reset cycles took 2 to 5 % fewer Newton
  iterations and time points than eight, but the CPU seconds of the two runs, made side by side,
  differed by -5 to +3 %. The same conversion at tt with two noise alignments took 69.7 and
  144.6 CPU s at different times, with 55,143 and 56,119 iterations. ``make cost`` prints the
  counts beside the seconds for that reason.
