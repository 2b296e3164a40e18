# noise: ENC = rms of the .noise density at SHO (integrated here, power law by segment) over the peak gain
# per electron of the same run's transient (its charge integrated from the source). The deck's second
# .noise carries the reset's shortfall to 2qIL at IN; noise_parts.txt holds the reset's share of the
# strip's shot noise in the kit's model, the added share, and both integrated powers (each must be there
# and positive). An estimate from .noise: devices are silent in transient.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set p [meas::read_wrdata [run_file noise_pulse.txt] 1]
    set qd [meas::read_wrdata [run_file noise_q.txt] 1]
    set q [meas::charge_e [dict get $qd x] [dict get $qd y1] 4.9e-6 5.1e-6]
    set g [meas::pulse_gain [dict get $p x] [dict get $p y1] 5.005e-6 $q 15e-6]
    set n [meas::read_wrdata [run_file noise_spec.txt] 1]
    set parts [dict get [meas::read_wrdata [run_file noise_parts.txt] 1] y1]
    if {[llength $parts] != 4} { error "noise: noise_parts.txt has [llength $parts] values, expected 4" }
    lassign $parts k ktop srn sreset
    foreach {name v} [list "strip's rn" $srn "reset (Mf, MFF)" $sreset] {
        if {$v <= 0} { error "noise: the $name is missing from the noise summary" }
    }
    # the reset and the added resistor together make at least 2qIL: exactly 2qIL where the model fell short
    set want [expr {$k < 1.0 ? 1.0 - $k : 0.0}]
    if {abs($ktop - $want) > 0.01} {
        error "noise: the added reset noise ($ktop of 2qIL) is not the shortfall ($want; model $k)"
    }
    meas::figure enc_e [meas::enc [dict get $n x] [dict get $n y1] [dict get $g gain]]
    meas::figure gain_uv_per_e [expr {1e6*[dict get $g gain]}]
    meas::figure reset_shot_ratio $k
    meas::figure reset_topup_ratio $ktop
}
