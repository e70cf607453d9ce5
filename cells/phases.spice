.subckt phases CLK INTEN P1 P1B P1E P1EB P2 P2B P2I P2IB LAT LATB VDD VSS
* Every NMOS wider than 0.65 um is drawn at L = 0.18 um. At L = 0.15 um the kit's ff model at
* -40 C takes two to three times the Newton iterations at each switching edge.
* INPUT
XMPCK CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCK CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Wire loads take 0.15 fF per um of met1 or met2 (sky130hd's OpenROAD platform correlates 0.14 to
* 0.17 fF/um) and 0.5 fF per contact stack, on a plan of about 40 by 30 um for this cell. The series
* nodes inside a gate (XA, XB, NI) are shared diffusion and get none.
CWck CLK VSS 3f   $ wire-load estimate, pin to both latch halves
CWckb CLKB VSS 3f

* NON-OVERLAP LATCH
XMPA1 XA CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ NOR latch, series pull-ups at about 3.5 times the pull-down width
XMPA2 X1 D2 XA VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNA1 X1 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA2 X1 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPB1 XB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPB2 X2 D1 XB VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB1 X2 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB2 X2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWx1 X1 VSS 3f   $ wire-load estimate, latch to driver chain
CWx2 X2 VSS 3f

* FEEDBACK DELAY
* Each phase may start only after the RC copy of the other has fallen. The RC (about 5 ns) sets
* the non-overlap, so it varies with the resistor and MIM corners rather than with gate delay.
XRD1 P1 D1 VSS sky130_fd_pr__res_high_po w=0.35 l=60   $ 60 k with 0.1 pF, 3.2 ns of non-overlap at fs, 1.98 V, 105 C with low passives
XCD1 D1 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRD2 P2 D2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XCD2 D2 VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
CWd1 D1 VSS 3f   $ wire-load estimate, delay node back across the latch
CWd2 D2 VSS 3f

* PHASE 1
* P1E drives the top-plate switches. P1 follows it through four more stages, so it falls
* about 1 ns later.
XMP1EB P1EB X1 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 0.2 pF
XMN1EB P1EB X1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1E P1E P1EB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1E P1E P1EB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1A NA P1E VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1A NA P1E VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP1C NC NA VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN1C NC NA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1B P1B NC VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ 0.6 pF plus P1 in about 0.5 ns at tt
XMN1B P1B NC VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 P1 P1B VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ 0.6 pF of P1 load, edges 0.5 to 0.8 ns in the phases bench
XMN1 P1 P1B VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
CW1eb P1EB VSS 2f   $ wire-load estimate, next stage alongside
CWna NA VSS 2f
CWnc NC VSS 3f   $ gate strap of the 15 um stage

* LATCH STROBE
XMPLT LAT P1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 0.5 pF in about 0.5 ns at tt
XMNLT LAT P1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPLTB LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ 0.5 pF of LATB load on seven latch clocks
XMNLTB LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PHASE 2
XMP2W W2 X2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2W W2 X2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2Z Z2 W2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2Z Z2 W2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2B P2B Z2 VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ 0.6 pF plus P2 in about 0.5 ns at tt
XMN2B P2B Z2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 P2 P2B VDD VDD sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58   $ 0.6 pF of P2 load, edges 0.5 to 0.8 ns in the phases bench
XMN2 P2 P2B VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPI1 P2IB Z2 VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 0.2 pF with P2I
XMPI2 P2IB INTEN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNI1 P2IB Z2 NI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNI2 NI INTEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2I P2I P2IB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2I P2I P2IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWw2 W2 VSS 2f   $ wire-load estimate, next stage alongside
CWz2 Z2 VSS 4f   $ to the P2B stage and the P2I gate
CW2ib P2IB VSS 2f
.ends
