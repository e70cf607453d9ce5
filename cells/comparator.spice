.subckt comparator OUTP OUTN TAPP TAPN VRESET P1 P1B P2 LAT LATB PS PR D DB VDD VSS
* INPUT SWITCHES
XMTAPP TAPP P2 BOTTOMP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ 10.6 k at most over 0.54 to 1.12 V at ss_cold, 3.5 ns into the plates
XMTAPN TAPN P2 BOTTOMN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMOUTP OUTP P1 BOTTOMP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum size, so the charge it leaves on the plate as P1 opens stays small
XMOUTN OUTN P1 BOTTOMN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The y switches leave channel charge on the plates as P1 opens, more on the plate at the lower
* level, which moved the outer thresholds by 1.75 mV. Shorted dummies on P1B take it back.
XMDUMP BOTTOMP P1B BOTTOMP VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ as the y switch, outer thresholds within 0.25 mV at tt, ss_hot and sf_cold
XMDUMN BOTTOMN P1B BOTTOMN VSS sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSTP INP P2 VRESET VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ gates reset to VCMO, inside the native band, and fully within phase 2 through the 250 fF plates
XMRSTN INN P2 VRESET VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SAMPLING CAPACITORS
XCP BOTTOMP INP sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95   $ 250 fF, bottom plate on the driven side, 0.83 of y at the gate
XCN BOTTOMN INN sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
* The plates float while the first stage decides, and the gates follow its source down by a few
* hundred millivolts. The bottom-plate capacitors hold the plates above the point where the native
* switches (gates at VSS) start to conduct, which moved the outer thresholds by 6.75 mV at tt.
XCBP BOTTOMP VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6   $ 76 fF
XCBN BOTTOMN VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
CWBP BOTTOMP VSS 3f   $ wire load estimate
CWBN BOTTOMN VSS 3f   $ wire load estimate
CWIP INP VSS 1f   $ wire load estimate
CWIN INN VSS 1f   $ wire load estimate

* FIRST STAGE
XMTAIL TAIL LAT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 2 mV decided within 3.2 ns of LAT at ss_cold
XMINP DIP INP TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 8 um2, 1.2 mV Vth sigma each at 3.36 mV um, 2.2 mV at y
XMINN DIN INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPREP DIP LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ minimum, DIP has all of phase 1 to charge
XMPREN DIN LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWTAIL TAIL VSS 1f   $ wire load estimate
CWDIP DIP VSS 2f   $ wire load estimate
CWDIN DIN VSS 2f   $ wire load estimate

* SECOND STAGE
* LAT starts both stages. Once DIP and DIN have fallen the first stage draws nothing, and the
* latch holds D and DB statically through phase 2 until LAT falls.
XMTOP TOP LATB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as wide as one pull-up, so TOP stays near VDD while the latch regenerates
XMUPD D DB TOP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 5.9 mV Vth sigma each, 1.3 mV at y
XMUPDB DB D TOP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDND D DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ 0.3 mV at y
XMDNDB DB D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCLRD D DIP VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58   $ strong against XMUPD, so D is released late in the fall of DIP, where the first stage has the most gain
XMCLRDB DB DIN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
CWTOP TOP VSS 1f   $ wire load estimate
CWD D VSS 5f   $ wire load estimate, route to the DAC drivers
CWDB DB VSS 5f   $ wire load estimate

* PRESET
* The preset device holds one output low through the decision, so the other side wins. It sits
* beside that output's clearing device and meets no fight in reset.
XMPS DB PS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ D decides 1; w=1 holds DB against the w=4 pull-up, w=0.42 lost 28 presets
XMPR D PR VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ D decides 0
.ends
