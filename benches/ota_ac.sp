ota_ac: OTA loop gain and phase margin in the integration and hold networks
.param vdd=1.8 vcmi=0.471 vcmo=0.829
.include cells/bias.spice
.include cells/ota.spice

* SUPPLIES
VDD VDD 0 {vdd}

* BIAS
XBIAS VBP VBPO VCP VCN VBN VDD 0 bias

* STIMULUS
VCMI CMISRC 0 {vcmi}
RCMI CMISRC VCMI 1k
CCMI VCMI 0 2p
VCMO CMOSRC 0 {vcmo}
RCMO CMOSRC VCMO 1k
CCMO VCMO 0 2p
VREF REF 0 0.9
VHI HI 0 {vdd}
VLO LO 0 0
VCHOP CHOPSRC 0 0
RCHOP CHOPSRC CHOP 100
VCHOPB CHOPBSRC 0 {vdd}
RCHOPB CHOPBSRC CHOPB 100

* Integration network (phase 2): the input units are on SUM, the CMFB caps are charged from
* VCMO and VBN. Hold network (phase 1): SUM sees Cf and the open top-plate switch only, and
* the CMFB caps sit across the outputs and the control node.
XOTA SUMP SUMN OUTP OUTN CHOP CHOPB VCMO LO HI HI LO VBP VBPO VCP VCN VBN VDD 0 ota
XHLD HSUMP HSUMN HOUTP HOUTN CHOP CHOPB VCMO HI LO LO HI VBP VBPO VCP VCN VBN VDD 0 ota

* LOOP PROBES
* Series voltage and shunt current probes at the OTA inputs break the differential loop.
* The common-mode loop is broken at the CMFB control node: a current of jw*Cc*vz from each
* output into the node stands in for a series source vz at the Cc plates, with jw*Cc taken
* from a replica of the Cc unit. In the hold network the same is done at the Cs plates.
* The replicas must match the cell's Cc and Cs, and the probes use the cell's internal
* node names. The probes run once as voltages and once as currents.
VZP SUMP NETP dc 0 ac 1
VZN SUMN NETN dc 0 ac 1 180
IZP 0 SUMP dc 0 ac 0
IZN 0 SUMN dc 0 ac 0 180
VHZP HSUMP HNETP dc 0 ac 1
VHZN HSUMN HNETN dc 0 ac 1 180
IHZP 0 HSUMP dc 0 ac 0
IHZN 0 HSUMN dc 0 ac 0 180
XCREP CAPSRC CAPRET sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
VCAP CAPSRC 0 dc 0 ac 1
VREP CAPRET 0 0
FCP OUTP xota.cmc VREP 1
FCN OUTN xota.cmc VREP 1
ICM 0 xota.cmc dc 0 ac 0
XCREPS SCAPSRC SCAPRET sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
VSCAP SCAPSRC 0 dc 0 ac 1
VSREP SCAPRET 0 0
FHCP HOUTP xhld.cmc VREP 1
FHCN HOUTN xhld.cmc VREP 1
FHSP xhld.sensep xhld.basep VSREP 1
FHSN xhld.sensen xhld.basen VSREP 1
IHCM 0 xhld.cmc dc 0 ac 0

* Bias paths that act at DC only: SUM to VCMI, and the CMFB control node to the output
* common mode less VCMO - VBN, which is where the switched capacitors hold it.
* For the gain at the ends of the output range the SUM paths also carry a servo that holds the
* differential output at vod_target. It is off (servo_gain = 0) for the loop runs. Its swing is
* bounded to +-50 mV, because without a bound the operating point can settle with SUM volts
* beyond the rails and the pair cut off.
.param servo_gain=0 vod_target=0
ESERVOP SERVOP 0 vol='v(vcmi) - 0.05*tanh(servo_gain*(v(outp) - v(outn) - vod_target)/0.05)'
ESERVON SERVON 0 vol='v(vcmi) + 0.05*tanh(servo_gain*(v(outp) - v(outn) - vod_target)/0.05)'
LSP NETP SERVOP 1e9
LSN NETN SERVON 1e9
* The range-end operating points start from a solve with the outputs pulled to their ends.
.param end_hold=0
* The model's block run sets range_ends to 0, because it reads the balanced gain alone.
.param range_ends=1
.csparam range_ends={range_ends}
EENDP ENDP 0 vol='v(vcmo) + vod_target/2'
EENDN ENDN 0 vol='v(vcmo) - vod_target/2'
GENDP 0 OUTP ENDP OUTP {end_hold}
GENDN 0 OUTN ENDN OUTN {end_hold}
ECM CMDRV 0 vol='(v(outp)+v(outn))/2 - v(vcmo) + v(vbn)'
LCM CMDRV xota.cmc 1e9
LHSP HNETP VCMI 1e9
LHSN HNETN VCMI 1e9
EHCM HCMDRV 0 vol='(v(houtp)+v(houtn))/2 - v(vcmo) + v(vbn)'
LHCM HCMDRV xhld.cmc 1e9

* LOADS
* Integration network
XCFP NETN OUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=14
XCFN NETP OUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=14
XCIP TOPP REF sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=7
XCIN TOPN REF sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=7
XSTP TOPP HI NETP 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSTN TOPN HI NETN 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCLP OUTP VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
XCLN OUTN VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
CWSP NETP 0 10f $ wire-load estimate
CWSN NETN 0 10f $ wire-load estimate
CWOP OUTP 0 20f $ wire-load estimate
CWON OUTN 0 20f $ wire-load estimate
* Hold network
XHCFP HNETN HOUTP sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=14
XHCFN HNETP HOUTN sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=14
XHCIP HTOPP VCMI sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=7
XHCIN HTOPN VCMI sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=7
XHSTP HTOPP LO HNETP 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XHSTN HTOPN LO HNETN 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* In phase 1 each comparator loads y with its plate's 76 fF and its 250 fF sampling capacitor in
* series with about 50 fF of gate, some 120 fF in all.
XHCLP HOUTP VCMI sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=7
XHCLN HOUTN VCMI sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6 m=7
CHWSP HNETP 0 10f $ wire-load estimate
CHWSN HNETN 0 10f $ wire-load estimate
CHWOP HOUTP 0 20f $ wire-load estimate
CHWON HOUTN 0 20f $ wire-load estimate

* STARTING POINT
* The operating point is solved twice. The first solve pulls the outputs to VCMO, and the nodes
* that the 1e9 H paths bias to the levels that those paths give them, through 1 S, which
* opens both high-gain loops. That network has one solution, and ngspice's fallbacks (gmin and
* source stepping, then the transient operating point) all reach it. The second solve is the
* real network, with the pulls at zero and the guesses below set to the first one's levels.
* The guard in MEASURE still rejects a point with SUM away from VCMI or the bias off.
.param hold=1
GFIRSTOP 0 OUTP VCMO OUTP {hold}
GFIRSTON 0 OUTN VCMO OUTN {hold}
GFIRSTHOP 0 HOUTP VCMO HOUTP {hold}
GFIRSTHON 0 HOUTN VCMO HOUTN {hold}
GFIRSTSP 0 NETP VCMI NETP {hold}
GFIRSTSN 0 NETN VCMI NETN {hold}
GFIRSTHSP 0 HNETP VCMI HNETP {hold}
GFIRSTHSN 0 HNETN VCMI HNETN {hold}
GFIRSTCMC 0 xota.cmc VBN xota.cmc {hold}
GFIRSTHCMC 0 xhld.cmc VBN xhld.cmc {hold}

.param guess_vbp={vdd-1.24} guess_vcp={vdd-1.05} guess_vcn=1.08 guess_vbn=0.77
.param guess_bias_ngd=0.6 guess_bias_kick=0 guess_bias_nr=0.15 guess_bias_sr=0.05
.param guess_bias_pl={vdd-0.4} guess_bias_pr={vdd-0.4} guess_bias_pb={vdd-0.4} guess_bias_pc={vdd-0.4}
.param guess_bias_nl=0.35 guess_bias_nb=0.35 guess_bias_nc=0.35
.param guess_ota_tail={vcmi+0.55} guess_ota_cmc=0.77 guess_ota_gatep={vcmi} guess_ota_gaten={vcmi}
.param guess_ota_draina=0.35 guess_ota_drainb=0.35 guess_ota_folda=0.35 guess_ota_foldb=0.35
.param guess_ota_topa={vdd-0.4} guess_ota_topb={vdd-0.4} guess_ota_sourcea={vdd-0.4} guess_ota_sourceb={vdd-0.4}
.param guess_hold_tail={vcmi+0.55} guess_hold_cmc=0.77 guess_hold_gatep={vcmi} guess_hold_gaten={vcmi}
.param guess_hold_draina=0.35 guess_hold_drainb=0.35 guess_hold_folda=0.35 guess_hold_foldb=0.35
.param guess_hold_topa={vdd-0.4} guess_hold_topb={vdd-0.4} guess_hold_sourcea={vdd-0.4} guess_hold_sourceb={vdd-0.4}

.nodeset v(vbp)={guess_vbp} v(vcp)={guess_vcp} v(vcn)={guess_vcn} v(vbn)={guess_vbn}
.nodeset v(xbias.ngd)={guess_bias_ngd} v(xbias.kick)={guess_bias_kick} v(xbias.nr)={guess_bias_nr} v(xbias.sr)={guess_bias_sr}
.nodeset v(xbias.pl)={guess_bias_pl} v(xbias.pr)={guess_bias_pr} v(xbias.pb)={guess_bias_pb} v(xbias.pc)={guess_bias_pc}
.nodeset v(xbias.nl)={guess_bias_nl} v(xbias.nb)={guess_bias_nb} v(xbias.nc)={guess_bias_nc}
.nodeset v(outp)={vcmo+vod_target/2} v(outn)={vcmo-vod_target/2} v(sump)={vcmi} v(sumn)={vcmi}
.nodeset v(houtp)={vcmo} v(houtn)={vcmo} v(hsump)={vcmi} v(hsumn)={vcmi}
.nodeset v(xota.tail)={guess_ota_tail} v(xota.cmc)={guess_ota_cmc} v(xota.gatep)={guess_ota_gatep} v(xota.gaten)={guess_ota_gaten}
.nodeset v(xota.draina)={guess_ota_draina} v(xota.drainb)={guess_ota_drainb} v(xota.folda)={guess_ota_folda} v(xota.foldb)={guess_ota_foldb}
.nodeset v(xota.topa)={guess_ota_topa} v(xota.topb)={guess_ota_topb} v(xota.sourcea)={guess_ota_sourcea} v(xota.sourceb)={guess_ota_sourceb}
.nodeset v(xhld.tail)={guess_hold_tail} v(xhld.cmc)={guess_hold_cmc} v(xhld.gatep)={guess_hold_gatep} v(xhld.gaten)={guess_hold_gaten}
.nodeset v(xhld.draina)={guess_hold_draina} v(xhld.drainb)={guess_hold_drainb} v(xhld.folda)={guess_hold_folda} v(xhld.foldb)={guess_hold_foldb}
.nodeset v(xhld.topa)={guess_hold_topa} v(xhld.topb)={guess_hold_topb} v(xhld.sourcea)={guess_hold_sourcea} v(xhld.sourceb)={guess_hold_sourceb}

* MEASURE
.control
* First solve
op
foreach node vbp vcp vcn vbn
  let level = v($node)
  alterparam guess_$node = $&level
end
foreach node ngd kick nr sr pl pr pb pc nl nb nc
  let level = v(xbias.$node)
  alterparam guess_bias_$node = $&level
end
foreach node tail cmc gatep gaten draina drainb folda foldb topa topb sourcea sourceb
  let level = v(xota.$node)
  alterparam guess_ota_$node = $&level
  let level = v(xhld.$node)
  alterparam guess_hold_$node = $&level
end
alterparam hold = 0
reset

* Real network
save v(sump) v(sumn) v(netp) v(netn) v(outp) v(outn) v(xota.cmc) i(vzp) i(vzn) i(vrep)
+ v(hsump) v(hsumn) v(hnetp) v(hnetn) v(houtp) v(houtn) v(xhld.cmc) i(vhzp) i(vhzn)
+ v(xhld.sensep) v(xhld.sensen) v(xhld.basep) v(xhld.basen) i(vsrep) v(vcmo) v(vcmi) v(vdd) v(vbp)
op
let cm_error_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcmo))
let sum_error = abs(v(netp) - v(vcmi)) + abs(v(netn) - v(vcmi)) + abs(v(hnetp) - v(vcmi)) + abs(v(hnetn) - v(vcmi))
let op_ok = (sum_error lt 1e-3) * ((v(vdd) - v(vbp)) gt 0.8)
set op_accepted = $&op_ok
set op_cm_error_mv = $&cm_error_mv

* Plots are numbered on after reset, so the voltage run is named by variable
ac dec 20 1 3e9
set voltage_run = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @vhzp[acmag] = 0
alter @vhzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
alter @ihzp[acmag] = 1
alter @ihzn[acmag] = 1
alter fcp gain = 0
alter fcn gain = 0
alter fhcp gain = 0
alter fhcn gain = 0
alter fhsp gain = 0
alter fhsn gain = 0
alter @icm[acmag] = 1
alter @ihcm[acmag] = 1
ac dec 20 1 3e9

* Middlebrook: T = (Tv Ti - 1)/(Tv + Ti + 2), Tv from the voltage run, Ti from the current run
let gain = ({$voltage_run}.v(outp) - {$voltage_run}.v(outn)) / ({$voltage_run}.v(sump) - {$voltage_run}.v(sumn))
let tv = -({$voltage_run}.v(netp) - {$voltage_run}.v(netn)) / ({$voltage_run}.v(sump) - {$voltage_run}.v(sumn))
let inet = i(vzp) - i(vzn)
let ti = inet / (2 - inet)
let tdm = (tv*ti - 1) / (tv + ti + 2)
let tv = (1 - {$voltage_run}.v(xota.cmc)) / {$voltage_run}.v(xota.cmc)
let icap = i(vrep) * (v(outp) + v(outn) - 2*v(xota.cmc))
let ti = -icap / (1 + icap)
let tcm = (tv*ti - 1) / (tv + ti + 2)
let tv = -({$voltage_run}.v(hnetp) - {$voltage_run}.v(hnetn)) / ({$voltage_run}.v(hsump) - {$voltage_run}.v(hsumn))
let inet = i(vhzp) - i(vhzn)
let ti = inet / (2 - inet)
let thdm = (tv*ti - 1) / (tv + ti + 2)
let tv = (1 - {$voltage_run}.v(xhld.cmc)) / {$voltage_run}.v(xhld.cmc)
let icap = i(vrep) * (v(houtp) + v(houtn) - 2*v(xhld.cmc)) + i(vsrep) * (v(xhld.sensep) + v(xhld.sensen) - v(xhld.basep) - v(xhld.basen))
let ti = -icap / (1 + icap)
let thcm = (tv*ti - 1) / (tv + ti + 2)

let gain_db = db(gain)
let tdm_db = db(tdm)
let tcm_db = db(tcm)
let thdm_db = db(thdm)
let thcm_db = db(thcm)
let tdm_ph = 180/pi * cph(tdm)
let tcm_ph = 180/pi * cph(tcm)
let thdm_ph = 180/pi * cph(thdm)
let thcm_ph = 180/pi * cph(thcm)

* Loop curves for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata ota_loop.txt tdm_db tdm_ph tcm_db tcm_ph

let ugf = -1
let fdm = -1
let fcm = -1
let fhdm = -1
let fhcm = -1
meas ac ugf when gain_db=0 fall=1
meas ac fdm when tdm_db=0 fall=1
meas ac fcm when tcm_db=0 fall=1
meas ac fhdm when thdm_db=0 fall=1
meas ac fhcm when thcm_db=0 fall=1
let phdm = -999
let phcm = -999
let phhdm = -999
let phhcm = -999
if fdm > 0
  meas ac phdm find tdm_ph at=fdm
end
if fcm > 0
  meas ac phcm find tcm_ph at=fcm
end
if fhdm > 0
  meas ac phhdm find thdm_ph at=fhdm
end
if fhcm > 0
  meas ac phhcm find thcm_ph at=fhcm
end

let dc_gain_db = -999
let dc_gain_db = gain_db[0]
* Margins are folded into (-180, 180], because the continuous phase can start a turn away
let pm_dm_deg = 180 + phdm
let pm_cm_deg = 180 + phcm
let pm_dm_hold_deg = 180 + phhdm
let pm_cm_hold_deg = 180 + phhcm
let pm_dm_deg = pm_dm_deg - 360 * floor((pm_dm_deg + 180) / 360)
let pm_cm_deg = pm_cm_deg - 360 * floor((pm_cm_deg + 180) / 360)
let pm_dm_hold_deg = pm_dm_hold_deg - 360 * floor((pm_dm_hold_deg + 180) / 360)
let pm_cm_hold_deg = pm_cm_hold_deg - 360 * floor((pm_cm_hold_deg + 180) / 360)
let ugf_mhz = ugf / 1e6
let f_cross_dm_mhz = fdm / 1e6
let f_cross_cm_mhz = fcm / 1e6
let f_cross_dm_hold_mhz = fhdm / 1e6
let f_cross_cm_hold_mhz = fhcm / 1e6
let cm_error_mv = -9999
let cm_error_mv = $op_cm_error_mv
if $op_accepted = 0
  echo "operating point rejected"
  let dc_gain_db = -999
  let phdm = -999
  let phcm = -999
  let phhdm = -999
  let phhcm = -999
  let ugf = -1
  let fdm = -1
  let fcm = -1
  let fhdm = -1
  let fhcm = -1
  let cm_error_mv = -9999
end

if dc_gain_db > -999
  echo "dc_gain_db = $&dc_gain_db"
end
if phdm > -999
  echo "pm_dm_deg = $&pm_dm_deg"
end
if phcm > -999
  echo "pm_cm_deg = $&pm_cm_deg"
end
if phhdm > -999
  echo "pm_dm_hold_deg = $&pm_dm_hold_deg"
end
if phhcm > -999
  echo "pm_cm_hold_deg = $&pm_cm_hold_deg"
end
if ugf > 0
  echo "ugf_mhz = $&ugf_mhz"
end
if fdm > 0
  echo "f_cross_dm_mhz = $&f_cross_dm_mhz"
end
if fcm > 0
  echo "f_cross_cm_mhz = $&f_cross_cm_mhz"
end
if fhdm > 0
  echo "f_cross_dm_hold_mhz = $&f_cross_dm_hold_mhz"
end
if fhcm > 0
  echo "f_cross_cm_hold_mhz = $&f_cross_cm_hold_mhz"
end
if cm_error_mv > -9999
  echo "cm_error_mv = $&cm_error_mv"
end

* Range ends
if range_ends > 0
* The gain is read at 1 Hz, as dc_gain_db, with the differential output held at +-0.57 V. An
* end counts only if its operating point holds the output within 2 mV of the end with the
* bias on. Results pass between plots as variables.
set gain_end_pos = -999
set gain_end_neg = -999
alterparam servo_gain = 10
foreach target 0.57 -0.57
  alterparam vod_target = $target
  alterparam end_hold = 1
  reset
  op
  foreach node tail cmc gatep gaten draina drainb folda foldb topa topb sourcea sourceb
    let level = v(xota.$node)
    alterparam guess_ota_$node = $&level
  end
  alterparam end_hold = 0
  reset
  op
  let end_ok = (abs(v(outp) - v(outn) - ($target)) lt 2e-3) * ((v(vdd) - v(vbp)) gt 0.8)
  set end_accepted = $&end_ok
  ac lin 1 1 1
  let end_gain = -999
  if $end_accepted = 1
    let end_gain = db((v(outp) - v(outn)) / (v(sump) - v(sumn)))
  else
    echo "range end $target not held"
  end
  if $target > 0
    set gain_end_pos = $&end_gain
  else
    set gain_end_neg = $&end_gain
  end
end
let dc_gain_end_pos_db = $gain_end_pos
let dc_gain_end_neg_db = $gain_end_neg
if dc_gain_end_pos_db > -999 & dc_gain_end_neg_db > -999
  let dc_gain_end_db = dc_gain_end_pos_db
  if dc_gain_end_neg_db < dc_gain_end_pos_db
    let dc_gain_end_db = dc_gain_end_neg_db
  end
  echo "dc_gain_end_db = $&dc_gain_end_db"
  echo "dc_gain_end_pos_db = $&dc_gain_end_pos_db"
  echo "dc_gain_end_neg_db = $&dc_gain_end_neg_db"
end
end
.endc
.end
