# holder_start: from zero holder current, the time after which |SHO - VBL| stays under 5 mV, and the
# error at the end (120 ms).
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set d [meas::read_wrdata [run_file holder_start.txt] 1]
    set t [dict get $d x]; set e [dict get $d y1]
    set settle 0.0
    for {set i [expr {[llength $t]-1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $e $i]) >= 5e-3} { set settle [lindex $t $i]; break }
    }
    if {$settle >= [lindex $t end]} { error "holder_start: SHO never came back within 5 mV of VBL" }
    meas::figure start_ms [expr {1000*$settle}]
    meas::figure end_mv [expr {1000*[lindex $e end]}]
}
