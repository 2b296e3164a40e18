# linearity: SHO peaks of 500, 1000, 2000, 3000, 4000, 5000, 6000 e- (one pulse every 25 us, from 5 us);
# worst distance from the least-squares line, % of the 6000 e- peak.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set d [meas::read_wrdata [run_file lin_sho.txt] 1]
    set t [dict get $d x]; set v [dict get $d y1]
    set qs {500 1000 2000 3000 4000 5000 6000}
    set amps {}
    for {set k 0} {$k < 7} {incr k} {
        set t0 [expr {5e-6 + 25e-6*$k}]
        set base [meas::at $t $v [expr {$t0 - 0.1e-6}]]
        lassign [meas::peak $t $v $t0 [expr {$t0 + 10e-6}]] tp vp
        lappend amps [expr {$vp - $base}]
    }
    meas::figure inl_pct [meas::inl_pct $qs $amps]
    meas::figure peak6000_mv [expr {1000*[lindex $amps end]}]
}
