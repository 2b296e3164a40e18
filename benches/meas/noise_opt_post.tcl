# noise_opt: ENC at each point of the tau and width sweeps (integrated .noise density over the 3000 e-
# peak gain of the same point's transient, its charge integrated from the source), with the reset counted
# at no less than 2qIL as in bench noise (its share k against the strip's rn from the point's own summary,
# and (1 - k) of rn's density added); then ENC at the chosen point (tau 1.0, width 121.6 um) over the
# lowest of each sweep. The deck's core is the leaf schematics' (its parameters are swept), so the reset
# is xrpz.xmf and xrpz.xmff by name.
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc enc_point {tag} {
    set p [meas::read_wrdata [run_file ${tag}_pulse.txt] 1]
    set qd [meas::read_wrdata [run_file ${tag}_q.txt] 1]
    set q [meas::charge_e [dict get $qd x] [dict get $qd y1] 4.9e-6 5.1e-6]
    set gain [dict get [meas::pulse_gain [dict get $p x] [dict get $p y1] 5.005e-6 $q 15e-6] gain]
    set sum [meas::read_print [run_file ${tag}_summary.txt]]
    set srn [meas::summary_value $sum onoise_total_r.xsen.rn]
    set sres 0.0
    foreach d {xmf xmff} {
        set sres [expr {$sres + pow([meas::summary_value $sum onoise_total.m.xafe.xcore.xrpz.$d.msky130_fd_pr__pfet_01v8_lvt], 2)}]
    }
    set k [expr {$sres/pow($srn, 2)}]
    set top [expr {$k < 1.0 ? 1.0 - $k : 0.0}]
    set n [meas::read_wrdata [run_file ${tag}_spec.txt] 2]
    set v [lmap a [dict get $n y1] b [dict get $n y2] { expr {sqrt($a*$a + $top*$b*$b)} }]
    return [meas::enc [dict get $n x] $v $gain]
}
post_main {
    foreach {sweep pts chosen} {tau {0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4} 1.0 w {72.96 85.12 97.28 109.44 121.6 133.76 145.92 158.08 170.24} 121.6} {
        set best {}; set at {}
        foreach x $pts {
            set e [enc_point nopt_${sweep}_$x]
            puts [format "# %s %s: ENC %.2f e-" $sweep $x $e]
            if {$best eq "" || $e < $best} { set best $e; set at $x }
            if {$x == $chosen} { set ec $e }
        }
        if {![info exists ec]} { error "noise_opt: the chosen point is not in the $sweep sweep" }
        set name [expr {$sweep eq "tau" ? "tau" : "width"}]
        meas::figure ${name}_ratio [expr {$ec/$best}]
        meas::figure ${name}_best_at $at
        unset ec
    }
}
