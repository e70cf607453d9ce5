switches: on-resistance and off-leakage of each switch type against the switched node's level
* The native and thin-oxide NMOS are drawn at the comparator's sizes, the PMOS at a 1 um reference.

* SUPPLIES
VDD VDD 0 {vdd}
VNODE NODE 0 0.4

* STIMULUS
* On-resistance is read with 10 mV across the switch. Off-leakage is read with 0.5 V across it, the
* largest step a held plate sees, with the node as the source of the NMOS and the source of the PMOS.
EFOLLOW FOLLOW 0 NODE 0 1
VSENSENATIVE NATIVEON FOLLOW 10m
VSENSENMOS NMOSON FOLLOW 10m
VSENSEPMOS FOLLOW PMOSON 10m
VLEAKNATIVE NATIVEOFF FOLLOW 0.5
VLEAKNMOS NMOSOFF FOLLOW 0.5
VLEAKPMOS FOLLOW PMOSOFF 0.5

* SWITCHES
XNATIVEON NATIVEON VDD NODE 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNMOSON NMOSON VDD NODE 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPMOSON PMOSON 0 NODE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNATIVEOFF NATIVEOFF 0 NODE 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNMOSOFF NMOSOFF 0 NODE 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPMOSOFF PMOSOFF VDD NODE VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MEASURE
.control
save v(vdd) i(vsensenative) i(vsensenmos) i(vsensepmos) i(vleaknative) i(vleaknmos) i(vleakpmos)
dc VNODE 0.2 1.98 0.01
let start = 0.2
let step = 0.01
let supply = v(vdd)[0]
let ron_native = 0.01 / abs(i(vsensenative)) / 1e3
let ron_nmos = 0.01 / abs(i(vsensenmos)) / 1e3
let ron_pmos = 0.01 / abs(i(vsensepmos)) / 1e3
let leak_native = abs(i(vleaknative)) * 1e9
let leak_nmos = abs(i(vleaknmos)) * 1e9
let leak_pmos = abs(i(vleakpmos)) * 1e9

* Ranges where each type is used
let native_low = floor((0.54 - start) / step + 0.5)
let native_high = floor((1.12 - start) / step + 0.5)
let nmos_low = floor((0.25 - start) / step + 0.5)
let nmos_high = floor((0.47 - start) / step + 0.5)
let pmos_near = floor((supply - 0.2 - start) / step + 0.5)
let pmos_reference = floor((1.4 - start) / step + 0.5)

let ron_native_kohm = vecmax(ron_native[native_low,native_high])
let ron_nmos_kohm = vecmax(ron_nmos[nmos_low,nmos_high])
let ron_pmos_kohm = max(ron_pmos[pmos_near], ron_pmos[pmos_reference])
let ioff_native_na = vecmax(leak_native[native_low,native_high])
let ioff_nmos_na = vecmax(leak_nmos[nmos_low,nmos_high])
let ioff_pmos_na = max(leak_pmos[pmos_near], leak_pmos[pmos_reference])

echo "level_v native_on_kohm nmos_on_kohm pmos_on_kohm native_off_na nmos_off_na pmos_off_na"
foreach level 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  let index = floor(($level - start) / step + 0.5)
  let a = ron_native[index]
  let b = ron_nmos[index]
  let c = ron_pmos[index]
  let d = leak_native[index]
  let e = leak_nmos[index]
  let f = leak_pmos[index]
  echo "$level $&a $&b $&c $&d $&e $&f"
end

echo "ron_native_kohm = $&ron_native_kohm"
echo "ron_nmos_kohm = $&ron_nmos_kohm"
echo "ron_pmos_kohm = $&ron_pmos_kohm"
echo "ioff_native_na = $&ioff_native_na"
echo "ioff_nmos_na = $&ioff_nmos_na"
echo "ioff_pmos_na = $&ioff_pmos_na"
.endc
.end
