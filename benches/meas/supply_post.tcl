# supply: the 20 mVpp, 1 MHz square ripple starts at 30 us; d = SHO - VTHL; the largest change of d from
# its value at 29.9 us, over samples from 35 us on (after 5 us of ripple), over the peak gain per
# electron from the same deck's 3000 e- pulse at 5 us.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set p [meas::read_wrdata [run_file supply_pulse.txt] 1]
    set t [dict get $p x]; set v [dict get $p y1]
    set base [meas::at $t $v 4.9e-6]
    lassign [meas::peak $t $v 5.005e-6 15e-6] tp vp
    set gain [expr {($vp - $base)/3000.0}]
    set r [meas::read_wrdata [run_file supply_d.txt] 1]
    meas::figure disturbance_e [meas::disturbance [dict get $r x] [dict get $r y1] 29.9e-6 35e-6 $gain]
}
