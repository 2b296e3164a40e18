# holder_ramp: the largest |SHO - VBL| from the start of the leakage ramp (10 ms) on, and the error at
# the end (150 ms, 40 ms after the ramp).
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set r [meas::read_wrdata [run_file holder_ramp.txt] 1]
    set worst -1.0
    foreach ti [dict get $r x] ei [dict get $r y1] { if {$ti >= 10e-3 && abs($ei) > $worst} { set worst [expr {abs($ei)}] } }
    if {$worst < 0} { error "holder_ramp: no sample after 10 ms" }
    meas::figure max_mv [expr {1000*$worst}]
    meas::figure end_mv [expr {1000*[lindex [dict get $r y1] end]}]
}
