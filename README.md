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
| sampler | `cells/sampler.spice` | two bootstrapped input switches, 7 + 7 units of 100 fF cap_mim_m3_1, DAC switches and drivers, Cf = 14 units per side, integrator reset |
| ota | `cells/ota.spice`, drawn by `layout/ota.py` | folded cascode with a pfet_01v8_lvt pair, SC-CMFB, input chopper at the gates, output chopper at the fold and PMOS-source nodes |
| bias | `cells/bias.spice` | weak-inversion beta multiplier with res_high_po, cascode levels and start-up |
| comparator | `cells/comparator.spice` | switched-capacitor input, two preamplifier stages with offset storage, latch, set-reset latch with preset |
| ladder | `cells/ladder.spice` | 14 res_high_po units from VREFN to VREFP, decoupled taps |
| phases | `cells/phases.spice` | non-overlapping phases and drivers |
| ctlbuf | `cells/ctlbuf.spice` | transistor buffers on the controller's outputs |
| core | `cells/binnacle_core.spice` | joins the analog blocks |
| controller | `rtl/controller.sv` | 66-cycle sequence, accumulator of k[1] to k[65], CODE and EOC |

The whole converter holds 505 transistor instances (635 counting parallel fingers). The OTA is
drawn and extracted, and every other block is simulated from its schematic.

## Results

The OTA is drawn (`layout/ota.py`), passes DRC and LVS, and is simulated from Magic's
extraction with its wiring capacitance. Every other block is simulated from its schematic with
junction areas and estimated wire loads, in ngspice 45 with the SKY130 models. The real-number
model (`model/frontend.sv`, `doc/model.rst`) takes its parameters from block runs at each corner
and runs with the controller's RTL in Icarus. The controller goes through the stock OpenROAD
flow on sky130hd (`flow/`).

The table gives the worst figure of each row over its corners. The extracted column comes from
the CI run of commit 5ae6dcf (`bash .ci/run` in a clean clone with an empty HOME, `signoff run`
of both configurations, each ending in SIGNOFF PASS). The schematic column comes from
`make schematic` of commit 230b52d (the same circuits), which simulates the OTA's schematic with
its estimated wire loads. `doc/figures.rst` gives every corner of both runs, and
`doc/datasheet.rst` every figure with its source and run.

Every locked row is met. `signoff/pending` holds one open item: the planted OTA fault
(`tail_on_vcp`) is caught by the settling row, not by the model's SNDR, because none of the
three OTA slips we ran through the model bench moved it below 48 dB (53.30 dB at worst,
`doc/failures.rst`).

| row | limit | extracted OTA | schematic OTA | bench |
|---|---|---|---|---|
| OTA DC gain | at least 66 dB | 70.4 dB, ff_hot | 70.4 dB, ff_hot | ota_ac |
| OTA phase margin, differential loop | at least 55 deg | 74.5 deg, ff_hot | 74.6 deg, ff_hot | ota_ac |
| OTA phase margin, common-mode loop | at least 55 deg | 87.5 deg, ss_cold | 81.1 deg, ff_cold | ota_ac |
| largest step, error at 90 ns | at most 2 mV | 0.082 mV, ff_hot | 0.045 mV, ff_hot | ota_settle |
| bias start-up time | at most 20 us | 10.0 us, ss_cold | 10.0 us, ss_cold | startup |
| bias reference current | at least 2 uA | 3.69 uA, ss_cold | 3.69 uA, ss_cold | startup |
| conversion at typical, distance from ideal | at most 9 codes | 0.5 codes, tt | 0.5 codes, tt | dc_transfer |
| conversion, distance from ideal | at most 9 codes | 0.5 codes, every corner | 0.5 codes, every corner | dc_transfer |
| DC linearity, distance from best-fit line | at most 3 codes | 0.4 codes, every corner | 0.4 codes, every corner | dc_transfer |
| offset, absolute mean plus 3 sigma | within 4 mV | 0.30 mV, ss_hot, 10 seeds | 0.30 mV, ss_hot, 10 seeds | offset |
| supply current | at most 1.0 mA | 0.427 mA, tt | 0.427 mA, tt | supply |
| first conversion after power-up | at most 9 codes | 0.3 codes, tt | 0.3 codes, tt | powerup |
| OTA headroom, least Vsd - Vdsat | at least 50 mV | 121.6 mV, ss_cold | 121.6 mV, ss_cold | ota_op |
| output common mode of the AC operating point | within 10 mV | 2.2 mV, ff_hot | 2.2 mV, ff_hot | ota_ac |
| output common mode at the end of reset | within 10 mV | -6.5 mV, ff_cold | -1.6 mV, ss_hot | dc_transfer |
| comparator decisions at each threshold +-2 mV | no wrong decision | 0 | 0 | comparator |
| worst comparator threshold offset, absolute mean plus 3 sigma | within 20 mV | 13.1 mV, tt, 10 seeds | 13.1 mV, tt, 10 seeds | comparator |
| native switch on-resistance | at most 50 kohm | 10.6 kohm, ss_cold | 10.6 kohm, ss_cold | switches |
| phase non-overlap | at least 3 ns | 3.67 ns, ff_hot | 3.67 ns, ff_hot | phases |
| phase non-overlap, both supply ends | at least 3 ns | 3.65 ns, ff_hot at 1.62 V | 3.65 ns, ff_hot at 1.62 V | phases |
| model SNDR, 1 kHz at -1 dBFS | at least 48 dB (51 dB stretch) | 53.85 dB, ss_hot (model) | 53.86 dB, ss_hot (model) | model |
| model against transistors, five DC inputs | at most 2 codes | 0 codes, every corner | 1 code, tt, ss_hot, ff_cold | dc_transfer |
| controller testbench around the model | 0 failures | 0 of 46 conversions | | controller_bench |
| controller reset test | 0 unknown outputs | 0 | | controller_bench |
| controller slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.29 ns, hold at ff_n40C_1v95 | | controller_flow |
| controller routing violations | 0 | 0 | | controller_flow |

The five DC inputs (-0.9, -0.45, 0, +0.45, +0.9 V) give codes 26, 127, 228, 328 and 429 at every
corner in the CI run, against 25.9, 126.7, 227.5, 328.3 and 429.1 ideal. The supply current
excludes the ladder's current from the reference and the controller, which runs as RTL and draws
nothing in these runs.

The drawn OTA alone (`signoff run signoff/ota.toml` in the same CI run) ends with SIGNOFF PASS:
no DRC error in the kit's KLayout deck or Magic's rules, an LVS match, 7,874 um2 (71.3 by
110.4 um, `doc/ota_layout.png`), 807 fF of extracted wiring, and a DC gain of 73.7, 71.3, 73.7,
74.1 and 70.4 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot. Its planted layout fault (one source
chopper switch gated from the wrong line) fails LVS as it must.

Over 10 mismatch seeds at ss_hot the OTA's own input-referred offset is -0.20 mV mean and
1.80 mV sigma (`make ota-offset`, schematic), against 0.30 mV for the whole converter after
one-step chopping. The comparators' nominal worst threshold offset is 0.25 mV at tt, ss_hot and
ss_cold and 1.25 mV at ff_cold and ff_hot (comparator bench, schematic). Every short bench meets
its rows at the ten crossed corners (`doc/crossed.rst`).

## Run time

In the CI run of commit 5ae6dcf, with eight simulations on eight cores, the 25 conversions of
dc_transfer took these CPU seconds in one ngspice thread each:

| corner | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| one conversion, CPU seconds | 280 to 313 | 278 to 350 | 299 to 351 | 449 to 522 | 230 to 311 |

That is about twice the CPU time of the CI run of commit 44b4cae (131 to 173 s at tt, 210 to
270 s at ff_cold), whose conversions are the same circuits and decks, on a machine of the same
kind. A conversion alone took 142 s at tt and 178 s at ff_cold on that machine (`make convert`).

Every whole-converter bench holds one ngspice process, and the sign-off run starts as many
benches as there are cores, so no run holds more simulations than cores (at most 8 were seen on
8 cores). The model bench adds about 5 CPU minutes a corner for its block runs (ota_settle
about 2 minutes, the comparator's threshold search about 1.5) and 12 to 16 s for its 2048
conversions in Icarus, and dc_transfer runs the same block runs once more. controller_flow takes
about 4 minutes on one core.

CI (`bash .ci/run` in a clean clone with an empty HOME, 8 cores, nothing else running) took
3,136 s (52 minutes) of wall time, against an aim of 30 minutes. The rows took 2,783 s, bound by
dc_transfer at ff_cold (2,385 CPU s of conversions and the block runs, one after another), and
the four planted faults 286 s. On the faster machine of the earlier run the same rows would take
about half as long. A second CI run, of commit def693e (the same circuits and benches, with
later documents and the figure-table generator), gave every figure of the table to the digit,
exit 0 and 2,882 s (48 minutes) of wall time: 2,492 s for the rows and 330 s for the faults.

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
| `make gmid` | sweeps the gm/ID tables into `build/gmid` and redraws `doc/gmid.png` |
| `make crossed` | runs the short benches at the ten crossed corners and rewrites `doc/crossed.rst` |
| `make ota-offset` | the OTA's input-referred offset over 10 mismatch seeds at ss_hot |
| `make linearity` | the model's INL, DNL, SNDR and offsets at the five corners from block runs on the schematic, rewriting `doc/model_linearity.rst` and `doc/model_linearity.png` |
| `make guesses` | regenerates the conversion's starting guesses (`benches/guesses.inc`) after a change of a cell |
| `make schematic` | every converter bench and the model bench with the OTA's schematic, for the comparison above (the controller's rows have no value in it) |
| `make controller-bench` | the controller's testbench around the model and its reset test in Icarus |
| `make flow` | runs the controller through the stock OpenROAD flow (sky130hd) into `build/flow` and prints its slack, routing violations, power and cells |
| `make tables` | `doc/figures.rst` from the last sign-off run and the schematic run, each named by `CI_RUN` and `SCHEMATIC_RUN` |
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
