dac: charge of each DAC unit and the integrator gain, from y steps at u = 0
.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9 vcmi=0.471 vcmo=0.829
.include cells/ladder.spice
.include cells/bias.spice
.include cells/phases.spice
.include cells/sampler.spice
.include cells/ota.spice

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
* CLK starts in phase 2. The cycle starting at 100 ns resets the integrator, and the first
* integration cycle, from 300 ns, lets the output settle after the reset. Cycle c (0 to 8) has
* phase 1 from 500 + 200c ns and phase 2 from 600 + 200c ns.
VINP INPSRC 0 {vcm}
RINP INPSRC VINP 100
VINN INNSRC 0 {vcm}
RINN INNSRC VINN 100

VCLK CLKSRC 0 PULSE(0 {vdd} 99.75n 0.5n 0.5n 99.5n 200n)
RCLK CLKSRC CLK 100

VRSTI RSTISRC 0 PWL(0 {vdd} 302n {vdd} 302.5n 0)
RRSTI RSTISRC RSTI 100
VINTEN INTENSRC 0 PWL(0 0 302n 0 302.5n {vdd})
RINTEN INTENSRC INTEN 100
VCHOP CHOPSRC 0 0
RCHOP CHOPSRC CHOP 100
VCHOPB CHOPBSRC 0 {vdd}
RCHOPB CHOPBSRC CHOPB 100

XPHASES CLK INTEN P1 P1B P1E P1EB P2 P2B P2I P2IB LAT LATB VDD 0 phases

* THERMOMETER CODE
* The bench drives D and DB through a latch's output resistance and changes them halfway through
* phase 1. Units 0, 2, 4 and 6 start high and 1, 3 and 5 low, and unit j flips in cycle j + 2,
* so each cycle has four units on one side and three on the other, and y moves by one unit step
* up or down in turn. Cycles j + 1 and j + 2 differ in unit j alone. Unit 0 is also low in the
* opening cycle 0, which sets y at the end of a phase 2 for the first difference, and high in
* the settling cycle before it.
VD0 D0SRC 0 PWL(0n {vdd} 550n {vdd} 551n 0 750n 0 751n {vdd} 950n {vdd} 951n 0)
VDB0 DB0SRC 0 PWL(0n 0 550n 0 551n {vdd} 750n {vdd} 751n 0 950n 0 951n {vdd})
VD1 D1SRC 0 PWL(0n 0 1150n 0 1151n {vdd})
VDB1 DB1SRC 0 PWL(0n {vdd} 1150n {vdd} 1151n 0)
VD2 D2SRC 0 PWL(0n {vdd} 1350n {vdd} 1351n 0)
VDB2 DB2SRC 0 PWL(0n 0 1350n 0 1351n {vdd})
VD3 D3SRC 0 PWL(0n 0 1550n 0 1551n {vdd})
VDB3 DB3SRC 0 PWL(0n {vdd} 1550n {vdd} 1551n 0)
VD4 D4SRC 0 PWL(0n {vdd} 1750n {vdd} 1751n 0)
VDB4 DB4SRC 0 PWL(0n 0 1750n 0 1751n {vdd})
VD5 D5SRC 0 PWL(0n 0 1950n 0 1951n {vdd})
VDB5 DB5SRC 0 PWL(0n {vdd} 1950n {vdd} 1951n 0)
VD6 D6SRC 0 PWL(0n {vdd} 2150n {vdd} 2151n 0)
VDB6 DB6SRC 0 PWL(0n 0 2150n 0 2151n {vdd})
RD0 D0SRC D0 1k
RDB0 DB0SRC DB0 1k
RD1 D1SRC D1 1k
RDB1 DB1SRC DB1 1k
RD2 D2SRC D2 1k
RDB2 DB2SRC DB2 1k
RD3 D3SRC D3 1k
RDB3 DB3SRC DB3 1k
RD4 D4SRC D4 1k
RDB4 DB4SRC DB4 1k
RD5 D5SRC D5 1k
RDB5 DB5SRC DB5 1k
RD6 D6SRC D6 1k
RDB6 DB6SRC DB6 1k

* INTEGRATOR
XSAMPLER VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ P1 P1B P1E P2I RSTI VDD 0 sampler
XOTA SUMP SUMN OUTP OUTN CHOP CHOPB VCMO P1 P1B P2 P2B VBP VBPO VCP VCN VBN VDD 0 ota

* LOADS
* The flash loads y through its input network alone, because the comparators' latches nearly
* double the CPU time and y is read only at the ends of phase 2, when the flash is off y.
.subckt flashinput OUTP OUTN TAPP TAPN VCMO P1 P1B P2 VSS
* Devices and wire loads as in the comparator cell
XMTAPP TAPP P2 BOTTOMP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTAPN TAPN P2 BOTTOMN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOUTP OUTP P1 BOTTOMP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOUTN OUTN P1 BOTTOMN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDUMP BOTTOMP P1B BOTTOMP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDUMN BOTTOMN P1B BOTTOMN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSTP INP P2 VCMO VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRSTN INN P2 VCMO VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP BOTTOMP INP sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
XCN BOTTOMN INN sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
XCBP BOTTOMP VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCBN BOTTOMN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
CWBP BOTTOMP VSS 3f
CWBN BOTTOMN VSS 3f
CWIP INP VSS 1f
CWIN INN VSS 1f
CGP INP VSS 60f   $ the first stage's input gate, w=8 l=1
CGN INN VSS 60f
.ends
XFLASH0 OUTP OUTN T3 T9 VCMO P1 P1B P2 0 flashinput
XFLASH1 OUTP OUTN T4 T8 VCMO P1 P1B P2 0 flashinput
XFLASH2 OUTP OUTN T5 T7 VCMO P1 P1B P2 0 flashinput
XFLASH3 OUTP OUTN VCMO VCMO VCMO P1 P1B P2 0 flashinput
XFLASH4 OUTP OUTN T7 T5 VCMO P1 P1B P2 0 flashinput
XFLASH5 OUTP OUTN T8 T4 VCMO P1 P1B P2 0 flashinput
XFLASH6 OUTP OUTN T9 T3 VCMO P1 P1B P2 0 flashinput
CWY1 OUTP 0 30f $ wire-load estimate, y runs past seven comparators
CWY2 OUTN 0 30f $ wire-load estimate

* STARTING POINT
* As in ota_settle: the first solve pulls the floating nodes to their starting levels through
* 1 S, and the transient starts from a second solve with the pulls at zero and the guesses set
* to the first one's levels.
.param hold=1 cmc_start=0.78
VSTARTSUM STARTSUM 0 {vcmi}
VSTARTOUT STARTOUT 0 {vcmo}
VSTARTCMC STARTCMC 0 {cmc_start}
GFIRSTSP 0 SUMP STARTSUM SUMP {hold}
GFIRSTSN 0 SUMN STARTSUM SUMN {hold}
GFIRSTOP 0 OUTP STARTOUT OUTP {hold}
GFIRSTON 0 OUTN STARTOUT OUTN {hold}
GFIRSTCMC 0 xota.cmc STARTCMC xota.cmc {hold}

* Inner nodes of the phase generator and the sampler are named here, so a change to their node
* names must be carried over.
.param guess_vbp={vdd-1.24} guess_vcp={vdd-1.05} guess_vcn=1.08 guess_vbn=0.77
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

.nodeset v(vbp)={guess_vbp} v(vcp)={guess_vcp} v(vcn)={guess_vcn} v(vbn)={guess_vbn}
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

* FLOATING NODES
.ic v(xota.cmc)={cmc_start} v(sump)={vcmi} v(sumn)={vcmi} v(outp)={vcmo} v(outn)={vcmo}

.option klu itl1=500 itl6=200

* MEASURE
.control
* First solve
op
foreach node vbp vcp vcn vbn p1 p1b p1e p1eb p2 p2b p2i p2ib lat latb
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
alterparam hold = 0
reset

* Real network
* A 2 ns step limit gives the units and the gain of a 0.2 ns limit to 1e-5 at tt, in a quarter of
* the CPU time.
save v(outp) v(outn) v(sump) v(sumn) v(vdd) v(vbp) v(p2i) v(vrefp) v(vrefn)
tran 2n 2300n
let y = v(outp) - v(outn)
let half = 0.5 * v(vdd)[0]

* Operating point
let icheld = 0
if abs(v(sump)[0] - 0.471) < 1m & abs(v(sumn)[0] - 0.471) < 1m & abs(v(outp)[0] - 0.829) < 1m & abs(v(outn)[0] - 0.829) < 1m
  let icheld = 1
end
let vsg = -1e3
let vsgwave = v(vdd) - v(vbp)
meas tran vsg find vsgwave at=290n

* Integration phases
* P2I must rise in the settling cycle and for the tenth time in cycle 8.
let t2first = -1
let t2last = -1
meas tran t2first when v(p2i)=$&half rise=1 td=390n
meas tran t2last when v(p2i)=$&half rise=10 td=390n

* Steps
* y is read 1 ns before each phase 2 ends. Unit j's step is the second difference of cycles j to
* j + 2, signed so that it is positive, because it moves y down while its D is high.
let vrp = -1e3
let vrn = -1e3
meas tran vrp avg v(vrefp) from=300n to=2300n
meas tran vrn avg v(vrefn) from=300n to=2300n
let read = 1
foreach cycle 0 1 2 3 4 5 6 7 8
  let yend$cycle = -1e3
  let tread = 699n + 200n * $cycle
  meas tran yend$cycle find y at=$&tread
  if yend$cycle < -10
    let read = 0
  end
end

if icheld > 0 & vsg > 0.8 & t2first > 400n & t2first < 420n & t2last > 2200n & t2last < 2220n & read > 0 & vrp > 0 & vrn > 0
  let step0 = yend2 - 2 * yend1 + yend0
  let step1 = -(yend3 - 2 * yend2 + yend1)
  let step2 = yend4 - 2 * yend3 + yend2
  let step3 = -(yend5 - 2 * yend4 + yend3)
  let step4 = yend6 - 2 * yend5 + yend4
  let step5 = -(yend7 - 2 * yend6 + yend5)
  let step6 = yend8 - 2 * yend7 + yend6
  let mean_step = (step0 + step1 + step2 + step3 + step4 + step5 + step6) / 7
  let vref_pins_v = vrp - vrn
  if mean_step > 0
    let integrator_gain = 7 * mean_step / (2 * vref_pins_v)
    let mean_step_mv = 1000 * mean_step
    echo "integrator_gain = $&integrator_gain"
    echo "mean_step_mv = $&mean_step_mv"
    echo "vref_pins_v = $&vref_pins_v"
    foreach cycle 0 1 2 3 4 5 6 7 8
      let reading = yend$cycle
      echo "y_end_{$cycle}_v = $&reading"
    end
    foreach unit 0 1 2 3 4 5 6
      let share = step$unit / mean_step
      echo "dac_unit_$unit = $&share"
    end
  else
    echo "dac: the mean unit step is not positive"
  end
else
  echo "dac: no valid run (operating point, bias, phase 2 timing or a measure failed)"
end
rusage all
.endc
.end
