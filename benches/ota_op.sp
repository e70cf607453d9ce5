ota_op: bias point, current-source headroom and input-referred offset of the OTA
.param vdd=1.8 vcmi=0.471 vcmo=0.829
.include cells/bias.spice
.include cells/ota.spice

* SUPPLIES
VDD VDD 0 {vdd}
VOTA VDD VDDOTA 0

* BIAS
XBIAS VBP VBPO VCP VCN VBN VDD 0 bias

* STIMULUS
VCMI CMISRC 0 {vcmi}
RCMI CMISRC VCMI 1k
CCMI VCMI 0 2p
VCMO CMOSRC 0 {vcmo}
RCMO CMOSRC VCMO 1k
CCMO VCMO 0 2p
* A slow bench servo holds the differential output near zero, so that a mismatch sample does
* not drive the outputs to the rails. It leaves the input common mode at VCMI.
* After 3 us its target steps to the ends of the output range, +0.57 V and then -0.57 V, and an
* integral term is switched in, so that the output reaches each end exactly even where a cascode
* has lost its gain. It is off before 3 us to leave the balanced readings as they were. It
* integrates in phase 2 alone, because the CMFB sense capacitors kick the outputs apart at the
* start of phase 1 whenever they sit away from VCMO. Its time constant in phase 2 is 50 ns, which
* keeps it below the proportional loop's bandwidth and settles each end within four cycles.
* With range_ends=0 the run stops at 3 us and prints only the balanced figures.
.param vod_end=0.57 range_ends=1
.csparam range_ends={range_ends}
VTARGET TARGET 0 PWL(0 0 3u 0 3.1u {vod_end} 3.8u {vod_end} 3.9u {-vod_end})
VTRIMON TRIMON 0 PWL(0 0 3u 0 3.01u 1)
GTRIM 0 TRIM cur='2e-5 * v(trimon) * v(p2) / {vdd} * (v(target) - v(outp) + v(outn))'
CTRIM TRIM 0 1p
RTRIM TRIM 0 1g
ESVP SVP 0 vol='v(vcmi) - 0.1*(v(outp) - v(outn) - v(target) - v(trim))'
ESVN SVN 0 vol='v(vcmi) + 0.1*(v(outp) - v(outn) - v(target) - v(trim))'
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

XOTA SUMP SUMN OUTP OUTN CHOP CHOPB VCMO P1 P1B P2 P2B VBP VBPO VCP VCN VBN VDDOTA 0 ota

* LOADS
* Comparator inputs
XCLP OUTP VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
XCLN OUTN VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
CWOP OUTP 0 20f $ wire-load estimate
CWON OUTN 0 20f $ wire-load estimate

* HEADROOM REPLICAS
* The extracted OTA's devices carry no names that a bench can probe, so a unit of each current
* source is copied outside the IP. Each replica sees the gate, source and drain voltages of the
* units it stands for, through controlled sources that only sense the OTA's nodes, and its
* vdsat is read in their place.
ETAILD TAILD 0 xota.tail 0 1
ETOPAD TOPAD 0 xota.topa 0 1
ETOPBD TOPBD 0 xota.topb 0 1
ESINKAD SINKAD 0 xota.draina 0 1
ESINKBD SINKBD 0 xota.drainb 0 1
EBIASP BIASP 0 VBP 0 1
EBIASPO BIASPO 0 VBPO 0 1
EBIASN BIASN 0 xota.cmc 0 1
ESUPPLY SUPPLY 0 VDDOTA 0 1
XRTAIL TAILD BIASP SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTOPA TOPAD BIASPO SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTOPB TOPBD BIASPO SUPPLY SUPPLY sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSINKA SINKAD BIASN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSINKB SINKBD BIASN 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Output cascodes, read at the range ends
ECASCP CASCP 0 VCP 0 1
ECASCN CASCN 0 VCN 0 1
EOUTP OUTPD 0 OUTP 0 1
EOUTN OUTND 0 OUTN 0 1
ESOURCEA SOURCEAD 0 xota.sourcea 0 1
ESOURCEB SOURCEBD 0 xota.sourceb 0 1
EFOLDA FOLDAD 0 xota.folda 0 1
EFOLDB FOLDBD 0 xota.foldb 0 1
XRPCA OUTND CASCP SOURCEAD SUPPLY sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRPCB OUTPD CASCP SOURCEBD SUPPLY sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRNCA OUTND CASCN FOLDAD 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRNCB OUTPD CASCN FOLDBD 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* STARTING POINT
* The operating point is solved twice. The first solve pulls the CMFB control node to its
* starting level, and the CMFB capacitor nodes, which no switch holds at this instant, to
* VCMO and VBN, through 1 S. Every node then has a DC path, so ngspice's fallbacks (gmin and
* source stepping, then the transient operating point) all reach the same solution. The
* transient starts from a second solve of the real network, with the pulls at zero and the
* guesses below set to the first one's levels.
.param hold=1 cmc_start=0.6
VCMCSTART CMCSTART 0 {cmc_start}
GFIRSTCMC 0 xota.cmc CMCSTART xota.cmc {hold}
GFIRSTSP 0 xota.sensep VCMO xota.sensep {hold}
GFIRSTSN 0 xota.sensen VCMO xota.sensen {hold}
GFIRSTBP 0 xota.basep VBN xota.basep {hold}
GFIRSTBN 0 xota.basen VBN xota.basen {hold}

.param guess_vbp={vdd-1.24} guess_vcp={vdd-1.05} guess_vcn=1.08 guess_vbn=0.77
.param guess_outp={vdd} guess_outn={vdd}
.param guess_bias_ngd=0.6 guess_bias_kick=0 guess_bias_nr=0.15 guess_bias_sr=0.05
.param guess_bias_pl={vdd-0.4} guess_bias_pr={vdd-0.4} guess_bias_pb={vdd-0.4} guess_bias_pc={vdd-0.4}
.param guess_bias_nl=0.35 guess_bias_nb=0.35 guess_bias_nc=0.35
.param guess_ota_tail={vcmi+0.55} guess_ota_gatep={vcmi} guess_ota_gaten={vcmi} guess_ota_draina=0.35
.param guess_ota_drainb=0.35 guess_ota_folda=0.35 guess_ota_foldb=0.35 guess_ota_topa={vdd-0.4}
.param guess_ota_topb={vdd-0.4} guess_ota_sourcea={vdd-0.4} guess_ota_sourceb={vdd-0.4} guess_ota_sensep={vcmo}
.param guess_ota_sensen={vcmo} guess_ota_basep=0.77 guess_ota_basen=0.77

.nodeset v(vbp)={guess_vbp} v(vcp)={guess_vcp} v(vcn)={guess_vcn} v(vbn)={guess_vbn} v(outp)={guess_outp} v(outn)={guess_outn}
.nodeset v(xbias.ngd)={guess_bias_ngd} v(xbias.kick)={guess_bias_kick} v(xbias.nr)={guess_bias_nr} v(xbias.sr)={guess_bias_sr}
.nodeset v(xbias.pl)={guess_bias_pl} v(xbias.pr)={guess_bias_pr} v(xbias.pb)={guess_bias_pb} v(xbias.pc)={guess_bias_pc}
.nodeset v(xbias.nl)={guess_bias_nl} v(xbias.nb)={guess_bias_nb} v(xbias.nc)={guess_bias_nc}
.nodeset v(xota.tail)={guess_ota_tail} v(xota.gatep)={guess_ota_gatep} v(xota.gaten)={guess_ota_gaten} v(xota.draina)={guess_ota_draina}
.nodeset v(xota.drainb)={guess_ota_drainb} v(xota.folda)={guess_ota_folda} v(xota.foldb)={guess_ota_foldb} v(xota.topa)={guess_ota_topa}
.nodeset v(xota.topb)={guess_ota_topb} v(xota.sourcea)={guess_ota_sourcea} v(xota.sourceb)={guess_ota_sourceb} v(xota.sensep)={guess_ota_sensep}
.nodeset v(xota.sensen)={guess_ota_sensen} v(xota.basep)={guess_ota_basep} v(xota.basen)={guess_ota_basen}

* MEASURE
* The CMFB control node starts 0.2 V low, so the outputs begin near the rail and the
* common-mode error after eight cycles shows the switched-capacitor loop recovering.
.ic v(xota.cmc)={cmc_start}
.control
* First solve
op
foreach node vbp vcp vcn vbn outp outn
  let level = v($node)
  alterparam guess_$node = $&level
end
foreach node ngd kick nr sr pl pr pb pc nl nb nc
  let level = v(xbias.$node)
  alterparam guess_bias_$node = $&level
end
foreach node tail gatep gaten draina drainb folda foldb topa topb sourcea sourceb sensep sensen basep basen
  let level = v(xota.$node)
  alterparam guess_ota_$node = $&level
end
alterparam hold = 0
reset

* Real network
save v(outp) v(outn) v(sump) v(sumn) i(vota) v(vcmo)
+ v(vddota) v(xota.tail) v(xota.topa) v(xota.topb) v(xota.draina) v(xota.drainb)
+ @m.xrtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xrtopa.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xrtopb.msky130_fd_pr__pfet_01v8[vdsat] @m.xrsinka.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xrsinkb.msky130_fd_pr__nfet_01v8[vdsat]
+ v(xota.sourcea) v(xota.sourceb) v(xota.folda) v(xota.foldb) v(target)
+ @m.xrpca.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrpcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xrnca.msky130_fd_pr__nfet_01v8[vdsat] @m.xrncb.msky130_fd_pr__nfet_01v8[vdsat]
if range_ends > 0
  tran 0.2n 4.6u
else
  tran 0.2n 3u
end
let ocm = (v(outp) + v(outn))/2 - v(vcmo)
let mtail = v(vddota) - v(xota.tail) - @m.xrtail.msky130_fd_pr__pfet_01v8[vdsat]
let mtopa = v(vddota) - v(xota.topa) - @m.xrtopa.msky130_fd_pr__pfet_01v8[vdsat]
let mtopb = v(vddota) - v(xota.topb) - @m.xrtopb.msky130_fd_pr__pfet_01v8[vdsat]
let msinka = v(xota.draina) - @m.xrsinka.msky130_fd_pr__nfet_01v8[vdsat]
let msinkb = v(xota.drainb) - @m.xrsinkb.msky130_fd_pr__nfet_01v8[vdsat]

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
* Range ends
if range_ends > 0
* Each reading is taken late in phase 2, as at the balanced point, and kept only if the servo
* holds the differential output within 2 mV of its end.
let mpca = v(xota.sourcea) - v(outn) - @m.xrpca.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mpcb = v(xota.sourceb) - v(outp) - @m.xrpcb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let mnca = v(outn) - v(xota.folda) - @m.xrnca.msky130_fd_pr__nfet_01v8[vdsat]
let mncb = v(outp) - v(xota.foldb) - @m.xrncb.msky130_fd_pr__nfet_01v8[vdsat]
let mpc = (mpca + mpcb - abs(mpca - mpcb))/2
let mnc = (mnca + mncb - abs(mnca - mncb))/2
let mtop = (mtopa + mtopb - abs(mtopa - mtopb))/2
let msink = (msinka + msinkb - abs(msinka - msinkb))/2
let vodmiss = v(outp) - v(outn) - v(target)
let ppc = -1e3
let pnc = -1e3
let ptop = -1e3
let psink = -1e3
let pmiss = -1e3
let npc = -1e3
let nnc = -1e3
let ntop = -1e3
let nsink = -1e3
let nmiss = -1e3
meas tran ppc find mpc at=3.79u
meas tran pnc find mnc at=3.79u
meas tran ptop find mtop at=3.79u
meas tran psink find msink at=3.79u
meas tran pmiss find vodmiss at=3.79u
meas tran npc find mpc at=4.59u
meas tran nnc find mnc at=4.59u
meas tran ntop find mtop at=4.59u
meas tran nsink find msink at=4.59u
meas tran nmiss find vodmiss at=4.59u
let pheld = (pmiss gt -1e3) & (abs(pmiss) lt 2e-3)
let nheld = (nmiss gt -1e3) & (abs(nmiss) lt 2e-3)
if pheld & nheld & ppc > -1e3 & pnc > -1e3 & ptop > -1e3 & psink > -1e3 & npc > -1e3 & nnc > -1e3 & ntop > -1e3 & nsink > -1e3
  let margin_pcasc_end_mv = 1000 * ppc
  if npc < ppc
    let margin_pcasc_end_mv = 1000 * npc
  end
  let margin_ncasc_end_mv = 1000 * pnc
  if nnc < pnc
    let margin_ncasc_end_mv = 1000 * nnc
  end
  let margin_top_end_mv = 1000 * ptop
  if ntop < ptop
    let margin_top_end_mv = 1000 * ntop
  end
  let margin_sink_end_mv = 1000 * psink
  if nsink < psink
    let margin_sink_end_mv = 1000 * nsink
  end
  let cascode_margin_pos_mv = 1000 * ppc
  if pnc < ppc
    let cascode_margin_pos_mv = 1000 * pnc
  end
  if ptop < cascode_margin_pos_mv / 1000
    let cascode_margin_pos_mv = 1000 * ptop
  end
  if psink < cascode_margin_pos_mv / 1000
    let cascode_margin_pos_mv = 1000 * psink
  end
  let cascode_margin_neg_mv = 1000 * npc
  if nnc < npc
    let cascode_margin_neg_mv = 1000 * nnc
  end
  if ntop < cascode_margin_neg_mv / 1000
    let cascode_margin_neg_mv = 1000 * ntop
  end
  if nsink < cascode_margin_neg_mv / 1000
    let cascode_margin_neg_mv = 1000 * nsink
  end
  let cascode_margin_mv = cascode_margin_pos_mv
  if cascode_margin_neg_mv < cascode_margin_pos_mv
    let cascode_margin_mv = cascode_margin_neg_mv
  end
  echo "cascode_margin_mv = $&cascode_margin_mv"
  echo "cascode_margin_pos_mv = $&cascode_margin_pos_mv"
  echo "cascode_margin_neg_mv = $&cascode_margin_neg_mv"
  echo "margin_pcasc_end_mv = $&margin_pcasc_end_mv"
  echo "margin_ncasc_end_mv = $&margin_ncasc_end_mv"
  echo "margin_top_end_mv = $&margin_top_end_mv"
  echo "margin_sink_end_mv = $&margin_sink_end_mv"
else
  echo "range ends not held"
end
if pmiss > -1e3 & nmiss > -1e3
  let vod_miss_pos_mv = 1000 * pmiss
  let vod_miss_neg_mv = 1000 * nmiss
  echo "vod_miss_pos_mv = $&vod_miss_pos_mv"
  echo "vod_miss_neg_mv = $&vod_miss_neg_mv"
end
end
if cm8 > -1e3 & cmend > -1e3
  let cm_error_8_cycles_mv = 1000 * cm8
  let cm_error_mv = 1000 * cmend
  echo "cm_error_8_cycles_mv = $&cm_error_8_cycles_mv"
  echo "cm_error_mv = $&cm_error_mv"
end
.endc
.end
