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
XBIAS VBP VBPO VCP VCN VBN VDD 0 bias

* STIMULUS
* CLK starts in phase 2. Cycles starting at 100, 300 and 500 ns reset the integrator while the
* CMFB settles. The preset cycle starts at 700 ns, and its phase 2 lasts from 800 to 1300 ns.
* The phase 1 from 1300 ns holds the full-scale y against the comparators' kick up to the latch.
VINP INPSRC 0 0.4
RINP INPSRC VINP 100
VINN INNSRC 0 1.4
RINN INNSRC VINN 100

VCLK CLKSRC 0 PWL(0 0 99.75n 0 100.25n {vdd} 199.75n {vdd} 200.25n 0 299.75n 0 300.25n {vdd}
+ 399.75n {vdd} 400.25n 0 499.75n 0 500.25n {vdd} 599.75n {vdd} 600.25n 0 699.75n 0 700.25n {vdd}
+ 799.75n {vdd} 800.25n 0 1299.75n 0 1300.25n {vdd} 1399.75n {vdd} 1400.25n 0)
RCLK CLKSRC CLK 100

* The controller changes RSTI, PRESET and INTEN 2 ns after a CLK rising edge. PRESET is also held
* through the reset cycles, because comparator 3 sees exactly zero input there and a noise-free
* run could leave it metastable.
VRSTI RSTISRC 0 PWL(0 {vdd} 702n {vdd} 702.5n 0)
RRSTI RSTISRC RSTI 100
VPRESET PRESETSRC 0 PWL(0 {vdd} 1302n {vdd} 1302.5n 0)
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
XOTA SUMP SUMN OUTP OUTN CHOP CHOPB VCMO P1 P1B P2 P2B VBP VBPO VCP VCN VBN VDD 0 ota

* STEP CONTROL
* The sine on CFORCE holds the time step to a fraction of a nanosecond from the start of phase 2
* until 80 ns into it, where the kick, the slewing and the settling are read. Elsewhere the step
* may grow to 2 ns. FORCE is joined to nothing else.
VENVELOPE ENVELOPE 0 PWL(0 0 800n 0 801n 1 880n 1 881n 0)
BFORCE FORCE 0 V = v(envelope)*sin(2*pi*250e6*time)
CFORCE FORCE 0 1p

* LOADS
* The flash as wired in the core, with the real kickback and the latched code for the DAC
XCMP0 OUTP OUTN T3 T9 VCMO P1 P1B P2 LAT LATB PRESET 0 D0 DB0 VDD 0 comparator
XCMP1 OUTP OUTN T4 T8 VCMO P1 P1B P2 LAT LATB PRESET 0 D1 DB1 VDD 0 comparator
XCMP2 OUTP OUTN T5 T7 VCMO P1 P1B P2 LAT LATB PRESET 0 D2 DB2 VDD 0 comparator
XCMP3 OUTP OUTN VCMO VCMO VCMO P1 P1B P2 LAT LATB PRESET 0 D3 DB3 VDD 0 comparator
XCMP4 OUTP OUTN T7 T5 VCMO P1 P1B P2 LAT LATB 0 PRESET D4 DB4 VDD 0 comparator
XCMP5 OUTP OUTN T8 T4 VCMO P1 P1B P2 LAT LATB 0 PRESET D5 DB5 VDD 0 comparator
XCMP6 OUTP OUTN T9 T3 VCMO P1 P1B P2 LAT LATB 0 PRESET D6 DB6 VDD 0 comparator
CWY1 OUTP 0 30f $ wire-load estimate, y runs past seven comparators
CWY2 OUTN 0 30f $ wire-load estimate

* STARTING POINT
* The operating point is solved twice. The first solve pulls every node that .ic sets below to
* its starting level through 1 S. Unlike .ic, the pulls stay in the transient operating point
* that ngspice falls back on when gmin and source stepping fail, so the first solve always ends
* at the bench's starting state. The transient then starts from a second solve with the pulls
* at zero and the guesses below set to the first one's levels.
.param hold=1 cmc_start=0.78
VSTARTSUM STARTSUM 0 {vcmi}
VSTARTOUT STARTOUT 0 {vcmo}
VSTARTCMC STARTCMC 0 {cmc_start}
GFIRSTSP 0 SUMP STARTSUM SUMP {hold}
GFIRSTSN 0 SUMN STARTSUM SUMN {hold}
GFIRSTOP 0 OUTP STARTOUT OUTP {hold}
GFIRSTON 0 OUTN STARTOUT OUTN {hold}
GFIRSTCMC 0 xota.cmc STARTCMC xota.cmc {hold}
GFIRSTCP0 0 xcmp0.inp STARTOUT xcmp0.inp {hold}
GFIRSTCN0 0 xcmp0.inn STARTOUT xcmp0.inn {hold}
GFIRSTCP1 0 xcmp1.inp STARTOUT xcmp1.inp {hold}
GFIRSTCN1 0 xcmp1.inn STARTOUT xcmp1.inn {hold}
GFIRSTCP2 0 xcmp2.inp STARTOUT xcmp2.inp {hold}
GFIRSTCN2 0 xcmp2.inn STARTOUT xcmp2.inn {hold}
GFIRSTCP3 0 xcmp3.inp STARTOUT xcmp3.inp {hold}
GFIRSTCN3 0 xcmp3.inn STARTOUT xcmp3.inn {hold}
GFIRSTCP4 0 xcmp4.inp STARTOUT xcmp4.inp {hold}
GFIRSTCN4 0 xcmp4.inn STARTOUT xcmp4.inn {hold}
GFIRSTCP5 0 xcmp5.inp STARTOUT xcmp5.inp {hold}
GFIRSTCN5 0 xcmp5.inn STARTOUT xcmp5.inn {hold}
GFIRSTCP6 0 xcmp6.inp STARTOUT xcmp6.inp {hold}
GFIRSTCN6 0 xcmp6.inn STARTOUT xcmp6.inn {hold}

* Before the first solve the latches, the phase generator and the bootstrap switches are guessed at
* the levels that PRESET and a low CLK give them. Inner nodes of the comparators, the phase generator
* and the sampler are named here, so a change to their node names must be carried over.
.param guess_vbp={vdd-1.24} guess_vcp={vdd-1.05} guess_vcn=1.08 guess_vbn=0.77
.param guess_d0={vdd} guess_d1={vdd} guess_d2={vdd} guess_d3={vdd} guess_d4=0 guess_d5=0 guess_d6=0
.param guess_db0=0 guess_db1=0 guess_db2=0 guess_db3=0 guess_db4={vdd} guess_db5={vdd} guess_db6={vdd}
.param guess_p1=0 guess_p1b={vdd} guess_p1e=0 guess_p1eb={vdd} guess_p2={vdd} guess_p2b=0 guess_p2i=0
.param guess_p2ib={vdd} guess_lat={vdd} guess_latb=0
.param guess_phases_clkb={vdd} guess_phases_x1=0 guess_phases_x2={vdd} guess_phases_d1=0 guess_phases_d2={vdd}
.param guess_phases_xa={vdd} guess_phases_xb={vdd} guess_phases_na={vdd} guess_phases_nc=0 guess_phases_w2=0
.param guess_phases_z2={vdd} guess_phases_ni={vdd-0.4}
.param guess_sampler_btp={vdd} guess_sampler_bbp=0 guess_sampler_gp=0 guess_sampler_kp={vdd} guess_sampler_gxp=0
.param guess_sampler_btn={vdd} guess_sampler_bbn=0 guess_sampler_gn=0 guess_sampler_kn={vdd} guess_sampler_gxn=0
.param guess_bias_ngd=0.6 guess_bias_kick=0 guess_bias_nr=0.15 guess_bias_sr=0.05
.param guess_bias_pl={vdd-0.4} guess_bias_pr={vdd-0.4} guess_bias_pb={vdd-0.4} guess_bias_pc={vdd-0.4}
.param guess_bias_nl=0.35 guess_bias_nb=0.35 guess_bias_nc=0.35
.param guess_ota_tail={vcmi+0.55} guess_ota_gatep={vcmi} guess_ota_gaten={vcmi} guess_ota_draina=0.35
.param guess_ota_drainb=0.35 guess_ota_folda=0.35 guess_ota_foldb=0.35 guess_ota_topa={vdd-0.4}
.param guess_ota_topb={vdd-0.4} guess_ota_sourcea={vdd-0.4} guess_ota_sourceb={vdd-0.4} guess_ota_sensep={vcmo}
.param guess_ota_sensen={vcmo} guess_ota_basep=0.77 guess_ota_basen=0.77
.param guess_cmp_tail0=0 guess_cmp_dip0=0 guess_cmp_din0=0 guess_cmp_top0={vdd} guess_cmp_bottomp0={vcmo} guess_cmp_bottomn0={vcmo}
.param guess_cmp_tail1=0 guess_cmp_dip1=0 guess_cmp_din1=0 guess_cmp_top1={vdd} guess_cmp_bottomp1={vcmo} guess_cmp_bottomn1={vcmo}
.param guess_cmp_tail2=0 guess_cmp_dip2=0 guess_cmp_din2=0 guess_cmp_top2={vdd} guess_cmp_bottomp2={vcmo} guess_cmp_bottomn2={vcmo}
.param guess_cmp_tail3=0 guess_cmp_dip3=0 guess_cmp_din3=0 guess_cmp_top3={vdd} guess_cmp_bottomp3={vcmo} guess_cmp_bottomn3={vcmo}
.param guess_cmp_tail4=0 guess_cmp_dip4=0 guess_cmp_din4=0 guess_cmp_top4={vdd} guess_cmp_bottomp4={vcmo} guess_cmp_bottomn4={vcmo}
.param guess_cmp_tail5=0 guess_cmp_dip5=0 guess_cmp_din5=0 guess_cmp_top5={vdd} guess_cmp_bottomp5={vcmo} guess_cmp_bottomn5={vcmo}
.param guess_cmp_tail6=0 guess_cmp_dip6=0 guess_cmp_din6=0 guess_cmp_top6={vdd} guess_cmp_bottomp6={vcmo} guess_cmp_bottomn6={vcmo}

.nodeset v(vbp)={guess_vbp} v(vcp)={guess_vcp} v(vcn)={guess_vcn} v(vbn)={guess_vbn}
.nodeset v(d0)={guess_d0} v(d1)={guess_d1} v(d2)={guess_d2} v(d3)={guess_d3} v(d4)={guess_d4} v(d5)={guess_d5} v(d6)={guess_d6}
.nodeset v(db0)={guess_db0} v(db1)={guess_db1} v(db2)={guess_db2} v(db3)={guess_db3} v(db4)={guess_db4} v(db5)={guess_db5} v(db6)={guess_db6}
.nodeset v(p1)={guess_p1} v(p1b)={guess_p1b} v(p1e)={guess_p1e} v(p1eb)={guess_p1eb} v(p2)={guess_p2} v(p2b)={guess_p2b} v(p2i)={guess_p2i}
.nodeset v(p2ib)={guess_p2ib} v(lat)={guess_lat} v(latb)={guess_latb}
.nodeset v(xphases.clkb)={guess_phases_clkb} v(xphases.x1)={guess_phases_x1} v(xphases.x2)={guess_phases_x2}
.nodeset v(xphases.d1)={guess_phases_d1} v(xphases.d2)={guess_phases_d2} v(xphases.xa)={guess_phases_xa}
.nodeset v(xphases.xb)={guess_phases_xb} v(xphases.na)={guess_phases_na} v(xphases.nc)={guess_phases_nc}
.nodeset v(xphases.w2)={guess_phases_w2} v(xphases.z2)={guess_phases_z2} v(xphases.ni)={guess_phases_ni}
.nodeset v(xsampler.btp)={guess_sampler_btp} v(xsampler.bbp)={guess_sampler_bbp} v(xsampler.gp)={guess_sampler_gp}
.nodeset v(xsampler.kp)={guess_sampler_kp} v(xsampler.gxp)={guess_sampler_gxp}
.nodeset v(xsampler.btn)={guess_sampler_btn} v(xsampler.bbn)={guess_sampler_bbn} v(xsampler.gn)={guess_sampler_gn}
.nodeset v(xsampler.kn)={guess_sampler_kn} v(xsampler.gxn)={guess_sampler_gxn}
.nodeset v(xbias.ngd)={guess_bias_ngd} v(xbias.kick)={guess_bias_kick} v(xbias.nr)={guess_bias_nr} v(xbias.sr)={guess_bias_sr}
.nodeset v(xbias.pl)={guess_bias_pl} v(xbias.pr)={guess_bias_pr} v(xbias.pb)={guess_bias_pb} v(xbias.pc)={guess_bias_pc}
.nodeset v(xbias.nl)={guess_bias_nl} v(xbias.nb)={guess_bias_nb} v(xbias.nc)={guess_bias_nc}
.nodeset v(xota.tail)={guess_ota_tail} v(xota.gatep)={guess_ota_gatep} v(xota.gaten)={guess_ota_gaten} v(xota.draina)={guess_ota_draina}
.nodeset v(xota.drainb)={guess_ota_drainb} v(xota.folda)={guess_ota_folda} v(xota.foldb)={guess_ota_foldb} v(xota.topa)={guess_ota_topa}
.nodeset v(xota.topb)={guess_ota_topb} v(xota.sourcea)={guess_ota_sourcea} v(xota.sourceb)={guess_ota_sourceb} v(xota.sensep)={guess_ota_sensep}
.nodeset v(xota.sensen)={guess_ota_sensen} v(xota.basep)={guess_ota_basep} v(xota.basen)={guess_ota_basen}
.nodeset v(xcmp0.tail)={guess_cmp_tail0} v(xcmp0.dip)={guess_cmp_dip0} v(xcmp0.din)={guess_cmp_din0} v(xcmp0.top)={guess_cmp_top0} v(xcmp0.bottomp)={guess_cmp_bottomp0} v(xcmp0.bottomn)={guess_cmp_bottomn0}
.nodeset v(xcmp1.tail)={guess_cmp_tail1} v(xcmp1.dip)={guess_cmp_dip1} v(xcmp1.din)={guess_cmp_din1} v(xcmp1.top)={guess_cmp_top1} v(xcmp1.bottomp)={guess_cmp_bottomp1} v(xcmp1.bottomn)={guess_cmp_bottomn1}
.nodeset v(xcmp2.tail)={guess_cmp_tail2} v(xcmp2.dip)={guess_cmp_dip2} v(xcmp2.din)={guess_cmp_din2} v(xcmp2.top)={guess_cmp_top2} v(xcmp2.bottomp)={guess_cmp_bottomp2} v(xcmp2.bottomn)={guess_cmp_bottomn2}
.nodeset v(xcmp3.tail)={guess_cmp_tail3} v(xcmp3.dip)={guess_cmp_dip3} v(xcmp3.din)={guess_cmp_din3} v(xcmp3.top)={guess_cmp_top3} v(xcmp3.bottomp)={guess_cmp_bottomp3} v(xcmp3.bottomn)={guess_cmp_bottomn3}
.nodeset v(xcmp4.tail)={guess_cmp_tail4} v(xcmp4.dip)={guess_cmp_dip4} v(xcmp4.din)={guess_cmp_din4} v(xcmp4.top)={guess_cmp_top4} v(xcmp4.bottomp)={guess_cmp_bottomp4} v(xcmp4.bottomn)={guess_cmp_bottomn4}
.nodeset v(xcmp5.tail)={guess_cmp_tail5} v(xcmp5.dip)={guess_cmp_dip5} v(xcmp5.din)={guess_cmp_din5} v(xcmp5.top)={guess_cmp_top5} v(xcmp5.bottomp)={guess_cmp_bottomp5} v(xcmp5.bottomn)={guess_cmp_bottomn5}
.nodeset v(xcmp6.tail)={guess_cmp_tail6} v(xcmp6.dip)={guess_cmp_dip6} v(xcmp6.din)={guess_cmp_din6} v(xcmp6.top)={guess_cmp_top6} v(xcmp6.bottomp)={guess_cmp_bottomp6} v(xcmp6.bottomn)={guess_cmp_bottomn6}

* FLOATING NODES
.ic v(xota.cmc)={cmc_start} v(sump)={vcmi} v(sumn)={vcmi} v(outp)={vcmo} v(outn)={vcmo}
.ic v(xcmp0.inp)={vcmo} v(xcmp0.inn)={vcmo} v(xcmp1.inp)={vcmo} v(xcmp1.inn)={vcmo}
.ic v(xcmp2.inp)={vcmo} v(xcmp2.inn)={vcmo} v(xcmp3.inp)={vcmo} v(xcmp3.inn)={vcmo}
.ic v(xcmp4.inp)={vcmo} v(xcmp4.inn)={vcmo} v(xcmp5.inp)={vcmo} v(xcmp5.inn)={vcmo}
.ic v(xcmp6.inp)={vcmo} v(xcmp6.inn)={vcmo}

* More DC iterations and 200 fixed source steps with KLU help the first solve at ff_cold. The
* first measure below checks that the floating nodes start at their .ic values. With the default
* truncation tolerance (trtol=7) the kick's peak at the start of phase 2 is stepped over.
.option klu itl1=500 itl6=200 trtol=1

* MEASURE
.control
* First solve
op
foreach node vbp vcp vcn vbn d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 p1 p1b p1e p1eb p2 p2b p2i p2ib lat latb
  let level = v($node)
  alterparam guess_$node = $&level
end
foreach node clkb x1 x2 d1 d2 xa xb na nc w2 z2 ni
  let level = v(xphases.$node)
  alterparam guess_phases_$node = $&level
end
foreach node btp bbp gp kp gxp btn bbn gn kn gxn
  let level = v(xsampler.$node)
  alterparam guess_sampler_$node = $&level
end
foreach node ngd kick nr sr pl pr pb pc nl nb nc
  let level = v(xbias.$node)
  alterparam guess_bias_$node = $&level
end
foreach node tail gatep gaten draina drainb folda foldb topa topb sourcea sourceb sensep sensen basep basen
  let level = v(xota.$node)
  alterparam guess_ota_$node = $&level
end
foreach unit 0 1 2 3 4 5 6
  foreach node tail dip din top bottomp bottomn
    let level = v(xcmp{$unit}.$node)
    alterparam guess_cmp_$node$unit = $&level
  end
end
alterparam hold = 0
reset

* Real network
save v(outp) v(outn) v(sump) v(sumn) v(vdd) v(vbp) v(p1) v(p1e) v(p2i)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6)
* A fixed 0.2 ns step left y drifting by 30 uV over phase 2 at ff_cold, which a 0.1 ns step
* does not show. This run agrees with the 0.1 ns one on the error to 1 uV and on tau to 0.2 %.
tran 0.2n 1415n 0 2n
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
meas tran t1 when v(p1)=$&half rise=1 td=1290n
meas tran t1e when v(p1e)=$&half fall=1 td=1350n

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
meas tran d0mid find v(d0) at=1050n
meas tran d1mid find v(d1) at=1050n
meas tran d2mid find v(d2) at=1050n
meas tran d3mid find v(d3) at=1050n
meas tran d4mid find v(d4) at=1050n
meas tran d5mid find v(d5) at=1050n
meas tran d6mid find v(d6) at=1050n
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
meas tran yfin find y at=1299n
meas tran ypk max y from=800n to=1299n
meas tran splo min v(sump) from=800n to=1299n
meas tran sphi max v(sump) from=800n to=1299n
meas tran snlo min v(sumn) from=800n to=1299n
meas tran snhi max v(sumn) from=800n to=1299n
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
if t1 > 1290n & t1e > t1
  meas tran yend find y at=$&t1e
  let ek = abs(y - yend)
  meas tran ekmax max ek from=$&t1 to=$&t1e
  meas tran tk when ek=2m cross=last from=$&t1 to=$&t1e
end

* Settling figures for the model
* The kick ratio is the peak's distance from y before the step over the step itself.
* The slew rate is the mean slope from the kick's peak to half-way to the final value, or to 90 ns
* after P2I rises if that comes first, so a slow OTA is read within the phase that the converter
* gives it. The time constant comes from the last times the error leaves 10 mV and 1 mV. The
* converter's phase 2 lasts from P2I rising after the CLK fall to P2I falling after the CLK rise.
let tpk = -1
let t50 = -1
let ystart = -1e3
let yslew = -1e3
let tslew = -1
let t10m = -1
let t1m = -1
let t2e = -1
meas tran t2e when v(p2i)=$&half fall=1 td=1290n
meas tran tpk max_at y from=800n to=1299n
if t2 > 790n & ypk > yfin & tpk > t2
  meas tran ystart find y at=$&t2
  let y50 = (ypk + yfin) / 2
  meas tran t50 when y=$&y50 fall=1 td=$&tpk
  let tslew = t2 + 90n
  if t50 > tpk & t50 < tslew
    let tslew = t50
  end
  meas tran yslew find y at=$&tslew
  let ey = abs(y - yfin)
  meas tran t10m when ey=10m cross=last from=$&t2 to=1299n
  meas tran t1m when ey=1m cross=last from=$&t2 to=1299n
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
  if ystart > -1e3 & ystart > yfin
    let kick_ratio = (ypk - ystart) / (ystart - yfin)
    echo "kick_ratio = $&kick_ratio"
  end
  if yslew > -1e3 & tslew > tpk
    let slew_v_per_ns = (ypk - yslew) / ((tslew - tpk) * 1e9)
    echo "slew_v_per_ns = $&slew_v_per_ns"
  end
  if t1m > t10m & t10m > t2
    let tau_ns = (t1m - t10m) * 1e9 / ln(10)
    echo "tau_ns = $&tau_ns"
  end
  if t2e > 1300n
    let p2_start_ns = (t2 - 800n) * 1e9
    let p2_end_ns = (t2e - 1300n) * 1e9
    echo "p2_start_ns = $&p2_start_ns"
    echo "p2_end_ns = $&p2_end_ns"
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
