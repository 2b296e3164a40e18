# pulse: peaking time (charge midpoint 5.005 us to the SHO peak), amplitude and gain of the deck's charge
# (integrated from its source), and the pole-zero undershoot: the lowest SHO from 3 to 30 us after the
# charge, under the baseline before it, in % of the peak (review R12).
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set d [meas::read_wrdata [run_file pulse_sho.txt] 1]
    set t [dict get $d x]; set v [dict get $d y1]
    set qd [meas::read_wrdata [run_file pulse_q.txt] 1]
    set q [meas::charge_e [dict get $qd x] [dict get $qd y1] 4.9e-6 5.1e-6]
    set g [meas::pulse_gain $t $v 5.005e-6 $q 15e-6]
    set base [meas::at $t $v 4.905e-6]
    set low Inf
    foreach ti $t vi $v { if {$ti >= 8.005e-6 && $ti <= 35.005e-6 && $vi < $low} { set low $vi } }
    if {$low == Inf} { error "pulse: no sample from 3 to 30 us after the charge" }
    meas::figure tpeak_us [expr {1e6*[dict get $g tpeak]}]
    meas::figure amp_mv [expr {1000*[dict get $g amp]}]
    meas::figure gain_uv_per_e [expr {1e6*[dict get $g gain]}]
    meas::figure charge_e $q
    meas::figure undershoot_pct [expr {100.0*max(0.0, $base - $low)/[dict get $g amp]}]
}
