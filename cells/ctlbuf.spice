.subckt ctlbuf RSTI_D PRESET_D INTEN_D CHOP_D RSTI PRESET INTEN CHOP CHOPB VDD VSS
* NMOS wider than 0.65 um are drawn at L = 0.18 um, as in the phase generator, because the kit's
* ff model at -40 C converges slowly at L = 0.15 um.
* RESET AND PRESET
XMR1n RSTIX RSTI_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ first stage sees only the logic's output
XMR1p RSTIX RSTI_D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR2n RSTI RSTIX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ two reset switches, about 20 fF
XMR2p RSTI RSTIX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1n PRESETX PRESET_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1p PRESETX PRESET_D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2n PRESET PRESETX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ seven comparator preset inputs
XMS2p PRESET PRESETX VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* INTEGRATION ENABLE
XME1n INTENX INTEN_D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XME1p INTENX INTEN_D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XME2n INTEN INTENX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ one gate in the phase generator
XME2p INTEN INTENX VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* CHOP
XMC1n CHOPB CHOP_D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ eight chopper switch gates, about 50 fF
XMC1p CHOPB CHOP_D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2n CHOP CHOPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2p CHOP CHOPB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
CWr RSTI VSS 10f   $ wire-load estimate
CWrx RSTIX VSS 2f   $ between the two stages
CWsx PRESETX VSS 2f
CWex INTENX VSS 2f
CWe INTEN VSS 10f   $ to the phase generator
CWs PRESET VSS 20f   $ wire-load estimate, runs past seven comparators
CWc CHOP VSS 10f   $ wire-load estimate
CWcb CHOPB VSS 10f
.ends
