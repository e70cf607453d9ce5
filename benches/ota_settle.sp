ota_settle: largest integrator step, u = -1 V against the preset code, and the kick recovery after it
.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcmi=0.471 vcmo=0.829
.include cells/ladder.spice
.include cells/bias.spice
.include cells/phases.spice
.include cells/sampler.spice
.include cells/ota.spice
.include cells/comparator.spice

* SUPPLIES
VDD VDD 0 {vdd}

* REFERENCES AND BIAS
VREFP REFPSRC 0 {vrefp}
RREFP REFPSRC VREFP 10
VREFN REFNSRC 0 {vrefn}
RREFN REFNSRC VREFN 10
XLADDER VREFP VREFN VCMI T2 T3 T4 T5 VCMO T7 T8 T9 T10 T11 T12 T13 0 ladder
XBIAS VBP VCP VCN VBN VDD 0 bias

* STIMULUS
* CLK starts in phase 2. Cycles starting at 100, 300 and 500 ns reset the integrator while the
* CMFB settles. The preset cycle starts at 700 ns, and its phase 2 lasts from 800 to 1800 ns.
* The phase 1 from 1800 ns holds the full-scale y against the comparators' kick up to the latch.
VINP INPSRC 0 0.4
RINP INPSRC VINP 100
VINN INNSRC 0 1.4
RINN INNSRC VINN 100

VCLK CLKSRC 0 PWL(0 0 99.75n 0 100.25n {vdd} 199.75n {vdd} 200.25n 0 299.75n 0 300.25n {vdd}
+ 399.75n {vdd} 400.25n 0 499.75n 0 500.25n {vdd} 599.75n {vdd} 600.25n 0 699.75n 0 700.25n {vdd}
+ 799.75n {vdd} 800.25n 0 1799.75n 0 1800.25n {vdd} 1899.75n {vdd} 1900.25n 0)
RCLK CLKSRC CLK 100

* The controller changes RSTI, PRESET and INTEN 2 ns after a CLK rising edge. PRESET is also held
* through the reset cycles, because comparator 3 sees exactly zero input there and a noise-free
* run could leave it metastable.
VRSTI RSTISRC 0 PWL(0 {vdd} 702n {vdd} 702.5n 0)
RRSTI RSTISRC RSTI 100
VPRESET PRESETSRC 0 PWL(0 {vdd} 1802n {vdd} 1802.5n 0)
RPRESET PRESETSRC PRESET 100
VINTEN INTENSRC 0 PWL(0 0 702n 0 702.5n {vdd})
RINTEN INTENSRC INTEN 100
VCHOP CHOPSRC 0 0
RCHOP CHOPSRC CHOP 100
VCHOPB CHOPBSRC 0 {vdd}
RCHOPB CHOPBSRC CHOPB 100

XPHASES CLK INTEN P1 P1B P1E P1EB P2 P2B P2I P2IB LAT LATB VDD 0 phases

* INTEGRATOR
XSAMPLER VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ P1 P1B P1E P2I RSTI VDD 0 sampler
XOTA SUMP SUMN OUTP OUTN CHOP CHOPB VCMO P1 P1B P2 P2B VBP VCP VCN VBN VDD 0 ota

* LOADS
* The flash as wired in the core, with the real kickback and the latched code for the DAC
XCMP0 OUTP OUTN T3 T9 VCMI P1 P2 LAT LATB PRESET 0 D0 DB0 VBP VDD 0 comparator
XCMP1 OUTP OUTN T4 T8 VCMI P1 P2 LAT LATB PRESET 0 D1 DB1 VBP VDD 0 comparator
XCMP2 OUTP OUTN T5 T7 VCMI P1 P2 LAT LATB PRESET 0 D2 DB2 VBP VDD 0 comparator
XCMP3 OUTP OUTN VCMO VCMO VCMI P1 P2 LAT LATB PRESET 0 D3 DB3 VBP VDD 0 comparator
XCMP4 OUTP OUTN T7 T5 VCMI P1 P2 LAT LATB 0 PRESET D4 DB4 VBP VDD 0 comparator
XCMP5 OUTP OUTN T8 T4 VCMI P1 P2 LAT LATB 0 PRESET D5 DB5 VBP VDD 0 comparator
XCMP6 OUTP OUTN T9 T3 VCMI P1 P2 LAT LATB 0 PRESET D6 DB6 VBP VDD 0 comparator
CWY1 OUTP 0 30f $ wire-load estimate, y runs past seven comparators
CWY2 OUTN 0 30f $ wire-load estimate

* Starting guesses for the bias operating point, so that Newton converges and the bias never
* starts from a transient operating point.
.nodeset v(vbp)={vdd-1.24} v(vcp)={vdd-1.05} v(vcn)=1.08 v(vbn)=0.77 v(xbias.ngd)=0.6 v(xbias.kick)=0
.nodeset v(xbias.pl)={vdd-0.4} v(xbias.pr)={vdd-0.4} v(xbias.pb)={vdd-0.4} v(xbias.pc)={vdd-0.4}
.nodeset v(xbias.nl)=0.35 v(xbias.nb)=0.35 v(xbias.nc)=0.35 v(xbias.nr)=0.15 v(xbias.sr)=0.05
.nodeset v(xota.draina)=0.35 v(xota.drainb)=0.35 v(xota.folda)=0.35 v(xota.foldb)=0.35
.nodeset v(xota.topa)={vdd-0.4} v(xota.topb)={vdd-0.4} v(xota.sourcea)={vdd-0.4} v(xota.sourceb)={vdd-0.4}
.nodeset v(xota.tail)={vcmi+0.55}

* FLOATING NODES
.ic v(xota.cmc)=0.78 v(sump)={vcmi} v(sumn)={vcmi} v(outp)={vcmo} v(outn)={vcmo}
.ic v(xcmp0.inp)=0.471 v(xcmp0.inn)=0.471 v(xcmp1.inp)=0.471 v(xcmp1.inn)=0.471
.ic v(xcmp2.inp)=0.471 v(xcmp2.inn)=0.471 v(xcmp3.inp)=0.471 v(xcmp3.inn)=0.471
.ic v(xcmp4.inp)=0.471 v(xcmp4.inn)=0.471 v(xcmp5.inp)=0.471 v(xcmp5.inn)=0.471
.ic v(xcmp6.inp)=0.471 v(xcmp6.inn)=0.471

* At ff_cold the default gmin and source stepping fail, and the transient operating point that
* ngspice then falls back on drops every .ic. More DC iterations and 200 fixed source steps with
* KLU find the operating point at every corner, and the first measure below checks it.
.option klu itl1=500 itl6=200

* MEASURE
.control
save v(outp) v(outn) v(sump) v(sumn) v(vdd) v(vbp) v(p1) v(p1e) v(p2i)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
* A 0.2 ns step halves the CPU time of a 0.1 ns step. Both, and reltol 1e-4, agree on the error
* to 1 uV and on the peak of y to 0.5 mV.
tran 0.2n 1915n
let y = v(outp) - v(outn)
let half = 0.5 * v(vdd)[0]

* Operating point
* The floating nodes must start at their .ic values.
let icheld = 0
if abs(v(sump)[0] - 0.471) < 1m & abs(v(sumn)[0] - 0.471) < 1m & abs(v(outp)[0] - 0.829) < 1m & abs(v(outn)[0] - 0.829) < 1m
  let icheld = 1
end

* Step edges
* Phase 2 of the preset cycle starts when P2I rises. The next phase 1 starts when P1 rises, and
* it ends when P1E falls, before any switch on y opens.
let t2 = -1
let t1 = -1
let t1e = -1
meas tran t2 when v(p2i)=$&half rise=1 td=790n
meas tran t1 when v(p1)=$&half rise=1 td=1790n
meas tran t1e when v(p1e)=$&half fall=1 td=1850n

* Preset code
* The DAC must use k = 4 through the step.
let k4 = 0
let dhi = 0.9 * v(vdd)[0]
let dlo = 0.1 * v(vdd)[0]
let d0mid = -1
let d1mid = -1
let d2mid = -1
let d3mid = -1
let d4mid = 2
let d5mid = 2
let d6mid = 2
meas tran d0mid find v(d0) at=1300n
meas tran d1mid find v(d1) at=1300n
meas tran d2mid find v(d2) at=1300n
meas tran d3mid find v(d3) at=1300n
meas tran d4mid find v(d4) at=1300n
meas tran d5mid find v(d5) at=1300n
meas tran d6mid find v(d6) at=1300n
if d0mid > dhi & d1mid > dhi & d2mid > dhi & d3mid > dhi & d4mid < dlo & d5mid < dlo & d6mid < dlo
  let k4 = 1
end

* The bias must already be on when the step starts.
let vsg = -1e3
let vsgwave = v(vdd) - v(vbp)
meas tran vsg find vsgwave at=790n

* Integration step
* Slewing ends when y first comes within 5 % of the way from its peak to its final value.
let yfin = -1e3
let ypk = -1e3
let y90 = -1e3
let splo = -1e3
let sphi = -1e3
let snlo = -1e3
let snhi = -1e3
let tend = -1
meas tran yfin find y at=1799n
meas tran ypk max y from=800n to=1799n
meas tran splo min v(sump) from=800n to=1799n
meas tran sphi max v(sump) from=800n to=1799n
meas tran snlo min v(sumn) from=800n to=1799n
meas tran snhi max v(sumn) from=800n to=1799n
if t2 > 790n
  let t90 = t2 + 90n
  meas tran y90 find y at=$&t90
  if ypk > yfin
    let ythr = yfin + 0.05 * (ypk - yfin)
    meas tran tend when y=$&ythr fall=1 td=$&t2
  end
end

* Kick recovery
* Recovery ends at the last time y leaves a 2 mV band around its value at the end of phase 1.
let yend = -1e3
let ekmax = -1
let tk = -1
if t1 > 1790n & t1e > t1
  meas tran yend find y at=$&t1e
  let ek = abs(y - yend)
  meas tran ekmax max ek from=$&t1 to=$&t1e
  meas tran tk when ek=2m cross=last from=$&t1 to=$&t1e
end

if icheld > 0 & k4 > 0 & vsg > 0.8 & t2 > 790n & yfin > -1e3 & ypk > -1e3 & y90 > -1e3 & splo > -1e3 & snlo > -1e3 & sphi > -1e3 & snhi > -1e3
  let error_mv = 1000 * abs(y90 - yfin)
  let y_peak_v = ypk
  let y_final_v = yfin
  let sum_min_v = splo
  if snlo < splo
    let sum_min_v = snlo
  end
  let sum_max_v = sphi
  if snhi > sphi
    let sum_max_v = snhi
  end
  echo "error_mv = $&error_mv"
  echo "y_peak_v = $&y_peak_v"
  echo "y_final_v = $&y_final_v"
  echo "sum_min_v = $&sum_min_v"
  echo "sum_max_v = $&sum_max_v"
  if tend > t2
    let slew_ns = (tend - t2) * 1e9
    echo "slew_ns = $&slew_ns"
  end
  if yend > -1e3 & ekmax >= 0
    if ekmax < 2m
      let kick_recovery_ns = 0
      echo "kick_recovery_ns = $&kick_recovery_ns"
    end
    if ekmax >= 2m & tk > t1
      let kick_recovery_ns = (tk - t1) * 1e9
      echo "kick_recovery_ns = $&kick_recovery_ns"
    end
  end
else
  echo "ota_settle: no valid step (operating point, preset code, bias or a measure failed)"
end
.endc
.end
