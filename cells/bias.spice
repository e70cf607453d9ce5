.subckt bias VBP VBPO VCP VCN VBN VDD VSS
* REFERENCE CORE
* Weak-inversion beta multiplier, K = 4, so Iref = n VT ln(K) / R1. MP2 takes its gate from the
* drain of MPC2, so every PMOS unit in the bias runs at the same VSD as the units it feeds.
XMP1 PL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ unit source, 5 uA
XMPC1 NGD VCPB PL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ cascode unit at the density VCPB is set for
XMNC1 NGD VCN NL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN1 NL NGD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ gm/ID 20, 0.25 uA/um from the L=2 table
XMP2 PR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC2 VBP VCPB PR VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNC2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58           $ holds MN2 near 0.2 V, supply rejection
XMN2 NR NGD SR VSS sky130_fd_pr__nfet_01v8 w=20 l=2 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ K = 4 against MN1, which sets ln(K) in the reference current
XR1 SR VSS VSS sky130_fd_pr__res_high_po w=0.69 l=19.6                                           $ 9.8 k, 5 uA at tt

* VBN
XMP3 PB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC3 VBN VCPB PB VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNC3 VBN VCN NB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN3 NB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ unit sink, gm/ID 10, 2.5 uA/um from the L=2 table; L=2 for the OTA sinks' output resistance

* VCN
* The sink drain level is 5 uA into RN, so it is PTAT: 0.26 V at tt, 0.21 V cold and 0.32 V hot.
* It follows the sinks' VDSAT up with temperature and splits the room below the low end of the
* output range (0.54 V) between the sinks and the NMOS cascodes, which is least at ff_hot.
XMP4 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC4 VCN VCN NC VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58            $ cascode unit, gm/ID 15.5, 0.63 uA/um, gm/gds 180 from the L=2 table
XRN NC VSS VSS sky130_fd_pr__res_high_po w=0.69 l=106                                            $ 50.5 k

* VCPB
* Cascode level of the VBP units in this cell. Their drain level is 0.42 V at tt, 0.32 V cold and
* 0.50 V hot. A pfet_01v8 unit source at 5 uA is in strong inversion (VDSAT 0.20 V at ss_cold to
* 0.32 V at ff_hot), which this level clears by more than 100 mV. The lvt cascodes hold VCPB at
* 0.5 V or more for MN5 at ss_cold.
XRP VDD PC VSS sky130_fd_pr__res_high_po w=0.69 l=168                                            $ 80 k
XMPC5 VCPB VCPB PC VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     $ cascode unit, gm/ID 14, 0.25 uA/um, gm/gds 50 from the L=1 table
XMN5 VCPB NGD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* VBPO
* Gate line of the OTA's top sources. Its diode runs at their current density and, through MPC6,
* at their drain level.
XMP6 PO VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four units share 5 uA, the density of the OTA's 16 units at 20 uA
XMPC6 VBPO VCP PO VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58      $ at the OTA cascodes' density, so PO sits at their source level
XMNC6 VBPO VCN NO VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ as MNC1, so MN6 copies MN1 at the same drain level
XMN6 NO NGD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58             $ 5 uA

* VCP
* Cascode level of the OTA. The source drain level is 5 uA into RPO: 0.20 V at ss_cold, 0.26 V at
* tt and 0.32 V at ff_hot. It rises with temperature as the top sources' VDSAT does. At ff, 1.62 V,
* 105 C with low passives the top end of the output range leaves about 170 mV for the margins of
* the top sources and the cascodes together, and this level splits it about 114 to 55 mV.
XRPO VDD PCO VSS sky130_fd_pr__res_high_po w=0.69 l=94                                           $ 44.6 k, the top sources' shorter VSD costs 0.2 to 0.5 dB of gain
XMPC7 VCP VCP PCO VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58       $ at the OTA cascodes' density
XMN7 VCP NGD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58            $ 5 uA

* START-UP
* KICK is high until the VBN branch carries current. It then pulls VBP low and lifts NGD, which
* frees both the zero-current state and the state in which a high VCPB starves the PMOS cascodes.
* Once VBN is up, KICK sits at VSS and both kick devices are off.
XMS1 VBP KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls VBP low against its 0.8 pF decoupling
XMS2 VDD KICK NGD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, lifts NGD only until the loop conducts
XMS3 KICK VBN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42     $ weak pull-up
XMS4 KICK VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   $ strong against the L=20 pull-up, so KICK sits at VSS once VBN is up
CWk KICK VSS 2f   $ wire-load estimate

* DECOUPLING
XCBP VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF holds VBP through the current steps of the OTA's tail
XCBPO VBPO VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ 0.8 pF holds VBPO through the top sources' chopper steps, as XCBP does VBP
XCCPB VCPB VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20   $ as XCCP, for the bias cell's own cascodes
XCCP VCP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCCN VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCBN VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends
