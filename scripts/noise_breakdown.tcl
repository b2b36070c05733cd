#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# noise_breakdown.tcl    Noise figure shares by device group
# ---------------------------------------------------------------------------
# Usage: noise_breakdown.tcl RUN_FOLDER
# RUN_FOLDER is a run of benches/noise_devices.sp, holding noise_devices.txt
# and the cells.spice that signoff wrote. Extracted core devices keep no
# schematic names, so they are grouped by the nets on their terminals.

set boltzmann 1.380649e-23
set source_density [expr {4.0 * $boltzmann * 290.0 * 50.0}]

proc fail {message} {
    puts stderr "noise breakdown: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} { fail "$path not found" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------------------
# Core device groups from the extracted netlist
# ---------------------------------------------------------------------------
# Rules are tried in order on the terminal nets, lower case. The extraction
# may name either end of a channel as the drain, so a transistor rule also
# matches with drain and source swapped.
set core_rules {
    {fet {* cgbias rfin *}       "CG device"}
    {fet {cgout cgcas * *}       "CG cascode"}
    {fet {* sinkbias * *}        "CG sink"}
    {fet {* csgate * *}          "CS device"}
    {fet {* casbias * *}         "CS cascode"}
    {fet {* swg* * *}            "trim switches"}
    {fet {vss * vss *}           "decoupling"}
    {res {vdd cgout}             "R_cg"}
    {res {cgout vdd}             "R_cg"}
    {res {vdd csout}             "R_cs"}
    {res {csout vdd}             "R_cs"}
    {res {sinksrc vss}           "sink resistor"}
    {res {vss sinksrc}           "sink resistor"}
    {res {cssrc vss}             "degeneration"}
    {res {vss cssrc}             "degeneration"}
    {res {cssrc seg*}            "degeneration"}
    {res {seg* cssrc}            "degeneration"}
}

proc core_groups {cells} {
    global core_rules
    set inside 0
    set groups [dict create]
    set lines [split [regsub -all {\n\+} [read_text $cells] " "] "\n"]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 0] eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq "gumbal_core"}]
            continue
        }
        if {!$inside} continue
        set name [lindex $fields 0]

        # resistors that signoff adds to floating nets
        if {[string match r* $name]} {
            dict set groups $name "core, other"
            continue
        }
        if {![string match x* $name]} continue
        if {[lsearch -glob $fields *fet_01v8] >= 0} {
            set kind fet
            set nets [lrange $fields 1 4]
        } elseif {[lsearch -glob $fields *res_*] >= 0} {
            set kind res
            set nets [lrange $fields 1 2]
        } else {
            continue
        }
        set orders [list $nets]
        if {$kind eq "fet"} {
            lappend orders [lreplace $nets 0 2 [lindex $nets 2] [lindex $nets 1] [lindex $nets 0]]
        }
        set group "core, other"
        foreach rule $core_rules {
            lassign $rule rule_kind pattern label
            if {$rule_kind ne $kind} continue
            foreach order $orders {
                set matched 1
                foreach net $order glob $pattern {
                    if {![string match $glob $net]} { set matched 0; break }
                }
                if {$matched} break
            }
            if {$matched} { set group $label; break }
        }
        dict set groups $name $group
    }
    if {[dict size $groups] == 0} { fail "no gumbal_core devices in $cells" }
    return $groups
}

# ---------------------------------------------------------------------------
# Group of one noise vector
# ---------------------------------------------------------------------------
proc group_of {vector core} {
    if {$vector in {onoise_spectrum onoise_total}} { return "" }
    if {[regexp {(_1overf|_thermal|\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rs|rg))$} $vector]} {
        return ""
    }
    if {![regexp {^onoise(?:\.m\.|_r\.|_)(.+)$} $vector -> path]} { return "" }
    set parts [split $path .]
    switch -glob -- $path {
        xdut.xcore.* {
            set name [lindex $parts 2]
            if {![dict exists $core $name]} { fail "core device $name is not in the netlist" }
            return [dict get $core $name]
        }
        xdut.xbias.* { return "bias network" }
        xdut.xsf.xmf* { return "followers" }
        xdut.xsf.xms* { return "follower sinks" }
        xdut.xsf.* { return "follower bias" }
        default { return "bench fixture" }
    }
}

# ---------------------------------------------------------------------------
# Shares of F - 1
# ---------------------------------------------------------------------------
if {[llength $argv] != 1} { fail "usage: noise_breakdown.tcl RUN_FOLDER" }
set folder [lindex $argv 0]
set core [core_groups [file join $folder cells.spice]]

set lines [split [string trim [read_text [file join $folder noise_devices.txt]]] "\n"]
set header [regexp -all -inline {\S+} [lindex $lines 0]]
foreach name {frequency inoise_spectrum onoise_spectrum} {
    if {[lsearch -exact $header $name] < 0} { fail "noise_devices.txt has no $name column" }
}
set columns {}
set index 0
foreach name $header {
    set group [group_of $name $core]
    if {$group ne ""} { lappend columns $index $group }
    incr index
}
if {[llength $columns] < 20} { fail "only [expr {[llength $columns] / 2}] device spectra found" }

set results {}
foreach line [lrange $lines 1 end] {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != [llength $header]} { fail "cannot read line '[string range $line 0 60]...'" }
    foreach value $values {
        if {![string is double -strict $value]} { fail "cannot read value '$value'" }
    }
    set frequency [lindex $values [lsearch -exact $header frequency]]
    set input  [lindex $values [lsearch -exact $header inoise_spectrum]]
    set output [lindex $values [lsearch -exact $header onoise_spectrum]]
    set gain_squared [expr {($output / $input) ** 2}]

    set shares [dict create]
    set total 0.0
    foreach {column group} $columns {
        set share [expr {[lindex $values $column] ** 2 / ($gain_squared * $source_density)}]
        if {![dict exists $shares $group]} { dict set shares $group 0.0 }
        dict set shares $group [expr {[dict get $shares $group] + $share}]
        set total [expr {$total + $share}]
    }
    set factor_less_one [expr {$input ** 2 / $source_density}]
    if {abs($total - $factor_less_one) > 0.01 * $factor_less_one} {
        fail [format "device shares add to %.4f, not F - 1 = %.4f at %.3g Hz" \
            $total $factor_less_one $frequency]
    }
    lappend results [list $frequency $factor_less_one $shares]
}
if {[llength $results] != 2} { fail "[llength $results] frequencies, not 2" }

# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------
lassign $results low high
set groups [lsort -command [list apply {{shares a b} {
    expr {[dict get $shares $b] > [dict get $shares $a] ? 1 : -1}
}} [lindex $high 2]] [dict keys [lindex $high 2]]]

set format "%-20s %10s %8s %10s %8s"
puts [format $format Group [format "%.2f GHz" [expr {[lindex $low 0] / 1e9}]] share \
    [format "%.2f GHz" [expr {[lindex $high 0] / 1e9}]] share]
foreach group $groups {
    set a [dict get [lindex $low 2] $group]
    set b [dict get [lindex $high 2] $group]
    puts [format "%-20s %10.4f %7.1f%% %10.4f %7.1f%%" $group \
        $a [expr {100.0 * $a / [lindex $low 1]}] $b [expr {100.0 * $b / [lindex $high 1]}]]
}
puts [format "%-20s %10.4f %8s %10.4f" "F - 1" [lindex $low 1] "" [lindex $high 1]]
puts [format "%-20s %10.2f %8s %10.2f" "NF, dB" [expr {10 * log10(1 + [lindex $low 1])}] "" \
    [expr {10 * log10(1 + [lindex $high 1])}]]
