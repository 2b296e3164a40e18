# disc: the discriminator alone (benches/disc.sp, review R18). Reads disc_trials.txt:
#   vdd V | idd low|high UA HIT_V | trial up|down LEVEL_MV SHO-VTHL_MV EXTREME_V FINAL_V | delay rise|fall NS
# The trip points are the brackets of the deck's two bisections (the first 15 trials of each direction),
# in SHO - VTHL as measured at the end of each trial: the upper point between the highest trial that left
# HIT low and the lowest that set it high, the lower point likewise. runt_frac: over every trial whose
# SHO - VTHL lies within 0.1 mV of its trip point, the largest distance of HIT's extreme after the step
# (maximum going up, minimum going down), or of its final value, from the nearer rail, over VDD.
# The shaped pulses: the peak SHO - VTHL of the first pulse that lifts HIT over 10% of VDD (pulse_trip_mv),
# and above it the band of peaks over which HIT stays under 90% of VDD (a runt; pulse_runt_band_uv) or
# is narrower than 200 ns, the 5 MHz clock's period (pulse_narrow_band_uv), each from its bisection.
# Kickback: the largest move of SHO, VBN and VBP around HIT's edge in the R18 trials that fired.
# ripple_shift_mv: how far below the upper trip point the 20 mVpp supply ripple still sets HIT.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc num {v what} {
    if {![string is double -strict $v] || $v != $v} { error "$what: not a number: '$v'" }
    return $v
}

post_main {
    set fh [open [run_file disc_trials.txt]]; set rows [split [string trim [read $fh]] \n]; close $fh
    set vdd ""; set idd [dict create]; set dly [dict create]
    set trials {up {} down {}}
    set pulses {}
    set kicks {}
    set ripple {}
    set done 0
    foreach row $rows {
        set f [regexp -all -inline {\S+} $row]
        switch -- [lindex $f 0] {
            "*" { }
            vdd {
                if {[llength $f] != 2} { error "bad row: $row" }
                set vdd [num [lindex $f 1] vdd]
            }
            idd {
                if {[llength $f] != 4 || [lindex $f 1] ni {low high}} { error "bad row: $row" }
                dict set idd [lindex $f 1] [list [num [lindex $f 2] idd] [num [lindex $f 3] hit]]
            }
            trial {
                if {[llength $f] != 6 || [lindex $f 1] ni {up down}} { error "bad row: $row" }
                set r {}
                foreach v [lrange $f 2 5] { lappend r [num $v "trial $row"] }
                dict lappend trials [lindex $f 1] $r
            }
            pulse {
                if {[llength $f] != 7 || [lindex $f 1] ni {1 2 3}} { error "bad row: $row" }
                set r {}
                foreach v [lrange $f 1 6] { lappend r [num $v "pulse $row"] }
                lappend pulses $r
            }
            kick {
                if {[llength $f] != 7} { error "bad row: $row" }
                set r {}
                foreach v [lrange $f 1 6] { lappend r [num $v "kick $row"] }
                lappend kicks $r
            }
            ripple {
                if {[llength $f] != 4} { error "bad row: $row" }
                set r {}
                foreach v [lrange $f 1 3] { lappend r [num $v "ripple $row"] }
                lappend ripple $r
            }
            delay {
                if {[llength $f] != 3 || [lindex $f 1] ni {rise fall}} { error "bad row: $row" }
                dict set dly [lindex $f 1] [num [lindex $f 2] delay]
            }
            disc: { set done 1 }
            default { error "bad row: $row" }
        }
    }
    if {!$done} { error "the deck did not finish (no 'disc: done')" }
    if {$vdd eq "" || $vdd < 1.5 || $vdd > 2.0} { error "no supply voltage read" }
    foreach k {low high} { if {![dict exists $idd $k]} { error "no supply current with HIT $k" } }
    foreach k {rise fall} { if {![dict exists $dly $k]} { error "no $k delay" } }
    # the current is the state's: HIT must sit at its rail in each window
    if {[lindex [dict get $idd low] 1] > 0.1*$vdd} { error "HIT not low in the idle-current window" }
    if {[lindex [dict get $idd high] 1] < 0.9*$vdd} { error "HIT not high in the high-current window" }

    set trip [dict create]
    foreach dir {up down} {
        set all [dict get $trials $dir]
        if {[llength $all] != 19} { error "$dir: [llength $all] trials, expected 15 bisection and 4 R18 trials" }
        set on {}; set off {}
        foreach r [lrange $all 0 14] {
            lassign $r lev d ext fin
            if {$fin > 0.5*$vdd} { lappend on $d } else { lappend off $d }
        }
        if {![llength $on] || ![llength $off]} { error "$dir: the bisection never changed HIT's state" }
        # either way, HIT high at the end means SHO - VTHL above that trip point
        set a [tcl::mathfunc::max {*}$off]; set b [tcl::mathfunc::min {*}$on]
        if {$b < $a || $b - $a > 0.01} { error "$dir: the bisection's bracket is [expr {$a}] .. [expr {$b}] mV" }
        dict set trip $dir [expr {0.5*($a + $b)}]
    }
    set worst 0.0; set n 0
    foreach dir {up down} {
        set tp [dict get $trip $dir]
        foreach r [dict get $trials $dir] {
            lassign $r lev d ext fin
            if {abs($d - $tp) > 0.1 + 1e-6} { continue }
            incr n
            foreach v [list $ext $fin] {
                set dist [expr {min(abs($v), abs($vdd - $v))/$vdd}]
                if {$dist > $worst} { set worst $dist }
            }
        }
    }
    if {$n < 8} { error "only $n trials within 0.1 mV of the trip points" }
    # the pulses: for each goal, the bracket of its bisection in peak SHO - VTHL
    set band [dict create]
    foreach g {1 2 3} {
        set on {}; set off {}
        foreach r $pulses {
            lassign $r goal amp dpk hmax fin w
            if {$goal != $g} { continue }
            if {$fin > 0.1*$vdd} { error "HIT still high at the end of the pulse trial of $amp mV" }
            switch $g {
                1 { set met [expr {$hmax > 0.1*$vdd}] }
                2 { set met [expr {$hmax > 0.9*$vdd}] }
                3 { set met [expr {$w > 200}] }
            }
            if {$met} { lappend on $dpk } else { lappend off $dpk }
        }
        if {[llength $on] + [llength $off] != 20} { error "pulses, goal $g: [expr {[llength $on] + [llength $off]}] trials, expected 20" }
        if {![llength $on] || ![llength $off]} { error "pulses, goal $g: the bisection never changed the outcome" }
        set a [tcl::mathfunc::max {*}$off]; set b [tcl::mathfunc::min {*}$on]
        if {$b < $a || $b - $a > 0.001} { error "pulses, goal $g: the bisection's bracket is $a .. $b mV" }
        dict set band $g [expr {0.5*($a + $b)}]
    }
    if {[llength $kicks] < 1} { error "no kickback record (no R18 trial fired going up)" }
    set kick {0.0 0.0 0.0}
    foreach r $kicks {
        set new {}
        foreach k {0 1 2} {
            lappend new [expr {max([lindex $kick $k], [lindex $r [expr {2*$k}]], [lindex $r [expr {2*$k+1}]])}]
        }
        set kick $new
    }
    # ripple: the smallest D below the upper trip point at which HIT stayed low, against the largest at
    # which it fired; D from the trip point and the trial's measured SHO - VTHL before the ripple
    if {[llength $ripple] != 12} { error "[llength $ripple] ripple trials, expected 12" }
    set fired {}; set held {}
    foreach r $ripple {
        lassign $r dd d hmax
        set dm [expr {[dict get $trip up] - $d}]
        if {$hmax > 0.5*$vdd} { lappend fired $dm } else { lappend held $dm }
    }
    if {![llength $held]} { error "ripple: HIT fired even 3 mV below the trip point" }
    set rshift [tcl::mathfunc::min {*}$held]
    if {[llength $fired]} {
        set a [tcl::mathfunc::max {*}$fired]
        if {$a > $rshift} { error "ripple: fired at $a mV below the trip point, held at $rshift" }
        set rshift [expr {0.5*($a + $rshift)}]
    }
    set hi [dict get $trip up]; set lo [dict get $trip down]
    meas::figure runt_frac $worst
    meas::figure trials_near $n
    meas::figure trip_hi_mv $hi
    meas::figure trip_lo_mv $lo
    meas::figure hys_mv [expr {$hi - $lo}]
    meas::figure centre_mv [expr {0.5*($hi + $lo)}]
    meas::figure delay_rise_ns [dict get $dly rise]
    meas::figure delay_fall_ns [dict get $dly fall]
    set p1 [dict get $band 1]
    meas::figure pulse_trip_mv $p1
    meas::figure pulse_runt_band_uv [expr {1000*([dict get $band 2] - $p1)}]
    meas::figure pulse_narrow_band_uv [expr {1000*([dict get $band 3] - $p1)}]
    meas::figure kick_sho_uv [lindex $kick 0]
    meas::figure kick_vbn_uv [lindex $kick 1]
    meas::figure kick_vbp_uv [lindex $kick 2]
    meas::figure ripple_shift_mv $rshift
    meas::figure idd_ua [lindex [dict get $idd low] 0]
    meas::figure idd_high_ua [lindex [dict get $idd high] 0]
}
