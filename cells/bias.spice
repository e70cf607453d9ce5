.subckt bias VBP VCP VCN VBN VDD VSS
* REFERENCE CORE
* Weak-inversion beta multiplier, K = 4, so Iref = n VT ln(K) / R1. MP2 takes its gate from the
* drain of MPC2, so every PMOS unit in the bias runs at the same VSD as the units it feeds.
XMP1 PL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ unit source, 5 uA
XMPC1 NGD VCP PL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ cascode unit at the density VCP is set for
XMNC1 NGD VCN NL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 NL NGD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ gm/ID 20, 0.25 uA/um from the L=2 table
XMP2 PR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC2 VBP VCP PR VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNC2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ holds MN2 near 0.2 V, supply rejection
XMN2 NR NGD SR VSS sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ K = 4 against MN1, which sets ln(K) in the reference current
XR1 SR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=19.6                                           $ 9.8 k, 5 uA at tt

* VBN
XMP3 PB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC3 VBN VCP PB VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNC3 VBN VCN NB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 NB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ unit sink, gm/ID 10, 2.5 uA/um from the L=2 table; L=2 for the OTA sinks' output resistance

* VCN
* The sink drain level is 5 uA into RN, so it is PTAT: 0.36 V at tt, 0.28 V cold and 0.44 V hot.
* That keeps the output range at ss_cold and follows the sinks' VDSAT up with temperature.
XMP4 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC4 VCN VCN NC VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ cascode unit, gm/ID 15.5, 0.63 uA/um, gm/gds 180 from the L=2 table
XRN NC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=147                                            $ 70 k

* VCP
* The source drain level is 0.42 V at tt, 0.32 V cold and 0.50 V hot. A pfet_01v8 unit source
* at 5 uA is in strong inversion (VDSAT 0.20 V at ss_cold to 0.32 V at ff_hot), which this level
* clears by more than 100 mV. The lvt cascodes hold VCP at 0.5 V or more for MN5 at ss_cold.
XRP VDD PC VSS sky130_fd_pr__res_high_po w=0.69 l=168                                            $ 80 k
XMPC5 VCP VCP PC VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ cascode unit, gm/ID 14, 0.25 uA/um, gm/gds 50 from the L=1 table
XMN5 VCP NGD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* START-UP
* KICK is high until the VBN branch carries current. It then pulls VBP low and lifts NGD, which
* frees both the zero-current state and the state in which a high VCP starves the PMOS cascodes.
* Once VBN is up, KICK sits at VSS and both kick devices are off.
XMS1 VBP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls VBP low against its 0.8 pF decoupling
XMS2 VDD KICK NGD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, lifts NGD only until the loop conducts
XMS3 KICK VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak pull-up
XMS4 KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ strong against the L=20 pull-up, so KICK sits at VSS once VBN is up
CWk KICK VSS 2f   $ wire-load estimate

* DECOUPLING
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF holds VBP through the current steps of the OTA and comparator tails
XCCP VCP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
