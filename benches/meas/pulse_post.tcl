# pulse: peaking time (charge midpoint 5.005 us to the SHO peak) and amplitude of 3000 e-.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set d [meas::read_wrdata [run_file pulse_sho.txt] 1]
    set t [dict get $d x]; set v [dict get $d y1]
    set base [meas::at $t $v 4.9e-6]
    lassign [meas::peak $t $v 5.005e-6 15e-6] tp vp
    meas::figure tpeak_us [expr {1e6*[meas::peaking_time $t $v 5.005e-6 4.9e-6 15e-6]}]
    meas::figure amp_mv [expr {1000*($vp - $base)}]
    meas::figure gain_uv_per_e [expr {1e6*($vp - $base)/3000.0}]
}
