.subckt sampler VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6 P1 P1B P1E P2I RSTI VDD VSS
* Every NMOS wider than 0.65 um is drawn at L = 0.18 um, as in the phase generator, because the
* kit's ff model at -40 C converges slowly at L = 0.15 um. The switches lose about 20% of their
* conductance, which their time constants (0.1 to 0.3 ns against a 92 ns phase) can spare.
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
* DAC DRIVERS
* A = P2I.D sends the P side to VREFP and the N side to VREFN, B = P2I.DB the other way.
XMG0a AB0 P2I YA0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ NAND, 0.3 ns into the switch gates
XMG0b YA0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0c AB0 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0d AB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0e A0 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG0f A0 AB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0g BB0 P2I YB0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0h YB0 DB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0i BB0 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0j BB0 DB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG0k B0 BB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG0l B0 BB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWab0 AB0 VSS 5f   $ wire-load estimate, about 30 um to the unit's switch
CWbb0 BB0 VSS 5f
CWa0 A0 VSS 5f
CWb0 B0 VSS 5f
XMG1a AB1 P2I YA1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1b YA1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1c AB1 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1d AB1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1e A1 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1f A1 AB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1g BB1 P2I YB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1h YB1 DB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1i BB1 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1j BB1 DB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG1k B1 BB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG1l B1 BB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWab1 AB1 VSS 5f
CWbb1 BB1 VSS 5f
CWa1 A1 VSS 5f
CWb1 B1 VSS 5f
XMG2a AB2 P2I YA2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2b YA2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2c AB2 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2d AB2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2e A2 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2f A2 AB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2g BB2 P2I YB2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2h YB2 DB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2i BB2 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2j BB2 DB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG2k B2 BB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG2l B2 BB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWab2 AB2 VSS 5f
CWbb2 BB2 VSS 5f
CWa2 A2 VSS 5f
CWb2 B2 VSS 5f
XMG3a AB3 P2I YA3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3b YA3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3c AB3 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3d AB3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3e A3 AB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3f A3 AB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3g BB3 P2I YB3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3h YB3 DB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3i BB3 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3j BB3 DB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG3k B3 BB3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG3l B3 BB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWab3 AB3 VSS 5f
CWbb3 BB3 VSS 5f
CWa3 A3 VSS 5f
CWb3 B3 VSS 5f
XMG4a AB4 P2I YA4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4b YA4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4c AB4 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4d AB4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4e A4 AB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4f A4 AB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4g BB4 P2I YB4 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4h YB4 DB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4i BB4 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4j BB4 DB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG4k B4 BB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG4l B4 BB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWab4 AB4 VSS 5f
CWbb4 BB4 VSS 5f
CWa4 A4 VSS 5f
CWb4 B4 VSS 5f
XMG5a AB5 P2I YA5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5b YA5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5c AB5 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5d AB5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5e A5 AB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG5f A5 AB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5g BB5 P2I YB5 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5h YB5 DB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5i BB5 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5j BB5 DB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG5k B5 BB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG5l B5 BB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWab5 AB5 VSS 5f
CWbb5 BB5 VSS 5f
CWa5 A5 VSS 5f
CWb5 B5 VSS 5f
XMG6a AB6 P2I YA6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6b YA6 D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6c AB6 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6d AB6 D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6e A6 AB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG6f A6 AB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6g BB6 P2I YB6 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6h YB6 DB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6i BB6 P2I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6j BB6 DB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMG6k B6 BB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMG6l B6 BB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWab6 AB6 VSS 5f
CWbb6 BB6 VSS 5f
CWa6 A6 VSS 5f
CWb6 B6 VSS 5f
* UNITS P
XMSp0 VINP Gp BPp0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ bootstrapped, Ron near 1 k at ss_cold and 1.4 V, 0.1 ns with Cu
XCUp0 TOPP BPp0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9   $ unit Cu, 100 fF
XMRp0 BPp0 AB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ Vsg 1.4 V at every corner, 0.3 ns with Cu
XMFp0 BPp0 B0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ Vgs above 1.2 V at every corner
CWp0 BPp0 VSS 3f   $ wire-load estimate, bottom plate
XMSp1 VINP Gp BPp1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp1 TOPP BPp1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp1 BPp1 AB1 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp1 BPp1 B1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWp1 BPp1 VSS 3f
XMSp2 VINP Gp BPp2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp2 TOPP BPp2 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp2 BPp2 AB2 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp2 BPp2 B2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWp2 BPp2 VSS 3f
XMSp3 VINP Gp BPp3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp3 TOPP BPp3 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp3 BPp3 AB3 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp3 BPp3 B3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWp3 BPp3 VSS 3f
XMSp4 VINP Gp BPp4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp4 TOPP BPp4 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp4 BPp4 AB4 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp4 BPp4 B4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWp4 BPp4 VSS 3f
XMSp5 VINP Gp BPp5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp5 TOPP BPp5 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp5 BPp5 AB5 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp5 BPp5 B5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWp5 BPp5 VSS 3f
XMSp6 VINP Gp BPp6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUp6 TOPP BPp6 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRp6 BPp6 AB6 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFp6 BPp6 B6 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
XMRn0 BPn0 BB0 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn0 BPn0 A0 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWn0 BPn0 VSS 3f
XMSn1 VINN Gn BPn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn1 TOPN BPn1 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn1 BPn1 BB1 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn1 BPn1 A1 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWn1 BPn1 VSS 3f
XMSn2 VINN Gn BPn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn2 TOPN BPn2 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn2 BPn2 BB2 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn2 BPn2 A2 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWn2 BPn2 VSS 3f
XMSn3 VINN Gn BPn3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn3 TOPN BPn3 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn3 BPn3 BB3 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn3 BPn3 A3 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWn3 BPn3 VSS 3f
XMSn4 VINN Gn BPn4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn4 TOPN BPn4 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn4 BPn4 BB4 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn4 BPn4 A4 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWn4 BPn4 VSS 3f
XMSn5 VINN Gn BPn5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn5 TOPN BPn5 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn5 BPn5 BB5 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn5 BPn5 A5 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWn5 BPn5 VSS 3f
XMSn6 VINN Gn BPn6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCUn6 TOPN BPn6 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XMRn6 BPn6 BB6 VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFn6 BPn6 A6 VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
