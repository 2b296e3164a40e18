# noise: ENC = rms of the .noise density at SHO (integrated here, power law by segment) over the peak gain
# per electron from the same run's transient (3000 e-). An estimate from .noise: devices are silent in
# transient.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set p [meas::read_wrdata [run_file noise_pulse.txt] 1]
    set t [dict get $p x]; set v [dict get $p y1]
    set base [meas::at $t $v 4.9e-6]
    lassign [meas::peak $t $v 5.005e-6 15e-6] tp vp
    set gain [expr {($vp - $base)/3000.0}]
    set n [meas::read_wrdata [run_file noise_spec.txt] 1]
    meas::figure enc_e [meas::enc [dict get $n x] [dict get $n y1] $gain]
    meas::figure gain_uv_per_e [expr {1e6*$gain}]
}
