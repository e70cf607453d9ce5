.subckt ota SUMP SUMN OUTP OUTN CHOP CHOPB VCMO P1 P1B P2 P2B VBP VBPO VCP VCN VBN VDD VSS
* INPUT CHOPPER
XSI1 SUMP CHOPB GATEP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.3 to 0.55 kohm at 0.47 V, which keeps the pole with the pair's 1.7 pF above 170 MHz
XSI2 SUMN CHOPB GATEN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSI3 SUMP CHOP GATEN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSI4 SUMN CHOP GATEP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL AND INPUT PAIR
* mult repeats m on every device with fingers, so that its mismatch draw shrinks with the
* area of all its fingers rather than that of one.
* The pair's bodies sit on the tail. Without body effect the source stays near 1.2 V at
* ss_cold and 1.62 V, which leaves the tail about 0.4 V.
XMT TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=12 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 units, 60 uA, VSD 0.42 V at ss_cold
XM1 DRAINA GATEP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 m=20 mult=20 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ 0.2 uA/um, gm/ID 12.7 and gm/gds 95 from the L=1.5 table; the pair's gds loads the fold node, which L=0.5 (gm/gds 21) could not afford
XM2 DRAINB GATEN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5 m=20 mult=20 ad=2.175 as=2.175 pd=15.58 ps=15.58

* SINKS
* Every sink unit is under common-mode control, which doubles the CMFB gm and halves the
* output CM error from the N and P current mismatch.
XMSA DRAINA CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 units for 30 uA of pair and 20 uA of branch, L=2 for VA 14 V from the L=2 table
XMSB DRAINB CMC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FOLD CHOPPER
XSF1 DRAINA CHOPB FOLDA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA drops about 3 mV, kept off the sinks' drain level
XSF2 DRAINB CHOPB FOLDB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSF3 DRAINA CHOP FOLDB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSF4 DRAINB CHOP FOLDA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* CASCODES
XMNA OUTN VCN FOLDA VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4 units at the density VCN is set for, gm/ID 15.5 and gm/gds 180 from the L=2 table
XMNB OUTP VCN FOLDB VSS sky130_fd_pr__nfet_01v8 w=8 l=2 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPA OUTN VCP SOURCEA VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 units at the density VCP is set for, gm/ID 14.6 and gm/gds 59 from the L=1 table; lvt keeps VCP clear of VSS at ss_cold
XMPB OUTP VCP SOURCEB VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=4 mult=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SOURCE CHOPPER
XSP1 TOPA CHOP SOURCEA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA drops 5 to 10 mV, taken from the top sources' margin
XSP2 TOPB CHOP SOURCEB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSP3 TOPA CHOPB SOURCEB VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSP4 TOPB CHOPB SOURCEA VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* TOP SOURCES
* The top sources have a gate line of their own at a quarter of the tail's current density, so
* their VDSAT (0.11 V at ss_cold to 0.18 V at ff_hot) leaves room for the cascodes at the top of
* the output range (1.11 V at 1.62 V).
XMTA TOPA VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA a branch at 0.63 uA/um; the branch current sets the slew rate, 20 uA into about 1 pF
XMTB TOPB VBPO VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COMMON-MODE FEEDBACK
* Cs is charged to VCMO - VBN in phase 2 and shared with Cc in phase 1.
XCCP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 150 fF, small beside the 0.8 pF output load
XCCN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6
XCSP SENSEP BASEP sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5 $ 225 fF, Cs/(Cs+Cc) = 0.6 a cycle settles a wrong start in 8 cycles
XCSN SENSEN BASEN sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XW1 SENSEP P2 VCMO VSS sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a few ns with Cs, and little channel charge
XW2 BASEP P2 VBN VSS sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW3 SENSEN P2 VCMO VSS sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW4 BASEN P2 VBN VSS sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW5 SENSEP P1 OUTP VSS sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW6 BASEP P1 CMC VSS sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW7 SENSEN P1 OUTN VSS sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XW8 BASEN P1 CMC VSS sky130_fd_pr__nfet_03v3_nvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Channel charge left on the control node shifts the output common mode, so the switches
* that end on it get dummies on the complementary phase. Their width was set in simulation
* rather than at half the switch.
XD2 BASEP P2B BASEP VSS sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD4 BASEN P2B BASEN VSS sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD6 CMC P1B CMC VSS sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
XD8 CMC P1B CMC VSS sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends
