#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# run.tcl    Calibration logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------

namespace eval flow {
    variable root     [file normalize [file join [file dirname [info script]] ..]]
    variable corners  {slow fast}
    variable figures  {setup_slack_ns hold_slack_ns cells core_area_um2 drc_violations}
    variable counts   {cells drc_violations}
    variable tools    {make yosys openroad klayout}
}

# ---------------------------------------------------------------------------
# Parsers
# ---------------------------------------------------------------------------
# Figures printed as "name = number", each exactly once. OpenSTA reports a
# slack of 1e30 where no path is constrained, so such values count as missing.
proc flow::parse_figures {text names} {
    variable counts
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} [string trim $line] -> name value]} continue
        if {$name ni $names} continue
        if {[dict exists $found $name]} { error "$name is printed twice" }
        if {$name in $counts} {
            if {![regexp {^\d+$} $value]} { error "$name is not a count: '$value'" }
        } elseif {![regexp $number $value] || abs($value) >= 1e20} {
            error "$name is not a finite number: '$value'"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "$name is missing" }
    }
    return $found
}

# Variables printed by the flow's print-NAME targets as "NAME: value"
proc flow::parse_variables {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+): (.*)$} $line -> name value]} continue
        if {$name ni $names} continue
        set value [string trim $value]
        if {$value eq ""} { error "$name is empty" }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} { error "$name is missing" }
    }
    return $found
}

# ---------------------------------------------------------------------------
# Steps
# ---------------------------------------------------------------------------
proc flow::run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        set channel [open $log]
        set lines [lrange [split [string trimright [read $channel]] \n] end-19 end]
        close $channel
        error "[lindex $args 0] failed ($message), last lines of $log:\n[join $lines \n]"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    return $text
}

proc flow::require_file {path} {
    if {![file isfile $path] || [file size $path] == 0} {
        error "missing or empty: $path"
    }
}

proc flow::main {} {
    variable root
    variable corners
    variable figures
    variable tools

    # Inputs and tools
    foreach path {rtl/gumbal_cal.sv flow/config.mk flow/gumbal_cal.sdc flow/post_cts.tcl flow/sta.tcl} {
        require_file [file join $root $path]
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} { error "$name is not set" }
    }
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} { error "$tool is not on the PATH" }
    }
    set config [file join $root flow config.mk]

    # Fresh work folder, signoff's own run folder when it runs the bench
    # The flow's final step writes a scratch file into the folder it runs
    # in, so it runs in the work folder and never in $FLOW_HOME.
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set work [file join [file normalize $::env(SIGNOFF_DIR)] flow]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work
    cd $work
    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work]

    # Stock flow
    set start [clock seconds]
    run_logged [file join $work flow.log] {*}$make finish
    set flow_seconds [expr {[clock seconds] - $start}]

    # Results folder and Liberty of each corner
    set names {RESULTS_DIR SLOW_LIB_FILES FAST_LIB_FILES}
    set targets [lmap name $names { string cat print- $name }]
    set variables [parse_variables \
        [run_logged [file join $work variables.log] {*}$make {*}$targets] $names]
    set results [dict get $variables RESULTS_DIR]
    foreach name {6_final.odb 6_final.spef 6_final.gds} {
        require_file [file join $results $name]
    }

    # One session for each corner, with that corner's Liberty alone
    set ::env(CAL_ODB)      [file join $results 6_final.odb]
    set ::env(CAL_SPEF)     [file join $results 6_final.spef]
    set ::env(CAL_SDC_FILE) [file join $root flow gumbal_cal.sdc]
    set found [dict create]
    foreach corner $corners {
        set libraries [dict get $variables [string toupper $corner]_LIB_FILES]
        if {[llength $libraries] != 1} { error "$corner corner needs one Liberty file: $libraries" }
        set ::env(CAL_LIBERTY) [lindex $libraries 0]
        require_file $::env(CAL_LIBERTY)
        set log [file join $work sta_$corner.log]
        dict set found $corner [parse_figures \
            [run_logged $log openroad -exit -no_init -threads 1 [file join $root flow sta.tcl]] \
            $figures]
    }

    # Figures
    puts "drc_violations = [dict get $found slow drc_violations]"
    foreach corner $corners {
        puts "setup_slack_${corner}_ns = [dict get $found $corner setup_slack_ns]"
        puts "hold_slack_${corner}_ns = [dict get $found $corner hold_slack_ns]"
    }
    puts "cells = [dict get $found slow cells]"
    puts "core_area_um2 = [dict get $found slow core_area_um2]"
    puts "flow run time: $flow_seconds s, logs in [file join $work logs]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} problem]} {
        puts stderr "calibration flow failed: $problem"
        exit 1
    }
}
