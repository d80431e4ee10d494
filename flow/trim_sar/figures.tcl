proc fail { message } {
  puts stderr "figures: $message"
  exit 1
}

proc need { path } {
  if { ![file exists $path] } { fail "missing $path" }
  return $path
}

set results $::env(TRIM_SAR_RESULTS)
set corner $::env(TRIM_SAR_CORNER)
set libraries [dict create \
  slow $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
  fast $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib]

# TIMING
# One corner's Liberty alone in each session, so that no clock latency mixes two corners. The
# project's own SDC carries the 5% derate.
if { [dict exists $libraries $corner] } {
  if { [catch {
    read_liberty [need [dict get $libraries $corner]]
    read_db [need $results/6_final.odb]
    read_sdc [need $::env(TRIM_SAR_SDC)]
    set_propagated_clock [all_clocks]
    read_spef [need $results/6_final.spef]
    set sta_recovery_removal_checks_enabled 1
    set setup [sta::worst_slack -max]
    set hold [sta::worst_slack -min]
  } message] } {
    fail $message
  }
  if { ![string is double -strict $setup] || ![string is double -strict $hold] } {
    fail "no slack at $corner ($setup, $hold)"
  }
  puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
  puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
  exit 0
}

if { $corner ne "layout" } { fail "unknown corner $corner" }

# LAYOUT
if { [catch { read_db [need $results/6_final.odb] } message] } { fail $message }
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]

# The detailed router leaves its violations as markers in the database.
set drc ""
foreach category [$block getMarkerCategories] {
  if { [$category getName] eq "DRC" } { set drc [$category getMarkerCount] }
}
if { $drc eq "" } { fail "no DRC markers from the detailed router in 6_final.odb" }

set antenna [check_antennas]
if { ![string is integer -strict $antenna] } { fail "check_antennas returned '$antenna'" }

set die [$block getDieArea]
set core [$block getCoreArea]
set cell_area 0.0
set cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] eq "CORE" } {
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight]}]
  }
}

puts "drc_violations = $drc"
puts "antenna_violations = $antenna"
puts [format "die_area_um2 = %.1f" [expr {double([$die dx]) * [$die dy] / $micron / $micron}]]
puts [format "core_area_um2 = %.1f" [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
puts [format "cell_area_um2 = %.1f" [expr {$cell_area / $micron / $micron}]]
puts "cells = $cells"
