.subckt comparator OUTP OUTN TAPP TAPN VCMI P1 P2 LAT LATB PS PR D DB VBP VDD VSS
* INPUT SWITCHES
XMTAPP TAPP P2 BOTTOMP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 10.6 k at most over 0.54 to 1.12 V at ss_cold, 0.6 ns into the plate
XMTAPN TAPN P2 BOTTOMN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOUTP OUTP P1 BOTTOMP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size, so the charge it leaves on the plate as P1 opens stays small
XMOUTN OUTN P1 BOTTOMN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSTP INP P2 VCMI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 13 k at 0.47 V at ss_cold, long L keeps the floating plate's leakage low at ff_hot
XMRSTN INN P2 VCMI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SAMPLING CAPACITORS
XCP BOTTOMP INP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   $ 50 fF, bottom plate on the driven side
XCN BOTTOMN INN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CWBP BOTTOMP VSS 3f   $ wire load estimate
CWBN BOTTOMN VSS 3f   $ wire load estimate
CWIP INP VSS 1f   $ wire load estimate
CWIN INN VSS 1f   $ wire load estimate

* FIRST STAGE
* Each stage's output has a 4 ns pole. Together they hold back the step that the y switches
* inject as P1 opens until the latch has decided.
XMTAIL TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four 5 uA bias units
XMINP AMPN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2.5 uA/um, gm/ID 11 at ss_cold, 9.5 at tt (L=0.35 table), about 10 fF of gate
XMINN AMPP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLOADP AMPN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34   $ 35 k, gain 2.7 at tt and 2.2 at ff_hot, more would add Miller charge to the kick on y
XRLOADN AMPP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34
XCAMPN AMPN VSS sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7   $ 95 fF, a 4 ns pole with the coupled second-stage gate
XCAMPP AMPP VSS sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

* FIRST OFFSET STORAGE
* In phase 2 the inputs of a stage sit at VCMI, so its outputs carry its own offset times its
* gain. The next gates are held at VCMI meanwhile, and the coupling capacitors keep that
* difference, which cancels the offset when the plates move to y in phase 1.
XCCN AMPN MIDN sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 100 fF against about 25 fF of second-stage gate
XCCP AMPP MIDP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMSTN MIDN P2 VCMI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as the input reset, 13 k at ss_cold, long L for leakage at ff_hot
XMSTP MIDP P2 VCMI VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWMN MIDN VSS 1f   $ wire load estimate
CWMP MIDP VSS 1f   $ wire load estimate

* SECOND STAGE
XMTAIL2 TAIL2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four 5 uA bias units
XMMIDP AMP2N MIDP TAIL2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ gain 4.5 at tt and 3.6 at ff_hot with 48 k (3.4 and 2.6 at w=4 l=0.35), its gate loads only the coupling capacitor
XMMIDN AMP2P MIDN TAIL2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRLOAD2P AMP2N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XRLOAD2N AMP2P VSS VSS sky130_fd_pr__res_high_po w=0.35 l=48
XCAMP2N AMP2N VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5   $ 65 fF, 4 ns with the latch gate
XCAMP2P AMP2P VSS sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5

* SECOND OFFSET STORAGE
* The latch gates are held at VSS rather than VCMI, so the PMOS pair keeps its drive at ss_cold.
* The stores open with P2, 3 ns before LATB clears the latch. XSET and XRESET both sit at VDD
* after any decision, so the clearing kicks both gates alike.
XCC2N AMP2N GATEN sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 100 fF against about 13 fF of latch gate
XCC2P AMP2P GATEP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMST2N GATEN P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ passes VSS with its full gate drive at every corner, long L for leakage at ff_hot
XMST2P GATEP P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWGN GATEN VSS 1f   $ wire load estimate
CWGP GATEP VSS 1f   $ wire load estimate

* LATCH
XMCLK SOURCE LATB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ decides 2 mV at y in 1.2 ns at ss_cold
XMLP XSET GATEN SOURCE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ about 6 mV of offset, divided by the two stages' gain of about 8 at tt
XMLN XRESET GATEP SOURCE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUPSET SET RESET XSET VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, the outputs only drive two gates each
XMUPRESET RESET SET XRESET VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNSET SET RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDNRESET RESET SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLRSET SET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLRRESET RESET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLRXSET XSET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLRXRESET XRESET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRESET
* The wide NMOS here and in the set-reset latch are drawn at L = 0.18 um, as in the phase
* generator, because the kit's ff model at -40 C converges slowly at L = 0.15 um.
XMPS RESET PS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds RESET low against the latch, so SET wins
XMPR SET PR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SET-RESET LATCH
* The decision sets the latch through ratioed pull-downs, which load SET and RESET alike in either state.
XMSETDN DB SET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ overpowers the 0.42 um hold PMOS at every corner
XMRESETDN D RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOLDN D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, only holds D and DB
XMHOLDP D DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHOLDBN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHOLDBP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWD D VSS 5f   $ wire load estimate, route to the DAC drivers
CWDB DB VSS 5f   $ wire load estimate
.ends
