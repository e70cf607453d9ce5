comparator: decisions at the seven thresholds, +-2 mV around each tap pair, and each threshold's offset
.include cells/ladder.spice
.include cells/comparator.spice

* SUPPLIES
VDD VDD 0 {vdd}
VDDCOMP VDDCOMP 0 {vdd}
VREFP REFPSOURCE 0 {vrefp}
VREFN REFNSOURCE 0 {vrefn}
RREFP REFPSOURCE VREFP 10
RREFN REFNSOURCE VREFN 10

* LADDER
XLADDER VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 0 ladder

* STIMULUS
* Phase 1 from 0 to 97.5 ns, LAT rising at 98 ns, phase 2 from 100.5 to 197 ns.
VP1 P1SOURCE 0 PULSE(0 {vdd} 0 0.5n 0.5n 96.5n 200n)
VP1B P1BSOURCE 0 PULSE({vdd} 0 0 0.5n 0.5n 96.5n 200n)
VP2 P2SOURCE 0 PULSE(0 {vdd} 100.5n 0.5n 0.5n 95.5n 200n)
VLAT LATSOURCE 0 PULSE(0 {vdd} 98n 0.5n 0.5n 101.5n 200n)
VLATB LATBSOURCE 0 PULSE({vdd} 0 98n 0.5n 0.5n 101.5n 200n)
RP1 P1SOURCE P1 100
RP1B P1BSOURCE P1B 100
RP2 P2SOURCE P2 100
RLAT LATSOURCE LAT 100
RLATB LATBSOURCE LATB 100

* Preset in cycle 15 against a low input and reset in cycle 16 against a high one.
VPS PSSOURCE 0 PWL(0 0 3010n 0 3010.5n {vdd} 3150n {vdd} 3150.5n 0)
VPR PRSOURCE 0 PWL(0 0 3210n 0 3210.5n {vdd} 3350n {vdd} 3350.5n 0)
RPS PSSOURCE PS 100
RPR PRSOURCE PR 100

* The integrator output steps during phase 2 around tap 6 (0.829 V), through the OTA's output resistance into its phase-1 load.
VYP YPSOURCE 0 PWL(
+ 0n 0.542857 130n 0.542857 140n 0.615286 330n 0.615286
+ 340n 0.613286 530n 0.613286 540n 0.686714 730n 0.686714
+ 740n 0.684714 930n 0.684714 940n 0.758143 1130n 0.758143
+ 1140n 0.756143 1330n 0.756143 1340n 0.829571 1530n 0.829571
+ 1540n 0.827571 1730n 0.827571 1740n 0.901000 1930n 0.901000
+ 1940n 0.899000 2130n 0.899000 2140n 0.972429 2330n 0.972429
+ 2340n 0.970429 2530n 0.970429 2540n 1.043857 2730n 1.043857
+ 2740n 1.041857 2930n 1.041857 2940n 0.542857 3130n 0.542857
+ 3140n 1.114286)
VYN YNSOURCE 0 PWL(
+ 0n 1.114286 130n 1.114286 140n 1.041857 330n 1.041857
+ 340n 1.043857 530n 1.043857 540n 0.970429 730n 0.970429
+ 740n 0.972429 930n 0.972429 940n 0.899000 1130n 0.899000
+ 1140n 0.901000 1330n 0.901000 1340n 0.827571 1530n 0.827571
+ 1540n 0.829571 1730n 0.829571 1740n 0.756143 1930n 0.756143
+ 1940n 0.758143 2130n 0.758143 2140n 0.684714 2330n 0.684714
+ 2340n 0.686714 2530n 0.686714 2540n 0.613286 2730n 0.613286
+ 2740n 0.615286 2930n 0.615286 2940n 1.114286 3130n 1.114286
+ 3140n 0.542857)
RYP YPSOURCE OUTP 5k
RYN YNSOURCE OUTN 5k

* The threshold search gives every comparator its own y pair at its threshold (j - 3)/7 V plus
* its estimate Ej. Each pair has seven times the source resistance and a seventh of the load,
* so a comparator's own plate charge moves its y as the seven together move the shared one.
* The ramp joins the seven pairs to OUTP and OUTN and opens the search sources.
* Ej is a bisection held on a capacitor. In phase 2 of each cycle from cycle 2 on, while the plates
* sit on the taps, the window moves it by the cycle's step against the decision that comparator j
* latched in that cycle. The window's area is exactly 39 ns. The narrow search steps from 8 mV
* down to 0.25 mV in cycles 2 to 7, the wide one from 32 mV in cycles 2 to 9.
VSEARCH SEARCH 0 0
VWINDOW WINDOW 0 PWL(
+ 0 0 520n 0 521n 1 559n 1 560n 0 720n 0 721n 1 759n 1 760n 0 920n 0 921n 1 959n 1 960n 0
+ 1120n 0 1121n 1 1159n 1 1160n 0 1320n 0 1321n 1 1359n 1 1360n 0
+ 1520n 0 1521n 1 1559n 1 1560n 0 1720n 0 1721n 1 1759n 1 1760n 0
+ 1920n 0 1921n 1 1959n 1 1960n 0)
VSTEP STEP 0 PWL(
+ 0 0.008 610n 0.008 611n 0.004 810n 0.004 811n 0.002 1010n 0.002 1011n 0.001
+ 1210n 0.001 1211n 0.0005 1410n 0.0005 1411n 0.00025)
BE0 0 E0 I = 1p*v(search)*v(step)*(1 - 2*u(v(d0) - 0.5*v(vdd)))*v(window)/39n
CE0 E0 0 1p
RE0 E0 0 1e12
BE1 0 E1 I = 1p*v(search)*v(step)*(1 - 2*u(v(d1) - 0.5*v(vdd)))*v(window)/39n
CE1 E1 0 1p
RE1 E1 0 1e12
BE2 0 E2 I = 1p*v(search)*v(step)*(1 - 2*u(v(d2) - 0.5*v(vdd)))*v(window)/39n
CE2 E2 0 1p
RE2 E2 0 1e12
BE3 0 E3 I = 1p*v(search)*v(step)*(1 - 2*u(v(d3) - 0.5*v(vdd)))*v(window)/39n
CE3 E3 0 1p
RE3 E3 0 1e12
BE4 0 E4 I = 1p*v(search)*v(step)*(1 - 2*u(v(d4) - 0.5*v(vdd)))*v(window)/39n
CE4 E4 0 1p
RE4 E4 0 1e12
BE5 0 E5 I = 1p*v(search)*v(step)*(1 - 2*u(v(d5) - 0.5*v(vdd)))*v(window)/39n
CE5 E5 0 1p
RE5 E5 0 1e12
BE6 0 E6 I = 1p*v(search)*v(step)*(1 - 2*u(v(d6) - 0.5*v(vdd)))*v(window)/39n
CE6 E6 0 1p
RE6 E6 0 1e12
BSP0 SP0 0 V = 0.828571 + 0.5*(v(e0) - 3/7)
BSN0 SN0 0 V = 0.828571 - 0.5*(v(e0) - 3/7)
BSP1 SP1 0 V = 0.828571 + 0.5*(v(e1) - 2/7)
BSN1 SN1 0 V = 0.828571 - 0.5*(v(e1) - 2/7)
BSP2 SP2 0 V = 0.828571 + 0.5*(v(e2) - 1/7)
BSN2 SN2 0 V = 0.828571 - 0.5*(v(e2) - 1/7)
BSP3 SP3 0 V = 0.828571 + 0.5*v(e3)
BSN3 SN3 0 V = 0.828571 - 0.5*v(e3)
BSP4 SP4 0 V = 0.828571 + 0.5*(v(e4) + 1/7)
BSN4 SN4 0 V = 0.828571 - 0.5*(v(e4) + 1/7)
BSP5 SP5 0 V = 0.828571 + 0.5*(v(e5) + 2/7)
BSN5 SN5 0 V = 0.828571 - 0.5*(v(e5) + 2/7)
BSP6 SP6 0 V = 0.828571 + 0.5*(v(e6) + 3/7)
BSN6 SN6 0 V = 0.828571 - 0.5*(v(e6) + 3/7)
RSP0 SP0 YP0 1e12
RSN0 SN0 YN0 1e12
RJP0 OUTP YP0 1m
RJN0 OUTN YN0 1m
CYP0 YP0 0 114.3f
CYN0 YN0 0 114.3f
RSP1 SP1 YP1 1e12
RSN1 SN1 YN1 1e12
RJP1 OUTP YP1 1m
RJN1 OUTN YN1 1m
CYP1 YP1 0 114.3f
CYN1 YN1 0 114.3f
RSP2 SP2 YP2 1e12
RSN2 SN2 YN2 1e12
RJP2 OUTP YP2 1m
RJN2 OUTN YN2 1m
CYP2 YP2 0 114.3f
CYN2 YN2 0 114.3f
RSP3 SP3 YP3 1e12
RSN3 SN3 YN3 1e12
RJP3 OUTP YP3 1m
RJN3 OUTN YN3 1m
CYP3 YP3 0 114.3f
CYN3 YN3 0 114.3f
RSP4 SP4 YP4 1e12
RSN4 SN4 YN4 1e12
RJP4 OUTP YP4 1m
RJN4 OUTN YN4 1m
CYP4 YP4 0 114.3f
CYN4 YN4 0 114.3f
RSP5 SP5 YP5 1e12
RSN5 SN5 YN5 1e12
RJP5 OUTP YP5 1m
RJN5 OUTN YN5 1m
CYP5 YP5 0 114.3f
CYN5 YN5 0 114.3f
RSP6 SP6 YP6 1e12
RSN6 SN6 YN6 1e12
RJP6 OUTP YP6 1m
RJN6 OUTN YN6 1m
CYP6 YP6 0 114.3f
CYN6 YN6 0 114.3f

* COMPARATORS
XC0 YP0 YN0 T3 T9 T6 P1 P1B P2 LAT LATB PS PR D0 DB0 VDDCOMP 0 comparator
XC1 YP1 YN1 T4 T8 T6 P1 P1B P2 LAT LATB PS PR D1 DB1 VDDCOMP 0 comparator
XC2 YP2 YN2 T5 T7 T6 P1 P1B P2 LAT LATB PS PR D2 DB2 VDDCOMP 0 comparator
XC3 YP3 YN3 T6 T6 T6 P1 P1B P2 LAT LATB PS PR D3 DB3 VDDCOMP 0 comparator
XC4 YP4 YN4 T7 T5 T6 P1 P1B P2 LAT LATB PS PR D4 DB4 VDDCOMP 0 comparator
XC5 YP5 YN5 T8 T4 T6 P1 P1B P2 LAT LATB PS PR D5 DB5 VDDCOMP 0 comparator
XC6 YP6 YN6 T9 T3 T6 P1 P1B P2 LAT LATB PS PR D6 DB6 VDDCOMP 0 comparator

* LOADS
* Each output drives a gate of the DAC switch drivers and its wire.
XLND0 NEXTD0 D0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPD0 NEXTD0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD0 D0 0 10f
XLNDB0 NEXTDB0 DB0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPDB0 NEXTDB0 DB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWDB0 DB0 0 10f
XLND1 NEXTD1 D1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPD1 NEXTD1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD1 D1 0 10f
XLNDB1 NEXTDB1 DB1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPDB1 NEXTDB1 DB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWDB1 DB1 0 10f
XLND2 NEXTD2 D2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPD2 NEXTD2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD2 D2 0 10f
XLNDB2 NEXTDB2 DB2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPDB2 NEXTDB2 DB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWDB2 DB2 0 10f
XLND3 NEXTD3 D3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPD3 NEXTD3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD3 D3 0 10f
XLNDB3 NEXTDB3 DB3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPDB3 NEXTDB3 DB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWDB3 DB3 0 10f
XLND4 NEXTD4 D4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPD4 NEXTD4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD4 D4 0 10f
XLNDB4 NEXTDB4 DB4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPDB4 NEXTDB4 DB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWDB4 DB4 0 10f
XLND5 NEXTD5 D5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPD5 NEXTD5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD5 D5 0 10f
XLNDB5 NEXTDB5 DB5 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPDB5 NEXTDB5 DB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWDB5 DB5 0 10f
XLND6 NEXTD6 D6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPD6 NEXTD6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWD6 D6 0 10f
XLNDB6 NEXTDB6 DB6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLPDB6 NEXTDB6 DB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWDB6 DB6 0 10f

* MEASURE
* The default tolerance lets the time step skip across a latch that regenerates in 0.3 ns, which flips 2 mV decisions.
.option reltol=1e-4

* The model's block run sets decisions to 0 and runs the threshold search alone. A mismatch
* sample does too, because its own offset moves the +-2 mV decisions by design and only its
* threshold offsets are read.
.param decisions={1 - MC_MM_SWITCH}
.csparam decisions={decisions}
.csparam supply={vdd}

.control
if decisions > 0
save v(vdd) v(lat) v(ypsource) v(ynsource) v(outp) v(outn) i(vddcomp) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(db0) v(db1) v(db2) v(db3) v(db4) v(db5) v(db6) v(xc0.inp) v(xc0.inn) v(xc1.inp) v(xc1.inn) v(xc2.inp) v(xc2.inn) v(xc3.inp) v(xc3.inn) v(xc4.inp) v(xc4.inn) v(xc5.inp) v(xc5.inn) v(xc6.inp) v(xc6.inn)
tran 0.05n 3.5u 0 0.5n
linearize
let dt = time[1] - time[0]
let half = v(vdd)[0] / 2
let cycle = 200e-9
set inp = ".inp"
set inn = ".inn"
compose ydiff values (-0.571429) (-0.426571) (-0.430571) (-0.283714) (-0.287714) (-0.140857) (-0.144857) 0.002000 (-0.002000) 0.144857 0.140857 0.287714 0.283714 0.430571 0.426571 (-0.571429) 0.571429

* Decisions
* Expected decisions come from the nominal differential input, never from the waveforms. Each
* decision is read 20 ns after the latch and at the end of phase 2, where the controller reads it.
* Both outputs must agree, because the latch clears both to VSS in phase 1.
let errors = 0
let preset_errors = 0
let cm_worst = v(t6)[0]
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let after = floor(($n*cycle + 118e-9) / dt)
  let held = floor(($n*cycle + 197e-9) / dt)
  let before = floor(($n*cycle + 97e-9) / dt)
  foreach i 0 1 2 3 4 5 6
    let expected = ydiff[$n] gt (($i - 3)/7)
    if $n eq 15
      let expected = 1
    end
    if $n eq 16
      let expected = 0
    end
    let early = (v(d$i)[after] gt half) * (v(db$i)[after] lt half)
    let earlyb = (v(d$i)[after] lt half) * (v(db$i)[after] gt half)
    let late = (v(d$i)[held] gt half) * (v(db$i)[held] lt half)
    let lateb = (v(d$i)[held] lt half) * (v(db$i)[held] gt half)
    let wrong = (1 - expected*early - (1 - expected)*earlyb) + (1 - expected*late - (1 - expected)*lateb)
    if $n gt 14
      let preset_errors = preset_errors + wrong
    else
      let errors = errors + wrong
    end
    let cm = (v(xc$i$inp)[before] + v(xc$i$inn)[before]) / 2
    if abs(cm - v(t6)[before]) gt abs(cm_worst - v(t6)[before])
      let cm_worst = cm
    end
  end
end

* Decision delay
* The comparator on the threshold decides 2 mV at every test point, so its delay is read there:
* from LAT at half VDD to the winning output at half VDD.
let delay_worst = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let critical = floor(($n - 1)/2)
  let start = floor(($n*cycle + 96e-9) / dt)
  let stop = floor(($n*cycle + 106e-9) / dt)
  let lat_low = mean(v(lat)[start,stop] lt half) * (stop - start + 1)
  let target = ydiff[$n] gt ((critical - 3)/7)
  let out_low = 0
  foreach i 0 1 2 3 4 5 6
    if critical eq $i
      let winner = target*v(d$i)[start,stop] + (1 - target)*v(db$i)[start,stop]
      let out_low = mean(winner lt half) * (stop - start + 1)
    end
  end
  let delay = (out_low - lat_low) * dt
  if delay gt delay_worst
    let delay_worst = delay
  end
end

* Phase-1 kick
* Charge that the seven plates draw from one y node in the first 60 ns of phase 1
let kick_worst = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let start = floor($n*cycle / dt)
  let stop = floor(($n*cycle + 60e-9) / dt)
  let span = (stop - start + 1) * dt
  let charge_p = mean(v(ypsource)[start,stop] - v(outp)[start,stop]) * span / 5e3
  let charge_n = mean(v(ynsource)[start,stop] - v(outn)[start,stop]) * span / 5e3
  if abs(charge_p) gt kick_worst
    let kick_worst = abs(charge_p)
  end
  if abs(charge_n) gt kick_worst
    let kick_worst = abs(charge_n)
  end
end

* Decision kick
* Largest move of either y node from the latch to the start of phase 2 against its level 1 ns
* before the latch, and what is left of it when P2 rises
let decision_worst = 0
let decision_left = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let before = floor(($n*cycle + 97e-9) / dt)
  let start = floor(($n*cycle + 98e-9) / dt)
  let stop = floor(($n*cycle + 100.5e-9) / dt)
  let move_p = vecmax(abs(v(outp)[start,stop] - v(outp)[before]))
  let move_n = vecmax(abs(v(outn)[start,stop] - v(outn)[before]))
  let left_p = abs(v(outp)[stop] - v(outp)[before])
  let left_n = abs(v(outn)[stop] - v(outn)[before])
  let decision_worst = max(decision_worst, max(move_p, move_n))
  let decision_left = max(decision_left, max(left_p, left_n))
end

* Taps at the end of phase 2 against their values before the plates arrive
let tap_worst = 0
foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let quiet = floor(($n*cycle + 96e-9) / dt)
  let sampled = floor(($n*cycle + 196e-9) / dt)
  foreach k 3 4 5 6 7 8 9
    let shift = abs(v(t$k)[sampled] - v(t$k)[quiet])
    if shift gt tap_worst
      let tap_worst = shift
    end
  end
end

let first = floor(cycle / dt)
let last = floor(16*cycle / dt)
let threshold_errors = errors
let preamp_cm_v = cm_worst
let latch_delay_ns = delay_worst * 1e9
let idd_comp_ua = -mean(i(vddcomp)[first,last]) / 7 * 1e6
let kick_fc = kick_worst * 1e15
let decision_kick_mv = decision_worst * 1e3
let decision_left_mv = decision_left * 1e3
let tap_settle_mv = tap_worst * 1e3
echo "threshold_errors = $&threshold_errors"
echo "preset_errors = $&preset_errors"
echo "preamp_cm_v = $&preamp_cm_v"
echo "latch_delay_ns = $&latch_delay_ns"
echo "idd_comp_ua = $&idd_comp_ua"
echo "kick_fc = $&kick_fc"
echo "decision_kick_mv = $&decision_kick_mv"
echo "decision_left_mv = $&decision_left_mv"
echo "tap_settle_mv = $&tap_settle_mv"

end

* THRESHOLD SEARCH
* The seven bisections run in one transient from a fresh operating point. Their first decision
* is that of cycle 2, because the decision of cycle 1 still moved by up to 1.5 mV with the
* start from the operating point. The narrow search (+-15.75 mV) runs first. When an estimate
* ends at its range's end, the wide search (+-63.75 mV) runs again from a fresh operating point
* and gives all seven.
destroy all
alter vsearch = 1
foreach i 0 1 2 3 4 5 6
  alter rjp$i = 1e12
  alter rjn$i = 1e12
  alter rsp$i = 35k
  alter rsn$i = 35k
end
save v(e0) v(e1) v(e2) v(e3) v(e4) v(e5) v(e6)
tran 0.05n 1.57u 0 0.5n
set search_failed = 0
let last = length(time) - 1
if time[last] lt 1.569e-6
  set search_failed = 1
end
let wide = 0
foreach i 0 1 2 3 4 5 6
  if abs(v(e$i)[last]) gt 15.6e-3
    let wide = 1
  end
end

if wide > 0 & $search_failed eq 0
  destroy all
  alter @vstep[pwl] = [ 0 0.032 610e-9 0.032 611e-9 0.016 810e-9 0.016 811e-9 0.008 1010e-9 0.008 1011e-9 0.004 1210e-9 0.004 1211e-9 0.002 1410e-9 0.002 1411e-9 0.001 1610e-9 0.001 1611e-9 0.0005 1810e-9 0.0005 1811e-9 0.00025 ]
  tran 0.05n 1.97u 0 0.5n
  let last = length(time) - 1
  if time[last] lt 1.969e-6
    set search_failed = 1
  end
end

* Every estimate must lie on the 0.25 mV grid, or the window's charge was wrong.
foreach i 0 1 2 3 4 5 6
  let grid = 4000 * v(e$i)[last]
  if abs(grid - floor(grid + 0.5)) gt 0.04
    set search_failed = 1
  end
end

* An estimate at the end of its range (63.75 mV) only bounds the offset.
if $search_failed eq 0
  let threshold_offset_0_mv = 1e3 * v(e0)[last]
  let threshold_offset_1_mv = 1e3 * v(e1)[last]
  let threshold_offset_2_mv = 1e3 * v(e2)[last]
  let threshold_offset_3_mv = 1e3 * v(e3)[last]
  let threshold_offset_4_mv = 1e3 * v(e4)[last]
  let threshold_offset_5_mv = 1e3 * v(e5)[last]
  let threshold_offset_6_mv = 1e3 * v(e6)[last]
  echo "threshold_offset_0_mv = $&threshold_offset_0_mv"
  echo "threshold_offset_1_mv = $&threshold_offset_1_mv"
  echo "threshold_offset_2_mv = $&threshold_offset_2_mv"
  echo "threshold_offset_3_mv = $&threshold_offset_3_mv"
  echo "threshold_offset_4_mv = $&threshold_offset_4_mv"
  echo "threshold_offset_5_mv = $&threshold_offset_5_mv"
  echo "threshold_offset_6_mv = $&threshold_offset_6_mv"
end
if decisions > 0
* IDLE CURRENT
* The clock stops for 500 ns in phase 2, with every decision held, and then in phase 1. The
* current of all seven is read late in each stop, where y stands still.
destroy all
alter vsearch = 0
let high = supply
alter @vp1[pulse] = [ $&high 0 97.5e-9 0.5e-9 0.5e-9 502e-9 2e-6 ]
alter @vp1b[pulse] = [ 0 $&high 97.5e-9 0.5e-9 0.5e-9 502e-9 2e-6 ]
alter @vlat[pulse] = [ 0 $&high 98e-9 0.5e-9 0.5e-9 501.5e-9 2e-6 ]
alter @vlatb[pulse] = [ $&high 0 98e-9 0.5e-9 0.5e-9 501.5e-9 2e-6 ]
alter @vp2[pulse] = [ 0 $&high 100.5e-9 0.5e-9 0.5e-9 495.5e-9 2e-6 ]
save i(vddcomp) v(p1) v(lat) v(p2)
tran 0.5n 0.95u 0 5n
let idle_held = 1
let idle_reset = 1
meas tran idle_held avg i(vddcomp) from=400n to=590n
meas tran idle_reset avg i(vddcomp) from=750n to=920n
if idle_held < 0 & idle_reset < 0
  let idd_idle_ua = -1e6 * min(idle_held, idle_reset)
  echo "idd_idle_ua = $&idd_idle_ua"
end
end
.endc
.end
