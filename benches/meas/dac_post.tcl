# dac: VTHL - VBL sampled 0.5 us before the end of each code's 10 us (code k from 15 us + 10 us k; code 0
# from the start), steps between adjacent codes, the largest in electrons of this corner (gain from the
# deck's 3000 e- pulse, its charge integrated from the source). Also the mid-code threshold, the smallest step (negative: not monotonic) and
# the trim range.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set p [meas::read_wrdata [run_file dac_pulse.txt] 1]
    set qd [meas::read_wrdata [run_file dac_q.txt] 1]
    set q [meas::charge_e [dict get $qd x] [dict get $qd y1] 4.9e-6 5.1e-6]
    set gain [dict get [meas::pulse_gain [dict get $p x] [dict get $p y1] 5.005e-6 $q 14e-6] gain]
    set d [meas::read_wrdata [run_file dac_d.txt] 1]
    set td [dict get $d x]; set vd [dict get $d y1]
    set vth {}
    for {set k 0} {$k < 32} {incr k} { lappend vth [meas::at $td $vd [expr {24.5e-6 + 10e-6*$k}]] }
    set worst 0.0; set minstep 1e9
    for {set k 1} {$k < 32} {incr k} {
        set s [expr {[lindex $vth $k] - [lindex $vth [expr {$k-1}]]}]
        if {abs($s) > $worst} { set worst [expr {abs($s)}] }
        if {$s < $minstep} { set minstep $s }
    }
    meas::figure step_max_e [expr {$worst/$gain}]
    meas::figure step_min_e [expr {$minstep/$gain}]
    meas::figure thr_code16_e [expr {[lindex $vth 16]/$gain}]
    meas::figure range_e [expr {([lindex $vth 31] - [lindex $vth 0])/$gain}]
}
