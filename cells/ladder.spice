.subckt ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 VSS
* UNITS
XR1 VREFN T1 VSS sky130_fd_pr__res_high_po w=1.38 l=8   $ 2.16 k with its heads, 33 uA from the reference, 0.77 % sigma per unit
XR2 T1 T2 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR3 T2 T3 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR4 T3 T4 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR5 T4 T5 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR6 T5 T6 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR7 T6 T7 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR8 T7 T8 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR9 T8 T9 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR10 T9 T10 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR11 T10 T11 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR12 T11 T12 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR13 T12 T13 VSS sky130_fd_pr__res_high_po w=1.38 l=8
XR14 T13 VREFP VSS sky130_fd_pr__res_high_po w=1.38 l=8

* DECOUPLING
XC1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF holds VCMI through the phase-1 kick
XC6 T6 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ 2 pF holds VCMO for the CMFB
XC3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11   $ 0.25 pF against the plates' phase-2 kick
XC4 T4 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC5 T5 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC7 T7 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC8 T8 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XC9 T9 VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11
CWT1 T1 VSS 10f   $ wire load estimate, VCMI bus to the sampler and comparators
CWT6 T6 VSS 10f   $ wire load estimate, VCMO bus to the OTA
* Each remaining tap pair runs along the comparator row (25 um pitch) to the two comparators it feeds.
CWT3 T3 VSS 25f   $ comparators 0 and 6
CWT9 T9 VSS 25f
CWT4 T4 VSS 15f   $ comparators 1 and 5
CWT8 T8 VSS 15f
CWT5 T5 VSS 10f   $ comparators 2 and 4
CWT7 T7 VSS 10f
.ends
