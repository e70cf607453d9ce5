.include cells/ladder.spice
.include cells/bias.spice
.include cells/phases.spice
.include cells/ctlbuf.spice
.include cells/sampler.spice
.include cells/ota.spice
.include cells/comparator.spice
.include cells/binnacle_core.spice

* REFERENCE
Vrefp vrefp_s 0 {vrefp}
Rrefp vrefp_s vrefp 10
Vrefn vrefn_s 0 {vrefn}
Rrefn vrefn_s vrefn 10

* INPUT
* Seeded kT/C noise of the sampling network (0.7 pF, 77 uV rms), a new value each half cycle, so that an input
* exactly on a threshold does not leave a comparator metastable in a noise-free simulation.
Vinp vinp_s 0 {vcm + vin/2}
Vnoisep vinp_n vinp_s trrandom(2 100n 37n 77u 0)
Rinp vinp_n vinp 100
Vinn vinn_s 0 {vcm - vin/2}
Vnoisen vinn_n vinn_s trrandom(2 100n 37n 77u 0)
Rinn vinn_n vinn 100

* CONTROLLER
* The RTL runs in Icarus. Bridges sample at mid-supply and drive the transistor buffers with 0.5 ns edges.
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller.vvp"]
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.2n fall_delay=0.2n
.model to_volts dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
Atologic [clk rstn d6 d5 d4 d3 d2 d1 d0] [lclk lrstn lt6 lt5 lt4 lt3 lt2 lt1 lt0] to_logic
Actl [lclk lrstn lt6 lt5 lt4 lt3 lt2 lt1 lt0] [lrsti lpreset linten lchop lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0 leoc] controller
Atovolts [lrsti lpreset linten lchop lc8 lc7 lc6 lc5 lc4 lc3 lc2 lc1 lc0 leoc] [rsti_d preset_d inten_d chop_d c8 c7 c6 c5 c4 c3 c2 c1 c0 eoc] to_volts

* SUPPLY SPLIT
* The core's four supply pins are joined at the top level of the chip, as they are here. Each group
* takes its own zero-volt source so that its current can be read, and i(vdd) stays their sum.
Vddsampler vdd vdd_sampler 0           $ sampler, phases and control buffers
Vddota vdd vdd_ota 0                   $ OTA with its CMFB
Vddbias vdd vdd_bias 0
Vddcomparators vdd vdd_comparators 0   $ seven comparators

* CONVERTER
Xcore vinp vinn vrefp vrefn clk rsti_d preset_d inten_d chop_d d0 d1 d2 d3 d4 d5 d6
+ vdd_sampler vdd_ota vdd_bias vdd_comparators 0 binnacle_core

