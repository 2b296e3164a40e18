# power: mean supply current over 10..40 us (three pulse periods of counting) times the corner's supply
# voltage; also the count reached (three pulses: the logic counted while its power was measured).
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    if {![info exists ::env(SIGNOFF_VDD)]} { error "power: SIGNOFF_VDD is not set" }
    set vdd $::env(SIGNOFF_VDD)
    set d [meas::read_wrdata [run_file power_idd.txt] 1]
    set i [meas::mean [dict get $d x] [dict get $d y1] 10e-6 40e-6]
    meas::figure power_uw [expr {1e6*$i*$vdd}]
    meas::figure idd_ua [expr {1e6*$i}]
    set b [meas::read_wrdata [run_file power_bits.txt] 1]
    if {[llength [dict get $b y1]] != 8} { error "power: [llength [dict get $b y1]] bits written, expected 8" }
    meas::figure count [meas::bits_value [dict get $b y1] $vdd]
}
