#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# sweeps.tcl    Fine model sweeps at every corner
# ---------------------------------------------------------------------------
# Usage: sweeps.tcl [RUNS]
# RUNS holds one folder a corner from the model bench of a whole sign-off
# run (default build/signoff/gumbal/spec/model). Each corner's fitted
# parameters are run through the model testbench with a 0.05 dB power
# sweep, and the table gives the 1 dB point and the model's imbalance at
# every code. A corner that fails is printed as failed, and the script then
# exits non-zero after the others have run.

source [file join [file dirname [info script]] bench.tcl]

set runs    [expr {[llength $argv] ? [lindex $argv 0]
                   : [file join $bench::root build signoff gumbal spec model]}]
set corners {tt ss_cold ss_hot_rclow ff_hot_rclow ff_hot_rchigh}
set step_db 0.05

# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------
# The testbench's gain, p1db and PASS lines are checked as in the model
# bench; the imbalance lines are read here.
proc sweep {folder output_folder step_db} {
    set parameters [file join $folder gumbal_lna.par]
    set log [file join $folder command.log]
    foreach path [list $parameters $log] {
        if {![file exists $path]} { error "[file tail $path] not found in $folder" }
    }
    if {![regexp -line {^source_gain = (\S+)$} [bench::read_file $log] -> source_gain]
        || ![string is double -strict $source_gain]} {
        error "no source_gain in [file tail $log]"
    }

    file mkdir $output_folder
    set output [bench::run_model $output_folder $parameters $source_gain +sweep_step_db=$step_db]
    lassign [bench::parse_model $output] gains p1db
    set imbalance {}
    foreach line [split $output "\n"] {
        if {[regexp {^imbalance code (\d+) = (\S+) dB$} $line -> code value]} {
            if {$code != [llength $imbalance] || ![string is double -strict $value]} {
                error "cannot read '$line'"
            }
            lappend imbalance $value
        }
    }
    if {[llength $imbalance] != 16} { error "[llength $imbalance] imbalance lines, not 16" }
    list $p1db $imbalance
}

# ---------------------------------------------------------------------------
# Every corner
# ---------------------------------------------------------------------------
set failed 0
puts [format "%-14s %10s  %s" Corner "P1dB (dBm)" "Imbalance at codes 0 to 15 (dB, OUTP over OUTN)"]
foreach corner $corners {
    set output_folder [file join $bench::root build model $corner]
    if {[catch {sweep [file join $runs $corner] $output_folder $step_db} result]} {
        puts [format "%-14s failed: %s" $corner $result]
        set failed 1
        continue
    }
    lassign $result p1db imbalance
    puts [format "%-14s %10.2f  %s" $corner $p1db [join [lmap value $imbalance {format %+.2f $value}] " "]]
}
exit $failed
