.subckt sampler VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 P1 P1B P1E P2I RSTI VDD VSS
* Every NMOS wider than 0.65 um is drawn at L = 0.18 um, as in the phase generator, because the
* kit's ff model at -40 C converges slowly at L = 0.15 um. The switches lose about 20% of their
* conductance, which their time constants (0.1 to 0.8 ns against a 92 ns phase) can spare.
* BOOTSTRAP P
XCBp BTp BBp sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 290 fF against about 40 fF on the gate line keeps Vgs near 0.85 VDD
XMB1p BBp P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ discharges the bottom in phase 2
XMB2p BTp Gp VDD BTp sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ charges the top to VDD, off once the gate is boosted
XMB3p Gp Kp BTp BTp sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ passes the boosted top to the gate line
XMB4p Kp Gp BTp BTp sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds XMB3 off in phase 2
XMB5p Kp P1 BBp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls K to the bottom plate, so no oxide sees more than VDD
XMB6p VINP Gp BBp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lifts the bottom plate to the input
XMB7p Gp VDD GXp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ limits the drain voltage of XMB8
XMB8p GXp P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ turns the switches off in phase 2
CWtp BTp VSS 3f   $ wire-load estimate, local to the bootstrap
CWbp BBp VSS 3f
CWkp Kp VSS 2f
CWpg Gp VSS 15f   $ wire-load estimate, gate line to seven switches
* BOOTSTRAP N
XCBn BTn BBn sky130_fd_pr__cap_mim_m3_1 w=12 l=12   $ 290 fF against about 40 fF on the gate line keeps Vgs near 0.85 VDD
XMB1n BBn P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ discharges the bottom in phase 2
XMB2n BTn Gn VDD BTn sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ charges the top to VDD, off once the gate is boosted
XMB3n Gn Kn BTn BTn sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ passes the boosted top to the gate line
XMB4n Kn Gn BTn BTn sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ holds XMB3 off in phase 2
XMB5n Kn P1 BBn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ pulls K to the bottom plate, so no oxide sees more than VDD
XMB6n VINN Gn BBn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ lifts the bottom plate to the input
XMB7n Gn VDD GXn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ limits the drain voltage of XMB8
XMB8n GXn P1B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ turns the switches off in phase 2
CWtn BTn VSS 3f
CWbn BBn VSS 3f
CWkn Kn VSS 2f
CWng Gn VSS 15f   $ wire-load estimate, gate line to seven switches
* PHASE 2 COPIES
* The reference gates open after the top-plate switches, PMOS first and NMOS second, as the
* gated drivers did before. With P2IB of the phase generator, which leads P2I, on the PMOS and P2I
* on the NMOS, both opened while XMI still conducted and their charge moved g by -0.8 % at tt.
XMLBp P2IBL P2I VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 14 PMOS gates and 25 fF, 0.3 ns edges at tt
XMLBn P2IBL P2I VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLDp P2ID P2IBL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDn P2ID P2IBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWlb P2IBL VSS 25f   $ wire-load estimate, both unit rows, about 130 um and 14 contacts
CWld P2ID VSS 25f
* DECISIONS
CWd0 D0 VSS 5f   $ wire-load estimate, about 30 um to the unit's inverter
CWd1 D1 VSS 5f
CWd2 D2 VSS 5f
CWd3 D3 VSS 5f
CWd4 D4 VSS 5f
CWd5 D5 VSS 5f
CWd6 D6 VSS 5f
CWdb0 DB0 VSS 5f
CWdb1 DB1 VSS 5f
CWdb2 DB2 VSS 5f
CWdb3 DB3 VSS 5f
CWdb4 DB4 VSS 5f
CWdb5 DB5 VSS 5f
CWdb6 DB6 VSS 5f
* UNITS P
* Each unit's inverter follows its decision at all times, and its gate passes the level only
* while P2I is high. D and DB must hold until P2ID has fallen, about 0.5 ns after P2I, because
* with both low every plate goes to VREFP. A decision that comes late in phase 2 only delays the
* plate's settling.
XMSp0 VINP Gp BPp0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ bootstrapped, Ron near 1 k at ss_cold and 1.4 V, 0.1 ns with Cu
XCUp0 TOPP BPp0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9   $ unit Cu, 100 fF
XMRp0 REFp0 DB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ reference inverter, Vsg 1.4 V at every corner
XMFp0 REFp0 DB0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ Vgs above 1.2 V at every corner
XMPp0 BPp0 P2IBL REFp0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ passes VREFP alone, 0.75 ns with Cu at ss_cold through both devices
XMNp0 BPp0 P2ID REFp0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ passes VREFN alone, 0.43 ns with Cu at ss_cold
CWrp0 REFp0 VSS 2f   $ wire-load estimate, inverter beside its gate
CWp0 BPp0 VSS 3f   $ wire-load estimate, bottom plate
XMSp1 VINP Gp BPp1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp1 TOPP BPp1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp1 REFp1 DB1 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp1 REFp1 DB1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPp1 BPp1 P2IBL REFp1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNp1 BPp1 P2ID REFp1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrp1 REFp1 VSS 2f
CWp1 BPp1 VSS 3f
XMSp2 VINP Gp BPp2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp2 TOPP BPp2 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp2 REFp2 DB2 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp2 REFp2 DB2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPp2 BPp2 P2IBL REFp2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNp2 BPp2 P2ID REFp2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrp2 REFp2 VSS 2f
CWp2 BPp2 VSS 3f
XMSp3 VINP Gp BPp3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp3 TOPP BPp3 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp3 REFp3 DB3 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp3 REFp3 DB3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPp3 BPp3 P2IBL REFp3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNp3 BPp3 P2ID REFp3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrp3 REFp3 VSS 2f
CWp3 BPp3 VSS 3f
XMSp4 VINP Gp BPp4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp4 TOPP BPp4 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp4 REFp4 DB4 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp4 REFp4 DB4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPp4 BPp4 P2IBL REFp4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNp4 BPp4 P2ID REFp4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrp4 REFp4 VSS 2f
CWp4 BPp4 VSS 3f
XMSp5 VINP Gp BPp5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp5 TOPP BPp5 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp5 REFp5 DB5 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp5 REFp5 DB5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPp5 BPp5 P2IBL REFp5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNp5 BPp5 P2ID REFp5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrp5 REFp5 VSS 2f
CWp5 BPp5 VSS 3f
XMSp6 VINP Gp BPp6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp6 TOPP BPp6 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp6 REFp6 DB6 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp6 REFp6 DB6 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPp6 BPp6 P2IBL REFp6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNp6 BPp6 P2ID REFp6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrp6 REFp6 VSS 2f
CWp6 BPp6 VSS 3f
* TOP PLATE P
XMTp TOPP P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ opens first for bottom-plate sampling, Vgs 1.15 V at ss_cold
XMIp TOPP P2I SUMN VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ native, because charge sharing lifts SUM by up to 0.35 V
CWpt TOPP VSS 10f   $ wire-load estimate, shared top plate
* FEEDBACK P
XCFp0 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9   $ Cf = 14 Cu, so g = 7 Cu / Cf = 0.5 by ratio
XCFp1 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp2 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp3 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp4 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp5 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp6 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp7 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp8 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp9 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp10 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp11 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp12 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFp13 SUMN OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* UNITS N
XMSn0 VINN Gn BPn0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn0 TOPN BPn0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn0 REFn0 D0 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn0 REFn0 D0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPn0 BPn0 P2IBL REFn0 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNn0 BPn0 P2ID REFn0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrn0 REFn0 VSS 2f
CWn0 BPn0 VSS 3f
XMSn1 VINN Gn BPn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn1 TOPN BPn1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn1 REFn1 D1 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn1 REFn1 D1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPn1 BPn1 P2IBL REFn1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNn1 BPn1 P2ID REFn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrn1 REFn1 VSS 2f
CWn1 BPn1 VSS 3f
XMSn2 VINN Gn BPn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn2 TOPN BPn2 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn2 REFn2 D2 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn2 REFn2 D2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPn2 BPn2 P2IBL REFn2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNn2 BPn2 P2ID REFn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrn2 REFn2 VSS 2f
CWn2 BPn2 VSS 3f
XMSn3 VINN Gn BPn3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn3 TOPN BPn3 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn3 REFn3 D3 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn3 REFn3 D3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPn3 BPn3 P2IBL REFn3 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNn3 BPn3 P2ID REFn3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrn3 REFn3 VSS 2f
CWn3 BPn3 VSS 3f
XMSn4 VINN Gn BPn4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn4 TOPN BPn4 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn4 REFn4 D4 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn4 REFn4 D4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPn4 BPn4 P2IBL REFn4 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNn4 BPn4 P2ID REFn4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrn4 REFn4 VSS 2f
CWn4 BPn4 VSS 3f
XMSn5 VINN Gn BPn5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn5 TOPN BPn5 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn5 REFn5 D5 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn5 REFn5 D5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPn5 BPn5 P2IBL REFn5 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNn5 BPn5 P2ID REFn5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrn5 REFn5 VSS 2f
CWn5 BPn5 VSS 3f
XMSn6 VINN Gn BPn6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn6 TOPN BPn6 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn6 REFn6 D6 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn6 REFn6 D6 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPn6 BPn6 P2IBL REFn6 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNn6 BPn6 P2ID REFn6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWrn6 REFn6 VSS 2f
CWn6 BPn6 VSS 3f
* TOP PLATE N
XMTn TOPN P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ opens first for bottom-plate sampling, Vgs 1.15 V at ss_cold
XMIn TOPN P2I SUMP VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ native, because charge sharing lifts SUM by up to 0.35 V
CWnt TOPN VSS 10f   $ wire-load estimate, shared top plate
* FEEDBACK N
XCFn0 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9   $ Cf = 14 Cu, so g = 7 Cu / Cf = 0.5 by ratio
XCFn1 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn2 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn3 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn4 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn5 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn6 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn7 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn8 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn9 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn10 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn11 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn12 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCFn13 SUMP OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* RESET
* SUM has no other DC path, so reset ties it to VCMI as well as clearing the differential charge.
XMZO OUTP RSTI OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ native, the outputs sit near 0.83 V
XMZSP SUMP RSTI VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ SUM sits at VCMI, Vgs 1.15 V at ss_cold
XMZSN SUMN RSTI VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWsp SUMP VSS 10f   $ wire-load estimate
CWsn SUMN VSS 10f
.ends
