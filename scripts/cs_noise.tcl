#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# cs_noise.tcl    CS device drain noise factor runs
# ---------------------------------------------------------------------------
# Usage: cs_noise.tcl
# Runs benches/cs_noise.sp at tt for every temperature and drain current
# below, each in its own folder under build/cs_noise, and prints the results
# as "name = value" lines. PDK_ROOT must be set. A case that fails is
# reported on stderr, and the script then exits non-zero after the others.

set root      [file normalize [file join [file dirname [info script]] ..]]
set boltzmann 1.380649e-23
set tolerance 0.005

# temperature (C), drain current (A) and the label of each case
set cases {
    27 7e-3   7ma
    27 0.7e-3 0ma7
    85 7e-3   7ma
    85 0.7e-3 0ma7
}

# frequency label and value, in the order of the deck's noise points
set frequencies {0g9 0.9e9 2g45 2.45e9}

# ---------------------------------------------------------------------------
# Run folder
# ---------------------------------------------------------------------------
proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc corner_header {pdk} {
    set combined [file join $pdk sky130A libs.tech combined]
    set text "* tt\n"
    foreach line {
        {.param MC_MM_SWITCH=0}
        {.param MC_PR_SWITCH=0}
        {.param corner_factor=1}
        {.param process_mc_factor=1}
        {.param mismatch_factor=1}
    } {
        append text "$line\n"
    }
    foreach include {
        continuous/parameters_fet_tt.spice
        continuous/parameters_res_nom.spice
        continuous/parameters_cap_nom.spice
        continuous/models_global.spice
        continuous/models_fet.spice
        continuous/models_bjt.spice
        continuous/models_diodes.spice
        continuous/models_resistors.spice
        continuous/models_capacitors.spice
        corners/tt.spice
        corners/tt/specialized_cells.spice
        rescap/res_typical__cap_typical.spice
        rescap/res_typical__cap_typical__lin.spice
    } {
        set path [file join $combined $include]
        if {![file exists $path]} { error "$path not found" }
        append text ".include $path\n"
    }
    append text ".param vdd=1.8\n"
}

# The deck is copied into the run folder, so that its relative includes
# find that folder's header and cells.
proc prepare {folder pdk} {
    global root
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_file [file join $folder header.spice] [corner_header $pdk]
    set cells ""
    foreach cell {lna/gumbal_core.spice lna/gumbal_bias.spice lna/gumbal_sf.spice
                  lna/gumbal_lna.spice benches/fixture.spice} {
        append cells ".include [file join $root $cell]\n"
    }
    write_file [file join $folder cells.spice] $cells
    file copy [file join $root benches cs_noise.sp] [file join $folder cs_noise.sp]
}

# ---------------------------------------------------------------------------
# One case
# ---------------------------------------------------------------------------
proc run_case {folder pdk temperature current} {
    prepare $folder $pdk
    set here [pwd]
    cd $folder
    set failed [catch {
        exec ngspice -b -D temperature=$temperature -D drain_current=$current \
            cs_noise.sp 2>@1
    } output]
    cd $here
    write_file [file join $folder ngspice.log] $output
    if {$failed} { error "ngspice failed, see [file join $folder ngspice.log]" }

    # A failed alter or analysis leaves the deck running on stale values.
    foreach line [split $output "\n"] {
        if {[regexp {^\s*Error} $line]} { error "ngspice: [string trim $line]" }
    }

    set values [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} { error "cannot read '$line'" }
            dict set values $name $value
        }
    }
    foreach name {circuit_vds circuit_vs circuit_id id vgs vds gm gds gd0
                  sid_0g9 sid_2g45 sid_device_0g9 sid_device_2g45
                  sid_flicker_0g9 sid_flicker_2g45 sid_channel_0g9 sid_channel_2g45} {
        if {![dict exists $values $name]} { error "no $name in the ngspice output" }
    }
    return $values
}

# ---------------------------------------------------------------------------
# Checks and results
# ---------------------------------------------------------------------------
proc check {values current} {
    global tolerance
    set id [dict get $values id]
    if {abs($id - $current) > $tolerance * $current} {
        error [format "drain current %.4g mA, not %.4g mA" [expr {$id * 1e3}] [expr {$current * 1e3}]]
    }

    # Only the lone device must reach SENSE.
    foreach frequency {0g9 2g45} {
        set total [dict get $values sid_$frequency]
        set device [dict get $values sid_device_$frequency]
        if {abs($total - $device) > 1e-3 * $total} {
            error "noise at SENSE from outside the device at $frequency"
        }
    }
}

proc report {name value format} {
    puts [format "%-28s = $format" $name $value]
}

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
if {$pdk eq ""} {
    puts stderr "cs_noise: PDK_ROOT is not set"
    exit 1
}

set status 0
foreach {temperature current label} $cases {
    set suffix ${temperature}c_$label
    set folder [file join $root build cs_noise $suffix]
    if {[catch {
        set values [run_case $folder $pdk $temperature $current]
        check $values $current
    } message]} {
        puts stderr "cs_noise $suffix: $message"
        set status 1
        continue
    }

    # circuit bias, once a temperature
    if {$label eq "7ma"} {
        report circuit_vds_${temperature}c_v [dict get $values circuit_vds] %.4f
        report circuit_vs_${temperature}c_mv [expr {[dict get $values circuit_vs] * 1e3}] %.2f
        report circuit_id_${temperature}c_ma [expr {[dict get $values circuit_id] * 1e3}] %.4f
    }

    set four_kt [expr {4.0 * $boltzmann * ($temperature + 273.15)}]
    set gm [dict get $values gm]
    set gd0 [dict get $values gd0]
    report id_${suffix}_ma [expr {[dict get $values id] * 1e3}] %.4f
    report vgs_${suffix}_v [dict get $values vgs] %.4f
    report vds_${suffix}_v [dict get $values vds] %.4f
    report gm_${suffix}_ms [expr {$gm * 1e3}] %.3f
    report gds_${suffix}_ms [expr {[dict get $values gds] * 1e3}] %.3f
    report gd0_${suffix}_ms [expr {$gd0 * 1e3}] %.3f
    foreach {frequency hertz} $frequencies {
        set sid [dict get $values sid_$frequency]
        set flicker [dict get $values sid_flicker_$frequency]
        set factor [expr {$sid / ($four_kt * $gm)}]
        set flicker_factor [expr {$flicker / ($four_kt * $gm)}]
        report sid_${frequency}_${suffix}_a2_hz $sid %.4e
        report factor_gm_${frequency}_$suffix $factor %.3f
        report factor_gd0_${frequency}_$suffix [expr {$sid / ($four_kt * $gd0)}] %.3f
        report flicker_gm_${frequency}_$suffix $flicker_factor %.3f
        report white_gm_${frequency}_$suffix [expr {$factor - $flicker_factor}] %.3f
        report channel_gm_${frequency}_$suffix \
            [expr {[dict get $values sid_channel_$frequency] / ($four_kt * $gm)}] %.3f
    }

    # exponent of the flicker spectrum between the two points
    lassign $frequencies - low - high
    report flicker_slope_$suffix \
        [expr {log([dict get $values sid_flicker_0g9] / [dict get $values sid_flicker_2g45])
               / log($high / $low)}] %.3f
}
exit $status
