# noise_opt: ENC at each point of the tau and width sweeps (integrated .noise density over the 3000 e-
# peak gain), then ENC at the chosen point (tau 1.0, width 160 um) over the lowest of each sweep.
source [file join [file dirname [file normalize [info script]]] common.tcl]
proc enc_point {tag} {
    set p [meas::read_wrdata [run_file ${tag}_pulse.txt] 1]
    set qd [meas::read_wrdata [run_file ${tag}_q.txt] 1]
    set q [meas::charge_e [dict get $qd x] [dict get $qd y1] 4.9e-6 5.1e-6]
    set gain [dict get [meas::pulse_gain [dict get $p x] [dict get $p y1] 5.005e-6 $q 15e-6] gain]
    set n [meas::read_wrdata [run_file ${tag}_spec.txt] 1]
    return [meas::enc [dict get $n x] [dict get $n y1] $gain]
}
post_main {
    foreach {sweep pts chosen} {tau {0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4} 1.0 w {96 112 128 144 160 176 192 208 224} 160} {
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
