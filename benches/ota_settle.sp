ota_settle: largest integrator step, u = -1 V against the preset code
.param vdd=1.8 vcmi=0.471 vcmo=0.829
.include cells/bias.spice
.include cells/ota.spice

* SUPPLIES
VDD VDD 0 {vdd}

* BIAS
XBIAS VBP VCP VCN VBN VDD 0 bias

* STIMULUS
* Three reset cycles with the integrator cleared and the CMFB settling from a wrong start,
* then one sampling phase and a 1 us integration phase with the preset code k = 4.
VCMI CMISRC 0 {vcmi}
RCMI CMISRC VCMI 1k
CCMI VCMI 0 2p
VCMO CMOSRC 0 {vcmo}
RCMO CMOSRC VCMO 1k
CCMO VCMO 0 2p
VREFP REFPSRC 0 1.4
RREFP REFPSRC VREFP 20
VREFN REFNSRC 0 0.4
RREFN REFNSRC VREFN 20
VINP INPSRC 0 0.4
RINP INPSRC VINP 100
VINN INNSRC 0 1.4
RINN INNSRC VINN 100

VP1 P1SRC 0 PWL(0n 0 1.5n 0 2.0n {vdd} 96.5n {vdd} 97.0n 0 201.5n 0 202.0n {vdd} 296.5n {vdd} 297.0n 0 401.5n 0 402.0n {vdd} 496.5n {vdd} 497.0n 0 601.5n 0 602.0n {vdd} 696.5n {vdd} 697.0n 0)
VP1B P1BSRC 0 PWL(0n {vdd} 1.5n {vdd} 2.0n 0 96.5n 0 97.0n {vdd} 201.5n {vdd} 202.0n 0 296.5n 0 297.0n {vdd} 401.5n {vdd} 402.0n 0 496.5n 0 497.0n {vdd} 601.5n {vdd} 602.0n 0 696.5n 0 697.0n {vdd})
VP1E P1ESRC 0 PWL(0n 0 1.5n 0 2.0n {vdd} 95.5n {vdd} 96.0n 0 201.5n 0 202.0n {vdd} 295.5n {vdd} 296.0n 0 401.5n 0 402.0n {vdd} 495.5n {vdd} 496.0n 0 601.5n 0 602.0n {vdd} 695.5n {vdd} 696.0n 0)
VP2 P2SRC 0 PWL(0n 0 100n 0 100.5n {vdd} 196.5n {vdd} 197.0n 0 300n 0 300.5n {vdd} 396.5n {vdd} 397.0n 0 500n 0 500.5n {vdd} 596.5n {vdd} 597.0n 0 700n 0 700.5n {vdd})
VP2B P2BSRC 0 PWL(0n {vdd} 100n {vdd} 100.5n 0 196.5n 0 197.0n {vdd} 300n {vdd} 300.5n 0 396.5n 0 397.0n {vdd} 500n {vdd} 500.5n 0 596.5n 0 597.0n {vdd} 700n {vdd} 700.5n 0)
VRSTI RSTISRC 0 PWL(0n {vdd} 597.5n {vdd} 598n 0)
RP1 P1SRC P1 100
RP1B P1BSRC P1B 100
RP1E P1ESRC P1E 100
RP2 P2SRC P2 100
RP2B P2BSRC P2B 100
RRSTI RSTISRC RSTI 100
VCHOP CHOPSRC 0 0
RCHOP CHOPSRC CHOP 100
VCHOPB CHOPBSRC 0 {vdd}
RCHOPB CHOPBSRC CHOPB 100

XOTA SUMP SUMN OUTP OUTN CHOP CHOPB VCMO P1 P1B P2 P2B VBP VCP VCN VBN VDD 0 ota

* LOADS
* Stand-in for the sampler: per side 7 units of 100 fF with a common top plate, split into
* the four units that the preset code sends to one reference and the three sent to the other.
* The units sampling VINP feed SUMN, so that y steps by g (u - v).
XCAP1 TOPX BOTX1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4
XCAP2 TOPX BOTX2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=3
XSXN1 BOTX1 P1 VINP 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSXP1 BOTX1 P1B VINP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSXN2 BOTX2 P1 VINP 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSXP2 BOTX2 P1B VINP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRXP BOTX1 P2B VREFP VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRXN BOTX2 P2 VREFN 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTXC TOPX P1E VCMI 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTXS TOPX P2 SUMN 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

XCAP3 TOPY BOTY1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=4
XCAP4 TOPY BOTY2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=3
XSYN1 BOTY1 P1 VINN 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSYP1 BOTY1 P1B VINN VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XSYN2 BOTY2 P1 VINN 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSYP2 BOTY2 P1B VINN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XRYN BOTY1 P2 VREFN 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRYP BOTY2 P2B VREFP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XTYC TOPY P1E VCMI 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTYS TOPY P2 SUMP 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Feedback capacitors and integrator reset
XCFP SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=14
XCFN SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=14
XRSP SUMP RSTI VCMI 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSN SUMN RSTI VCMI 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSO OUTP RSTI OUTN 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Comparator inputs
XCLP OUTP VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
XCLN OUTN VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7

CWSP SUMP 0 10f $ wire-load estimate
CWSN SUMN 0 10f $ wire-load estimate
CWOP OUTP 0 20f $ wire-load estimate
CWON OUTN 0 20f $ wire-load estimate
CWTX TOPX 0 10f $ wire-load estimate
CWTY TOPY 0 10f $ wire-load estimate

* Starting guesses for the bias operating point, so that Newton converges and the bias never
* starts from a transient operating point.
.nodeset v(vbp)={vdd-1.24} v(vcp)={vdd-1.05} v(vcn)=1.08 v(vbn)=0.77 v(xbias.ngd)=0.6 v(xbias.kick)=0
.nodeset v(xbias.pl)={vdd-0.4} v(xbias.pr)={vdd-0.4} v(xbias.pb)={vdd-0.4} v(xbias.pc)={vdd-0.4}
.nodeset v(xbias.nl)=0.35 v(xbias.nb)=0.35 v(xbias.nc)=0.35 v(xbias.nr)=0.15 v(xbias.sr)=0.05
.nodeset v(xota.draina)=0.35 v(xota.drainb)=0.35 v(xota.folda)=0.35 v(xota.foldb)=0.35
.nodeset v(xota.topa)={vdd-0.4} v(xota.topb)={vdd-0.4} v(xota.sourcea)={vdd-0.4} v(xota.sourceb)={vdd-0.4}
.nodeset v(xota.tail)={vcmi+0.55}

* MEASURE
.ic v(xota.cmc)=0.7 v(outp)={vcmo} v(outn)={vcmo} v(sump)={vcmi} v(sumn)={vcmi}
.control
save v(outp) v(outn) v(sump) v(sumn) v(vdd) v(vbp)
tran 0.1n 1700n
let y = v(outp) - v(outn)

* Slewing ends when y first comes within 5 % of the way from its peak to its final value.
let yfin = -1e3
let ypk = -1e3
let y90 = -1e3
let sumlo = -1e3
let sumhi = -1e3
let snlo = -1e3
let snhi = -1e3
let tend = -1
let vsg = -1e3
meas tran yfin find y at=1699n
let vsgwave = v(vdd) - v(vbp)
meas tran vsg find vsgwave at=700n
meas tran ypk max y from=700n to=1699n
meas tran y90 find y at=790n
meas tran sumlo min v(sump) from=700n to=1699n
meas tran sumhi max v(sump) from=700n to=1699n
meas tran snlo min v(sumn) from=700n to=1699n
meas tran snhi max v(sumn) from=700n to=1699n
if ypk > yfin
  let ythr = yfin + 0.05 * (ypk - yfin)
  meas tran tend when y=ythr fall=1 from=700n
end

* The bias must already be on when the step starts.
if yfin > -1e3 & y90 > -1e3 & sumlo > -1e3 & snlo > -1e3 & vsg > 0.8
  let error_mv = 1000 * abs(y90 - yfin)
  let y_final_v = yfin
  let y_peak_v = ypk
  let sum_min_v = sumlo
  if snlo < sumlo
    let sum_min_v = snlo
  end
  let sum_max_v = sumhi
  if snhi > sumhi
    let sum_max_v = snhi
  end
  echo "error_mv = $&error_mv"
  echo "y_peak_v = $&y_peak_v"
  echo "y_final_v = $&y_final_v"
  echo "sum_min_v = $&sum_min_v"
  echo "sum_max_v = $&sum_max_v"
end
if tend > 0 & vsg > 0.8
  let slew_ns = (tend - 700n) * 1e9
  echo "slew_ns = $&slew_ns"
end
.endc
.end
