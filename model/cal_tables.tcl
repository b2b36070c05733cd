#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cal_tables.tcl    Imbalance tables for the calibration testbench
# ---------------------------------------------------------------------------

namespace eval cal_tables {
    variable root        [file normalize [file join [file dirname [info script]] ..]]
    variable source      build/signoff/gumbal/spec/model
    variable target      tests/cases/cal_tables
    variable corners     {tt ss_cold ss_hot_rclow ff_hot_rclow ff_hot_rchigh}
    variable frequency   2.45e9
    variable centre      8
    variable common_db   7.6
    variable step_low    0.3
    variable step_high   0.75
    variable beyond      {-2.0 17.5}
    variable fractions   {0.0 0.05 0.95}
    variable command     "tclsh model/cal_tables.tcl"
}

# ---------------------------------------------------------------------------
# Model tables
# ---------------------------------------------------------------------------
# Gains at the tone frequency in dB, {code {outp outn}}, half segment off
proc cal_tables::read_par {path} {
    variable frequency
    if {![file isfile $path]} { error "$path not found" }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set gains [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "code"} continue
        if {[llength $words] != 18} { error "$path line $number: '$line'" }
        set code [lindex $words 1]
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "$path line $number: code '$code'"
        }
        if {[dict exists $gains $code]} { error "$path: code $code twice" }
        set row [dict create]
        foreach {name value} [lrange $words 2 end] {
            if {![string is double -strict $value]} { error "$path line $number: '$value'" }
            dict set row $name $value
        }
        foreach name {a_p fd_p ff_p a_n fd_n ff_n} {
            if {![dict exists $row $name]} { error "$path line $number: no $name" }
        }
        set outputs {}
        foreach side {p n} {
            set gain [expr {abs([dict get $row a_$side])
                / sqrt((1.0 + ($frequency / [dict get $row fd_$side]) ** 2)
                     * (1.0 + ($frequency / [dict get $row ff_$side]) ** 2))}]
            if {!($gain > 0.0)} { error "$path: zero gain at code $code" }
            lappend outputs [expr {20.0 * log10($gain)}]
        }
        dict set gains $code $outputs
    }
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $gains $code]} { error "$path: code $code is missing" }
    }
    return [list $text $gains]
}

# OUTP over OUTN in dB of each code with the half segment on
proc cal_tables::held_imbalance {gains} {
    set result {}
    for {set code 0} {$code < 16} {incr code} {
        set next [expr {$code < 15 ? $code + 1 : 14}]
        set weight [expr {$code < 15 ? 0.5 : -0.5}]
        lassign [dict get $gains $code] p n
        lassign [dict get $gains $next] p_next n_next
        lappend result [expr {($p - $n) + $weight * (($p_next - $n_next) - ($p - $n))}]
    }
    return $result
}

# The pick of trim/search.py: least imbalance to 1 udB, then nearest the
# centre code, then the lower code
proc cal_tables::search_pick {imbalances} {
    variable centre
    set ranked {}
    set code 0
    foreach value $imbalances {
        lappend ranked [list [format %.6f [expr {abs($value)}]] [expr {abs($code - $centre)}] $code]
        incr code
    }
    lindex [lsort -index 0 -real [lsort -index 1 -integer [lsort -index 2 -integer $ranked]]] 0 2
}

# ---------------------------------------------------------------------------
# Synthetic tables
# ---------------------------------------------------------------------------
proc cal_tables::steps {set} {
    variable step_low
    variable step_high
    set result {}
    for {set index 0} {$index < 15} {incr index} {
        set fraction [expr {$index / 14.0}]
        if {$set eq "shrink"} { set fraction [expr {1.0 - $fraction}] }
        lappend result [expr {$step_low + ($step_high - $step_low) * $fraction}]
    }
    return $result
}

# Row imbalances whose held balance point is at code position balance. A
# held code sits half a step above its row, so the rows cross zero at
# balance + 0.5, with the end steps carried on past the table.
proc cal_tables::synthetic_rows {steps balance} {
    set row_position [expr {$balance + 0.5}]
    set falling [list 0.0]
    foreach step $steps { lappend falling [expr {[lindex $falling end] - $step}] }

    if {$row_position <= 0.0} {
        set zero [expr {-[lindex $steps 0] * $row_position}]
    } elseif {$row_position >= 15.0} {
        set zero [expr {[lindex $falling 15] - [lindex $steps 14] * ($row_position - 15.0)}]
    } else {
        set below [expr {int(floor($row_position))}]
        set zero [expr {[lindex $falling $below]
            - [lindex $steps $below] * ($row_position - $below)}]
    }
    lmap value $falling { expr {$value - $zero} }
}

proc cal_tables::nearest_code {balance} {
    set code [expr {int(floor($balance + 0.5))}]
    expr {$code < 0 ? 0 : ($code > 15 ? 15 : $code)}
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
proc cal_tables::banner {name description} {
    set rule "# [string repeat - 75]"
    format "%s\n# %-16s %s\n%s\n" $rule $name $description $rule
}

proc cal_tables::main {arguments} {
    variable root
    variable source
    variable target
    variable corners
    variable command
    variable common_db
    variable fractions
    variable beyond

    if {[llength $arguments]} { error "no arguments are taken" }
    set target_folder [file join $root $target]
    file mkdir $target_folder

    set lines {}
    foreach corner $corners {
        set origin [file join $source $corner gumbal_lna.par]
        lassign [read_par [file join $root $origin]] text gains
        set held [held_imbalance $gains]
        set pick [search_pick $held]

        set handle [open [file join $target_folder $corner.par] w]
        puts -nonewline $handle [banner $corner.par "Model table at $corner, copied"]
        puts $handle "# Generated by `$command` from $origin. Do not edit."
        puts -nonewline $handle $text
        close $handle

        lappend lines [format "corner    %-14s table %-18s expect %2d  residual_db %+.4f" \
            $corner $corner.par $pick [lindex $held $pick]]
    }

    foreach set {grow shrink} {
        set steps [steps $set]
        set balances {}
        for {set code 0} {$code < 16} {incr code} {
            foreach fraction $fractions { lappend balances [expr {$code + $fraction}] }
        }
        lappend balances {*}$beyond
        foreach balance $balances {
            set rows [lmap value [synthetic_rows $steps $balance] { format %+.5f $value }]
            lappend lines [format "synthetic %-14s gain_db %.2f balance %+6.2f expect %2d imbalance %s" \
                [format "%s_%+.2f" $set $balance] $common_db $balance [nearest_code $balance] [join $rows " "]]
        }
    }

    set handle [open [file join $target_folder cases.txt] w]
    puts -nonewline $handle [banner cases.txt "Calibration testbench cases"]
    puts $handle "# Generated by `$command` from $source/<corner>/gumbal_lna.par. Do not edit."
    puts $handle "# corner:    model table, expected code as the off-chip search picks it"
    puts $handle "# synthetic: OUTP over OUTN in dB per code with the half segment off,"
    puts $handle "#            balance point in held codes, nearest code"
    foreach line $lines { puts $handle $line }
    puts $handle "end [llength $lines]"
    close $handle
    puts "wrote [llength $lines] cases to $target"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cal_tables::main $argv} problem]} {
        puts stderr "cal_tables failed: $problem"
        exit 1
    }
}
