# HAWCS measurement library: the figures that the project computes itself from what the benches write.
# Every proc fails (error) on missing, empty, non-numeric or inconsistent input rather than returning a
# number; tests/meas_test.tcl holds the known-answer tests.

namespace eval meas {}

# Reads an ngspice `wrdata` file. Returns a dict: x -> list, y1..yN -> lists (one per written vector).
# wrdata writes, per row, "x y1 x y2 ..." (the scale before each vector).
proc meas::read_wrdata {path {nvec 0}} {
    if {![file exists $path]} { error "read_wrdata: no file $path" }
    set fh [open $path]; set rows [split [string trim [read $fh]] \n]; close $fh
    if {[llength $rows] < 2} { error "read_wrdata: $path has fewer than two rows" }
    set ncol -1
    set out [dict create]
    foreach row $rows {
        set f [regexp -all -inline {\S+} $row]
        if {$ncol < 0} {
            set ncol [llength $f]
            if {$ncol < 2 || $ncol % 2} { error "read_wrdata: $path has $ncol columns, expected pairs" }
            if {$nvec && $ncol != 2*$nvec} { error "read_wrdata: $path has [expr {$ncol/2}] vectors, expected $nvec" }
        }
        if {[llength $f] != $ncol} { error "read_wrdata: $path: a row has [llength $f] columns, not $ncol" }
        foreach v $f { if {![string is double -strict $v]} { error "read_wrdata: $path: not a number: $v" } }
        dict lappend out x [lindex $f 0]
        for {set k 1} {$k < $ncol} {incr k 2} { dict lappend out y[expr {($k+1)/2}] [lindex $f $k] }
    }
    return $out
}

proc meas::_check_xy {who x y} {
    if {[llength $x] < 2} { error "$who: fewer than two points" }
    if {[llength $x] != [llength $y]} { error "$who: x has [llength $x] points, y [llength $y]" }
    foreach v [concat $x $y] { if {![string is double -strict $v]} { error "$who: not a number: $v" } }
    for {set i 1} {$i < [llength $x]} {incr i} {
        if {[lindex $x $i] <= [lindex $x [expr {$i-1}]]} { error "$who: x is not increasing at point $i" }
    }
}

# Integral of a noise density (V/rtHz) squared over frequency (Hz), taking each segment between two
# points as a power law (exact for 1/f and white noise on a log grid). Returns V^2.
proc meas::integrate_psd {f vn} {
    meas::_check_xy integrate_psd $f $vn
    set s 0.0
    for {set i 1} {$i < [llength $f]} {incr i} {
        set f1 [lindex $f [expr {$i-1}]]; set f2 [lindex $f $i]
        set p1 [expr {pow([lindex $vn [expr {$i-1}]],2)}]; set p2 [expr {pow([lindex $vn $i],2)}]
        if {$f1 <= 0} { error "integrate_psd: frequency must be positive" }
        if {$p1 <= 0 || $p2 <= 0} {
            set s [expr {$s + 0.5*($p1+$p2)*($f2-$f1)}]
            continue
        }
        set a [expr {log($p2/$p1)/log($f2/$f1)}]
        if {abs($a + 1.0) < 1e-9} {
            set s [expr {$s + $p1*$f1*log($f2/$f1)}]
        } else {
            set s [expr {$s + $p1*$f1/($a+1.0)*(pow($f2/$f1,$a+1.0) - 1.0)}]
        }
    }
    return $s
}

# ENC in electrons: rms output noise (from the density) over the gain in V per electron.
proc meas::enc {f vn gain_v_per_e} {
    if {![string is double -strict $gain_v_per_e] || $gain_v_per_e <= 0} { error "enc: gain must be positive, got $gain_v_per_e" }
    return [expr {sqrt([meas::integrate_psd $f $vn])/$gain_v_per_e}]
}

# Largest sample of y in [t1, t2], refined by a parabola through it and its neighbours.
# Returns {t_peak y_peak}.
proc meas::peak {t y {t1 -1e99} {t2 1e99}} {
    meas::_check_xy peak $t $y
    set best -1
    for {set i 0} {$i < [llength $t]} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $t1 || $ti > $t2} continue
        if {$best < 0 || [lindex $y $i] > [lindex $y $best]} { set best $i }
    }
    if {$best < 0} { error "peak: no sample in \[$t1, $t2\]" }
    if {$best == 0 || $best == [llength $t]-1} { return [list [lindex $t $best] [lindex $y $best]] }
    set xa [lindex $t [expr {$best-1}]]; set xb [lindex $t $best]; set xc [lindex $t [expr {$best+1}]]
    set ya [lindex $y [expr {$best-1}]]; set yb [lindex $y $best]; set yc [lindex $y [expr {$best+1}]]
    set den [expr {($xa-$xb)*($xa-$xc)*($xb-$xc)}]
    set A [expr {($xc*($yb-$ya) + $xb*($ya-$yc) + $xa*($yc-$yb))/$den}]
    set B [expr {($xc*$xc*($ya-$yb) + $xb*$xb*($yc-$ya) + $xa*$xa*($yb-$yc))/$den}]
    set C [expr {$yb - $A*$xb*$xb - $B*$xb}]
    if {$A >= 0} { return [list $xb $yb] }
    set tp [expr {-$B/(2*$A)}]
    if {$tp < $xa || $tp > $xc} { return [list $xb $yb] }
    return [list $tp [expr {$A*$tp*$tp + $B*$tp + $C}]]
}

# Value of y at time t0 by linear interpolation.
proc meas::at {t y t0} {
    meas::_check_xy at $t $y
    if {$t0 < [lindex $t 0] || $t0 > [lindex $t end]} { error "at: $t0 is outside the record" }
    for {set i 1} {$i < [llength $t]} {incr i} {
        if {[lindex $t $i] >= $t0} {
            set ta [lindex $t [expr {$i-1}]]; set tb [lindex $t $i]
            set ya [lindex $y [expr {$i-1}]]; set yb [lindex $y $i]
            return [expr {$ya + ($yb-$ya)*($t0-$ta)/($tb-$ta)}]
        }
    }
    return [lindex $y end]
}

# Peaking time: from the charge's midpoint to the peak of the pulse above its baseline (at tbase).
proc meas::peaking_time {t y t_mid tbase t2} {
    set base [meas::at $t $y $tbase]
    lassign [meas::peak $t $y $t_mid $t2] tp yp
    if {$yp - $base <= 0} { error "peaking_time: no positive pulse after $t_mid" }
    return [expr {$tp - $t_mid}]
}

# Integral nonlinearity: worst distance of the peaks from their least-squares line, in % of the peak at
# the largest charge. q and amp are lists of equal length, in any order.
proc meas::inl_pct {q amp} {
    if {[llength $q] < 3} { error "inl_pct: need at least three points" }
    if {[llength $q] != [llength $amp]} { error "inl_pct: [llength $q] charges, [llength $amp] peaks" }
    foreach v [concat $q $amp] { if {![string is double -strict $v]} { error "inl_pct: not a number: $v" } }
    set n [llength $q]; set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $q y $amp { set sx [expr {$sx+$x}]; set sy [expr {$sy+$y}]; set sxx [expr {$sxx+$x*$x}]; set sxy [expr {$sxy+$x*$y}] }
    set d [expr {$n*$sxx - $sx*$sx}]
    if {$d == 0} { error "inl_pct: all charges equal" }
    set a [expr {($n*$sxy - $sx*$sy)/$d}]; set b [expr {($sy - $a*$sx)/$n}]
    set qmax [lindex $q 0]; set fs [lindex $amp 0]
    foreach x $q y $amp { if {$x > $qmax} { set qmax $x; set fs $y } }
    if {$fs <= 0} { error "inl_pct: the full-scale peak is not positive" }
    set worst 0.0
    foreach x $q y $amp { set e [expr {abs($y - ($a*$x+$b))}]; if {$e > $worst} { set worst $e } }
    return [expr {100.0*$worst/$fs}]
}

# Supply disturbance in electrons: the largest change of d = SHO - VTHL from its value d0 before the
# ripple, over the samples at or after t_from, divided by the gain in V per electron.
proc meas::disturbance {t d t_ref t_from gain_v_per_e} {
    meas::_check_xy disturbance $t $d
    if {$gain_v_per_e <= 0} { error "disturbance: gain must be positive" }
    set d0 [meas::at $t $d $t_ref]
    set worst -1.0
    foreach ti $t di $d { if {$ti >= $t_from} { set e [expr {abs($di-$d0)}]; if {$e > $worst} { set worst $e } } }
    if {$worst < 0} { error "disturbance: no sample after $t_from" }
    return [expr {$worst/$gain_v_per_e}]
}

# Phase margin from a loop gain given as magnitude (dB) and phase (degrees) against frequency:
# the phase is unwrapped from the lowest frequency, the 0 dB crossing is interpolated in log f, and
# PM = 180 + phase there. Returns {f_cross pm}. Fails if the gain never crosses 0 dB downwards.
proc meas::phase_margin {f mag_db ph_deg} {
    meas::_check_xy phase_margin $f $mag_db
    if {[llength $ph_deg] != [llength $f]} { error "phase_margin: phase has [llength $ph_deg] points" }
    set un {}; set prev {}
    foreach p $ph_deg {
        if {![string is double -strict $p]} { error "phase_margin: not a number: $p" }
        if {$prev ne ""} {
            while {$p - $prev > 180} { set p [expr {$p-360}] }; while {$p - $prev < -180} { set p [expr {$p+360}] }
        }
        lappend un $p; set prev $p
    }
    # the low-frequency phase of a negative-feedback loop gain is near 0 or -360: bring it to (-180, 180]
    set shift 0
    while {[lindex $un 0] + $shift > 180} { set shift [expr {$shift-360}] }
    while {[lindex $un 0] + $shift <= -180} { set shift [expr {$shift+360}] }
    if {[lindex $mag_db 0] <= 0} { error "phase_margin: loop gain is below 0 dB at the lowest frequency" }
    for {set i 1} {$i < [llength $f]} {incr i} {
        set m1 [lindex $mag_db [expr {$i-1}]]; set m2 [lindex $mag_db $i]
        if {$m1 > 0 && $m2 <= 0} {
            set r [expr {$m1/($m1-$m2)}]
            set lf [expr {log([lindex $f [expr {$i-1}]]) + $r*(log([lindex $f $i]) - log([lindex $f [expr {$i-1}]]))}]
            set ph [expr {[lindex $un [expr {$i-1}]] + $r*([lindex $un $i]-[lindex $un [expr {$i-1}]]) + $shift}]
            # the phase at the crossing, taken in (-360, 0]: far under the crossing the CSA's loop gain
            # has a sharp resonance (the VGF loop, near 6 kHz at ff_hot, 166 degrees between two points
            # at 100 a decade), past which unwrapping from 100 Hz reads +244 degrees for -116
            while {$ph > 0} { set ph [expr {$ph - 360}] }
            while {$ph <= -360} { set ph [expr {$ph + 360}] }
            return [list [expr {exp($lf)}] [expr {180.0 + $ph}]]
        }
    }
    error "phase_margin: the loop gain never falls through 0 dB"
}

# Number from output bits given as voltages, most significant first; a bit between 30% and 70% of the
# supply is neither 0 nor 1 and fails.
proc meas::bits_value {volts vdd} {
    if {[llength $volts] < 1} { error "bits_value: no bits" }
    set n 0
    foreach v $volts {
        if {![string is double -strict $v]} { error "bits_value: not a number: $v" }
        if {$v > 0.7*$vdd} { set b 1 } elseif {$v < 0.3*$vdd} { set b 0 } else { error "bits_value: bit at $v V is neither 0 nor 1" }
        set n [expr {2*$n + $b}]
    }
    return $n
}

# Mean of y over [t1, t2] (trapezoid), for supply current.
proc meas::mean {t y t1 t2} {
    meas::_check_xy mean $t $y
    if {$t2 <= $t1} { error "mean: empty window" }
    if {$t1 < [lindex $t 0] || $t2 > [lindex $t end]} { error "mean: window outside the record" }
    set s 0.0
    for {set i 1} {$i < [llength $t]} {incr i} {
        set a [lindex $t [expr {$i-1}]]; set b [lindex $t $i]
        if {$b <= $t1 || $a >= $t2} continue
        set ya [lindex $y [expr {$i-1}]]; set yb [lindex $y $i]
        set lo [expr {max($a,$t1)}]; set hi [expr {min($b,$t2)}]
        set yl [expr {$ya + ($yb-$ya)*($lo-$a)/($b-$a)}]; set yh [expr {$ya + ($yb-$ya)*($hi-$a)/($b-$a)}]
        set s [expr {$s + 0.5*($yl+$yh)*($hi-$lo)}]
    }
    return [expr {$s/($t2-$t1)}]
}

# Charge in electrons that a deck injected: q is its integral of the source's current (coulombs, as
# written by `let q = integ(i(vqm))`), read as the change from t1 (before the charge) to t2 (after it).
proc meas::charge_e {t q t1 t2} {
    if {$t2 <= $t1} { error "charge_e: t2 must follow t1" }
    set c [expr {([meas::at $t $q $t2] - [meas::at $t $q $t1])/1.602176634e-19}]
    if {$c <= 0} { error "charge_e: no positive charge between $t1 and $t2" }
    return $c
}

# Gain of a pulse: the peak of y in [t_mid, t_end] above its value 0.1 us before the charge's midpoint
# t_mid, over the charge in electrons (measured by the deck, see charge_e). Returns a dict:
# gain (V per electron), amp (V), tpeak (s from t_mid).
proc meas::pulse_gain {t y t_mid q_e t_end} {
    if {![string is double -strict $q_e] || $q_e <= 0} { error "pulse_gain: the charge must be positive, got $q_e" }
    set base [meas::at $t $y [expr {$t_mid - 0.1e-6}]]
    lassign [meas::peak $t $y $t_mid $t_end] tp yp
    set amp [expr {$yp - $base}]
    if {$amp <= 0} { error "pulse_gain: no positive pulse after $t_mid" }
    return [dict create gain [expr {$amp/$q_e}] amp $amp tpeak [expr {$tp - $t_mid}]]
}

# Settled levels of a two-level signal y (a test plate): for each edge of the control c (crossing
# c_thr), the value of y a time `lead` before the edge, when it has settled. Returns {high low}: the
# medians of y before c's rising and before c's falling edges (y's level while c was low, and while c
# was high). Fails with fewer than one edge of each kind.
proc meas::settled_levels {t y c c_thr lead} {
    meas::_check_xy settled_levels $t $y
    if {[llength $c] != [llength $t]} { error "settled_levels: control has [llength $c] points" }
    set before_rise {}; set before_fall {}
    for {set i 1} {$i < [llength $t]} {incr i} {
        set c0 [lindex $c [expr {$i-1}]]; set c1 [lindex $c $i]
        if {($c0 < $c_thr) == ($c1 < $c_thr)} continue
        set te [lindex $t $i]
        if {$te - $lead < [lindex $t 0]} continue
        set v [meas::at $t $y [expr {$te - $lead}]]
        if {$c1 >= $c_thr} { lappend before_rise $v } else { lappend before_fall $v }
    }
    if {![llength $before_rise] || ![llength $before_fall]} { error "settled_levels: no edge of each kind" }
    return [list [meas::median $before_rise] [meas::median $before_fall]]
}

proc meas::median {xs} {
    if {![llength $xs]} { error "median: no values" }
    set s [lsort -real $xs]; set n [llength $s]
    if {$n % 2} { return [lindex $s [expr {$n/2}]] }
    return [expr {0.5*([lindex $s [expr {$n/2-1}]] + [lindex $s [expr {$n/2}]])}]
}

# Rising crossings of y through thr at or after t_from (a logic output's edges).
proc meas::rising_edges {t y thr t_from} {
    meas::_check_xy rising_edges $t $y
    set n 0
    for {set i 1} {$i < [llength $t]} {incr i} {
        if {[lindex $t $i] < $t_from} continue
        if {[lindex $y [expr {$i-1}]] < $thr && [lindex $y $i] >= $thr} { incr n }
    }
    return $n
}

# Blocks of ngspice `show DEVICE : p1 p2 ...` output, each after a line "dev NAME ROLE" that the deck
# echoes: returns a list of {NAME ROLE {p1 v1 p2 v2 ...}}. Every block must carry every parameter asked
# for, as a number.
proc meas::read_show_blocks {path params} {
    if {![file exists $path]} { error "read_show_blocks: no file $path" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set out {}; set cur {}
    foreach l $lines {
        if {[regexp {^dev (\S+) (\S+)$} [string trim $l] -> name role]} {
            if {[llength $cur]} { lappend out $cur }
            set cur [list $name $role [dict create]]
            continue
        }
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] == 2 && [lsearch -exact $params [lindex $f 0]] >= 0} {
            if {![llength $cur]} { error "read_show_blocks: $path: a value before any device" }
            if {![string is double -strict [lindex $f 1]]} { error "read_show_blocks: $path: not a number: [lindex $f 1]" }
            lset cur 2 [dict replace [lindex $cur 2] [lindex $f 0] [lindex $f 1]]
        }
    }
    if {[llength $cur]} { lappend out $cur }
    if {![llength $out]} { error "read_show_blocks: $path has no device" }
    foreach b $out {
        foreach p $params { if {![dict exists [lindex $b 2] $p]} { error "read_show_blocks: [lindex $b 0] has no $p" } }
    }
    return $out
}

# Headroom of a MOS device meant to be in saturation, from ngspice's BSIM4 values (any sign convention):
# |vds| - max(|vdsat|, |vgs| - |vth|), so that the larger of the model's saturation voltage and the
# overdrive counts.
proc meas::sat_margin {vds vdsat vgs vth} {
    foreach v [list $vds $vdsat $vgs $vth] { if {![string is double -strict $v]} { error "sat_margin: not a number: $v" } }
    return [expr {abs($vds) - max(abs($vdsat), abs($vgs) - abs($vth))}]
}

# ngspice `print all > FILE` of a plot of single values: a dict name -> value. Fails on an empty file or
# a line that is not "name = number".
proc meas::read_print {path} {
    if {![file exists $path]} { error "read_print: no file $path" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set d [dict create]
    foreach l $lines {
        set l [string trim $l]
        if {$l eq ""} continue
        if {![regexp {^(\S+) = (\S+)$} $l -> k v] || ![string is double -strict $v]} { error "read_print: $path: unread line: $l" }
        dict set d $k $v
    }
    if {![dict size $d]} { error "read_print: $path is empty" }
    return $d
}

proc meas::summary_value {sum name} {
    if {![dict exists $sum $name]} { error "noise summary: $name is missing" }
    return [dict get $sum $name]
}

# The reset's devices in the core as the run simulated it (cells.spice): in the schematic core the
# instances xrpz.xmf and xrpz.xmff; in the extracted core (one flat subckt) the W=1 L=20 lvt PMOS devices
# between IN and csao whose gate is xrpz_vgf or xrpz_vfl. Returns the ngspice device paths under the core
# instance (for example xrpz.xmf.msky130_fd_pr__pfet_01v8_lvt); fails unless exactly Mf and MFF are found.
proc meas::reset_devices {cells} {
    if {![file exists $cells]} { error "reset_devices: no file $cells" }
    set fh [open $cells]; set text [read $fh]; close $fh
    set lvt sky130_fd_pr__pfet_01v8_lvt
    if {[regexp -nocase {(?n)^\.subckt hawcs_rpz } $text]} { return [list xrpz.xmf.m$lvt xrpz.xmff.m$lvt] }
    set in 0; set found {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt hawcs_core } $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { break }
        if {!$in} continue
        set f [regexp -all -inline {\S+} $l]
        if {[llength $f] < 6 || [string tolower [lindex $f 5]] ne $lvt} continue
        lassign $f name d g s
        if {![regexp -nocase {(^|\s)w=1(\s|$)} $l] || ![regexp -nocase {(^|\s)l=20(\s|$)} $l]} continue
        set ends [lsort [list [string tolower $d] [string tolower $s]]]
        if {$ends ne [list csao in]} continue
        set gt [string tolower $g]
        if {$gt eq "xrpz_vgf" || $gt eq "xrpz_vfl"} { lappend found "[string tolower $name].m$lvt" }
    }
    if {[llength $found] != 2} { error "reset_devices: found [llength $found] reset devices in the extracted core, expected Mf and MFF" }
    return $found
}

# Prints a figure as signoff reads it.
proc meas::figure {name value} {
    if {![string is double -strict $value]} { error "figure $name: not a number: $value" }
    if {$value != $value || abs($value) == Inf} { error "figure $name: not finite: $value" }
    puts [format "%s = %.6g" $name $value]
}
