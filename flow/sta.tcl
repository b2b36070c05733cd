# ---------------------------------------------------------------------------
# sta.tcl    Final timing and size at one corner
# ---------------------------------------------------------------------------

# Design at one corner
read_liberty $::env(CAL_LIBERTY)
read_db $::env(CAL_ODB)

# The parasitics are those of the flow's own OpenRCX extraction of the
# routed block (6_final.spef). They are read ahead of the SDC, which picks
# the output delays' reference register from the clock tree's latencies.
read_spef $::env(CAL_SPEF)

set ::clock_tree_built 1
read_sdc $::env(CAL_SDC_FILE)
set_propagated_clock [all_clocks]

# The derate is set again here, so that the figures carry it whatever the
# SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Constraints
if {![check_setup -verbose]} {
    puts stderr "check_setup found unconstrained ports or endpoints"
    exit 1
}

# Worst paths
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3

# Size
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    if {[[$instance getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
        incr cells
    }
}
set microns [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set area [expr {double([$core dx]) * [$core dy] / ($microns * $microns)}]

# The detailed router leaves its violations in the database as markers.
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
    puts stderr "the database holds no DRC markers of the detailed router"
    exit 1
}

# Figures
puts [format "setup_slack_ns = %.4f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [sta::worst_slack -min]]
puts "cells = $cells"
puts [format "core_area_um2 = %.2f" $area]
puts "drc_violations = [$markers getMarkerCount]"
