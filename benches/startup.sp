startup: bias start-up from a supply ramp and from the zero-current state at full supply
.include cells/bias.spice

* SUPPLIES
VDDR vddr 0 pwl(0 0 10u {vdd})
VDDF vddf 0 {vdd}
VSRCR vsrcr 0 pwl(0 0 10u {vdd})
VSRCF vsrcf 0 {vdd}
VMID vmid 0 0.9

* BIAS, RAMPED SUPPLY
XRAMP vbpr vbpor vcpr vcnr vbnr vddr 0 bias

* BIAS, FULL SUPPLY FROM ZERO CURRENT
* Every loop node starts at the rail that keeps its devices off, so no current flows at t = 0.
XFULL vbpf vbpof vcpf vcnf vbnf vddf 0 bias
.ic v(vbpf)={vdd} v(vbpof)={vdd} v(vcpf)={vdd} v(xfull.vcpb)={vdd} v(xfull.pl)={vdd} v(xfull.pr)={vdd} v(xfull.pb)={vdd}
.ic v(xfull.pc)={vdd} v(xfull.po)={vdd} v(xfull.pco)={vdd} v(xfull.no)=0
.ic v(xfull.ngd)=0 v(xfull.nl)=0 v(xfull.nr)=0 v(xfull.sr)=0 v(vcnf)=0 v(xfull.nc)=0 v(vbnf)=0 v(xfull.nb)=0 v(xfull.kick)=0

* LOADS
* Four top-source units of the OTA (16 fingers on VBPO) and four unit sinks per copy stand in for
* part of the OTA's current sources. The capacitors carry the rest of their gate capacitance and the
* line wiring. VBP feeds only the OTA's tail (12 units, about 0.15 pF of gate) since the comparators
* went dynamic.
XLPR1 lspr vbpor vsrcr vsrcr sky130_fd_pr__pfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPR2 vmid vcpr lspr vsrcr sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLNR1 lsnr vbnr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNR2 vmid vcnr lsnr 0 sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLPF1 lspf vbpof vsrcf vsrcf sky130_fd_pr__pfet_01v8 w=2 l=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPF2 vmid vcpf lspf vsrcf sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XLNF1 lsnf vbnf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNF2 vmid vcnf lsnf 0 sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
CBPR vbpr vddr 0.3p
CBPOR vbpor vddr 0.6p
CCPR vcpr vddr 0.2p
CCNR vcnr 0 0.2p
CBNR vbnr 0 0.2p
CBPF vbpf vddf 0.3p
CBPOF vbpof vddf 0.6p
CCPF vcpf vddf 0.2p
CCNF vcnf 0 0.2p
CBNF vbnf 0 0.2p

* MEASURE
.control
save @m.xramp.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xfull.xmn1.msky130_fd_pr__nfet_01v8[id] i(vddr) i(vddf)
+ @m.xlpr1.msky130_fd_pr__pfet_01v8[id] @m.xlnr1.msky130_fd_pr__nfet_01v8[id] vbpr vcpr vcnr vbnr lspr lsnr vsrcr
tran 10n 40u uic
let iramp = @m.xramp.xmn1.msky130_fd_pr__nfet_01v8[id]
let ifull = @m.xfull.xmn1.msky130_fd_pr__nfet_01v8[id]
let last = length(time) - 1
let iramp_end = iramp[last]
let ifull_end = ifull[last]
let outramp = abs(iramp - iramp_end) gt 0.05 * abs(iramp_end)
let outfull = abs(ifull - ifull_end) gt 0.05 * abs(ifull_end)
let settle_ramp_us = vecmax(time * outramp) * 1e6
let settle_full_us = vecmax(time * outfull) * 1e6
let iref_ramp_ua = iramp_end * 1e6
let iref_full_ua = ifull_end * 1e6
let settle_us = max(settle_ramp_us, settle_full_us)
let iref_ua = min(iref_ramp_ua, iref_full_ua)
let idd_bias_ua = -i(vddr)[last] * 1e6
let i_unit_p_ua = @m.xlpr1.msky130_fd_pr__pfet_01v8[id][last] * 1e6 / 4
let i_unit_n_ua = @m.xlnr1.msky130_fd_pr__nfet_01v8[id][last] * 1e6 / 4
let vsd_source_v = vsrcr[last] - lspr[last]
let vds_sink_v = lsnr[last]
let vbp_v = vbpr[last]
let vcp_v = vcpr[last]
let vcn_v = vcnr[last]
let vbn_v = vbnr[last]
print settle_us iref_ua settle_ramp_us settle_full_us iref_ramp_ua iref_full_ua idd_bias_ua
print i_unit_p_ua i_unit_n_ua vsd_source_v vds_sink_v vbp_v vcp_v vcn_v vbn_v
.endc
.end
