#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# results.tcl    Results table of the typical benches
# ---------------------------------------------------------------------------
# Reads the values.csv that each `signoff sim` run leaves, with the exit
# status and output that the Makefile keeps under build/typical. It fails
# when a bench left no table, a line cannot be read, a bench ended in any
# other way than passing or missing a row, or a missed row is not on
# signoff/pending. Stretch rows gate nothing, so their misses are printed
# only.

set benches $argv

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

proc read_file {path} {
    if {![file exists $path]} { fail "no $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Exit codes and missed rows
# ---------------------------------------------------------------------------
set pending {}
foreach line [split [read_file signoff/pending] "\n"] {
    if {[regexp {^(\S+)\s} $line -> key]} { lappend pending $key }
}

# stretch rows of the two configuration files
set stretch {}
set specs 0
foreach path {signoff/gumbal.limits.toml signoff/gumbal.toml} {
    set name ""
    foreach line [split [read_file $path] "\n"] {
        if {[regexp {^\s*\[\[spec\]\]} $line]} { set name ""; incr specs }
        regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name
        if {[regexp {^\s*stretch\s*=\s*true\s*$} $line]} {
            if {$name eq ""} { fail "a stretch key before its row's name in $path" }
            lappend stretch $name
        }
    }
}
if {$specs == 0} { fail "no \[\[spec\]\] rows in the configuration files" }

set missed {}
foreach bench $benches {
    set status [string trim [read_file build/typical/$bench.status]]
    set output [read_file build/typical/$bench.out]
    set gating {}
    foreach {line name} [regexp -all -inline -line {^row (\S+), missed} $output] {
        lappend missed $name
        if {$name ni $stretch} { lappend gating $name }
    }
    if {$status eq "0"} {
        if {[llength $gating]} { fail "$bench passed but printed a missed row" }
    } elseif {$status eq "1"} {
        if {![llength $gating]} { fail "$bench failed without a missed row" }
        foreach name $gating {
            if {"gumbal:spec:$name" ni $pending} { fail "$bench missed $name, which is not on signoff/pending" }
        }
    } else {
        fail "$bench ended with status '$status'"
    }
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set rows {}
foreach bench $benches {
    set path build/signoff/gumbal.sim.$bench/spec/values.csv
    set lines [split [string trim [read_file $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} { fail "unexpected header in $path" }
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} { fail "cannot read '$line' in $path" }
        lappend rows [list $bench {*}$fields]
    }
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
set format "%-8s %-16s %-14s %12s %-5s %-9s %s"
puts [format $format Bench Row Where Value Unit Netlist Status]
foreach row $rows {
    lassign $row bench name where value unit netlist
    if {$name ni $missed} {
        set state met
    } elseif {$name in $stretch} {
        set state "missed, stretch"
    } else {
        set state "missed, pending"
    }
    puts [format $format $bench $name $where $value $unit $netlist $state]
}
