ota_op: bias point, current-source headroom and input-referred offset of the OTA
.param vdd=1.8 vcmi=0.471 vcmo=0.829
.include cells/bias.spice
.include cells/ota.spice

* SUPPLIES
VDD VDD 0 {vdd}
VOTA VDD VDDOTA 0

* BIAS
XBIAS VBP VCP VCN VBN VDD 0 bias

* STIMULUS
VCMI CMISRC 0 {vcmi}
RCMI CMISRC VCMI 1k
CCMI VCMI 0 2p
VCMO CMOSRC 0 {vcmo}
RCMO CMOSRC VCMO 1k
CCMO VCMO 0 2p
* A slow bench servo holds the differential output near zero, so that a mismatch sample does
* not drive the outputs to the rails. It leaves the input common mode at VCMI.
ESVP SVP 0 vol='v(vcmi) - 0.1*(v(outp) - v(outn))'
ESVN SVN 0 vol='v(vcmi) + 0.1*(v(outp) - v(outn))'
RSP SVP SUMP 1k
RSN SVN SUMN 1k
VP1 P1SRC 0 PULSE(0 {vdd} 1n 0.5n 0.5n 96n 200n)
VP1B P1BSRC 0 PULSE({vdd} 0 1n 0.5n 0.5n 96n 200n)
VP2 P2SRC 0 PULSE(0 {vdd} 101n 0.5n 0.5n 96n 200n)
VP2B P2BSRC 0 PULSE({vdd} 0 101n 0.5n 0.5n 96n 200n)
RP1 P1SRC P1 100
RP1B P1BSRC P1B 100
RP2 P2SRC P2 100
RP2B P2BSRC P2B 100
VCH CHSRC 0 0
VCHB CHBSRC 0 {vdd}
RCH CHSRC CHOP 100
RCHB CHBSRC CHOPB 100

XOTA SUMP SUMN OUTP OUTN CHOP CHOPB VCMO P1 P1B P2 P2B VBP VCP VCN VBN VDDOTA 0 ota

* LOADS
* Comparator inputs
XCLP OUTP VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
XCLN OUTN VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
CWOP OUTP 0 20f $ wire-load estimate
CWON OUTN 0 20f $ wire-load estimate

* Starting guesses for the bias operating point, so that Newton converges and the bias never
* starts from a transient operating point.
.nodeset v(vbp)={vdd-1.24} v(vcp)={vdd-1.05} v(vcn)=1.08 v(vbn)=0.77 v(xbias.ngd)=0.6 v(xbias.kick)=0
.nodeset v(xbias.pl)={vdd-0.4} v(xbias.pr)={vdd-0.4} v(xbias.pb)={vdd-0.4} v(xbias.pc)={vdd-0.4}
.nodeset v(xbias.nl)=0.35 v(xbias.nb)=0.35 v(xbias.nc)=0.35 v(xbias.nr)=0.15 v(xbias.sr)=0.05
.nodeset v(xota.draina)=0.35 v(xota.drainb)=0.35 v(xota.folda)=0.35 v(xota.foldb)=0.35
.nodeset v(xota.topa)={vdd-0.4} v(xota.topb)={vdd-0.4} v(xota.sourcea)={vdd-0.4} v(xota.sourceb)={vdd-0.4}
.nodeset v(xota.tail)={vcmi+0.55}

* MEASURE
* The CMFB control node starts 0.2 V low, so the outputs begin near the rail and the
* common-mode error after eight cycles shows the switched-capacitor loop recovering.
.ic v(xota.cmc)=0.6
.control
save v(outp) v(outn) v(sump) v(sumn) i(vota) v(vcmo)
+ @m.xota.xmt.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xota.xmta.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmta.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xota.xmtb.msky130_fd_pr__pfet_01v8[vds] @m.xota.xmtb.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xota.xmsa.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xota.xmsb.msky130_fd_pr__nfet_01v8[vds] @m.xota.xmsb.msky130_fd_pr__nfet_01v8[vdsat]
tran 0.2n 3u
let ocm = (v(outp) + v(outn))/2 - v(vcmo)
let mtail = @m.xota.xmt.msky130_fd_pr__pfet_01v8[vds] - @m.xota.xmt.msky130_fd_pr__pfet_01v8[vdsat]
let mtopa = @m.xota.xmta.msky130_fd_pr__pfet_01v8[vds] - @m.xota.xmta.msky130_fd_pr__pfet_01v8[vdsat]
let mtopb = @m.xota.xmtb.msky130_fd_pr__pfet_01v8[vds] - @m.xota.xmtb.msky130_fd_pr__pfet_01v8[vdsat]
let msinka = @m.xota.xmsa.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
let msinkb = @m.xota.xmsb.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmsb.msky130_fd_pr__nfet_01v8[vdsat]

let cm8 = -1e3
let cmend = -1e3
let tl = -1e3
let ta = -1e3
let tb = -1e3
let sa = -1e3
let sb = -1e3
let idd = -1e3
let vid = -1e3
meas tran cm8 find ocm at=1.6u
meas tran cmend find ocm at=2.99u
meas tran tl find mtail at=2.99u
meas tran ta find mtopa at=2.99u
meas tran tb find mtopb at=2.99u
meas tran sa find msinka at=2.99u
meas tran sb find msinkb at=2.99u
meas tran idd avg i(vota) from=2.6u to=3u
* Offset
* The servo's differential input over the last two cycles nulls the output. It leaves
* vod = -5 vid, so the reading falls short by 5/A of itself, 0.25% at 66 dB. It is
* rounded to 1 uV, so that a nominal run does not print a figure like 9e-11 mV.
let vsum = v(sump) - v(sumn)
meas tran vid avg vsum from=2.6u to=3u

if tl > -1e3 & ta > -1e3 & tb > -1e3 & sa > -1e3 & sb > -1e3
  let margin_tail_mv = 1000 * tl
  let margin_top_mv = 1000 * ta
  if tb < ta
    let margin_top_mv = 1000 * tb
  end
  let margin_sink_mv = 1000 * sa
  if sb < sa
    let margin_sink_mv = 1000 * sb
  end
  let tail_margin_mv = margin_tail_mv
  if margin_top_mv < tail_margin_mv
    let tail_margin_mv = margin_top_mv
  end
  if margin_sink_mv < tail_margin_mv
    let tail_margin_mv = margin_sink_mv
  end
  echo "tail_margin_mv = $&tail_margin_mv"
  echo "margin_tail_mv = $&margin_tail_mv"
  echo "margin_top_mv = $&margin_top_mv"
  echo "margin_sink_mv = $&margin_sink_mv"
end
if idd > -1e3
  let idd_ota_ua = 1e6 * idd
  echo "idd_ota_ua = $&idd_ota_ua"
end
if vid > -1e3
  let ota_offset_mv = floor(1e6 * vid + 0.5) / 1000
  echo "ota_offset_mv = $&ota_offset_mv"
end
if cm8 > -1e3 & cmend > -1e3
  let cm_error_8_cycles_mv = 1000 * cm8
  let cm_error_mv = 1000 * cmend
  echo "cm_error_8_cycles_mv = $&cm_error_8_cycles_mv"
  echo "cm_error_mv = $&cm_error_mv"
end
.endc
.end
