phases: non-overlapping phase generator with its switch and latch loads
.include cells/phases.spice

* SUPPLIES
VDD vdd 0 {vdd}

* STIMULUS
* CLK rises at 50 ns plus whole periods. INTEN changes 2 ns after a CLK rising edge and is high
* for cycles 1 and 2 only.
VCLK clksrc 0 pulse(0 {vdd} 50n 0.5n 0.5n {0.5/fclk-0.5n} {1/fclk})
RCLK clksrc clk 200
VINT intsrc 0 pulse(0 {vdd} {52n+1/fclk} 0.5n 0.5n {2/fclk} {8/fclk})
RINT intsrc inten 200
XPH clk inten p1 p1b p1e p1eb p2 p2b p2i p2ib lat latb vdd 0 phases

* LOADS
* Estimated switch-gate and wiring capacitance of each output
CP1 p1 0 0.6p
CP1B p1b 0 0.6p
CP1E p1e 0 0.2p
CP1EB p1eb 0 0.2p
CP2 p2 0 0.6p
CP2B p2b 0 0.6p
CP2I p2i 0 0.2p
CP2IB p2ib 0 0.2p
CLAT lat 0 0.5p
CLATB latb 0 0.5p

* MEASURE
* Cycle 1 is measured: CLK falls at 350 ns and rises at 450 ns. A phase signal counts as off
* below 10% of VDD and its complement above 90%. A failed measure keeps its -1 and fails the figure.
.control
save p1 p1b p1e p1eb p2 p2b p2i p2ib lat latb vdd i(vdd)
tran 20p 1.05u
let lo = 0.1 * v(vdd)[0]
let mid = 0.5 * v(vdd)[0]
let hi = 0.9 * v(vdd)[0]

* phase 1 off, phase 2 on
let off1_p1 = -1
meas tran off1_p1 when v(p1)=$&lo fall=1 td=340n
let off1_p1e = -1
meas tran off1_p1e when v(p1e)=$&lo fall=1 td=340n
let off1_p1b = -1
meas tran off1_p1b when v(p1b)=$&hi rise=1 td=340n
let off1_p1eb = -1
meas tran off1_p1eb when v(p1eb)=$&hi rise=1 td=340n
let on2_p2 = -1
meas tran on2_p2 when v(p2)=$&lo rise=1 td=340n
let on2_p2i = -1
meas tran on2_p2i when v(p2i)=$&lo rise=1 td=340n
let on2_p2b = -1
meas tran on2_p2b when v(p2b)=$&hi fall=1 td=340n
let on2_p2ib = -1
meas tran on2_p2ib when v(p2ib)=$&hi fall=1 td=340n

* phase 2 off, phase 1 on
let off2_p2 = -1
meas tran off2_p2 when v(p2)=$&lo fall=1 td=440n
let off2_p2i = -1
meas tran off2_p2i when v(p2i)=$&lo fall=1 td=440n
let off2_p2b = -1
meas tran off2_p2b when v(p2b)=$&hi rise=1 td=440n
let off2_p2ib = -1
meas tran off2_p2ib when v(p2ib)=$&hi rise=1 td=440n
let on1_p1 = -1
meas tran on1_p1 when v(p1)=$&lo rise=1 td=440n
let on1_p1e = -1
meas tran on1_p1e when v(p1e)=$&lo rise=1 td=440n
let on1_p1b = -1
meas tran on1_p1b when v(p1b)=$&hi fall=1 td=440n
let on1_p1eb = -1
meas tran on1_p1eb when v(p1eb)=$&hi fall=1 td=440n

* edges, 10% to 90%
let rise_p1 = -1
meas tran rise_p1 trig v(p1) val=$&lo rise=1 td=340n targ v(p1) val=$&hi rise=1 td=340n
let fall_p1 = -1
meas tran fall_p1 trig v(p1) val=$&hi fall=1 td=340n targ v(p1) val=$&lo fall=1 td=340n
let rise_p1b = -1
meas tran rise_p1b trig v(p1b) val=$&lo rise=1 td=340n targ v(p1b) val=$&hi rise=1 td=340n
let fall_p1b = -1
meas tran fall_p1b trig v(p1b) val=$&hi fall=1 td=340n targ v(p1b) val=$&lo fall=1 td=340n
let rise_p1e = -1
meas tran rise_p1e trig v(p1e) val=$&lo rise=1 td=340n targ v(p1e) val=$&hi rise=1 td=340n
let fall_p1e = -1
meas tran fall_p1e trig v(p1e) val=$&hi fall=1 td=340n targ v(p1e) val=$&lo fall=1 td=340n
let rise_p1eb = -1
meas tran rise_p1eb trig v(p1eb) val=$&lo rise=1 td=340n targ v(p1eb) val=$&hi rise=1 td=340n
let fall_p1eb = -1
meas tran fall_p1eb trig v(p1eb) val=$&hi fall=1 td=340n targ v(p1eb) val=$&lo fall=1 td=340n
let rise_p2 = -1
meas tran rise_p2 trig v(p2) val=$&lo rise=1 td=340n targ v(p2) val=$&hi rise=1 td=340n
let fall_p2 = -1
meas tran fall_p2 trig v(p2) val=$&hi fall=1 td=340n targ v(p2) val=$&lo fall=1 td=340n
let rise_p2b = -1
meas tran rise_p2b trig v(p2b) val=$&lo rise=1 td=340n targ v(p2b) val=$&hi rise=1 td=340n
let fall_p2b = -1
meas tran fall_p2b trig v(p2b) val=$&hi fall=1 td=340n targ v(p2b) val=$&lo fall=1 td=340n
let rise_p2i = -1
meas tran rise_p2i trig v(p2i) val=$&lo rise=1 td=340n targ v(p2i) val=$&hi rise=1 td=340n
let fall_p2i = -1
meas tran fall_p2i trig v(p2i) val=$&hi fall=1 td=340n targ v(p2i) val=$&lo fall=1 td=340n
let rise_p2ib = -1
meas tran rise_p2ib trig v(p2ib) val=$&lo rise=1 td=340n targ v(p2ib) val=$&hi rise=1 td=340n
let fall_p2ib = -1
meas tran fall_p2ib trig v(p2ib) val=$&hi fall=1 td=340n targ v(p2ib) val=$&lo fall=1 td=340n
let rise_lat = -1
meas tran rise_lat trig v(lat) val=$&lo rise=1 td=340n targ v(lat) val=$&hi rise=1 td=340n
let fall_lat = -1
meas tran fall_lat trig v(lat) val=$&hi fall=1 td=340n targ v(lat) val=$&lo fall=1 td=340n
let rise_latb = -1
meas tran rise_latb trig v(latb) val=$&lo rise=1 td=340n targ v(latb) val=$&hi rise=1 td=340n
let fall_latb = -1
meas tran fall_latb trig v(latb) val=$&hi fall=1 td=340n targ v(latb) val=$&lo fall=1 td=340n

* early edge and strobe, at half VDD
let p1e_fall = -1
meas tran p1e_fall when v(p1e)=$&mid fall=1 td=340n
let p1_fall = -1
meas tran p1_fall when v(p1)=$&mid fall=1 td=340n
let lat_rise = -1
meas tran lat_rise when v(lat)=$&mid rise=1 td=340n
let p2_rise = -1
meas tran p2_rise when v(p2)=$&mid rise=1 td=340n

* P2I in cycle 3, where INTEN is low
let p2i_idle = -1
meas tran p2i_idle max v(p2i) from=755n to=845n

* supply, one whole cycle
let idd_mean = 1
meas tran idd_mean avg i(vdd) from=250n to=450n

* figures
let phase1_off = vector(4)
let phase1_off[0] = off1_p1
let phase1_off[1] = off1_p1e
let phase1_off[2] = off1_p1b
let phase1_off[3] = off1_p1eb
let phase2_on = vector(4)
let phase2_on[0] = on2_p2
let phase2_on[1] = on2_p2i
let phase2_on[2] = on2_p2b
let phase2_on[3] = on2_p2ib
let phase2_off = vector(4)
let phase2_off[0] = off2_p2
let phase2_off[1] = off2_p2i
let phase2_off[2] = off2_p2b
let phase2_off[3] = off2_p2ib
let phase1_on = vector(4)
let phase1_on[0] = on1_p1
let phase1_on[1] = on1_p1e
let phase1_on[2] = on1_p1b
let phase1_on[3] = on1_p1eb
let edges = vector(20)
let edges[0] = rise_p1
let edges[1] = fall_p1
let edges[2] = rise_p1b
let edges[3] = fall_p1b
let edges[4] = rise_p1e
let edges[5] = fall_p1e
let edges[6] = rise_p1eb
let edges[7] = fall_p1eb
let edges[8] = rise_p2
let edges[9] = fall_p2
let edges[10] = rise_p2b
let edges[11] = fall_p2b
let edges[12] = rise_p2i
let edges[13] = fall_p2i
let edges[14] = rise_p2ib
let edges[15] = fall_p2ib
let edges[16] = rise_lat
let edges[17] = fall_lat
let edges[18] = rise_latb
let edges[19] = fall_latb
let valid = (vecmin(phase1_off) gt 0) * (vecmin(phase2_on) gt 0) * (vecmin(phase2_off) gt 0) * (vecmin(phase1_on) gt 0) * (vecmin(edges) gt 0) * (p1e_fall gt 0) * (p1_fall gt 0) * (lat_rise gt 0) * (p2_rise gt 0) * (p2i_idle gt -1) * (idd_mean lt 0)
let gap_12 = vecmin(phase2_on) - vecmax(phase1_off)
let gap_21 = vecmin(phase1_on) - vecmax(phase2_off)
let nonoverlap_ns = min(gap_12, gap_21) * 1e9
let p1e_lead_ns = (p1_fall - p1e_fall) * 1e9
let lat_delay_ns = (lat_rise - p1_fall) * 1e9
let lat_before_p2_ns = (p2_rise - lat_rise) * 1e9
let edge_ns = vecmax(edges) * 1e9
let idd_phases_ua = -idd_mean * 1e6
let p2i_idle_v = p2i_idle
if valid = 0
  echo "one or more measures failed"
  let nonoverlap_ns = -1
  let p1e_lead_ns = -1
  let lat_delay_ns = 1000
  let lat_before_p2_ns = -1
  let edge_ns = 1000
  let idd_phases_ua = 1e6
  let p2i_idle_v = 1000
end
print nonoverlap_ns p1e_lead_ns lat_delay_ns lat_before_p2_ns edge_ns idd_phases_ua p2i_idle_v
.endc
.end

