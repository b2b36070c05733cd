# ---------------------------------------------------------------------------
# gumbal_core.tcl    Layout of the CG and CS core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Sizes, as in lna/gumbal_core.spice
# ---------------------------------------------------------------------------
# Transistor widths are totals (w) over nf fingers, as in the netlist. Every
# resistor unit of one kind has the same w and l. MIM sides are w and l, and
# ceq_output names the output that carries the equaliser.
array set size {
    cg_w          200     cg_l          0.15    cg_nf         40
    cgc_w         120     cgc_l         0.15    cgc_nf        30
    cs_w          320     cs_l          0.15    cs_nf         64
    cas_w         320     cas_l         0.15    cas_nf        64
    sink_w        100     sink_l        0.15    sink_nf       20
    cgdec_w       600     cgdec_l       1       cgdec_nf      60
    casdec_w      160     casdec_l      1       casdec_nf     16
    sw0_w         120     sw0_l         0.15    sw0_nf        12
    sw1_w         240     sw1_l         0.15    sw1_nf        24
    sw2_w         480     sw2_l         0.15    sw2_nf        48
    sw3_w         960     sw3_l         0.15    sw3_nf        96
    swh_w         120     swh_l         0.15    swh_nf        12
    rload_w       0.75    rload_l       46.26
    rcg_units     14      rcs_units     28
    rsink_w       4       rsink_l       10.43
    rdeg_w        6       rdeg_l        2.0
    rdeg_fixed    3
    seg0_units    1       seg1_units    2       seg2_units    4       seg3_units    8
    rhigh_w       0.35    rcsg_l        19.3    rt_l          19.3
    ceq_w         6.0     ceq_l         6.0     ceq_output    CSOUT
    ccas_w        9.3     ccas_l        9.3
    cblock_w      57.0    cblock_l      57.0
    ct_w          15.66   ct_l          15.66
}

# Layout choices that the netlist does not fix
array set plan {
    rload_space   0.5
    rdeg_space    0.5
    ring_margin   3.0
    unit_nf       8
    cgc_unit_nf   6
    unit_break    1.0
    join_band     2.0
}

# CG (cg) and CS (cs) units of 40 um in one row, five to eight as the widths
# are. The pattern is symmetric, so both centroids lie at the row centre,
# and the two devices' second moments about it are 13.6 and 13.5 units
# squared, so a bowed gradient also moves them alike.
set plan(pattern) {cs cg cs cg cs cs cg cs cs cg cs cg cs}

set out_dir  [file normalize [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]]
file mkdir $out_dir

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set xa [grid [expr {min($x0, $x1)}]]
    set xb [grid [expr {max($x0, $x1)}]]
    set ya [grid [expr {min($y0, $y1)}]]
    set yb [grid [expr {max($y0, $y1)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Metals below and above each cut, with their enclosures
array set via_metals {
    mcon  {li 0.0  m1 0.06}
    via1  {m1 0.09 m2 0.09}
    via2  {m2 0.09 m3 0.07}
    via3  {m3 0.09 m4 0.07}
}

proc cut {kind x0 y0 x1 y1} {
    global via_metals
    foreach {metal grow} $via_metals($kind) {
        rect $metal [expr {$x0 - $grow}] [expr {$y0 - $grow}] \
            [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    rect $kind $x0 $y0 $x1 $y1
}

# Cut stack centred on (x, y), from one metal up to another
proc stack {x y width height from to} {
    set order {m1 m2 m3 m4}
    set cuts  {via1 via2 via3}
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    for {set i [lsearch $order $from]} {$i < [lsearch $order $to]} {incr i} {
        cut [lindex $cuts $i] [expr {$x - $hw}] [expr {$y - $hh}] \
            [expr {$x + $hw}] [expr {$y + $hh}]
    }

    # metal3 and metal4 patches must hold 0.24 um2
    set pw [expr {max($hw + 0.09, 0.25)}]
    set ph [expr {max($hh + 0.09, 0.25)}]
    foreach metal [lrange $order [expr {[lsearch $order $from] + 1}] [lsearch $order $to]] {
        if {$metal in {m3 m4}} {
            rect $metal [expr {$x - $pw}] [expr {$y - $ph}] [expr {$x + $pw}] [expr {$y + $ph}]
        }
    }
}

proc label_port {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
}

# Substrate tap row of psd, li and metal1, tied to VSS
proc tap_row {x0 x1 y} {
    box values [grid $x0]um [grid [expr {$y - 0.085}]]um [grid $x1]um [grid [expr {$y + 0.085}]]um
    sky130::subconn_draw
    rect mcon [expr {$x0 + 0.5}] [expr {$y - 0.085}] [expr {$x1 - 0.5}] [expr {$y + 0.085}]
    rect m1 [expr {$x0 - 0.1}] [expr {$y - 0.23}] [expr {$x1 + 0.1}] [expr {$y + 0.23}]
}

# Generator cells are made once for each set of parameters
proc device_cell {device args} {
    global device_cells
    set key "$device $args"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    return $device_cells($key)
}

proc place {cell x y {orient 0}} {
    load gumbal_core
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}

# ---------------------------------------------------------------------------
# Transistor row
# ---------------------------------------------------------------------------
# Finger pitch of the kit's generator at gate length l
proc finger_pitch {l} {
    set he [expr {max(0.0925, $l / 2.0)}]
    set he [expr {ceil($he * 200.0 - 1e-6) / 200.0}]
    return [expr {2.0 * ($he + 0.145)}]
}

# Distance from an end strip to the dummy beyond the diffusion break, and
# half the width of the dummy's metal1 cover
proc dummy_offset {l} {
    return [expr {0.76 + $l / 2.0}]
}

proc dummy_half {l} {
    return [expr {$l / 2.0 + 0.26}]
}

# Dummy finger on VSS at x, covered in metal1 from y0 to y1
proc dummy_finger {x yc w l y0 y1} {
    place [device_cell sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0] $x $yc
    set half [dummy_half $l]
    rect m1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Fingers of one device, centred on (xc, yc). Strips alternate between net
# a (outer, the source for an even nf) and net b; bar a is the lower metal2
# bar and bar b the upper one. Gates below 0.26 um are contacted on one
# side only, alternating top and bottom, so the two gate bars are joined by
# metal3 straps at both ends.
#
# Each dummy is a finger of its own beyond a diffusion break, with every
# terminal on VSS. A dummy that shared diffusion with the device would keep
# a source or drain on a signal net, and LVS counts it as a device.
#
# With straps "outer", the straps sit on the end fingers and both gate bars
# run out to them, so that a short row keeps the strap positions of a row
# two fingers longer.
proc mos_row {xc yc w_total l nf {dummies 1} {straps inner}} {
    set w  [expr {double($w_total) / $nf}]
    set cell [device_cell sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0]
    place $cell $xc $yc

    set pitch [finger_pitch $l]
    set alternate [expr {$l < 0.26}]

    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$xc + ($j - $nf / 2.0) * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$xc + ($k - ($nf - 1) / 2.0) * $pitch}]
    }

    set hw [expr {$w / 2.0}]
    set offset [dummy_offset $l]
    set reach [expr {$dummies ? ($offset + $l / 2.0 + 0.46) : 0.4}]
    dict set row xc $xc
    dict set row yc $yc
    dict set row w $w
    dict set row pitch $pitch
    dict set row strips $strips
    dict set row fingers $fingers
    dict set row x0 [expr {[lindex $strips 0] - $reach}]
    dict set row x1 [expr {[lindex $strips end] + $reach}]
    dict set row bar_a [list [expr {$yc - $hw + 0.2}] [expr {$yc - 0.35}]]
    dict set row bar_b [list [expr {$yc + 0.35}] [expr {$yc + $hw - 0.2}]]
    dict set row gate_top [expr {$yc + $hw + 0.38}]
    dict set row gate_bottom [expr {$yc - $hw - 0.38}]
    dict set row rail_top [expr {$yc + $hw + 1.0}]
    dict set row rail_bottom [expr {$yc - $hw - 1.0}]

    # source and drain bars
    foreach net {a b} {
        lassign [dict get $row bar_$net] ya yb
        rect m2 [expr {[lindex $strips 0] - 0.3}] $ya [expr {[lindex $strips end] + 0.3}] $yb
        for {set j [expr {$net eq "a" ? 0 : 1}]} {$j <= $nf} {incr j 2} {
            set x [lindex $strips $j]
            rect m1 [expr {$x - 0.185}] [expr {$ya + 0.01}] [expr {$x + 0.185}] [expr {$yb - 0.01}]
            rect via1 [expr {$x - 0.13}] [expr {$ya + 0.1}] [expr {$x + 0.13}] [expr {$yb - 0.1}]
        }
    }

    # gate bars
    set top {}
    set bottom {}
    for {set k 0} {$k < $nf} {incr k} {
        if {!$alternate || ($k % 2) == 1} {lappend top [lindex $fingers $k]}
        if {!$alternate || ($k % 2) == 0} {lappend bottom [lindex $fingers $k]}
    }
    if {$alternate && $straps eq "outer"} {
        set top    [concat [list [lindex $fingers 0]] $top]
        set bottom [concat $bottom [list [lindex $fingers end]]]
    }
    set pad [expr {$alternate ? 0.145 : ($l / 2.0 - 0.02)}]
    set ty0 [expr {$yc + $hw + 0.16}]
    set ty1 [expr {$yc + $hw + 0.6}]
    rect m1 [expr {[lindex $top 0] - $pad}] $ty0 [expr {[lindex $top end] + $pad}] $ty1
    rect m1 [expr {[lindex $bottom 0] - $pad}] [expr {2 * $yc - $ty0}] \
        [expr {[lindex $bottom end] + $pad}] [expr {2 * $yc - $ty1}]

    # gate straps
    if {$alternate && $straps eq "inner"} {
        set left  [lindex $fingers 1]
        set right [lindex $fingers [expr {$nf - 2}]]
    } else {
        set left  [lindex $fingers 0]
        set right [lindex $fingers end]
    }
    dict set row strap_left $left
    dict set row strap_right $right
    if {$alternate} {
        foreach x [list $left $right] {
            stack $x [dict get $row gate_top] 0.28 0.28 m1 m3
            stack $x [dict get $row gate_bottom] 0.28 0.28 m1 m3
            vwire m3 $x [dict get $row gate_bottom] [dict get $row gate_top] 0.5
        }
    }

    # dummies, covered in metal1 from rail to rail
    dict set row dummy_xs {}
    if {$dummies} {
        dict set row dummy_xs [list [expr {[lindex $strips 0] - $offset}] [expr {[lindex $strips end] + $offset}]]
        foreach x [dict get $row dummy_xs] {
            dummy_finger $x $yc $w $l [dict get $row rail_bottom] [dict get $row rail_top]
        }
    }
    return $row
}

# A bar to a tap row at both ends of the row, from the rail to the bar's
# far edge
proc tie_bar {row bar rail} {
    lassign [dict get $row $bar] ya yb
    set yr [dict get $row $rail]
    set far [expr {$rail eq "rail_bottom" ? $yb : $ya}]
    foreach x [list [expr {[lindex [dict get $row strips] 0] - 0.55}] \
                   [expr {[lindex [dict get $row strips] end] + 0.55}]] {
        rect m2 [expr {$x - 0.3}] $yr [expr {$x + 0.3}] $far
        cut via1 [expr {$x - 0.13}] [expr {$yr - 0.13}] [expr {$x + 0.13}] [expr {$yr + 0.13}]
    }
}

# Bar a to the bottom tap row, for sources on VSS
proc tie_bar_a {row} {
    tie_bar $row bar_a rail_bottom
}

# Bar b to the top tap row, for the MOS capacitors
proc tie_bar_b {row} {
    tie_bar $row bar_b rail_top
}

# Metal3 verticals from a bar at chosen x positions to another height
proc bar_drop {row net xs y_to {width 0.6}} {
    lassign [dict get $row bar_$net] ya yb
    set ym [expr {($ya + $yb) / 2.0}]
    set hh [expr {($yb - $ya) / 2.0 - 0.1}]
    foreach x $xs {
        cut via2 [expr {$x - 0.2}] [expr {$ym - $hh}] [expr {$x + 0.2}] [expr {$ym + $hh}]
        vwire m3 $x $ym $y_to $width
    }
}

# Positions of metal3 verticals over a row, clear of the gate straps
proc drop_positions {row first last {step 2.4}} {
    set left  [expr {max([dict get $row strap_left] + 1.0, $first)}]
    set right [expr {min([dict get $row strap_right] - 1.0, $last)}]
    set xs {}
    for {set x $left} {$x <= $right + 1e-6} {set x [expr {$x + $step}]} {
        lappend xs $x
    }
    return $xs
}

# ---------------------------------------------------------------------------
# Passive devices
# ---------------------------------------------------------------------------
# Resistor unit centred on (x, y), vertical unless turned; returns the two
# contact pads (top then bottom, or right then left)
proc res_unit {model w l x y {turned 0}} {
    if {$model eq "generic"} {
        set cell [device_cell sky130_fd_pr__res_generic_po w $w l $l guard 0]
        set pad_x [expr {$w / 2.0 - 0.1}]
        set pad_in 0.1
        set pad_out 2.0
    } else {
        set cell [device_cell sky130_fd_pr__res_high_po_0p35 w $w l $l guard 0]
        set pad_x 0.125
        set pad_in -0.05
        set pad_out 2.05
    }
    set hl [expr {$l / 2.0}]
    if {$turned} {
        place $cell $x $y 90
        return [list \
            [list [expr {$x + $hl + $pad_in}] [expr {$y - $pad_x}] [expr {$x + $hl + $pad_out}] [expr {$y + $pad_x}]] \
            [list [expr {$x - $hl - $pad_out}] [expr {$y - $pad_x}] [expr {$x - $hl - $pad_in}] [expr {$y + $pad_x}]]]
    }
    place $cell $x $y
    return [list \
        [list [expr {$x - $pad_x}] [expr {$y + $hl + $pad_in}] [expr {$x + $pad_x}] [expr {$y + $hl + $pad_out}]] \
        [list [expr {$x - $pad_x}] [expr {$y - $hl - $pad_out}] [expr {$x + $pad_x}] [expr {$y - $hl - $pad_in}]]]
}

# MIM centred on (x, y); returns the bounding box and the top plate
proc mim {w l x y} {
    set cell [device_cell sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    place $cell $x $y
    global unit_um
    lassign [box values] bx0 by0 bx1 by1
    set bx0 [expr {$bx0 * $unit_um}]
    set by0 [expr {$by0 * $unit_um}]
    set bx1 [expr {$bx1 * $unit_um}]
    set by1 [expr {$by1 * $unit_um}]
    return [list [list $bx0 $by0 $bx1 $by1] \
        [list [expr {$bx0 + 0.395}] [expr {$by0 + 0.395}] [expr {$bx1 - 1.855}] [expr {$by1 - 0.395}]]]
}

# Small metal1 landing beyond a narrow resistor pad, away from its poly
proc pad_landing {pad side} {
    lassign $pad x0 y0 x1 y1
    set xm [expr {($x0 + $x1) / 2.0}]
    if {$side eq "top"} {
        rect m1 $x0 $y0 $x1 [expr {$y1 + 0.5}]
        set y [expr {$y1 + 0.55}]
    } else {
        rect m1 $x0 [expr {$y0 - 0.5}] $x1 $y1
        set y [expr {$y0 - 0.55}]
    }
    rect m1 [expr {$xm - 0.3}] [expr {$y - 0.3}] [expr {$xm + 0.3}] [expr {$y + 0.3}]
    return [list $xm $y]
}

proc pad_centre {pad} {
    lassign $pad x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
}

proc bar_centre {row net} {
    lassign [dict get $row bar_$net] ya yb
    return [expr {($ya + $yb) / 2.0}]
}

# Metal3 verticals joining a bar of one row to a bar of another
proc link {row_a net_a row_b net_b xs} {
    bar_drop $row_a $net_a $xs [bar_centre $row_b $net_b]
    bar_drop $row_b $net_b $xs [bar_centre $row_a $net_a]
}

proc without {xs avoid {clear 1.2}} {
    set kept {}
    foreach x $xs {
        set ok 1
        foreach a $avoid {
            if {abs($x - $a) < $clear} {set ok 0}
        }
        if {$ok} {lappend kept $x}
    }
    return $kept
}

proc row_width {w_total l nf {dummies 1}} {
    return [expr {$nf * [finger_pitch $l] + ($dummies ? 2.0 * (1.22 + $l) : 0.8)}]
}

# ---------------------------------------------------------------------------
# Row of ratioed units
# ---------------------------------------------------------------------------
# Units of two devices along one row from x0, in the order of pattern.
# Neighbouring units of one device form one run and share its source strip,
# and a diffusion break separates the runs. A dummy on VSS closes each end.
# widths gives the finger width of each device and fingers its fingers a
# unit. A row placed over another (below) puts each run at the centre of
# the run under it, and a unit with fewer fingers than the unit below has
# its straps on its end fingers, where those of the unit below lie. Every
# run is a row of its own (as from mos_row, with its device named), and the
# row also returns the centre of every unit.
proc unit_row {x0 yc pattern widths fingers l gap {below {}}} {
    set runs {}
    foreach device $pattern {
        if {[llength $runs] && [lindex $runs end 0] eq $device} {
            lset runs end 1 [expr {[lindex $runs end 1] + 1}]
        } else {
            lappend runs [list $device 1]
        }
    }

    set pitch  [finger_pitch $l]
    set offset [dummy_offset $l]
    set half   [dummy_half $l]
    set w_max 0.0
    dict for {device w} $widths {
        set w_max [expr {max($w_max, $w)}]
    }

    # runs
    set first [expr {$x0 + $offset + $half}]
    set strip $first
    set placed {}
    set units {}
    foreach run $runs {
        lassign $run device count
        set nf_unit [dict get $fingers $device]
        set nf [expr {$count * $nf_unit}]
        set span [expr {$nf * $pitch}]
        set straps inner
        if {[llength $below]} {
            set under [lindex [dict get $below runs] [llength $placed]]
            set strip [expr {[dict get $under xc] - $span / 2.0}]
            if {$nf < [llength [dict get $under fingers]]} {
                set straps outer
            }
        }
        set row [mos_row [expr {$strip + $span / 2.0}] $yc [expr {$nf * [dict get $widths $device]}] \
                     $l $nf 0 $straps]
        dict set row device $device
        lappend placed $row
        for {set k 0} {$k < $count} {incr k} {
            lappend units $device [expr {$strip + ($k + 0.5) * $nf_unit * $pitch}]
        }
        if {[llength $placed] == 1} {
            set first $strip
        }
        set last [expr {$strip + $span}]
        set strip [expr {$last + $gap}]
    }

    # dummies
    set hw [expr {$w_max / 2.0}]
    set rail_top    [expr {$yc + $hw + 1.0}]
    set rail_bottom [expr {$yc - $hw - 1.0}]
    foreach {x device} [list [expr {$first - $offset}] [lindex $runs 0 0] \
                            [expr {$last + $offset}] [lindex $runs end 0]] {
        dummy_finger $x $yc [dict get $widths $device] $l $rail_bottom $rail_top
    }

    return [dict create runs $placed units $units breaks [expr {[llength $runs] - 1}] \
        x0 $x0 x1 [expr {$last + $offset + $half}] xc [expr {($first + $last) / 2.0}] \
        rail_top $rail_top rail_bottom $rail_bottom \
        gate_top [expr {$yc + $hw + 0.38}] gate_bottom [expr {$yc - $hw - 0.38}]]
}

proc runs_of {row device} {
    set found {}
    foreach run [dict get $row runs] {
        if {[dict get $run device] eq $device} {
            lappend found $run
        }
    }
    return $found
}

# Metal4 line at height y over the gate straps of some runs, with a cut to
# every strap. A strap that stops short of y, on a unit narrower than the
# row, is run on to it in metal3.
proc gate_line {runs y x_from} {
    set xs {}
    foreach run $runs {
        set near [expr {$y > [dict get $run yc] ? [dict get $run gate_top] : [dict get $run gate_bottom]}]
        foreach x [list [dict get $run strap_left] [dict get $run strap_right]] {
            if {abs($near - $y) > 1e-6} {
                vwire m3 $x $near $y 0.5
            }
            cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            lappend xs $x
        }
    }
    hwire m4 [expr {min($x_from, [lindex $xs 0]) - 0.3}] [expr {[lindex $xs end] + 0.3}] $y 0.4
    return $xs
}

# Metal3 drops 0.6 um wide at a 0.9 um pitch, centred between the gate
# straps of a run
proc unit_drops {run} {
    set left  [expr {[dict get $run strap_left] + 0.85}]
    set right [expr {[dict get $run strap_right] - 0.85}]
    set count [expr {int(floor(($right - $left) / 0.9 + 1e-6)) + 1}]
    set start [expr {($left + $right) / 2.0 - ($count - 1) * 0.45}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$start + $k * 0.9}]
    }
    return $xs
}

# Drops over every run of one device
proc run_drops {runs} {
    set xs {}
    foreach run $runs {
        lappend xs {*}[unit_drops $run]
    }
    return $xs
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
drc off
snap internal
cellname create gumbal_core
load gumbal_core
box values 0 0 1um 1um
set unit_um [expr {1.0 / [lindex [box values] 2]}]

set fw      [expr {double($size(cg_w)) / $size(cg_nf)}]
set sw_fw   [expr {double($size(sw0_w)) / $size(sw0_nf)}]
set dec_fw  [expr {double($size(cgdec_w)) / $size(cgdec_nf)}]
set xs1     0.0

# ---------------------------------------------------------------------------
# Trim gate filters
# ---------------------------------------------------------------------------
# One filter a switch, the half-weight switch (h) last, as its segment
# pair is at the right end of the row
set switches {0 1 2 3 h}
array set gate_pin {h HALF 0 TRIM0 1 TRIM1 2 TRIM2 3 TRIM3}
set ct_bw   [expr {$size(ct_w) + 1.86}]
set ct_bh   [expr {$size(ct_l) + 0.4}]
set rt_yc   [expr {$size(rt_l) / 2.0 + 2.7}]
set band1_top [expr {$size(rt_l) + 5.6}]
tap_row $xs1 [expr {$xs1 + [llength $switches] * ($ct_bw + 4.5)}] -1.5
set i 0
foreach k $switches {
    set x0 [expr {$xs1 + $i * ($ct_bw + 4.5)}]
    set ct($k) [mim $size(ct_w) $size(ct_l) [expr {$x0 + $ct_bw / 2.0}] [expr {$ct_bh / 2.0 + 0.5}]]
    set rt_x($k) [expr {$x0 + $ct_bw + 1.5}]
    set rt($k) [res_unit high $size(rhigh_w) $size(rt_l) $rt_x($k) $rt_yc]

    # bottom plate to the tap row
    set bx [expr {[lindex $ct($k) 0 0] + 1.0}]
    vwire m3 $bx -1.5 [expr {[lindex $ct($k) 0 1] + 0.5}] 0.8
    stack $bx -1.5 0.3 0.3 m1 m3

    # pin
    lassign [pad_landing [lindex $rt($k) 1] bottom] px py
    label_port $gate_pin($k) m1 $px $py
    incr i
}

# ---------------------------------------------------------------------------
# Trim switches and degeneration
# ---------------------------------------------------------------------------
set track_y0 [expr {$band1_top + 1.0}]
set y_sw     [expr {$track_y0 + [llength $switches] + 1.2 + $sw_fw / 2.0}]
set y_seg    [expr {$y_sw + $sw_fw / 2.0 + 1.0 + 1.6}]
set y_deg    [expr {$y_seg + $size(rdeg_l) / 2.0 + 1.05}]
set y_cssrc  [expr {$y_deg + $size(rdeg_l) / 2.0 + 1.05}]
set deg_pitch [expr {$size(rdeg_w) + $plan(rdeg_space)}]

# The two-unit series pairs close the right end, next to the VSS pin,
# because the CS source drops reach down over the left end. The a unit of
# each pair sits on CSSRC and the b unit lies beyond the CSSRC strap, so
# that its top end can leave for the half-weight switch or for VSS.
set groups [list dummy 1 seg0 $size(seg0_units) seg1 $size(seg1_units) \
                seg2 $size(seg2_units) seg3 $size(seg3_units) fixed $size(rdeg_fixed) \
                fixa 1 halfa 1 halfb 1 fixb 1 dummy 1]
set i 0
foreach {group count} $groups {
    for {set n 0} {$n < $count} {incr n} {
        set x [expr {$xs1 + $i * $deg_pitch + $size(rdeg_w) / 2.0}]
        lappend deg_x($group) $x
        res_unit generic $size(rdeg_w) $size(rdeg_l) $x $y_deg
        incr i
    }
}
set deg_x0 $xs1
set deg_x1 [expr {$xs1 + $i * $deg_pitch}]
set on_cssrc {seg0 seg1 seg2 seg3 fixed fixa halfa}

# switch row rails
set rail_sw_top    [expr {$y_sw + $sw_fw / 2.0 + 1.0}]
set rail_sw_bottom [expr {$y_sw - $sw_fw / 2.0 - 1.0}]

# top ends on CSSRC
set hw_deg [expr {$size(rdeg_w) / 2.0}]
set first [lindex $deg_x(seg0) 0]
set last  [lindex $deg_x(halfa) end]
rect m2 [expr {$first - $hw_deg + 0.1}] [expr {$y_cssrc - 0.6}] [expr {$last + $hw_deg - 0.1}] [expr {$y_cssrc + 0.6}]
foreach group $on_cssrc {
    foreach x $deg_x($group) {
        cut via1 [expr {$x - $hw_deg + 0.3}] [expr {$y_cssrc - 0.4}] [expr {$x + $hw_deg - 0.3}] [expr {$y_cssrc + 0.4}]
    }
}

# fixed branch and dummies to VSS
foreach x $deg_x(fixed) {
    rect m1 [expr {$x - $hw_deg + 0.1}] $rail_sw_top [expr {$x + $hw_deg - 0.1}] [expr {$y_seg + 0.9}]
}
foreach x $deg_x(dummy) {
    rect m1 [expr {$x - $hw_deg + 0.1}] $rail_sw_top [expr {$x + $hw_deg - 0.1}] [expr {$y_cssrc + 0.9}]
}

# Series pairs joined at their bottom ends, the half-weight pair in metal1
# and the fixed pair in metal2 over it. The fixed pair's b unit takes its
# top end over to the dummy beside it, which is on VSS.
set xa [lindex $deg_x(halfa) 0]
set xb [lindex $deg_x(halfb) 0]
rect m1 [expr {$xa - $hw_deg + 0.1}] [expr {$y_seg - 0.5}] [expr {$xb + $hw_deg - 0.1}] [expr {$y_seg + 0.5}]
set xa [lindex $deg_x(fixa) 0]
set xb [lindex $deg_x(fixb) 0]
rect m2 [expr {$xa - $hw_deg + 0.1}] [expr {$y_seg - 0.6}] [expr {$xb + $hw_deg - 0.1}] [expr {$y_seg + 0.6}]
foreach x [list $xa $xb] {
    cut via1 [expr {$x - $hw_deg + 0.3}] [expr {$y_seg - 0.4}] [expr {$x + $hw_deg - 0.3}] [expr {$y_seg + 0.4}]
}
rect m1 [expr {$xb - $hw_deg + 0.1}] [expr {$y_cssrc - 0.5}] \
    [expr {[lindex $deg_x(dummy) end] - $hw_deg + 0.1}] [expr {$y_cssrc + 0.5}]

# Segments, switches and gate filter tracks. A switch's drain comes up in
# metal3 to a metal2 strap on the bottom ends of its segment, or for the
# half-weight pair to the top end of halfb.
set seg_units(h) halfb
foreach k {0 1 2 3} {set seg_units($k) seg$k}
set sw_next -1e9
set i 0
foreach k $switches {
    set xs $deg_x($seg_units($k))
    set y_drain [expr {$k eq "h" ? $y_cssrc : $y_seg}]
    set gx0 [expr {[lindex $xs 0] - $hw_deg + 0.1}]
    set gx1 [expr {[lindex $xs end] + $hw_deg - 0.1}]
    rect m2 $gx0 [expr {$y_drain - 0.6}] $gx1 [expr {$y_drain + 0.6}]
    foreach x $xs {
        cut via1 [expr {$x - $hw_deg + 0.3}] [expr {$y_drain - 0.4}] [expr {$x + $hw_deg - 0.3}] [expr {$y_drain + 0.4}]
    }

    set sw_width [row_width $size(sw${k}_w) $size(sw${k}_l) $size(sw${k}_nf)]
    set sw_x0 [expr {max(($gx0 + $gx1 - $sw_width) / 2.0, $sw_next)}]
    set sw($k) [mos_row [expr {$sw_x0 + $sw_width / 2.0}] $y_sw $size(sw${k}_w) $size(sw${k}_l) $size(sw${k}_nf)]
    set sw_next [expr {$sw_x0 + $sw_width + 0.6}]
    tie_bar_a $sw($k)
    set dx0 [lindex $xs 0]
    set dx1 [lindex $xs end]
    foreach x [drop_positions $sw($k) -1e9 1e9] {
        if {$x < $dx0 - $hw_deg + 0.6 || $x > $dx1 + $hw_deg - 0.6} continue
        bar_drop $sw($k) b [list $x] $y_drain
        cut via2 [expr {$x - 0.2}] [expr {$y_drain - 0.4}] [expr {$x + 0.2}] [expr {$y_drain + 0.4}]
    }

    # gate to its filter
    set ty [expr {$track_y0 + $i * 1.0}]
    set gxs [dict get $sw($k) strap_left]
    vwire m3 $gxs $ty [dict get $sw($k) gate_bottom] 0.5
    cut via2 [expr {$gxs - 0.14}] [expr {$ty - 0.14}] [expr {$gxs + 0.14}] [expr {$ty + 0.14}]
    set cx [expr {[lindex $ct($k) 1 0] + 1.0}]
    set rx $rt_x($k)
    set tx0 [expr {min($gxs, $cx, $rx) - 0.3}]
    set tx1 [expr {max($gxs, $cx, $rx) + 0.3}]
    hwire m2 $tx0 $tx1 $ty 0.5
    stack $cx $ty 0.32 0.32 m2 m4
    vwire m4 $cx [expr {[lindex $ct($k) 1 3] - 1.0}] $ty 1.0
    lassign [pad_landing [lindex $rt($k) 0] top] px py
    vwire m1 $px $py $ty 0.4
    stack $px $ty 0.26 0.26 m1 m2
    incr i
}
set sw_x1 [expr {max($deg_x1, [dict get $sw(3) x1] + 1.0, [dict get $sw(h) x1] + 1.0)}]
tap_row $deg_x0 $sw_x1 $rail_sw_top
tap_row $deg_x0 $sw_x1 $rail_sw_bottom

# CSSRC strap in metal4 over the top ends
rect m4 [expr {$first - $hw_deg + 0.1}] $y_deg [expr {$last + $hw_deg - 0.1}] [expr {$y_cssrc + 0.9}]
hwire m3 [expr {$first - $hw_deg + 0.1}] [expr {$last + $hw_deg - 0.1}] $y_cssrc 0.7
foreach group $on_cssrc {
    foreach x $deg_x($group) {
        stack $x $y_cssrc [expr {$size(rdeg_w) - 1.2}] 0.5 m2 m4
    }
}

# VSS plate in metal4 over the switches and the fixed branch. The rails
# alone would add ohms to the degeneration.
set vss_y0 [expr {$rail_sw_bottom - 0.5}]
set vss_y1 [expr {$rail_sw_top + 0.5}]
rect m4 $deg_x0 $vss_y0 $sw_x1 $vss_y1
set fixed_x0 [expr {[lindex $deg_x(fixed) 0] - $hw_deg + 0.1}]
set fixed_x1 [expr {[lindex $deg_x(fixed) end] + $hw_deg - 0.1}]
rect m4 $fixed_x0 $vss_y1 $fixed_x1 [expr {$y_seg + 0.6}]
foreach x $deg_x(fixed) {
    stack $x $y_seg [expr {$size(rdeg_w) - 1.2}] 0.5 m1 m4
    set clear 1
    foreach k $switches {
        if {$x > [dict get $sw($k) x0] - 1.5 && $x < [dict get $sw($k) x1] + 1.5} {set clear 0}
    }
    if {$clear} {
        stack $x $rail_sw_top 0.6 0.26 m1 m4
        stack $x $rail_sw_bottom 0.6 0.26 m1 m4
    }
}
foreach k $switches {
    set ya [bar_centre $sw($k) a]
    foreach x [drop_positions $sw($k) -1e9 1e9] {
        set x [expr {$x + 1.2}]
        if {$x < [dict get $sw($k) strap_right] - 1.0} {
            stack $x $ya 0.32 1.2 m2 m4
        }
    }
}

# ---------------------------------------------------------------------------
# Row positions
# ---------------------------------------------------------------------------
set nf_unit $plan(unit_nf)
set fw_cgc  [expr {double($size(cgc_w)) / $size(cgc_nf)}]
set fw_cas  [expr {double($size(cas_w)) / $size(cas_nf)}]

# The pattern must hold every finger of the four devices, at one length
foreach {device name per_unit} [list cg cg $nf_unit cg cgc $plan(cgc_unit_nf) cs cs $nf_unit cs cas $nf_unit] {
    set count [llength [lsearch -all $plan(pattern) $device]]
    if {$count * $per_unit != $size(${name}_nf) || $size(${name}_l) != $size(cg_l)} {
        error "the unit pattern does not hold $name ($size(${name}_nf) fingers, l = $size(${name}_l))"
    }
}

set y_band4 [expr {$y_cssrc + 1.5}]
set y_dec   [expr {$y_band4 + $dec_fw / 2.0 + 1.25}]
set y_g     [expr {$y_dec + $dec_fw / 2.0 + 1.0 + $fw / 2.0 + 1.0}]
set y_c     [expr {$y_g + $fw + 2.0 + $plan(join_band)}]
set x_pin_left [expr {$xs1 - 2.0}]

# ---------------------------------------------------------------------------
# CG and CS row with their cascodes
# ---------------------------------------------------------------------------
# CG and CS units alternate in one row, and each cascode unit sits above
# its own unit, so the cascode row keeps the same order.
set main [unit_row $xs1 $y_g $plan(pattern) [list cg $fw cs $fw] \
              [list cg $nf_unit cs $nf_unit] $size(cg_l) $plan(unit_break)]
set casc [unit_row $xs1 $y_c $plan(pattern) [list cg $fw_cgc cs $fw_cas] \
              [list cg $plan(cgc_unit_nf) cs $nf_unit] $size(cas_l) $plan(unit_break) $main]
set rows_x1 [expr {[dict get $main x1] + 1.0}]
foreach row [list $main $casc] {
    foreach rail {rail_bottom rail_top} {
        tap_row [expr {$xs1 - 0.6}] $rows_x1 [dict get $row $rail]
    }
}

# unit pattern and centroids
set row_xc [dict get $main xc]
foreach device {cg cs} {
    set xs {}
    foreach {kind x} [dict get $main units] {
        if {$kind eq $device} {lappend xs $x}
    }
    set centroid($device) [expr {([::tcl::mathop::+ {*}$xs] / [llength $xs]) - $row_xc}]
}
set pattern_text [string toupper [string map {cg G cs S} [join $plan(pattern) " "]]]

# CGMID and CASSRC, up to the cascode unit above and along a join line
# each. The join lines carry no signal current, so they are narrow and kept
# apart, because they couple the two paths.
set y_join(cg) [expr {[dict get $main rail_top] + 0.3}]
set y_join(cs) [expr {[dict get $casc rail_bottom] - 0.3}]
foreach below [dict get $main runs] above [dict get $casc runs] {
    set device [dict get $below device]
    set xs [unit_drops $below]
    link $below b $above a $xs
    foreach x $xs {
        set y $y_join($device)
        cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        lappend join_xs($device) $x
    }
}
foreach device {cg cs} {
    hwire m2 [expr {[lindex $join_xs($device) 0] - 0.4}] [expr {[lindex $join_xs($device) end] + 0.4}] \
        $y_join($device) 0.3
}

# RFIN over the CG units
set rf_xs [run_drops [runs_of $main cg]]
foreach x $rf_xs {
    stack $x [expr {$y_g - 1.0}] 0.4 1.2 m2 m4
}

# Gate lines. CSGATE is joined over the CS units, and CGCAS and CASBIAS
# run out to the left edge.
set cgb_y    [dict get $main gate_bottom]
set cgb_xs   [gate_line [runs_of $main cg] $cgb_y 1e9]
set csg_y    [dict get $main gate_top]
gate_line [runs_of $main cs] $csg_y 1e9
set cgcas_y  [dict get $casc gate_bottom]
set x_cgcas  [expr {$x_pin_left + 0.3}]
gate_line [runs_of $casc cg] $cgcas_y $x_cgcas
label_port CGCAS m4 $x_cgcas $cgcas_y
set casb_y   [dict get $casc gate_top]
gate_line [runs_of $casc cs] $casb_y $x_pin_left
label_port CASBIAS m4 [expr {$x_pin_left + 0.3}] $casb_y

# ---------------------------------------------------------------------------
# Cascode source capacitor
# ---------------------------------------------------------------------------
# A metal4 strap along the join band lands on every CS link, so that the
# capacitor left of the rows reaches CASSRC without running along the narrow
# join line. The strap drops to metal3 under the CGCAS line on the left edge
# and enters the top plate from below, because the generator brings the
# bottom plate up to metal4 along the right side of the capacitor.
set y_strap [expr {$y_g + $fw / 2.0 + 1.0 + $plan(join_band) / 2.0}]
set x_jump0 [expr {$x_cgcas + 1.0}]
set x_jump1 [expr {$x_cgcas - 1.0}]
foreach x $join_xs(cs) {
    cut via3 [expr {$x - 0.16}] [expr {$y_strap - 0.16}] [expr {$x + 0.16}] [expr {$y_strap + 0.16}]
}
hwire m4 [expr {$x_jump0 - 0.25}] [expr {[lindex $join_xs(cs) end] + 0.3}] $y_strap 1.2
foreach x [list $x_jump0 $x_jump1] {
    stack $x $y_strap 0.32 0.32 m3 m4
}
hwire m3 $x_jump1 $x_jump0 $y_strap 0.5

set ccas_bw [expr {$size(ccas_w) + 1.86}]
set ccas_bh [expr {$size(ccas_l) + 0.4}]
set ccas_x1 [expr {$x_jump1 - 1.0}]
set ccas [mim $size(ccas_w) $size(ccas_l) [expr {$ccas_x1 - $ccas_bw / 2.0}] \
              [expr {$y_strap + 1.5 + $ccas_bh / 2.0}]]
set ccas_in [expr {[lindex $ccas 1 0] + 1.5}]
hwire m4 [expr {$ccas_in - 0.6}] [expr {$x_jump1 + 0.3}] $y_strap 1.2
vwire m4 $ccas_in [expr {$y_strap - 0.6}] [expr {[lindex $ccas 1 1] + 1.0}] 1.2

# bottom plate to the tap row under it
set ccas_tap_x [expr {[lindex $ccas 0 0] - 1.5}]
set ccas_tap_y [dict get $casc rail_top]
hwire m3 $ccas_tap_x [expr {[lindex $ccas 0 0] + 0.5}] $ccas_tap_y 0.6
stack $ccas_tap_x $ccas_tap_y 0.3 0.3 m1 m3

# ---------------------------------------------------------------------------
# Cascode gate decoupling, CG sink and its source resistor
# ---------------------------------------------------------------------------
# The sink sits under the centre CG unit, so that RFIN reaches it straight
# down, and the decoupling fills the band on its left.
set centre_run {}
foreach run [runs_of $main cg] {
    if {$centre_run eq "" || abs([dict get $run xc] - $row_xc) < abs([dict get $centre_run xc] - $row_xc)} {
        set centre_run $run
    }
}
set sink [mos_row [dict get $centre_run xc] $y_dec $size(sink_w) $size(sink_l) $size(sink_nf)]
set casdec [mos_row [expr {$xs1 + [row_width $size(casdec_w) $size(casdec_l) $size(casdec_nf) 0] / 2.0}] \
                $y_dec $size(casdec_w) $size(casdec_l) $size(casdec_nf) 0]
if {[dict get $casdec x1] + 1.5 > [dict get $sink x0]} {
    error "the cascode decoupling does not fit left of the sink"
}
tie_bar_a $casdec
tie_bar_b $casdec
set rs_len [expr {$size(rsink_l) + 4.3}]
set rs_x0  [expr {[dict get $sink x1] + 1.5}]
set rs_x1  [expr {$rs_x0 + $rs_len}]
tap_row [expr {[dict get $casdec x0] - 1.0}] $rs_x1 [dict get $casdec rail_top]
tap_row [expr {[dict get $casdec x0] - 1.0}] $rs_x1 [dict get $casdec rail_bottom]
tap_row [expr {[dict get $sink x0] - 1.0}] [expr {[dict get $sink x1] + 0.6}] [dict get $sink rail_top]
tap_row [expr {[dict get $sink x0] - 1.0}] [expr {[dict get $sink x1] + 0.6}] [dict get $sink rail_bottom]

# The sink's tap rows reach VSS through its dummies, up and down to the
# rows of the band.
set half [dummy_half $size(sink_l)]
foreach x [dict get $sink dummy_xs] {
    rect m1 [expr {$x - $half}] [dict get $casdec rail_bottom] [expr {$x + $half}] [dict get $casdec rail_top]
}

# CGCAS down the left edge to the decoupling gate
set casdec_x [lindex [dict get $casdec fingers] 0]
set casdec_y [dict get $casdec gate_top]
vwire m4 $x_cgcas $casdec_y $cgcas_y 0.6
hwire m4 [expr {$x_cgcas - 0.3}] [expr {$casdec_x + 0.3}] $casdec_y 0.6
stack $casdec_x $casdec_y 0.32 0.32 m1 m4

# SINKBIAS from the left edge
set sx [dict get $sink strap_left]
cut via3 [expr {$sx - 0.16}] [expr {[dict get $sink gate_bottom] - 0.16}] \
    [expr {$sx + 0.16}] [expr {[dict get $sink gate_bottom] + 0.16}]
hwire m4 $x_pin_left $sx [dict get $sink gate_bottom] 0.6
label_port SINKBIAS m4 [expr {$x_pin_left + 0.3}] [dict get $sink gate_bottom]

# RFIN from the centre CG unit to the sink drain
set sink_xs {}
foreach x [unit_drops $centre_run] {
    if {$x > [dict get $sink strap_left] + 1.0 && $x < [dict get $sink strap_right] - 1.0} {
        lappend sink_xs $x
    }
}
link $sink b $centre_run a $sink_xs

# sink source resistor, turned to fit the band. It is one unit, because
# every extra pair of contact heads adds tens of ohms.
set rs_y $y_dec
set rs_pads [res_unit generic $size(rsink_w) $size(rsink_l) [expr {($rs_x0 + $rs_x1) / 2.0}] $rs_y 1]
lassign [pad_centre [lindex $rs_pads 0]] rs_end_x rs_end_y
lassign [lindex $rs_pads 0] ex0 ey0 ex1 ey1
rect m1 [expr {$rs_end_x - 0.3}] $ey1 [expr {$rs_end_x + 0.3}] [dict get $casdec rail_top]

# SINKSRC, sink bar a run on in metal2 to the resistor. It stays below
# metal3, which the CSSRC drops cross.
lassign [dict get $sink bar_a] ya yb
lassign [pad_centre [lindex $rs_pads 1]] p0x p0y
rect m2 [lindex [dict get $sink strips] end] $ya [expr {$p0x + 0.7}] $yb
cut via1 [expr {$p0x - 0.5}] [expr {max($ya, $p0y - 1.7) + 0.1}] [expr {$p0x + 0.5}] [expr {$yb - 0.1}]

# ---------------------------------------------------------------------------
# CSSRC
# ---------------------------------------------------------------------------
# From every CS unit down to the degeneration, clear of the metal3 in the
# band below the row
set near_band [list [dict get $sink strap_left] [dict get $sink strap_right] $casdec_x]
set cssrc_xs {}
foreach run [runs_of $main cs] {
    set xs [without [without [unit_drops $run] $near_band 0.85] [list $rs_end_x] 1.3]
    if {![llength $xs]} {
        error "the CS run at [dict get $run xc] um has no way down to CSSRC"
    }
    bar_drop $run a $xs $y_cssrc
    foreach x $xs {
        cut via2 [expr {$x - 0.2}] [expr {$y_cssrc - 0.4}] [expr {$x + 0.2}] [expr {$y_cssrc + 0.4}]
    }
    lappend cssrc_xs {*}$xs
}
set bus_x0 [expr {min([lindex $cssrc_xs 0] - 0.5, $first - $hw_deg + 0.1)}]
set bus_x1 [expr {max([lindex $cssrc_xs end] + 0.5, $last + $hw_deg - 0.1)}]
rect m2 $bus_x0 [expr {$y_cssrc - 0.6}] $bus_x1 [expr {$y_cssrc + 0.6}]

# The load array above the cascodes sets where the DC block may start. It
# clears the equaliser on its left.
set rl_pitch [expr {$size(rload_w) + $plan(rload_space)}]
set rl_count [expr {$size(rcg_units) + $size(rcs_units) + 2}]
set cgout_xs [run_drops [runs_of $casc cg]]
set csout_xs [run_drops [runs_of $casc cs]]
set ceq_tap  [lindex [expr {$size(ceq_output) eq "CGOUT" ? $cgout_xs : $csout_xs}] 0]
set ceq_x1   [expr {$ceq_tap - 1.5 + $size(ceq_w) + 1.86}]
set rl_x0    [expr {max($row_xc - $rl_count * $rl_pitch / 2.0, $ceq_x1 + 2.0)}]
set xs3      [expr {max($rows_x1 + 2.0, $rl_x0 + $rl_count * $rl_pitch + 3.0)}]

# ---------------------------------------------------------------------------
# DC block, CS gate resistor and CG gate decoupling
# ---------------------------------------------------------------------------
set cb_bw [expr {$size(cblock_w) + 1.86}]
set cb_bh [expr {$size(cblock_l) + 0.4}]
set cb_y0 [expr {$y_g - $fw / 2.0 - 0.38 + 1.7}]
set cblock [mim $size(cblock_w) $size(cblock_l) [expr {$xs3 + $cb_bw / 2.0}] [expr {$cb_y0 + $cb_bh / 2.0}]]
lassign [lindex $cblock 0] cbx0 cby0 cbx1 cby1

# RFIN to the top plate
set rf_y [expr {$y_g - 0.6}]
set rf_x [lindex $rf_xs 0]
hwire m4 [expr {$rf_x - 0.5}] [expr {$cbx0 + 1.5}] $rf_y 0.6

# CSGATE from the last CS gate strap to the bottom plate
hwire m3 [dict get [lindex [dict get $main runs] end] strap_right] [expr {$cbx0 + 0.5}] $y_g 0.8

# CS gate resistor right of the block
set rcsg_x [expr {$cbx1 + 2.0}]
set rcsg_y [expr {($cby0 + $cby1) / 2.0}]
set rcsg [res_unit high $size(rhigh_w) $size(rcsg_l) $rcsg_x $rcsg_y]
lassign [pad_landing [lindex $rcsg 0] top] px py
stack $px $py 0.3 0.3 m1 m3
hwire m3 [expr {$cbx1 - 0.5}] [expr {$px + 0.3}] $py 0.6
lassign [pad_landing [lindex $rcsg 1] bottom] csbias_x csbias_y

# CG gate decoupling under the block
set cgdec_width [row_width $size(cgdec_w) $size(cgdec_l) $size(cgdec_nf) 0]
set cgdec_x0 [expr {max($xs3, $rs_x1 + 1.5)}]
set cgdec [mos_row [expr {$cgdec_x0 + $cgdec_width / 2.0}] $y_dec $size(cgdec_w) $size(cgdec_l) $size(cgdec_nf) 0]
tie_bar_a $cgdec
tie_bar_b $cgdec
tap_row [expr {[dict get $cgdec x0] - 1.0}] [expr {[dict get $cgdec x1] + 1.0}] [dict get $cgdec rail_top]
tap_row [expr {[dict get $cgdec x0] - 1.0}] [expr {[dict get $cgdec x1] + 1.0}] [dict get $cgdec rail_bottom]

# CGBIAS from the CG gate line to the decoupling
set cgb_x1 [dict get $cgdec strap_right]
hwire m4 [lindex $cgb_xs end] [expr {$cgb_x1 + 1.5}] $cgb_y 0.6
stack $cgb_x1 [dict get $cgdec gate_top] 0.28 0.28 m1 m3
vwire m3 $cgb_x1 [dict get $cgdec gate_top] $cgb_y 0.5
cut via3 [expr {$cgb_x1 - 0.16}] [expr {$cgb_y - 0.16}] [expr {$cgb_x1 + 0.16}] [expr {$cgb_y + 0.16}]

# ---------------------------------------------------------------------------
# Load resistors
# ---------------------------------------------------------------------------
# R_cg and R_cs units are spread through one array with a dummy at each
# end. CGOUT runs on the upper bus and CSOUT on the lower one.
set n_cg    $size(rcg_units)
set n_cs    $size(rcs_units)
set n_load  [expr {$n_cg + $n_cs}]
set hw_rl   [expr {$size(rload_w) / 2.0}]
set hw_via  [expr {max($hw_rl - 0.3, 0.13)}]
set y_csout [expr {[dict get $casc rail_top] + 1.4}]
set y_cgout [expr {$y_csout + 2.1}]
set y_load  [expr {$y_cgout + $size(rload_l) / 2.0 + 1.05}]
set y_vdd   [expr {$y_load + $size(rload_l) / 2.0 + 1.05}]

set order {}
for {set i 0} {$i < $n_load} {incr i} {lappend order cs}
for {set i 0} {$i < $n_cg} {incr i} {
    lset order [expr {int((2 * $i + 1) * $n_load / (2.0 * $n_cg))}] cg
}
set order [concat dummy $order dummy]

set i 0
foreach kind $order {
    set x [expr {$rl_x0 + $i * $rl_pitch + $hw_rl}]
    res_unit generic $size(rload_w) $size(rload_l) $x $y_load
    if {$kind eq "dummy"} {
        rect m1 [expr {$x - $hw_rl + 0.1}] [expr {$y_cgout - 0.9}] [expr {$x + $hw_rl - 0.1}] [expr {$y_vdd + 0.9}]
    } elseif {$kind eq "cg"} {
        cut via1 [expr {$x - $hw_via}] [expr {$y_cgout - 0.4}] [expr {$x + $hw_via}] [expr {$y_cgout + 0.4}]
    } else {
        rect m1 [expr {$x - $hw_rl + 0.1}] [expr {$y_csout - 0.5}] [expr {$x + $hw_rl - 0.1}] [expr {$y_cgout + 0.9}]
        cut via1 [expr {$x - $hw_via}] [expr {$y_csout - 0.3}] [expr {$x + $hw_via}] [expr {$y_csout + 0.3}]
    }
    incr i
}
set rl_x1 [expr {$rl_x0 + $i * $rl_pitch}]

# VDD across the top ends
rect m1 [expr {$rl_x0 + 0.1}] [expr {$y_vdd - 0.9}] [expr {$rl_x1 - 0.1}] [expr {$y_vdd + 0.9}]
label_port VDD m1 [expr {($rl_x0 + $rl_x1) / 2.0}] $y_vdd

# Output drops from every cascode unit, clear of the CSOUT stub, which
# crosses the CGOUT drops' height
set x_mid   [expr {($rl_x0 + $rl_x1) / 2.0}]
set x_cgout [expr {$x_mid - $rl_pitch / 2.0}]
set x_csout [expr {$x_mid + $rl_pitch / 2.0}]
set bus_xs(cg) [list $rl_x0 $rl_x1]
set bus_xs(cs) [list $rl_x0 $rl_x1 $ceq_tap]
foreach {device y cut_half} [list cg $y_cgout 0.4 cs $y_csout 0.25] {
    foreach run [runs_of $casc $device] {
        set xs [without [unit_drops $run] [list $x_csout] 1.2]
        if {![llength $xs]} {
            error "the $device cascode run at [dict get $run xc] um has no way up to its output"
        }
        bar_drop $run b $xs $y
        foreach x $xs {
            cut via2 [expr {$x - 0.2}] [expr {$y - $cut_half}] [expr {$x + 0.2}] [expr {$y + $cut_half}]
        }
        lappend bus_xs($device) {*}$xs
    }
}
foreach {device y width} [list cg $y_cgout 1.2 cs $y_csout 0.8] {
    set xs [lsort -real $bus_xs($device)]
    hwire m2 [expr {[lindex $xs 0] - 0.5}] [expr {[lindex $xs end] + 0.5}] $y $width
}

# Output pins above the array, placed alike about its centre. The CGOUT
# stub starts on the upper bus, so it ends higher by the bus spacing and
# both stubs have the same length.
set out_length [expr {$y_vdd + 2.0 - $y_csout}]
foreach {name x y} [list CGOUT $x_cgout $y_cgout CSOUT $x_csout $y_csout] {
    cut via2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    vwire m3 $x $y [expr {$y + $out_length}] 0.8
    label_port $name m3 $x [expr {$y + $out_length - 0.4}]
}

# ---------------------------------------------------------------------------
# Delay equaliser
# ---------------------------------------------------------------------------
# It sits above the left end of the cascode row, on the first drop of its
# output.
set ceq_bw [expr {$size(ceq_w) + 1.86}]
set ceq_bh [expr {$size(ceq_l) + 0.4}]
set tx $ceq_tap
set ty [expr {$size(ceq_output) eq "CGOUT" ? $y_cgout : $y_csout}]
set ceq_x  [expr {$tx - 1.5 + $ceq_bw / 2.0}]
set ceq_y  [expr {$y_cgout + 2.0 + $ceq_bh / 2.0}]
set ceq [mim $size(ceq_w) $size(ceq_l) $ceq_x $ceq_y]
stack $tx $ty 0.32 0.32 m2 m4
vwire m4 $tx $ty [expr {[lindex $ceq 1 1] + 1.0}] 0.8

# bottom plate to a tap on its left
set ceq_tap_x [expr {[lindex $ceq 0 0] - 1.5}]
tap_row [expr {$ceq_tap_x - 1.0}] [expr {$ceq_tap_x + 0.6}] $ceq_y
hwire m3 $ceq_tap_x [expr {[lindex $ceq 0 0] + 0.5}] $ceq_y 0.6
stack $ceq_tap_x $ceq_y 0.3 0.3 m1 m3

# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------
proc tap_column {x y0 y1} {
    box values [grid [expr {$x - 0.085}]]um [grid $y0]um [grid [expr {$x + 0.085}]]um [grid $y1]um
    sky130::subconn_draw
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.5}] [expr {$x + 0.085}] [expr {$y1 - 0.5}]
    rect m1 [expr {$x - 0.21}] [expr {$y0 - 0.1}] [expr {$x + 0.21}] [expr {$y1 + 0.1}]
}

select top cell
lassign [box values] bx0 by0 bx1 by1
set gx0 [expr {$bx0 * $unit_um - $plan(ring_margin)}]
set gy0 [expr {$by0 * $unit_um - $plan(ring_margin)}]
set gx1 [expr {$bx1 * $unit_um + $plan(ring_margin)}]
set gy1 [expr {$by1 * $unit_um + $plan(ring_margin)}]
tap_row $gx0 $gx1 $gy0
tap_row $gx0 $gx1 $gy1
tap_column $gx0 $gy0 $gy1
tap_column $gx1 $gy0 $gy1

# pins on the right and top edges
hwire m4 $cgb_x1 [expr {$gx1 - 1.0}] $cgb_y 0.6
label_port CGBIAS m4 [expr {$gx1 - 1.3}] $cgb_y
rect m1 [expr {$csbias_x - 0.3}] [expr {$csbias_y - 0.3}] [expr {$gx1 - 1.0}] [expr {$csbias_y + 0.3}]
label_port CSBIAS m1 [expr {$gx1 - 1.3}] $csbias_y
set rf_top_x [expr {($cbx0 + $cbx1) / 2.0 - 1.0}]
vwire m4 $rf_top_x [expr {$cby1 - 1.0}] [expr {$gy1 - 1.0}] 2.0
label_port RFIN m4 $rf_top_x [expr {$gy1 - 1.3}]

# VSS rows out to the ring, so that every VSS piece is joined in metal
foreach y [list -1.5 $rail_sw_bottom $rail_sw_top [dict get $cgdec rail_bottom] [dict get $cgdec rail_top]] {
    tap_row $gx0 $gx1 $y
}
foreach {y x1} [list [dict get $main rail_top] $rows_x1 \
                     [dict get $casc rail_bottom] $rows_x1 \
                     [dict get $casc rail_top] $rows_x1 \
                     $ceq_y $ceq_tap_x] {
    tap_row $gx0 $x1 $y
}

# VSS plate down to the bottom edge, right of the gate filters
set vss_x0 [expr {max($fixed_x0, $rt_x([lindex $switches end]) + 3.0)}]
rect m4 $vss_x0 [expr {$gy0 - 0.5}] [expr {$gx1 - 0.5}] $vss_y1
for {set x [expr {$vss_x0 + 1.0}]} {$x < $gx1 - 1.0} {set x [expr {$x + 4.0}]} {
    stack $x $gy0 0.26 0.26 m1 m4
    stack $x -1.5 0.26 0.26 m1 m4
}
label_port VSS m4 [expr {($vss_x0 + $gx1) / 2.0}] [expr {$gy0 + 1.0}]

# The sink resistor returns its current up the right edge in metal4, because
# the ring and tap rows are too thin for it.
set spine_x [expr {$gx1 - 2.0}]
stack $rs_end_x $rs_end_y 1.2 3.0 m1 m4
hwire m4 [expr {$rs_end_x - 0.6}] [expr {$spine_x + 1.25}] $rs_end_y 2.0
vwire m4 $spine_x $vss_y1 [expr {$rs_end_y + 0.5}] 2.5

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select clear
# Port order as in the netlist
set index 1
foreach name {RFIN CGOUT CSOUT SINKBIAS CGBIAS CGCAS CSBIAS CASBIAS TRIM3 TRIM2 TRIM1 TRIM0 HALF VDD VSS} {
    port $name index $index
    incr index
}
gds write $out_dir/gumbal_core.gds
feedback save $out_dir/gumbal_core.feedback
puts [format "gumbal_core: %.1f x %.1f um" [expr {$gx1 - $gx0}] [expr {$gy1 - $gy0}]]
puts [format "gumbal_core: CG and CS units %s, %d fingers each, %d diffusion breaks" \
    $pattern_text $nf_unit [dict get $main breaks]]
puts [format "gumbal_core: centroids from the row centre, CG %+.3f um, CS %+.3f um" \
    [expr {abs($centroid(cg)) < 5e-4 ? 0.0 : $centroid(cg)}] [expr {abs($centroid(cs)) < 5e-4 ? 0.0 : $centroid(cs)}]]
quit -noprompt
