read_liberty $::env(CONTROLLER_LIBERTY)
read_db $::env(CONTROLLER_RESULTS)/6_final.odb
read_spef $::env(CONTROLLER_RESULTS)/6_final.spef
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# ACTIVITY
# Every input but RST_N toggles in half the cycles, which is more than a thermometer code does
# in a conversion. OpenSTA carries it through the logic.
set_power_activity -input -activity 0.5
set_power_activity -input_ports rst_n -activity 0
report_power

lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts [format "power_uw = %.3f" [expr {$total * 1e6}]]
puts [format "leakage_power_uw = %.5f" [expr {$leakage * 1e6}]]

# CELLS
# Taps and fillers are left out of the count.
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ne "CORE"} continue
  incr cells
  set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" [expr {$area / $micron / $micron}]]
puts [format "die_area_um2 = %.1f" [expr {[$die dx] * [$die dy] / double($micron) / $micron}]]
