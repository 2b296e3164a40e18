# function: COUNT (8 bits), the trim code found by the search (5 bits) and BUSY at the end of the run,
# from fn_bits.txt (index 0..7 = C7..C0, 8..12 = T4..T0, 13 = BUSY). A bit between 30% and 70% of the
# supply fails.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set d [meas::read_wrdata [run_file fn_bits.txt] 1]
    set b [dict get $d y1]
    if {[llength $b] != 14} { error "function: [llength $b] bits written, expected 14" }
    if {![info exists ::env(SIGNOFF_VDD)]} { error "function: SIGNOFF_VDD is not set" }
    set vdd $::env(SIGNOFF_VDD)
    meas::figure count [meas::bits_value [lrange $b 0 7] $vdd]
    meas::figure trim_code [meas::bits_value [lrange $b 8 12] $vdd]
    meas::figure busy_end [meas::bits_value [lrange $b 13 13] $vdd]
}
