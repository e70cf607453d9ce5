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
| ota | `cells/ota.spice` | folded cascode with a pfet_01v8_lvt pair, SC-CMFB, input chopper at the gates, output chopper at the fold and PMOS-source nodes |
| bias | `cells/bias.spice` | weak-inversion beta multiplier with res_high_po, cascode levels and start-up |
| comparator | `cells/comparator.spice` | switched-capacitor input, preamplifier, latch, set-reset latch with preset |
| ladder | `cells/ladder.spice` | 14 res_high_po units from VREFN to VREFP, decoupled taps |
| phases | `cells/phases.spice` | non-overlapping phases and drivers |
| ctlbuf | `cells/ctlbuf.spice` | transistor buffers on the controller's outputs |
| core | `cells/binnacle_core.spice` | joins the analog blocks |
| controller | `rtl/controller.sv` | 66-cycle sequence, accumulator of k[1] to k[65], CODE and EOC |

The whole converter holds 455 transistor instances (564 counting parallel fingers).

## Results

Every figure comes from the schematic with junction areas and estimated wire loads, simulated
in ngspice 45 with the SKY130 models. The OTA is not drawn yet. The model rows are not built yet
and stand in `signoff/pending`.

RESULTS_TABLE

## Set-up

The project needs ngspice 45 with Icarus co-simulation (d_cosim), Icarus Verilog, GNU make,
Python 3.11 with numpy and matplotlib, the SKY130 kit under `PDK_ROOT`, and the sign-off command
`signoff`, which judges every row of the specification. Only a run whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

One conversion at the typical corner, printing its code (input in volts, differential):

    make convert VIN=0.3

Tests and sign-off, as CI runs them (pytest, then `signoff run` on each configuration in
`signoff/`, then the pending list):

    make check

`make gmid` sweeps the gm/ID tables into `build/gmid` and redraws `doc/gmid.png`.
A single bench at one corner runs with `signoff sim signoff/binnacle.toml BENCH --corner tt`,
or without the sign-off command with `python3 -m binnacle.sim benches/BENCH.sp --corner tt`.

## Documents

- `doc/datasheet.rst`: pins, operation and figures.
- `doc/design_review.rst`: the review of the plan and what covers each finding.
- `doc/failures.rst`: design failures met, with cause and fix.
