# noise: ENC = rms of the .noise density at SHO (integrated here, power law by segment) over the peak gain
# per electron of the same run's transient (its charge integrated from the source). The reset (Mf and its
# floor copy MFF, from IN to CSAO) is counted at no less than 2qIL: its integrated output share against
# the strip's rn, k, is read from the noise summary, and (1 - k) times rn's own output density is added to
# the spectrum (a current of (1 - k) 2qIL at IN). The reset's devices are found by name in the schematic
# core, or by their nets and size in the extracted one (cells.spice of the run). Fails when rn or either
# reset device is missing from the summary. An estimate from .noise: devices are silent in transient.
source [file join [file dirname [file normalize [info script]]] common.tcl]
set core [expr {[llength $argv] ? [lindex $argv 0] : "xafe.xcore"}]
post_main {
    set p [meas::read_wrdata [run_file noise_pulse.txt] 1]
    set qd [meas::read_wrdata [run_file noise_q.txt] 1]
    set q [meas::charge_e [dict get $qd x] [dict get $qd y1] 4.9e-6 5.1e-6]
    set g [meas::pulse_gain [dict get $p x] [dict get $p y1] 5.005e-6 $q 15e-6]
    set n [meas::read_wrdata [run_file noise_spec.txt] 2]
    set sum [meas::read_print [run_file noise_summary.txt]]
    set srn [meas::summary_value $sum onoise_total_r.xsen.rn]
    set reset [meas::reset_devices [run_file cells.spice]]
    set sres 0.0
    foreach d $reset { set sres [expr {$sres + pow([meas::summary_value $sum "onoise_total.m.$core.$d"], 2)}] }
    set k [expr {$sres/pow($srn, 2)}]
    set top [expr {$k < 1.0 ? 1.0 - $k : 0.0}]
    set f [dict get $n x]; set vt [dict get $n y1]; set vr [dict get $n y2]
    set vsum [lmap a $vt b $vr { expr {sqrt($a*$a + $top*$b*$b)} }]
    meas::figure enc_e [meas::enc $f $vsum [dict get $g gain]]
    meas::figure enc_kit_e [meas::enc $f $vt [dict get $g gain]]
    meas::figure gain_uv_per_e [expr {1e6*[dict get $g gain]}]
    meas::figure reset_shot_ratio $k
}
