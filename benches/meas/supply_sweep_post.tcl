# supply_sweep: as bench supply for one ripple frequency: this run's gain from its 3000 e- pulse at 5 us,
# the largest change of SHO - VTHL from its value at 29.9 us over every sample from the first edge (30 us)
# on, in electrons, and HIT's rising edges from 29 us on.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set r [meas::read_wrdata [run_file sweep.txt] 4]
    set t [dict get $r x]
    set q [meas::charge_e $t [dict get $r y3] 4.9e-6 5.1e-6]
    set g [meas::pulse_gain $t [dict get $r y2] 5.005e-6 $q 15e-6]
    meas::figure disturbance_e [meas::disturbance $t [dict get $r y1] 29.9e-6 30e-6 [dict get $g gain]]
    if {![info exists ::env(SIGNOFF_VDD)]} { error "supply_sweep: SIGNOFF_VDD is not set" }
    meas::figure false_hits [meas::rising_edges $t [dict get $r y4] [expr {$::env(SIGNOFF_VDD)/2}] 29e-6]
}
