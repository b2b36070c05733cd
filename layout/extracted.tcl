#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# extracted.tcl    Simulation netlist of the extracted core
# ---------------------------------------------------------------------------
# Generates build/extracted/gumbal_core_sim.spice from the netlist that
# `signoff extract` writes, with two changes and nothing else:
#
# - Magic writes every transistor finger as its own instance. Fingers with
#   the same gate, bulk, model, length and finger width between the same two
#   nets are merged into one instance with nf fingers and the summed junction
#   areas, as the schematic writes them, so that the whole LNA simulates in
#   minutes. Every wiring capacitance is kept.
# - The kit's res_generic_po model holds the body alone, and capacitance
#   extraction keeps the drawn body, so the two contact heads are added as
#   the model's r parameter by the schematic's rule: 152 ohm a poly contact,
#   floor(w/0.34) contacts an end.
#
# A device line that does not parse, or a netlist with no transistor or no
# poly resistor, fails the script.

set contact_ohm   152.0
set contact_pitch 0.34

proc fail {message} {
    puts stderr "extracted: $message"
    exit 1
}

# SPICE numbers, with their scale suffixes
proc number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return $text
    }
    foreach {suffix factor} $scale {
        set stem [string range $text 0 end-[string length $suffix]]
        if {[string match "*$suffix" $text] && [string is double -strict $stem]} {
            return [expr {$stem * $factor}]
        }
    }
    return ""
}

proc parameters {words} {
    set found {}
    foreach word $words {
        if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
            dict set found [string tolower $key] [number $value]
        }
    }
    return $found
}

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: extracted.tcl EXTRACTED.spice OUTPUT.spice"
    exit 2
}
if {![file exists $source]} {
    fail "$source not found"
}
set handle [open $source]
set lines [split [read $handle] "\n"]
close $handle
foreach line $lines {
    if {[string match "+*" $line]} {
        fail "continuation lines are not expected: $line"
    }
}

# ---------------------------------------------------------------------------
# Transistor groups and resistor heads
# ---------------------------------------------------------------------------
set groups {}
set order {}
set out {}
set resistors 0
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {[string match -nocase "X*" [lindex $words 0]] &&
        [string match "sky130_fd_pr__*fet_*" $model]} {
        lassign $words name drain gate source bulk
        set values [parameters [lrange $words 6 end]]
        foreach key {w l ad as pd ps} {
            if {![dict exists $values $key] ||
                ![string is double -strict [dict get $values $key]]} {
                fail "no $key in: $line"
            }
        }
        set pair [lsort [list $drain $source]]
        set key [list $model $gate $bulk $pair [dict get $values l] [dict get $values w]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name drain $drain source $source \
                nf 0 w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            lappend out [list device $key]
        }
        set group [dict get $groups $key]
        set first [dict get $group drain]
        if {$drain eq $first} {
            set near ad; set far as; set near_p pd; set far_p ps
        } else {
            set near as; set far ad; set near_p ps; set far_p pd
        }
        dict incr group nf
        dict set group w  [expr {[dict get $group w] + [dict get $values w]}]
        dict set group ad [expr {[dict get $group ad] + [dict get $values $near]}]
        dict set group as [expr {[dict get $group as] + [dict get $values $far]}]
        dict set group pd [expr {[dict get $group pd] + [dict get $values $near_p]}]
        dict set group ps [expr {[dict get $group ps] + [dict get $values $far_p]}]
        dict set groups $key $group
        continue
    }
    if {[string match -nocase "*sky130_fd_pr__res_generic_po*" $line]} {
        set values [parameters $words]
        if {[dict exists $values r]} {
            fail "resistor already carries r: $line"
        }
        if {![dict exists $values w] || ![string is double -strict [dict get $values w]]} {
            fail "no width in: $line"
        }
        set contacts [expr {int(floor([dict get $values w] / $contact_pitch + 1e-9))}]
        if {$contacts < 1} {
            fail "no room for a contact: $line"
        }
        append line [format " r=%.4g" [expr {2.0 * $contact_ohm / $contacts}]]
        incr resistors
    }
    lappend out [list text $line]
}
if {[llength $order] == 0} {
    fail "no transistor in $source"
}
if {$resistors == 0} {
    fail "no res_generic_po in $source"
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
set text {}
foreach item $out {
    lassign $item kind value
    if {$kind eq "text"} {
        lappend text $value
        continue
    }
    set group [dict get $groups $value]
    lassign $value model gate bulk pair length width
    lappend text [format "%s %s %s %s %s %s w=%.6g l=%s nf=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g" \
        [dict get $group name] [dict get $group drain] $gate [dict get $group source] \
        $bulk $model [dict get $group w] $length [dict get $group nf] \
        [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
}
file mkdir [file dirname $target]
set handle [open $target w]
puts -nonewline $handle [join $text "\n"]
close $handle
puts "extracted: [llength $order] transistors from [dict size $groups] groups, $resistors resistors with heads, in $target"
