# linearity: SHO peaks of 500, 1000, 2000, 3000, 4000, 5000, 6000 e- (one pulse every 25 us, from 5 us),
# each charge integrated from the deck's source; worst distance of the peaks from their least-squares
# line against the charges, % of the 6000 e- peak.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set d [meas::read_wrdata [run_file lin_sho.txt] 1]
    set t [dict get $d x]; set v [dict get $d y1]
    set qd [meas::read_wrdata [run_file lin_q.txt] 1]
    set qs {}; set amps {}
    for {set k 0} {$k < 7} {incr k} {
        set t0 [expr {5e-6 + 25e-6*$k}]
        set q [meas::charge_e [dict get $qd x] [dict get $qd y1] [expr {$t0 - 0.1e-6}] [expr {$t0 + 0.1e-6}]]
        lappend qs $q
        lappend amps [dict get [meas::pulse_gain $t $v [expr {$t0 + 5e-9}] $q [expr {$t0 + 10e-6}]] amp]
    }
    meas::figure inl_pct [meas::inl_pct $qs $amps]
    meas::figure peak6000_mv [expr {1000*[lindex $amps end]}]
    meas::figure charge6000_e [lindex $qs end]
}
