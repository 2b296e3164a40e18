# function: COUNT (8 bits), the trim code found by the search (5 bits) and BUSY at the end of the run,
# from fn_bits.txt (index 0..7 = C7..C0, 8..12 = T4..T0, 13 = BUSY); a bit between 30% and 70% of the
# supply fails. And the threshold's shift under the train (review R17): VTHL - SHO 0.1 us before the 64th
# pulse minus 0.1 us before EN rises (850 us), in electrons over this run's own gain (the first pulse's
# peak over its charge, integrated from the source; pulses at 860 us + k 10 us).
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
    set r [meas::read_wrdata [run_file fn_thr.txt] 3]
    set t [dict get $r x]
    set q [meas::charge_e $t [dict get $r y3] 859.9e-6 860.1e-6]
    set g [dict get [meas::pulse_gain $t [dict get $r y2] 860.005e-6 $q 868e-6] gain]
    set before_en [meas::at $t [dict get $r y1] 849.9e-6]
    set before_64 [meas::at $t [dict get $r y1] [expr {860e-6 + 63*10e-6 - 0.1e-6}]]
    meas::figure thr_shift_e [expr {($before_64 - $before_en)/$g}]
    meas::figure gain_uv_per_e [expr {1e6*$g}]
}
