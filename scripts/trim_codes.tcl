#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# trim_codes.tcl    Chosen trim codes over corners and samples
# ---------------------------------------------------------------------------
# Each argument is a folder of trim search runs, one subfolder a corner or
# sample, as signoff leaves them. A run whose log lacks a figure fails the
# script, so that a missing corner is never read as a spare code.

proc figure {text name path} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] ||
        ![string is double -strict $value]} {
        puts stderr "trim_codes: no $name in $path"
        exit 1
    }
    return $value
}

set rows {}
foreach folder $argv {
    set runs [lsort -dictionary [glob -nocomplain -type d -directory $folder *]]
    if {[llength $runs] == 0} {
        puts stderr "trim_codes: no runs in $folder"
        exit 1
    }
    foreach run $runs {
        set path [file join $run command.log]
        if {![file exists $path]} {
            puts stderr "trim_codes: $path is missing"
            exit 1
        }
        set handle [open $path]
        set text [read $handle]
        close $handle
        lappend rows [list [file tail $run] [figure $text code $path] \
            [figure $text imbalance_untrimmed_db $path] \
            [figure $text imbalance_db $path] [figure $text phase_error_deg $path]]
    }
}

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
set format "%-18s %5s %14s %12s %10s"
puts [format $format Run Code "Code 8 (dB)" "Chosen (dB)" "Phase (deg)"]
foreach row $rows {
    lassign $row name code untrimmed trimmed phase
    puts [format $format $name $code $untrimmed $trimmed $phase]
}

set codes [lsort -integer [lmap row $rows {lindex $row 1}]]
set lowest [lindex $codes 0]
set highest [lindex $codes end]
puts ""
puts "runs [llength $rows], lowest code $lowest, highest code $highest"
puts "spare codes: $lowest below, [expr {15 - $highest}] above"
