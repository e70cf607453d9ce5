# binnacle-chop

binnacle-chop is a first-order incremental ADC with a 3-bit flash quantizer and one-step chopping,
on SKY130 at 1.8 V. It is the housekeeping converter of an automotive SoC: it measures supplies,
temperature diodes and microphone bias from -40 to 105 C. One conversion takes 66 cycles of a
5 MHz clock (13.2 us, 75.8 kS/s) and gives a 9-bit CODE from 0 to 455 over a 2 Vpp differential
input range.

The integrator's OTA is chopped once per conversion, after 32 of its 64 integrations. Because a
first-order incremental converter weights every cycle equally, the OTA's offset and 1/f noise
cancel in the accumulated code.

## Block diagram

```
                VREFP VREFN                        ladder taps T3..T9
                   |   |                                  |
 VINP --+   +------+---+-------+   SUMP/SUMN   +------+   |   +--------------+
        +-->| sampler          |-------------->| ota  |--y--->| comparator x7|--D[6:0]--+
 VINN --+   | 7+7 Cu, Cf=14 Cu |<--------------| chop |       +--------------+          |
            +------------------+   OUTP/OUTN   +------+                                 |
                 ^   phases  ^  bias (VBP VCP VCN VBN)  ^ VCMO, VCMI from the ladder    |
 CLK ---> phases -----------------------------------------------------------------------+
 RST_N -> controller (RTL): RSTI PRESET INTEN CHOP  <---- THERMO = D[6:0] --------------+
                       CODE[8:0], EOC
```

| block | file | contents |
|---|---|---|
| sampler | `cells/sampler.spice` | two bootstrapped input switches, 7 + 7 units of 100 fF cap_mim_m3_1, each unit driven by a reference inverter on VREFP and VREFN through a transmission gate on P2I, Cf = 14 units per side, integrator reset |
| ota | `cells/ota.spice`, drawn by `layout/ota.py` | folded cascode with a pfet_01v8_lvt pair, top sources on a gate line of their own (VBPO), SC-CMFB, input chopper at the gates, output chopper at the fold and PMOS-source nodes |
| bias | `cells/bias.spice` | weak-inversion beta multiplier with res_high_po, the OTA's top-source and cascode levels, and start-up |
| comparator | `cells/comparator.spice` | switched-capacitor input, double-tail latch (a dynamic integrating first stage ahead of a regenerative latch that holds the decision through phase 2), preset |
| ladder | `cells/ladder.spice` | 14 res_high_po units from VREFN to VREFP, decoupled taps |
| phases | `cells/phases.spice` | non-overlapping phases and drivers |
| ctlbuf | `cells/ctlbuf.spice` | transistor buffers on the controller's outputs |
| core | `cells/binnacle_core.spice` | joins the analog blocks |
| controller | `rtl/controller.sv` | 66-cycle sequence, accumulator of k[1] to k[65], CODE and EOC |

The whole converter holds 368 transistor instances (483 counting parallel fingers): 154 in the
seven comparators (22 each), 97 in the sampler, 35 in the OTA and the rest in the bias, phases and
control buffers. The OTA is drawn and extracted, and every other block is simulated from its
schematic. The core has its own supply pins for the OTA (VDDOTA), the bias (VDDBIAS) and the
comparators (VDDCMP) beside VDD for the sampler, phases and buffers, so the supply bench reads each
block's current. They are joined at the chip's top level. The converter's
benches simulate Magic's extraction of the OTA with its parallel fingers joined into one device
each (`binnacle/fingers.py`, run by `make extracted`), 36 devices with m and mult in place of 150,
which gives the same figures for a third of the OTA's device evaluations.

## Results

The OTA is drawn (`layout/ota.py`), passes DRC and LVS, and is simulated from Magic's
extraction with its wiring capacitance and its parallel fingers joined. Every other block is
simulated from its schematic with junction areas and estimated wire loads, in ngspice 45 with the
SKY130 models. The real-number model (`model/frontend.sv`, `doc/model.rst`) takes its parameters
from block runs at each corner, the DAC's unit charges and integrator gain among them, and runs
with the controller's RTL in Icarus. The controller goes through the stock OpenROAD flow on
sky130hd (`flow/`).

The table gives the worst figure of each row over its corners, from the CI run of commit
f203f8f (`bash .ci/run` in a clean clone with an empty HOME, held to two cores, `signoff run` of
every configuration). The sampler is not drawn yet, so its rows that need the layout stand in
`signoff/pending`. `doc/figures.rst` gives every corner of the CI run, and `doc/datasheet.rst`
every figure with its source and run.

Every locked row and every project row is met.

| row | limit | figure (extracted OTA) | bench |
|---|---|---|---|
| OTA DC gain | at least 66 dB | 67.3 dB, ff_hot | ota_ac |
| OTA phase margin, differential loop | at least 55 deg | 74.8 deg, ff_hot | ota_ac |
| OTA phase margin, common-mode loop | at least 55 deg | 89.6 deg, ss_cold | ota_ac |
| largest step, error at 90 ns | at most 2 mV | 0.012 mV, ss_hot | ota_settle |
| bias start-up time | at most 20 us | 9.8 us, ss_cold | startup |
| bias reference current | at least 2 uA | 3.74 uA, ss_cold | startup |
| conversion at typical, distance from ideal | at most 9 codes | 0.5 codes, tt | dc_transfer |
| conversion, distance from ideal | at most 9 codes | 0.5 codes, every corner | dc_transfer |
| DC linearity, distance from best-fit line | at most 3 codes | 0.4 codes, every corner | dc_transfer |
| offset, absolute mean plus 3 sigma | within 4 mV | 0.47 mV, ss_hot, 10 seeds | offset |
| supply current | at most 1.0 mA | 0.175 mA, tt | supply |
| supply current budget | at most 0.20 mA | 0.175 mA, tt | supply |
| first conversion after power-up | at most 9 codes | 0.3 codes, tt | powerup |
| OTA headroom at the balanced point, least Vsd - Vdsat | at least 50 mV | 68.1 mV, ff_hot | ota_op |
| OTA headroom with y at +-0.57 V, least Vds - Vdsat | at least 50 mV | 64.9 mV, ff_hot | ota_op |
| output common mode of the AC operating point | within 10 mV | 2.3 mV, ff_hot | ota_ac |
| output common mode at the end of reset | within 10 mV | -6.6 mV, ff_cold | dc_transfer |
| comparator decisions at each threshold +-2 mV | no wrong decision | 0 | comparator |
| worst comparator threshold offset, absolute mean plus 3 sigma | within 20 mV | 15.0 mV, tt, 10 seeds | comparator |
| native switch on-resistance | at most 50 kohm | 10.6 kohm, ss_cold | switches |
| phase non-overlap | at least 3 ns | 3.67 ns, ff_hot | phases |
| phase non-overlap, both supply ends | at least 3 ns | 3.65 ns, ff_hot at 1.62 V | phases |
| model SNDR, 1 kHz at -1 dBFS | at least 48 dB (51 dB stretch) | 53.85 dB, ff_hot (model) | model |
| model against transistors, five DC inputs | at most 2 codes | 1 code, tt | dc_transfer |
| controller testbench around the model | 0 failures | 0 | controller_bench |
| controller reset test | 0 unknown outputs | 0 | controller_bench |
| controller slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.29 ns, hold at ff_n40C_1v95 | controller_flow |
| controller routing violations | 0 | 0 | controller_flow |

The five DC inputs (-0.9, -0.45, 0, +0.45, +0.9 V) give codes 26, 127, 227, 328 and 429 at every
corner but ff_hot, where 0 V gives 228, against 25.9, 126.7, 227.5, 328.3 and 429.1 ideal. Read
from code plus residue with the integrator gain of the DAC bench, the same conversions give a gain
error of -0.109 % (ff_hot) to +0.155 % (ff_cold), an offset of -0.019 to +0.008 mV and a worst
distance from the line of 0.199 mV (ff_hot, 0.04 LSB). The integer-code figures resolve only half
an LSB. The supply current excludes the ladder's current from the reference and the controller,
which runs as RTL and draws nothing in these runs. Of the 0.175 mA at tt the OTA takes 0.103 mA,
the bias 0.036 mA, the seven comparators 0.023 mA and the sampler with the phase generator and
the control buffers 0.013 mA. The converter first drew 0.443 mA, 0.29 mA of it in the
comparators' static preamplifiers.

The comparators are double-tail latches with no static current: 0.04 uA for all seven at tt with
the clock stopped, at most 0.59 uA (ff_hot). They decide within 3.15 ns of LAT at ss_cold, where
the DAC drivers close 8.43 ns after LAT, and every nominal threshold lies within 0.25 mV of its
ideal value at every corner (comparator bench, schematic, same run). The DAC units are driven by
a reference inverter and a transmission gate each, 32 transistors in the drivers in place of 84.
The DAC bench's units lie within 2.1e-4 of their mean and the integrator gain at 0.4989 to
0.4992 over the corners.

Every planted fault was caught in the same run, at every corner of its row:

| fault | slip | row it fails | figure |
|---|---|---|---|
| `early_chop` | CHOP in cycle 32 | controller_bench | 100 failed checks |
| `open_startup` | start-up branch open | startup_current | 1.1e-9 to 3.5e-5 uA |
| `tail_on_vcp` | OTA tail gate on the cascode level | settling | 84.8 to 591 mV |
| `dac_unit_size` | one P-side DAC unit drawn at 50 fF | model_sndr | 32.49 to 32.71 dB |
| `open_precharge` | one comparator precharge device left out | comparator_thresholds | 98 wrong decisions |

The drawn OTA alone (`signoff run signoff/ota.toml` in the same run) passed DRC in the kit's
KLayout deck and Magic's rules, LVS and its gain row on 9,428 um2 (84.9 by 111.1 um,
`doc/ota_layout.png`), and its planted layout fault (one source chopper switch gated from the
wrong line) failed LVS: SIGNOFF PASS. `signoff run signoff/sampler.toml` ended in SIGNOFF OPEN,
with its settling row met on the schematic and pending for the layout.

Over 10 mismatch seeds at ss_hot the OTA's own input-referred offset was -0.20 mV mean and
1.80 mV sigma (`make ota-offset`, schematic, before the top sources moved to their own gate
line), against 0.47 mV for the whole converter after one-step chopping. The short benches met
their rows at all ten crossed corners (`doc/crossed.rst`, `make crossed` of commit 820724a,
schematic).

## Run time

The CI run of commit f203f8f was held to two cores (`HOME=$(mktemp -d) taskset -c 0,1
/usr/bin/time -v bash .ci/run` in a clean clone with `shared/` beside it, nothing else running on
those cores). It took 40 min 39 s (2,439 s) of wall time and 4,791 CPU s (80 CPU minutes, user
plus system over the process tree) and exited 0, and it never held more than two ngspice processes
(`pgrep -c ngspice`, once a minute). The converter's configuration took 2,052 s for its rows and
278 s for its five planted faults, the OTA's 59 s and the sampler's 26 s. An earlier CI run
(commit 3d1000d, before the comparator's preset devices moved from L = 0.15 to 0.18 um and the
comparator bench's idle run was corrected) took 84 CPU minutes and 43 minutes. The budget
is 160 CPU minutes and 100 minutes on two cores. The run before the comparators and DAC drivers
were redesigned (commit ebe4671) took 246 CPU minutes and 2 h 8.5 min. A run on eight cores was
not made for this tree.

Conversions took these CPU seconds in one ngspice thread each, with one other simulation beside
them (dc_transfer of the same run):

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| one conversion, CPU seconds | 57 to 76 | 52 to 74 | 69 to 98 | 87 to 129 | 58 to 87 |
| block runs of the model, CPU seconds | 37 | 38 | 37 | 57 | 36 |

`make cost` counts where a conversion's time goes (`rusage all`, one conversion at +0.3 V at tt
and at ff_cold, two side by side on the eight-core machine, extracted OTA):

| | tt, commit 3375726 | tt, commit 3d1000d | ff_cold, commit 3375726 | ff_cold, commit 3d1000d |
|---|---|---|---|---|
| circuit equations | 2,958 | 2,120 | 2,958 | 2,120 |
| accepted (rejected) time points | 11,347 (2,141) | 12,778 (2,553) | 12,729 (2,848) | 14,543 (3,304) |
| Newton iterations, per point | 56,379, 4.97 | 66,387, 5.20 | 96,186, 7.56 | 101,378, 6.97 |
| matrix load, s | 97.3 | 38.2 | 143.0 | 61.7 |
| CPU, s | 130.6 | 56.0 | 188.4 | 87.3 |

The older runs had other simulations beside them, so their seconds are high by up to a third, but
the counts show the cause: the time points and iterations rose a little, while each iteration
costs less than half, because the seven comparators lost their resistor loads, coupling
capacitors and static stages and the DAC drivers 52 transistors. By count the conversions were
38.5 of the run (25 in dc_transfer, 10 in offset, 2.5 in powerup, one in supply). Releasing RST_N
after five cycles instead of eight would save about 6 CPU s a conversion, and was measured and not
kept (`doc/failures.rst`, Conversion cost).

Every whole-converter bench holds one ngspice process, and the sign-off run starts as many
benches as there are cores, so no run holds more simulations than cores.

## Set-up

The project needs ngspice 45 with Icarus co-simulation (d_cosim), Icarus Verilog, GNU make,
Python 3.11, Magic, netgen and KLayout, OpenROAD with yosys and the OpenROAD flow scripts under
`FLOW_HOME`, the SKY130 kit under `PDK_ROOT`, and the sign-off command `signoff`, which judges
every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. The Makefile makes its own Python environment in `build/venv` from
`requirements.txt` (numpy, matplotlib, pytest, gdstk) the first time a target needs it.

One conversion at the typical corner, printing its code (input in volts, differential):

    make convert VIN=0.3

Tests and sign-off, as CI runs them (pytest, then `signoff run` on each configuration in
`signoff/`, then the pending list):

    make check

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the OTA into `build/gds/ota.gds` (`make layout-plot` redraws `doc/ota_layout.png`) |
| `make extracted` | extracts the drawn OTA (`signoff extract`) and joins its parallel fingers into `build/extracted/ota_fingers_joined.spice`, the netlist that the converter's benches simulate |
| `make gmid` | sweeps the gm/ID tables into `build/gmid` and redraws `doc/gmid.png` |
| `make crossed` | runs the short benches at the ten crossed corners and rewrites `doc/crossed.rst` |
| `make ota-offset` | the OTA's input-referred offset over 10 mismatch seeds at ss_hot |
| `make linearity` | the model's INL, DNL, SNDR and offsets at the five corners from block runs on the schematic, rewriting `doc/model_linearity.rst` and `doc/model_linearity.png` |
| `make guesses` | regenerates the conversion's starting guesses (`benches/guesses.inc`) after a change of a cell |
| `make schematic` | every converter bench and the model bench with the OTA's schematic, for the comparison above (the controller's rows have no value in it) |
| `make controller-bench` | the controller's testbench around the model and its reset test in Icarus |
| `make cost` | one conversion at tt and at ff_cold (`VIN`, default 0.3 V) with ngspice's counts of time points, Newton iterations and CPU time, two runs at a time |
| `make flow` | runs the controller through the stock OpenROAD flow (sky130hd) into `build/flow` and prints its slack, routing violations, power and cells |
| `make tables` | `doc/figures.rst` from the last sign-off run, named by `CI_RUN`, and the schematic run if `SCHEMATIC_RUN` names it |
| `make plots` | `doc/dc_transfer.png`, `doc/ota_loop.png` and `doc/model_spectrum.png` from the last sign-off run |

A single bench at one corner runs with `signoff sim signoff/binnacle.toml BENCH --corner tt`,
or without the sign-off command with `python3 -m binnacle.sim benches/BENCH.sp --corner tt`.

## Documents

- `doc/datasheet.rst`: pins, operation and figures.
- `doc/figures.rst`: every row at every corner, extracted and schematic.
- `doc/crossed.rst`: the short benches at the crossed corners.
- `doc/model.rst`: the real-number model, its parameters and the model bench.
- `doc/model_linearity.rst`: the model's linearity and offsets at the five corners.
- `doc/design_review.rst`: the review of the plan and what covers each finding.
- `doc/failures.rst`: design failures met, with cause and fix.
