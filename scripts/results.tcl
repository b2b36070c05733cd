#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# results.tcl    Results table of the typical benches
# ---------------------------------------------------------------------------
# Reads the values.csv that each `signoff sim` run leaves, and fails when a
# bench left none or a line cannot be read.

set benches $argv
set rows {}
foreach bench $benches {
    set path build/signoff/gumbal.sim.$bench/spec/values.csv
    if {![file exists $path]} {
        puts stderr "results: $bench left no $path"
        exit 1
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        puts stderr "results: unexpected header in $path"
        exit 1
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            puts stderr "results: cannot read '$line' in $path"
            exit 1
        }
        lappend rows [list $bench {*}$fields]
    }
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
set format "%-8s %-16s %-14s %12s %-5s %s"
puts [format $format Bench Row Where Value Unit Netlist]
foreach row $rows {
    lassign $row bench name where value unit netlist
    puts [format $format $bench $name $where $value $unit $netlist]
}
