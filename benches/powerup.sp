powerup: first conversion after a supply ramp from 0 V, with no initial conditions
.param vin=0.45 t_release=21.65u
.include benches/converter.inc

* SUPPLIES
* VDD ramps from 0 V in 10 us; every node starts from zero, so the bias and the CMFB start as on the chip.
Vdd vdd 0 pwl(0 0 10u {vdd})

* CLOCK AND RESET
* The clock runs from the end of the ramp. RST_N is released 20 us after the ramp starts plus
* eight cycles, so cycle 1 starts at 21.8 us and EOC rises at 34.8 us.
Vclk clk_s 0 pulse(0 {vdd} 10u 0.5n 0.5n {0.5/fclk - 0.5n} {1/fclk})
Rclk clk_s clk 50
Vrstn rstn 0 pwl(0 0 {t_release} 0 {t_release + 0.5n} {vdd})

* SOLVER
* KLU, as in the conversion bench.
.option klu

* MEASURE
.control
save v(vinp_s) v(vinn_s) v(eoc) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(xcore.outp) v(xcore.outn) v(xcore.vcmo)
set xtrtol=7
tran 5n 35.05u 0 20n
* Every measure starts from a sentinel, because a failed .meas keeps the value it had. CODE is
* registered at the edge that raises EOC, so its bits are read 100 ns later.
let teoc = 0
meas tran teoc when v(eoc)=0.9 rise=1
if teoc gt 0 and teoc lt 34.9u
  let missing = 0
  let code = 0
  let weight = 1
  let tcode = teoc + 100n
  foreach bit c0 c1 c2 c3 c4 c5 c6 c7 c8
    let level = -1
    meas tran level find v($bit) at=$&tcode
    if level lt -0.5
      let missing = missing + 1
    end
    if level gt 0.9
      let code = code + weight
    end
    let weight = 2 * weight
  end
  let ycm = (v(xcore.outp) + v(xcore.outn))/2 - v(xcore.vcmo)
  let tcm = teoc - 13.01u
  let ycm_release = 99
  meas tran ycm_release find ycm at=$&tcm
  let u = v(vinp_s) - v(vinn_s)
  let tstart = teoc - 13u
  let uin = 99
  meas tran uin avg u from=$&tstart to=$&teoc
  if ycm_release gt 98 or uin gt 98
    let missing = missing + 1
  end
  if missing gt 0
    echo powerup_failed = $&missing measures missing
  else
    let powerup_cm_error_mv = 1e3 * ycm_release
    let powerup_error_codes = abs(code - (227.5 + 224 * uin))
    print code powerup_cm_error_mv powerup_error_codes
  end
else
  echo powerup_failed = no end of conversion
end
.endc
