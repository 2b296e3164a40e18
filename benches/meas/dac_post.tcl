# dac: VTHL - VBL sampled 0.5 us before the end of each code's 10 us (code k from 15 us + 10 us k; code 0
# from the start), steps between adjacent codes, the largest in electrons of this corner (gain from the
# deck's 3000 e- pulse). Also the mid-code threshold, the smallest step (negative: not monotonic) and
# the trim range.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set p [meas::read_wrdata [run_file dac_pulse.txt] 1]
    set t [dict get $p x]; set v [dict get $p y1]
    set base [meas::at $t $v 4.9e-6]
    lassign [meas::peak $t $v 5.005e-6 14e-6] tp vp
    set gain [expr {($vp - $base)/3000.0}]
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
