#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# bench.tcl    Model bench: fit, Icarus run, gain error
# ---------------------------------------------------------------------------

namespace eval bench {
    variable root         [file normalize [file join [file dirname [info script]] ..]]
    variable codes        {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}
    variable centre       8
    variable f_gain       2.45e9
    variable f_tone       0.9e9
    variable fit_low      0.4e9
    variable fit_high     4.0e9
    variable ac_points    73
    variable ac_start     0.4e9
    variable ac_stop      4.0e9
    variable rs           50.0
    variable kt0          [expr {1.380649e-23 * 290.0}]
    variable levels_dbm   {-30.0 -10.0}
    variable tran_step    1e-12
    variable tran_settle  4e-9
    variable tran_window  10e-9
    variable drop_min_db  0.05
    variable drop_max_db  6.0
    variable pi           [expr {acos(-1.0)}]
}

# ---------------------------------------------------------------------------
# Complex numbers as {re im}
# ---------------------------------------------------------------------------
proc bench::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc bench::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc bench::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc bench::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

proc bench::carg {a} {
    expr {atan2([lindex $a 1], [lindex $a 0])}
}

proc bench::db {value} {
    expr {20.0 * log10($value)}
}

proc bench::finite {value} {
    expr {[string is double -strict $value] && $value == $value
          && abs($value) < 1e300}
}

# ---------------------------------------------------------------------------
# Model response of one path, as gumbal_lna.sv computes it
# ---------------------------------------------------------------------------
proc bench::path_response {gain fd ff tau frequency} {
    variable pi
    set drain    [list 1.0 [expr {$frequency / $fd}]]
    set follower [list 1.0 [expr {$frequency / $ff}]]
    set phase    [expr {-2.0 * $pi * $frequency * $tau}]
    set delay    [list [expr {cos($phase)}] [expr {sin($phase)}]]
    cdiv [cmul [list $gain 0.0] $delay] [cmul $drain $follower]
}

# ---------------------------------------------------------------------------
# Least squares by the normal equations
# ---------------------------------------------------------------------------
proc bench::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lappend matrix_rows [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix_rows $row $col]) > abs([lindex $matrix_rows $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix_rows $pivot $col]) < 1e-300} {
            error "singular least-squares system"
        }
        set swap [lindex $matrix_rows $col]
        lset matrix_rows $col [lindex $matrix_rows $pivot]
        lset matrix_rows $pivot $swap
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} continue
            set factor [expr {[lindex $matrix_rows $row $col] / [lindex $matrix_rows $col $col]}]
            for {set k $col} {$k <= $n} {incr k} {
                lset matrix_rows $row $k [expr {[lindex $matrix_rows $row $k]
                    - $factor * [lindex $matrix_rows $col $k]}]
            }
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        lappend result [expr {[lindex $matrix_rows $i $n] / [lindex $matrix_rows $i $i]}]
    }
    return $result
}

# Fits y = sum c_k x^k, k < order, in the least-squares sense
proc bench::polyfit {xs ys order} {
    for {set i 0} {$i < $order} {incr i} {
        for {set j 0} {$j < $order} {incr j} { set normal($i,$j) 0.0 }
        set right($i) 0.0
    }
    foreach x $xs y $ys {
        for {set i 0} {$i < $order} {incr i} {
            set right($i) [expr {$right($i) + $y * $x ** $i}]
            for {set j 0} {$j < $order} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $x ** ($i + $j)}]
            }
        }
    }
    set matrix {}
    set vector {}
    for {set i 0} {$i < $order} {incr i} {
        set row {}
        for {set j 0} {$j < $order} {incr j} { lappend row $normal($i,$j) }
        lappend matrix $row
        lappend vector $right($i)
    }
    solve $matrix $vector
}

# ---------------------------------------------------------------------------
# Fit of one path: gain, drain and follower poles, delay
# ---------------------------------------------------------------------------
# The magnitude gives the poles from 1/|H|^2 = c0 + c1 x + c2 x^2 with x the
# squared frequency in GHz. Where its roots are not two real poles the pair is
# fitted as a double pole from 1/|H| = d0 + d1 x. The sign and the delay then
# come from the phase left after the poles.
proc bench::fit_path {frequencies responses} {
    variable fit_low
    variable fit_high
    variable pi

    set xs {}
    set inverse_power {}
    set inverse_magnitude {}
    set band {}
    foreach frequency $frequencies response $responses {
        if {$frequency < $fit_low * 0.999 || $frequency > $fit_high * 1.001} continue
        set magnitude [cabs $response]
        if {!($magnitude > 0.0)} { error "zero response at $frequency Hz" }
        lappend xs [expr {($frequency / 1e9) ** 2}]
        lappend inverse_power [expr {1.0 / $magnitude ** 2}]
        lappend inverse_magnitude [expr {1.0 / $magnitude}]
        lappend band [list $frequency $response]
    }
    if {[llength $band] < 8} { error "only [llength $band] points between $fit_low and $fit_high Hz" }

    lassign [polyfit $xs $inverse_power 3] c0 c1 c2
    set discriminant [expr {$c1 * $c1 - 4.0 * $c0 * $c2}]
    if {$c0 > 0.0 && $c1 > 0.0 && $c2 > 0.0 && $discriminant >= 0.0} {
        set root_a [expr {(-$c1 + sqrt($discriminant)) / (2.0 * $c2)}]
        set root_b [expr {(-$c1 - sqrt($discriminant)) / (2.0 * $c2)}]
        set fd [expr {sqrt(-$root_a) * 1e9}]
        set ff [expr {sqrt(-$root_b) * 1e9}]
        set magnitude [expr {1.0 / sqrt($c0)}]
    } else {
        lassign [polyfit $xs $inverse_magnitude 2] d0 d1
        if {!($d0 > 0.0 && $d1 > 0.0)} { error "no low-pass response in the fit band" }
        set fd [expr {sqrt($d0 / $d1) * 1e9}]
        set ff $fd
        set magnitude [expr {1.0 / $d0}]
    }

    # sign from the lowest point, delay through the origin
    set sum_wp 0.0
    set sum_ww 0.0
    set sign 0
    set previous 0.0
    foreach point $band {
        lassign $point frequency response
        set rest [cdiv $response [path_response $magnitude $fd $ff 0.0 $frequency]]
        if {$sign == 0} {
            set sign [expr {[lindex $rest 0] >= 0.0 ? 1 : -1}]
        }
        set phase [carg [cmul $rest [list $sign 0.0]]]
        while {$phase - $previous > $pi}  { set phase [expr {$phase - 2.0 * $pi}] }
        while {$phase - $previous < -$pi} { set phase [expr {$phase + 2.0 * $pi}] }
        set previous $phase
        set omega [expr {2.0 * $pi * $frequency}]
        set sum_wp [expr {$sum_wp + $omega * $phase}]
        set sum_ww [expr {$sum_ww + $omega * $omega}]
    }
    set tau [expr {-$sum_wp / $sum_ww}]
    list [expr {$sign * $magnitude}] $fd $ff $tau
}

# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------
# Fundamental gain of X tanh(x / X) for a sine of amplitude z X, against its
# small-signal gain
proc bench::tanh_ratio {z} {
    variable pi
    set points 512
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0 * $pi * ($k + 0.5) / $points}]
        set sum [expr {$sum + tanh($z * sin($angle)) * sin($angle)}]
    }
    expr {2.0 * $sum / $points / $z}
}

# Limiter level at RFIN that gives the measured ratio of the gains at the two
# amplitudes. The small tone compresses a little too, so both are modelled.
proc bench::limiter_level {small large ratio} {
    if {!($small > 0.0 && $large > $small)} { error "tone amplitudes $small and $large out of order" }
    if {!($ratio > 0.0 && $ratio < 1.0)} { error "gain ratio $ratio shows no compression" }
    set low  [expr {$large * 1e-3}]
    set high [expr {$large * 1e4}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        set model [expr {[tanh_ratio [expr {$large / $middle}]] / [tanh_ratio [expr {$small / $middle}]]}]
        if {$model < $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# Amplitude and phase of one tone by correlation over whole periods
proc bench::tone {times values frequency} {
    variable pi
    set in_phase 0.0
    set quadrature 0.0
    set count 0
    foreach time $times value $values {
        set angle [expr {2.0 * $pi * $frequency * $time}]
        set in_phase   [expr {$in_phase + $value * cos($angle)}]
        set quadrature [expr {$quadrature + $value * sin($angle)}]
        incr count
    }
    if {$count == 0} { error "no samples for the tone at $frequency Hz" }
    list [expr {2.0 * $in_phase / $count}] [expr {-2.0 * $quadrature / $count}]
}

# ---------------------------------------------------------------------------
# Reading ngspice output
# ---------------------------------------------------------------------------
proc bench::read_file {path} {
    if {![file exists $path]} { error "[file tail $path] was not written" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# wrdata with wr_singlescale and wr_vecnames: a header of names, then rows
proc bench::read_table {path names} {
    set lines [split [string trim [read_file $path]] "\n"]
    if {[llength $lines] < 2} { error "[file tail $path] holds no data" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $names} {
        error "[file tail $path] has columns '$header', not '$names'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "[file tail $path] line $number: '$line'"
        }
        foreach field $fields {
            if {![finite $field]} { error "[file tail $path] line $number: '$line'" }
        }
        lappend rows $fields
    }
    return $rows
}

proc bench::check_log {path} {
    set text [read_file $path]
    foreach line [split $text "\n"] {
        if {[regexp -nocase {\merror\M|\mabort|\mfatal\M|operating point failed|doAnalyses|no such vector|not available|could not|can't|cannot|singular|interrupted|timestep too small} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    return $text
}

# ---------------------------------------------------------------------------
# Transistor deck
# ---------------------------------------------------------------------------
# One deck: AC at every code (alter only, as in the trim search), .noise and
# two 900 MHz tones at the centre code. The source resistor is noiseless and
# its 290 K noise is added in the fit, so the noise figure is referred to a
# 290 K source at every corner temperature.
set bench::deck_template {Gumbal model bench
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @FIXTURE@

Vsup   VDD    0      {vdd}
Ven    ENABLE 0      {vdd}
Ren    ENABLE EN     1k
Vrf    PORT   0      dc 0 ac 1 sin(0 0 @FTONE@)

Rsrc   PORT   SOURCE 50 noisy=0

.control
set num_threads=1
let supply = @vsup[dc]

* gains at every code
foreach code @CODES@
  let level = $code
  alter vtrim3 dc = floor(level/8)*supply
  alter vtrim2 dc = (floor(level/4) - 2*floor(level/8))*supply
  alter vtrim1 dc = (floor(level/2) - 2*floor(level/4))*supply
  alter vtrim0 dc = (level - 2*floor(level/2))*supply
  ac lin @POINTS@ @START@ @STOP@
  echo "model_row ac $code $curplot $curplotname"
  let hp_re = real(v(OUTP)/v(RFIN))
  let hp_im = imag(v(OUTP)/v(RFIN))
  let hn_re = real(v(OUTN)/v(RFIN))
  let hn_im = imag(v(OUTN)/v(RFIN))
  let hin_re = real(v(RFIN)/v(PORT))
  let hin_im = imag(v(RFIN)/v(PORT))
  wrdata ac_{$code}.txt hp_re hp_im hn_re hn_im hin_re hin_im
end

* noise and compression at the centre code
alter vtrim3 dc = supply
alter vtrim2 dc = 0
alter vtrim1 dc = 0
alter vtrim0 dc = 0
noise v(OUTP, OUTN) Vrf lin 1 @FGAIN@ @FGAIN@ 1
echo "model_row noise @CENTRE@ $curplot $curplotname"
let inoise = inoise_spectrum
wrdata noise.txt inoise

@TONES@
.endc

.end
}

set bench::tone_template {
alter @vrf[sin] = [ 0 @AMP@ @FTONE@ ]
tran @TSTEP@ @TSTOP@ @TSTART@ @TSTEP@
echo "model_row tran @STEP@ $curplot $curplotname"
linearize v(OUTP) v(OUTN) v(RFIN)
let vd = v(OUTP) - v(OUTN)
let vrfin = v(RFIN)
wrdata tran_@STEP@.txt vd vrfin
}

# ---------------------------------------------------------------------------
# Transistor runs
# ---------------------------------------------------------------------------
proc bench::write_decks {folder header netlist top} {
    variable root
    variable codes
    variable centre
    variable ac_points
    variable ac_start
    variable ac_stop
    variable f_gain
    variable f_tone
    variable levels_dbm
    variable rs
    variable tran_step
    variable tran_settle
    variable tran_window
    variable deck_template
    variable tone_template

    file mkdir $folder
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set norefvalue"
    puts $handle "set numdgt=10"
    puts $handle "set ngbehavior=hsa"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    close $handle

    set amplitudes {}
    foreach level $levels_dbm {
        lappend amplitudes [format %.6g [expr {sqrt(8.0 * $rs * 1e-3 * 10.0 ** ($level / 10.0))}]]
    }
    set tran_stop [expr {$tran_settle + $tran_window}]
    set tones ""
    set step 0
    foreach amplitude $amplitudes {
        append tones [string map [list @STEP@ $step @AMP@ $amplitude] $tone_template]
        incr step
    }

    set deck [string map [list @TONES@ $tones] $deck_template]
    set deck [string map [list \
        @HEADER@   $header \
        @NETLIST@  $netlist \
        @TOP@      $top \
        @FIXTURE@  [file join $root benches fixture.spice] \
        @CODES@    $codes \
        @CENTRE@   $centre \
        @POINTS@   $ac_points \
        @START@    $ac_start \
        @STOP@     $ac_stop \
        @FGAIN@    $f_gain \
        @FTONE@    $f_tone \
        @TSTEP@    $tran_step \
        @TSTOP@    $tran_stop \
        @TSTART@   $tran_settle \
    ] $deck]
    set path [file join $folder model_bench.spice]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    return $path
}

# Each analysis must leave a plot of its own kind, in the order written
proc bench::check_rows {log} {
    variable codes
    variable centre
    variable levels_dbm
    set expected {}
    foreach code $codes { lappend expected [list ac $code {AC Analysis}] }
    lappend expected [list noise $centre {Noise Spectral Density Curves}]
    set step 0
    foreach level $levels_dbm {
        lappend expected [list tran $step {Transient Analysis}]
        incr step
    }

    set rows {}
    foreach line [split $log "\n"] {
        if {[regexp {^model_row\s+(\S+)\s+(\S+)\s+(\S+)\s+(.+?)\s*$} $line -> kind index plot name]} {
            lappend rows [list $kind $index $plot $name]
        } elseif {[string match "model_row*" $line]} {
            error "cannot read ngspice line '$line'"
        }
    }
    if {[llength $rows] != [llength $expected]} {
        error "[llength $rows] analyses reported, [llength $expected] expected"
    }
    set seen {}
    foreach row $rows want $expected {
        lassign $row kind index plot name
        lassign $want want_kind want_index want_name
        if {$kind ne $want_kind || $index != $want_index} {
            error "analysis $kind $index came where $want_kind $want_index was expected"
        }
        if {$name ne $want_name || $plot in $seen} {
            error "$kind $index made no new plot ($plot, $name), so it failed"
        }
        lappend seen $plot
    }
}

# ---------------------------------------------------------------------------
# Parameters from the transistor runs
# ---------------------------------------------------------------------------
proc bench::gather {folder} {
    variable codes
    variable centre
    variable f_gain
    variable f_tone
    variable rs
    variable kt0
    variable levels_dbm
    variable drop_min_db
    variable drop_max_db
    variable ac_points

    set names {frequency hp_re hp_im hn_re hn_im hin_re hin_im}
    foreach code $codes {
        set rows [read_table [file join $folder ac_$code.txt] $names]
        if {[llength $rows] != $ac_points} {
            error "ac_$code.txt holds [llength $rows] points, not $ac_points"
        }
        set frequencies {}
        set positive {}
        set negative {}
        set input_gain {}
        foreach row $rows {
            lassign $row frequency hp_re hp_im hn_re hn_im hin_re hin_im
            lappend frequencies $frequency
            lappend positive [list $hp_re $hp_im]
            lappend negative [list $hn_re $hn_im]
            lappend input_gain [list $hin_re $hin_im]
        }
        set index [nearest $frequencies $f_gain]
        if {abs([lindex $frequencies $index] - $f_gain) > 1.0} {
            error "ac_$code.txt has no point at $f_gain Hz"
        }
        set gain_p [lindex $positive $index]
        set gain_n [lindex $negative $index]
        dict set result code $code fit_p [fit_path $frequencies $positive]
        dict set result code $code fit_n [fit_path $frequencies $negative]
        dict set result code $code gain_db [db [cabs [csub $gain_p $gain_n]]]
        if {$code == $centre} {
            dict set result h_in [cabs [lindex $input_gain $index]]
            dict set result h_in_tone [cabs [lindex $input_gain [nearest $frequencies $f_tone]]]
        }
    }

    # noise figure referred to the source
    set rows [read_table [file join $folder noise.txt] {frequency inoise}]
    if {[llength $rows] != 1} { error "noise.txt holds [llength $rows] points, not 1" }
    lassign [lindex $rows 0] frequency inoise
    if {abs($frequency - $f_gain) > 1.0} { error "noise point at $frequency Hz, not $f_gain" }
    set factor [expr {1.0 + $inoise ** 2 / (4.0 * $kt0 * $rs)}]
    dict set result nf_db [expr {10.0 * log10($factor)}]

    # compression between the two tone levels
    set gains {}
    set amplitudes {}
    foreach step {0 1} {
        set rows [read_table [file join $folder tran_$step.txt] {time vd vrfin}]
        set times {}
        set output {}
        set input {}
        foreach row [window $rows] {
            lassign $row time vd vrfin
            lappend times $time
            lappend output $vd
            lappend input $vrfin
        }
        set input_tone [cabs [tone $times $input $f_tone]]
        if {!($input_tone > 0.0)} { error "no tone at RFIN in tran_$step.txt" }
        lappend amplitudes $input_tone
        lappend gains [expr {[cabs [tone $times $output $f_tone]] / $input_tone}]
    }
    set drop [expr {[db [lindex $gains 0]] - [db [lindex $gains 1]]}]
    if {$drop < $drop_min_db || $drop > $drop_max_db} {
        error [format "gain falls by %.3f dB at %.1f dBm, outside %.2f to %.1f dB" \
            $drop [lindex $levels_dbm 1] $drop_min_db $drop_max_db]
    }
    dict set result drop_db $drop
    dict set result x_sat [limiter_level {*}$amplitudes \
        [expr {[lindex $gains 1] / [lindex $gains 0]}]]
    return $result
}

proc bench::nearest {values target} {
    set best 0
    set index 0
    foreach value $values {
        if {abs($value - $target) < abs([lindex $values $best] - $target)} {
            set best $index
        }
        incr index
    }
    return $best
}

# Samples of the measuring window: whole periods of the tone on the 1 ps grid
proc bench::window {rows} {
    variable tran_settle
    variable tran_window
    variable tran_step
    set count [expr {int(round($tran_window / $tran_step))}]
    set start [nearest [lmap row $rows {lindex $row 0}] $tran_settle]
    set chosen [lrange $rows $start [expr {$start + $count - 1}]]
    if {[llength $chosen] != $count} {
        error "transient holds [llength $chosen] samples in its window, not $count"
    }
    set first [lindex $chosen 0 0]
    set last  [lindex $chosen end 0]
    if {abs($first - $tran_settle) > 0.01 * $tran_step
        || abs($last - $first - ($count - 1) * $tran_step) > 0.01 * $tran_step} {
        error "transient grid runs from $first to $last s, not on the $tran_step s step"
    }
    return $chosen
}

proc bench::write_parameters {path fitted corner} {
    variable codes
    variable rs
    set handle [open $path w]
    puts $handle "# gumbal_lna model parameters at corner $corner, written by model/bench.tcl"
    puts $handle [format "%-8s %.6g" nf_db   [dict get $fitted nf_db]]
    puts $handle [format "%-8s %.6g" rs_ohm  $rs]
    puts $handle [format "%-8s %.6g" h_in    [dict get $fitted h_in]]
    puts $handle [format "%-8s %.6g" x_sat_v [dict get $fitted x_sat]]
    foreach code $codes {
        lassign [dict get $fitted code $code fit_p] a_p fd_p ff_p tau_p
        lassign [dict get $fitted code $code fit_n] a_n fd_n ff_n tau_n
        puts $handle [format "code %2d  a_p %+.6f  fd_p %.6e  ff_p %.6e  tau_p %+.4e  a_n %+.6f  fd_n %.6e  ff_n %.6e  tau_n %+.4e" \
            $code $a_p $fd_p $ff_p $tau_p $a_n $fd_n $ff_n $tau_n]
    }
    close $handle
}

# ---------------------------------------------------------------------------
# Model run in Icarus
# ---------------------------------------------------------------------------
proc bench::run_model {folder parameters source_gain args} {
    variable root
    set image [file join $folder gumbal_lna.vvp]
    set sources [list [file join $root model gumbal_lna.sv] [file join $root model gumbal_lna_tb.sv]]
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} messages]} {
        error "iverilog failed: $messages"
    }
    if {[string trim $messages] ne ""} { error "iverilog warned: $messages" }

    set status [catch {
        exec vvp -n $image +gumbal_lna_params=$parameters \
            +source_gain=[format %.6g $source_gain] {*}$args 2>@1
    } output]
    set handle [open [file join $folder model_tb.log] w]
    puts $handle $output
    close $handle
    if {$status} { error "model testbench failed: [lindex [split $output \n] end]" }
    return $output
}

proc bench::parse_model {output} {
    variable codes
    set gains [dict create]
    set p1db ""
    set passed 0
    foreach line [split $output "\n"] {
        set line [string trim $line]
        if {[string match "gain code*" $line]} {
            if {![regexp {^gain code\s+(\d+)\s*=\s*(\S+)\s+dB$} $line -> code value]
                || ![finite $value]} {
                error "cannot read model line '$line'"
            }
            if {[dict exists $gains $code]} { error "model printed code $code twice" }
            dict set gains $code $value
        } elseif {[string match "p1db*" $line]} {
            if {![regexp {^p1db\s*=\s*(\S+)\s+dBm$} $line -> value] || ![finite $value]} {
                error "cannot read model line '$line'"
            }
            if {$p1db ne ""} { error "model printed p1db twice" }
            set p1db $value
        } elseif {$line eq "tb: PASS"} {
            set passed 1
        }
    }
    foreach code $codes {
        if {![dict exists $gains $code]} { error "model printed no gain for code $code" }
    }
    if {[dict size $gains] != [llength $codes]} { error "model printed unexpected codes" }
    if {$p1db eq ""} { error "model printed no p1db" }
    if {!$passed} { error "model testbench did not pass" }
    list $gains $p1db
}

# Largest distance between model and transistor gains, first code on a tie
proc bench::worst_error {transistor model} {
    set worst -1.0
    set worst_code ""
    foreach code [lsort -integer [dict keys $transistor]] {
        if {![dict exists $model $code]} { error "no model gain for code $code" }
        set error [expr {abs([dict get $model $code] - [dict get $transistor $code])}]
        if {$error > $worst} {
            set worst $error
            set worst_code $code
        }
    }
    if {$worst_code eq ""} { error "no codes to compare" }
    list $worst_code $worst
}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------
proc bench::main {arguments} {
    global env
    foreach {name variable} {--header SIGNOFF_HEADER --netlist SIGNOFF_NETLIST --dir SIGNOFF_DIR} {
        set option($name) [expr {[info exists env($variable)] ? $env($variable) : ""}]
    }
    set option(--top) [file join $bench::root lna gumbal_lna.spice]
    set option(--corner) [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "unnamed"}]
    foreach {name value} $arguments {
        if {![info exists option($name)]} { error "unknown option $name" }
        set option($name) $value
    }
    foreach name {--header --netlist --dir} {
        if {$option($name) eq ""} { error "$name is needed when SIGNOFF_ variables are not set" }
    }
    foreach name {--header --netlist --top} {
        if {![file isfile $option($name)]} { error "$name file $option($name) not found" }
    }
    set folder [file normalize $option(--dir)]

    set deck [write_decks $folder [file normalize $option(--header)] \
        [file normalize $option(--netlist)] [file normalize $option(--top)]]
    cd $folder
    set status [catch {
        exec ngspice -b [file tail $deck] > model_bench.log 2> model_bench.err < /dev/null
    } message]
    set log [check_log model_bench.log]
    check_log model_bench.err
    if {$status} { error "ngspice failed: $message" }
    check_rows $log

    set fitted [gather $folder]
    set parameters [file join $folder gumbal_lna.par]
    write_parameters $parameters $fitted $option(--corner)
    lassign [parse_model [run_model $folder $parameters [dict get $fitted h_in_tone]]] model p1db

    set transistor [dict create]
    foreach code [dict keys [dict get $fitted code]] {
        dict set transistor $code [dict get $fitted code $code gain_db]
        puts [format "code %2d: transistors %.4f dB, model %.4f dB" \
            $code [dict get $transistor $code] [dict get $model $code]]
    }
    lassign [worst_error $transistor $model] code worst
    puts [format "nf_model_db = %.4f" [dict get $fitted nf_db]]
    puts [format "compression_fit_db = %.4f" [dict get $fitted drop_db]]
    puts [format "source_gain = %.6f" [dict get $fitted h_in_tone]]
    puts "gain_err_code = $code"
    puts [format "gain_err_db = %.4f" $worst]
    puts [format "p1db_dbm = %.3f" $p1db]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $argv} problem]} {
        puts stderr "model bench failed: $problem"
        exit 1
    }
}
