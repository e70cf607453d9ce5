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

The whole converter holds 354 transistor instances (469 counting parallel fingers): 140 in the
seven comparators (20 each), 97 in the sampler, 35 in the OTA and the rest in the bias, phases and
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
ebe4671 (`bash .ci/run` in a clean clone with an empty HOME, held to two cores, `signoff run` of
every configuration). The converter's configuration ended in SIGNOFF PASS there, and the OTA's
and the sampler's results follow the table. The sampler is not drawn yet, so its rows that need
the layout stand in `signoff/pending`. The earlier schematic comparison (`make schematic` of
commit 230b52d) predates the OTA's own top-source gate line, so it no longer matches the circuit
and is not repeated here. `doc/figures.rst` gives every corner of the CI run, and
`doc/datasheet.rst` every figure with its source and run.

Every locked row and every project row is met.

| row | limit | figure (extracted OTA) | bench |
|---|---|---|---|
| OTA DC gain | at least 66 dB | 67.5 dB, ff_hot | ota_ac |
| OTA phase margin, differential loop | at least 55 deg | 74.8 deg, ff_hot | ota_ac |
| OTA phase margin, common-mode loop | at least 55 deg | 88.3 deg, ss_cold | ota_ac |
| largest step, error at 90 ns | at most 2 mV | 0.017 mV, ss_hot | ota_settle |
| bias start-up time | at most 20 us | 9.9 us, ss_cold | startup |
| bias reference current | at least 2 uA | 3.74 uA, ss_cold | startup |
| conversion at typical, distance from ideal | at most 9 codes | 0.5 codes, tt | dc_transfer |
| conversion, distance from ideal | at most 9 codes | 0.5 codes, every corner | dc_transfer |
| DC linearity, distance from best-fit line | at most 3 codes | 0.4 codes, every corner | dc_transfer |
| offset, absolute mean plus 3 sigma | within 4 mV | 0.33 mV, ss_hot, 10 seeds | offset |
| supply current | at most 1.0 mA | 0.443 mA, tt | supply |
| first conversion after power-up | at most 9 codes | 0.3 codes, tt | powerup |
| OTA headroom at the balanced point, least Vsd - Vdsat | at least 50 mV | 68.1 mV, ff_hot | ota_op |
| OTA headroom with y at +-0.57 V, least Vds - Vdsat | at least 50 mV | 64.9 mV, ff_hot | ota_op |
| output common mode of the AC operating point | within 10 mV | 2.3 mV, ff_hot | ota_ac |
| output common mode at the end of reset | within 10 mV | -6.6 mV, ff_cold | dc_transfer |
| comparator decisions at each threshold +-2 mV | no wrong decision | 0 | comparator |
| worst comparator threshold offset, absolute mean plus 3 sigma | within 20 mV | 15.0 mV, ss_cold, 10 seeds | comparator |
| native switch on-resistance | at most 50 kohm | 10.6 kohm, ss_cold | switches |
| phase non-overlap | at least 3 ns | 3.67 ns, ff_hot | phases |
| phase non-overlap, both supply ends | at least 3 ns | 3.65 ns, ff_hot at 1.62 V | phases |
| model SNDR, 1 kHz at -1 dBFS | at least 48 dB (51 dB stretch) | 53.85 dB, ss_hot (model) | model |
| model against transistors, five DC inputs | at most 2 codes | 1 code, ss_cold | dc_transfer |
| controller testbench around the model | 0 failures | 0 of 46 conversions | controller_bench |
| controller reset test | 0 unknown outputs | 0 | controller_bench |
| controller slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.29 ns, hold at ff_n40C_1v95 | controller_flow |
| controller routing violations | 0 | 0 | controller_flow |

The five DC inputs (-0.9, -0.45, 0, +0.45, +0.9 V) give codes 26, 127, 228, 328 and 429 at every
corner but ss_cold, where 0 V gives 227, against 25.9, 126.7, 227.5, 328.3 and 429.1 ideal. Read
from code plus residue with the integrator gain of the DAC bench, the same conversions give a gain
error of -0.262 % (ff_hot) to +0.163 % (ff_cold), an offset of +0.000 to +0.012 mV and a worst
distance from the line of 0.330 mV (ff_hot, 0.07 LSB). The integer-code figures resolve only half
an LSB. The supply current excludes the ladder's current from the reference and the controller,
which runs as RTL and draws nothing in these runs.

The DAC bench finds the seven units within 1.7e-4 of their mean and the integrator gain at 0.4984
to 0.4994 over the corners. The planted DAC fault (one P-side unit drawn at 50 fF instead of
100 fF) takes the model's SNDR to 32.5 to 32.7 dB and fails `model_sndr` at every corner.

The drawn OTA alone (`signoff run signoff/ota.toml` in the same run) passed DRC in the kit's
KLayout deck and Magic's rules, LVS and its gain row on 9,428 um2 (84.9 by 111.1 um,
`doc/ota_layout.png`). Its planted layout fault (one source chopper switch gated from the wrong
line) could not be judged in that run: `make layout` then also ran the extraction, whose own
layout-against-schematic check stopped the fault's build before LVS could fail it. The
extraction now has a target of its own (`make extracted`). In a clean clone of that fix (commit
6215480) `signoff run signoff/ota.toml` ended in SIGNOFF PASS with the layout fault failing LVS,
and `signoff run signoff/sampler.toml` in SIGNOFF OPEN, its settling row met on the schematic
and pending for the layout. The whole CI run was not repeated after the fix.

Over 10 mismatch seeds at ss_hot the OTA's own input-referred offset was -0.20 mV mean and
1.80 mV sigma (`make ota-offset`, schematic, before the top sources moved to their own gate
line), against 0.33 mV for the whole converter after one-step chopping. The comparators' nominal
worst threshold offset is 0.25 mV at tt, ss_hot and ss_cold, 0.75 mV at ff_cold and 1.25 mV at
ff_hot (comparator bench, schematic, same run). The short benches met their rows at the ten crossed corners
(`doc/crossed.rst`) before the OTA's bias change, and have not been run there since.

## Run time

The CI run of commit ebe4671 was held to two cores (`HOME=$(mktemp -d) taskset -c 0,1
/usr/bin/time -v bash .ci/run` in a clean clone with `shared/` beside it, nothing else running on
those cores). It took 2 h 8.5 min (7,713 s) of wall time and 14,778 CPU s (246 CPU minutes, user
plus system over the process tree). The converter's configuration took 6,773 s for its rows and
778 s for its four planted faults and ended in SIGNOFF PASS. That is over the budget of this
step, which allows 160 CPU minutes and 100 minutes on two cores. A run on eight cores was not
made for this tree. The longest chain in it is dc_transfer at ff_cold, about 35 minutes of
conversions and block runs in one process, so such a run cannot end in less.

Conversions took these CPU seconds in one ngspice thread each, with one other simulation beside
them:

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| one conversion, CPU seconds | 224 to 300 | 229 to 293 | 227 to 296 | 321 to 438 | 214 to 268 |
| block runs of the model, CPU seconds | 127 | 81 | 99 | 144 | 97 |

Against the CI run of commit 5ae6dcf (eight runs on eight cores) a conversion is 10 to 25 %
cheaper, from the OTA's joined fingers and the 20 ns largest step, and the block runs about half
as dear. By count the conversions were 38.5 of the run (25 in dc_transfer, 10 in offset, 2.5 in
powerup, one in supply), about 175 CPU minutes, the block runs of the model and of dc_transfer
about 20, the comparator bench with its 20 seeds about 20, and the planted faults 13. The
Newton iterations of a conversion gather at the switching edges of the phases, the latches and
the DAC, so step control reaches only a small part of the cost (`doc/failures.rst`, Conversion
cost). What remains is device count: the seven comparators hold about half the transistors that
a conversion evaluates, and the DAC drivers another sixth.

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
