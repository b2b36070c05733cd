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

set root    [file normalize [file join [file dirname [info script]] ..]]
set runs    [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff gumbal spec model]}]
set corners {tt ss_cold ss_hot_rclow ff_hot_rclow ff_hot_rchigh}
set step_db 0.05

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------
proc sweep {image folder step_db} {
    set parameters [file join $folder gumbal_lna.par]
    set log [file join $folder command.log]
    foreach path [list $parameters $log] {
        if {![file exists $path]} { error "[file tail $path] not found in $folder" }
    }
    if {![regexp -line {^source_gain = (\S+)$} [read_text $log] -> source_gain]
        || ![string is double -strict $source_gain]} {
        error "no source_gain in [file tail $log]"
    }

    set output [exec vvp -n $image +gumbal_lna_params=$parameters \
        +source_gain=$source_gain +sweep_step_db=$step_db 2>@1]
    set imbalance {}
    set p1db ""
    foreach line [split $output "\n"] {
        if {[regexp {^imbalance code (\d+) = (\S+) dB$} $line -> code value]} {
            if {$code != [llength $imbalance] || ![string is double -strict $value]} {
                error "cannot read '$line'"
            }
            lappend imbalance $value
        } elseif {[regexp {^p1db = (\S+) dBm$} $line -> value]} {
            set p1db $value
        }
    }
    if {[llength $imbalance] != 16 || $p1db eq "" || [lsearch -exact [split $output "\n"] "tb: PASS"] < 0} {
        error "incomplete testbench output"
    }
    list $p1db $imbalance
}

# ---------------------------------------------------------------------------
# Every corner
# ---------------------------------------------------------------------------
set build [file join $root build model]
file mkdir $build
set image [file join $build gumbal_lna_sweeps.vvp]
if {[catch {exec iverilog -g2012 -Wall -o $image [file join $root model gumbal_lna.sv] \
        [file join $root model gumbal_lna_tb.sv] 2>@1} messages] || [string trim $messages] ne ""} {
    puts stderr "model sweeps: iverilog: $messages"
    exit 1
}

set failed 0
puts [format "%-14s %10s  %s" Corner "P1dB (dBm)" "Imbalance at codes 0 to 15 (dB, OUTP over OUTN)"]
foreach corner $corners {
    if {[catch {sweep $image [file join $runs $corner] $step_db} result]} {
        puts [format "%-14s failed: %s" $corner $result]
        set failed 1
        continue
    }
    lassign $result p1db imbalance
    puts [format "%-14s %10.2f  %s" $corner $p1db [join [lmap value $imbalance {format %+.2f $value}] " "]]
}
exit $failed
