# Routed controller extraction

# Load the routed design
read_db $::env(ROUTED_DB)

# Count the router's violations
set drc [[ord::get_db_block] findMarkerCategory DRC]
if {$drc eq "NULL" || $drc eq ""} {
  error "the routed database holds no detailed-route markers"
}
set figures [open $::env(REPORT_DIR)/route.txt w]
puts $figures "drc_markers [$drc getMarkerCount]"

# Count the cells
set cells 0
set area 0.0
set fill 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE_SPACER"} {
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  } else {
    incr fill
  }
}
set unit [[ord::get_db_tech] getDbUnitsPerMicron]
puts $figures "cells $cells"
puts $figures "fill_cells $fill"
puts $figures [format "cell_area_um2 %.1f" [expr {$area / double($unit * $unit)}]]
close $figures

# Extract wiring from the routed layout
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(REPORT_DIR)/sar_ctrl.spef
