noise: sampled noise of the integration phase, input-referred, and the kit's MIM parameters at the corner
.param vdd=1.8 vrefp=1.4 vrefn=0.4 vcm=0.9
.include cells/ladder.spice
.include cells/bias.spice
.include cells/sampler.spice
.include cells/ota.spice

* SUPPLIES
VDD VDD 0 {vdd}

* REFERENCES AND BIAS
VREFP REFPSRC 0 dc {vrefp} ac 1 $ the noise analysis needs an AC input, whose value is not used
RREFP REFPSRC VREFP 10
VREFN REFNSRC 0 {vrefn}
RREFN REFNSRC VREFN 10
XLADDER VREFP VREFN VCMI T2 T3 T4 T5 VCMO T7 T8 T9 T10 T11 T12 T13 0 ladder
XBIAS VBP VBPO VCP VCN VBN VDD 0 bias

* PHASE 2 OF THE PRESET CYCLE
* Phases and controls are held at their phase-2 levels, and the DAC takes the preset code (k = 4).
VINP INPSRC 0 {vcm}
RINP INPSRC VINP 100
VINN INNSRC 0 {vcm}
RINN INNSRC VINN 100
VHI HI 0 {vdd}
VLO LO 0 0
XSAMPLER VINP VINN VREFP VREFN VCMI SUMP SUMN OUTP OUTN HI HI HI HI LO LO LO LO LO LO LO HI HI HI
+ LO HI LO HI LO VDD 0 sampler
XOTA SUMP SUMN OUTP OUTN LO HI VCMO LO HI HI LO VBP VBPO VCP VCN VBN VDD 0 ota

* LOADS
* As in the integration network of ota_ac
XCLP OUTP VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
XCLN OUTN VCMI sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=7
CWOP OUTP 0 20f $ wire-load estimate
CWON OUTN 0 20f $ wire-load estimate

* DC PATHS
* SUM and the CMFB control node float in phase 2. A slow servo holds the differential output
* near zero and the control node where the switched capacitors hold it, through 1e9 H, which is
* open at every frequency of the analysis. Controlled sources and inductors make no noise.
ESVP SVP 0 vol='v(vcmi) - 0.1*(v(outp) - v(outn))'
ESVN SVN 0 vol='v(vcmi) + 0.1*(v(outp) - v(outn))'
LSP SVP SUMP 1e9
LSN SVN SUMN 1e9
ECM CMDRV 0 vol='(v(outp)+v(outn))/2 - v(vcmo) + v(vbn)'
LCM CMDRV xota.cmc 1e9

* SAMPLED CHARGE
* The charge that the units keep when phase 2 ends, over 7 Cu, is the error that stays in y,
* referred to the input. The P units' top plate feeds SUMN.
BQU QU 0 V = (v(xsampler.topp) - v(xsampler.topn)
+ - (v(xsampler.bpp0) + v(xsampler.bpp1) + v(xsampler.bpp2) + v(xsampler.bpp3) + v(xsampler.bpp4) + v(xsampler.bpp5) + v(xsampler.bpp6)) / 7
+ + (v(xsampler.bpn0) + v(xsampler.bpn1) + v(xsampler.bpn2) + v(xsampler.bpn3) + v(xsampler.bpn4) + v(xsampler.bpn5) + v(xsampler.bpn6)) / 7)

* KIT PARAMETERS
* The MIM's area capacitance (fF/um2) and edge growth (um) at the corner
VMIMCA MIMCA 0 {sw_cap_mim_ca*1e15}
VMIMDW MIMDW 0 {sw_cap_mim_dw*1e6}

* STARTING POINT
.nodeset v(vbp)={vdd-1.24} v(vcp)={vdd-1.05} v(vcn)=1.08 v(vbn)=0.77
.nodeset v(outp)=0.829 v(outn)=0.829 v(sump)=0.471 v(sumn)=0.471 v(xota.cmc)=0.77

* MEASURE
* No KLU: it breaks .noise.
.control
op
let sum_error = abs(v(sump) - v(vcmi)) + abs(v(sumn) - v(vcmi))
let cm_error_mv = 1000 * ((v(outp) + v(outn))/2 - v(vcmo))
let op_ok = (sum_error lt 1e-3) * ((v(vdd) - v(vbp)) gt 0.8)
set op_cm_error_mv = $&cm_error_mv
let mim_ca = v(mimca)
let mim_dw = v(mimdw)
set op_accepted = $&op_ok
set mim_ca_value = $&mim_ca
set mim_dw_value = $&mim_dw

* Integration phase, from the signal band to well past the loop's bandwidth
noise v(qu) VREFP dec 20 1k 10g 1
let sampled_noise_uv = 1e6 * onoise_total
set sampled_noise_value = $&sampled_noise_uv

* The bias and the ladder use res_high_po, so their thermal noise must show at VBN.
noise v(vbn) VREFP dec 20 1k 10g 1
let poly = {"onoise_total_r.xbias.xr1.rbody"}^2 + {"onoise_total_r.xbias.xrn.rbody"}^2 + {"onoise_total_r.xbias.xrp.rbody"}^2
let bias_poly_noise_uv = 1e6 * sqrt(poly)
let bias_total_noise_uv = 1e6 * onoise_total

if $op_accepted = 1
  let mim_ca_ff_um2 = $mim_ca_value
  let mim_dw_um = $mim_dw_value
  let sampled_noise_uv = $sampled_noise_value
  let noise_cm_error_mv = $op_cm_error_mv
  echo "sampled_noise_uv = $&sampled_noise_uv"
  echo "noise_cm_error_mv = $&noise_cm_error_mv"
  echo "bias_poly_noise_uv = $&bias_poly_noise_uv"
  echo "bias_total_noise_uv = $&bias_total_noise_uv"
  echo "mim_ca_ff_um2 = $&mim_ca_ff_um2"
  echo "mim_dw_um = $&mim_dw_um"
else
  echo "noise: operating point rejected (SUM or bias)"
end
.endc
.end
