.include benches/converter.inc

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK AND RESET
* The first rising edge is at 200 ns. RST_N is low for eight cycles, so cycle 1 starts at 2.0 us and
* EOC rises at 15.0 us, when cycle 65 ends.
Vclk clk_s 0 pulse(0 {vdd} {1/fclk} 0.5n 0.5n {0.5/fclk - 0.5n} {1/fclk})
Rclk clk_s clk 50
Vrstn rstn 0 pwl(0 0 1.85u 0 1.8505u {vdd})

* STARTING GUESSES
* Every node that Newton needs near its corner's operating point, taken from the operating points
* of the five corners and chosen by VDD. With the bias alone, Newton failed at every corner but tt and
* the fallback to source stepping left the comparator latches metastable.
.include benches/guesses.inc

* SOLVER
* KLU gives the same CODE, k[65] and y[64] as the default solver at tt, in a fifth less CPU time.
.option klu

* FLOATING NODES
* Held-phase values: SUM at VCMI, the outputs and the comparator gates at VCMO, the CMFB control at VBN.
.ic v(xcore.sump)=0.471 v(xcore.sumn)=0.471 v(xcore.outp)=0.829 v(xcore.outn)=0.829 v(xcore.xota.cmc)=0.80
.ic v(xcore.xcmp0.inp)=0.829 v(xcore.xcmp0.inn)=0.829
.ic v(xcore.xcmp1.inp)=0.829 v(xcore.xcmp1.inn)=0.829
.ic v(xcore.xcmp2.inp)=0.829 v(xcore.xcmp2.inn)=0.829
.ic v(xcore.xcmp3.inp)=0.829 v(xcore.xcmp3.inn)=0.829
.ic v(xcore.xcmp4.inp)=0.829 v(xcore.xcmp4.inn)=0.829
.ic v(xcore.xcmp5.inp)=0.829 v(xcore.xcmp5.inn)=0.829
.ic v(xcore.xcmp6.inp)=0.829 v(xcore.xcmp6.inn)=0.829

* MEASURE
.control
save v(eoc) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
+ v(xcore.outp) v(xcore.outn) v(xcore.vcmo) i(vdd) i(vddsampler) i(vddota) i(vddbias) i(vddcomparators)
* XSPICE devices cut trtol to 1 for the whole circuit; the default of 7 saves 40% of the CPU time and
* leaves CODE and y[64] as they were.
set xtrtol=7
* A 20 ns largest step takes a tenth of the time points out of the quiet parts of each phase and
* moves y[64] by 0.3 mV at tt, 0.01 mV at the input.
tran 5n 15.25u 0 20n

* Every measure starts from a sentinel, because a failed .meas keeps the value it had. CODE is
* registered at the edge that raises EOC, so its bits are read 100 ns later, well inside the run.
let teoc = 0
meas tran teoc when v(eoc)=0.9 rise=1
let missing = 0
let code = 0
let weight = 1
foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8
  let level = -1
  meas tran level find v($bit) at=15.1u
  if level lt -0.5
    let missing = missing + 1
  end
  if level gt 0.9
    let code = code + weight
  end
  let weight = 2 * weight
end
let k65 = 0
foreach bit d0 d1 d2 d3 d4 d5 d6
  let level = -1
  meas tran level find v($bit) at=14.99u
  if level lt -0.5
    let missing = missing + 1
  end
  if level gt 0.9
    let k65 = k65 + 1
  end
end
let ydiff = v(xcore.outp) - v(xcore.outn)
let y64 = 99
meas tran y64 find ydiff at=14.89u
let ycm = (v(xcore.outp) + v(xcore.outn))/2 - v(xcore.vcmo)
let ycm_reset = 99
meas tran ycm_reset find ycm at=1.99u
let idd_avg = 99
meas tran idd_avg avg i(vdd) from=2u to=15u
if y64 gt 98 or ycm_reset gt 98 or idd_avg gt 98
  let missing = missing + 1
end

* Supply of each block over the same window, positive into the core
foreach block sampler ota bias comparators
  let idd_block = -99
  meas tran idd_block avg i(vdd$block) from=2u to=15u
  if idd_block lt -98
    let missing = missing + 1
  end
  let idd_{$block}_ma = 1e3 * idd_block
end
if teoc lt 14.99u or teoc gt 15.01u
  echo conversion_failed = no end of conversion near 15 us
else
  if missing gt 0
    echo conversion_failed = $&missing measures missing
  else
    let y64_mv = 1e3 * y64
    let cm_error_mv = 1e3 * ycm_reset
    let idd_ma = -1e3 * idd_avg
    print code k65 y64_mv cm_error_mv idd_ma idd_ota_ma idd_bias_ma idd_comparators_ma idd_sampler_ma
  end
end
.endc
