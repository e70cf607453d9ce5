.subckt binnacle_core VINP VINN VREFP VREFN CLK RSTI_D PRESET_D INTEN_D CHOP_D D0 D1 D2 D3 D4 D5 D6 VDD VDDOTA VDDBIAS VDDCMP VSS
* REFERENCES AND BIAS
Xladder VREFP VREFN VCMI T2 T3 T4 T5 VCMO T7 T8 T9 T10 T11 T12 T13 VSS ladder
Xbias VBP VBPO VCP VCN VBN VDDBIAS VSS bias

* PHASES AND CONTROLS
Xphases CLK INTEN P1 P1B P1E P1EB P2 P2B P2I P2IB LAT LATB VDD VSS phases
Xctlbuf RSTI_D PRESET_D INTEN_D CHOP_D RSTI PRESET INTEN CHOP CHOPB VDD VSS ctlbuf
CWp1 P1 VSS 50f   $ wire-load estimate, sampler, OTA and seven comparators
CWp1b P1B VSS 25f
CWp1e P1E VSS 10f   $ top-plate switches only
CWp2 P2 VSS 50f
CWp2b P2B VSS 25f
CWp2i P2I VSS 20f
CWlat LAT VSS 35f   $ along the comparator row
CWlatb LATB VSS 35f

* INTEGRATOR
Xsampler VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN D0 D1 D2 D3 D4 D5 D6 DB0 DB1 DB2 DB3 DB4 DB5 DB6
+ P1 P1B P1E P2I RSTI VDD VSS sampler
Xota SUMP SUMN OUTP OUTN CHOP CHOPB VCMO P1 P1B P2 P2B VBP VBPO VCP VCN VBN VDDOTA VSS ota

* FLASH
* Comparator i holds threshold (i - 3)/7 V from the tap pair centred on tap 6, and presets to k = 4.
Xcmp0 OUTP OUTN T3 T9 VCMO P1 P1B P2 LAT LATB PRESET VSS D0 DB0 VDDCMP VSS comparator
Xcmp1 OUTP OUTN T4 T8 VCMO P1 P1B P2 LAT LATB PRESET VSS D1 DB1 VDDCMP VSS comparator
Xcmp2 OUTP OUTN T5 T7 VCMO P1 P1B P2 LAT LATB PRESET VSS D2 DB2 VDDCMP VSS comparator
Xcmp3 OUTP OUTN VCMO VCMO VCMO P1 P1B P2 LAT LATB PRESET VSS D3 DB3 VDDCMP VSS comparator
Xcmp4 OUTP OUTN T7 T5 VCMO P1 P1B P2 LAT LATB VSS PRESET D4 DB4 VDDCMP VSS comparator
Xcmp5 OUTP OUTN T8 T4 VCMO P1 P1B P2 LAT LATB VSS PRESET D5 DB5 VDDCMP VSS comparator
Xcmp6 OUTP OUTN T9 T3 VCMO P1 P1B P2 LAT LATB VSS PRESET D6 DB6 VDDCMP VSS comparator
CWy1 OUTP VSS 30f   $ wire-load estimate, y runs past seven comparators
CWy2 OUTN VSS 30f
.ends
