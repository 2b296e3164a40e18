# supply: for each of the deck's four transients (1 MHz and 100 kHz ripples from 30 us, board return and
# chip alone), the gain of its own 3000 e- pulse at 5 us (charge integrated from the source), and the
# largest change of d = SHO - VTHL from its value at 29.9 us over every sample from the ripple's first
# edge (30 us) on, in electrons; and HIT's rising edges from 29 us on, which the ripple alone must not
# cause. disturbance_e (1 MHz, board return) is the specification's figure.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set hits 0
    foreach tag {1m_board 1m_chip 100k_board 100k_chip} name {disturbance_e disturbance_chip_e disturbance_100k_e disturbance_100k_chip_e} {
        set r [meas::read_wrdata [run_file supply_$tag.txt] 4]
        set t [dict get $r x]
        set q [meas::charge_e $t [dict get $r y3] 4.9e-6 5.1e-6]
        set g [meas::pulse_gain $t [dict get $r y2] 5.005e-6 $q 15e-6]
        meas::figure $name [meas::disturbance $t [dict get $r y1] 29.9e-6 30e-6 [dict get $g gain]]
        if {![info exists ::env(SIGNOFF_VDD)]} { error "supply: SIGNOFF_VDD is not set" }
        incr hits [meas::rising_edges $t [dict get $r y4] [expr {$::env(SIGNOFF_VDD)/2}] 29e-6]
    }
    meas::figure false_hits $hits
}
