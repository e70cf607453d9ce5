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

* PREAMPLIFIER
XMTAIL TAIL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ four 5 uA bias units
XMINP AMPN INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 2.5 uA/um, gm/ID 11 at ss_cold, 9.5 at tt (L=0.35 table), about 10 fF of gate
XMINN AMPP INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRLOADP AMPN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34   $ 35 k puts the outputs near 0.35 V for the PMOS latch, gain about 3.5
XRLOADN AMPP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=34
* The output pole sits near 8 ns so that the step the y switches inject as P1 opens reaches the latch only after it has decided.
XCAMPN AMPN VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
XCAMPP AMPP VSS sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* LATCH
* A PMOS-input latch takes the low preamplifier outputs, so it is clocked by LATB alone.
XMCLK SOURCE LATB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ decides 2 mV in 1.6 ns at ss_cold
XMLP XSET AMPN SOURCE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ L above minimum for matching, its offset is divided by the preamplifier gain
XMLN XRESET AMPP SOURCE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUPSET SET RESET XSET VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ small, the outputs only drive two gates each
XMUPRESET RESET SET XRESET VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDNSET SET RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMDNRESET RESET SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLRSET SET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLRRESET RESET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLRXSET XSET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCLRXRESET XRESET LATB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PRESET
XMPS RESET PS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ holds RESET low against the latch, so SET wins
XMPR SET PR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SET-RESET LATCH
* The decision sets the latch through ratioed pull-downs, which load SET and RESET alike in either state.
XMSETDN DB SET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ overpowers the 0.42 um hold PMOS at every corner
XMRESETDN D RESET VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOLDN D DB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, only holds D and DB
XMHOLDP D DB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHOLDBN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHOLDBP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWD D VSS 5f   $ wire load estimate, route to the DAC drivers
CWDB DB VSS 5f   $ wire load estimate
.ends
