#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cal_bench.tcl    Calibration logic bench: testbench and reset test
# ---------------------------------------------------------------------------

namespace eval cal_bench {
    variable root   [file normalize [file join [file dirname [info script]] ..]]
    variable tables tests/cases/cal_tables
    variable benches {
        main  {rtl/gumbal_cal.sv model/gumbal_cal_front.sv model/gumbal_cal_tb.sv}
        reset {rtl/gumbal_cal.sv model/gumbal_cal_reset_tb.sv}
    }
}

# ---------------------------------------------------------------------------
# Icarus runs
# ---------------------------------------------------------------------------
proc cal_bench::compile {folder name sources} {
    variable root
    set image [file join $folder $name.vvp]
    set paths [lmap source $sources { file join $root $source }]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$paths 2>@1} messages]} {
        error "iverilog failed on the $name testbench: $messages"
    }
    if {[string trim $messages] ne ""} { error "iverilog warned on the $name testbench: $messages" }
    return $image
}

proc cal_bench::simulate {folder name image arguments} {
    set status [catch {exec vvp -n $image {*}$arguments 2>@1} output]
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    if {$status} { error "vvp failed on the $name testbench: [lindex [split $output \n] end]" }
    return $output
}

# ---------------------------------------------------------------------------
# Testbench output
# ---------------------------------------------------------------------------
# Every line is either a figure "name = count" from the given names, each
# once, or starts with one of the given tags and a colon or a space. Returns
# the figures and, under each tag, the number of its lines.
proc cal_bench::parse_output {text figures tags} {
    set result [dict create]
    foreach tag $tags { dict set result $tag 0 }
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trimright $line]
        if {$line eq ""} continue
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {$name ni $figures} { error "line $number: unknown figure '$name'" }
            if {[dict exists $result $name]} { error "line $number: $name given twice" }
            if {![regexp {^[0-9]+$} $value]} { error "line $number: '$value' is not a count" }
            dict set result $name [scan $value %d]
            continue
        }
        if {![regexp {^(\w+)[: ]} $line -> tag] || $tag ni $tags} {
            error "line $number: cannot parse '$line'"
        }
        dict incr result $tag
    }
    foreach name $figures {
        if {![dict exists $result $name]} { error "no figure $name" }
    }
    return $result
}

# The testbench counts its own failures, and each must stand as a line.
proc cal_bench::check_lines {result figure tag} {
    set count [dict get $result $figure]
    set lines [dict get $result $tag]
    if {$count != $lines} { error "$figure = $count with $lines '$tag' lines" }
}

# Figures of the bench: value failures of both testbenches, their cases,
# and the outputs found X or Z after reset
proc cal_bench::summarise {main reset} {
    check_lines $main failures failure
    check_lines $reset failures failure
    check_lines $reset reset_unknown unknown
    foreach {name result} [list main $main reset $reset] {
        if {[dict get $result cases] < 1} { error "the $name testbench ran no case" }
    }
    list failures      [expr {[dict get $main failures] + [dict get $reset failures]}] \
         cases         [expr {[dict get $main cases] + [dict get $reset cases]}] \
         reset_unknown [dict get $reset reset_unknown]
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
proc cal_bench::main {arguments} {
    global env
    variable root
    variable tables
    variable benches

    if {[llength $arguments]} { error "no arguments are taken" }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build cal_bench]
    }
    file mkdir $folder
    set table_folder [file join $root $tables]
    if {![file isfile [file join $table_folder cases.txt]]} { error "$tables/cases.txt not found" }

    set images [dict create]
    dict for {name sources} $benches {
        dict set images $name [compile $folder $name $sources]
    }
    set main [parse_output \
        [simulate $folder main [dict get $images main] [list +cal_tables=$table_folder]] \
        {failures cases} {case note failure}]
    set reset [parse_output \
        [simulate $folder reset [dict get $images reset] {}] \
        {reset_unknown failures cases} {unknown failure}]

    foreach {name value} [summarise $main $reset] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cal_bench::main $argv} problem]} {
        puts stderr "calibration bench failed: $problem"
        exit 1
    }
}
