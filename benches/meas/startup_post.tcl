# startup: the bias reference current (voltage across the beta multiplier's resistor) 100 us after VDD
# ramps up in 10 us and in 1 ms, over its operating-point value; the worse ratio is the figure.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set op [meas::read_wrdata [run_file startup_op.txt] 1]
    set vr0 [lindex [dict get $op y1] 0]
    if {$vr0 <= 0} { error "startup: the operating point has no reference current" }
    set worst {}
    foreach f {startup_fast.txt startup_slow.txt} tr {10e-6 1e-3} name {ratio_10us ratio_1ms} {
        set d [meas::read_wrdata [run_file $f] 1]
        set r [expr {[meas::at [dict get $d x] [dict get $d y1] [expr {$tr + 100e-6}]]/$vr0}]
        meas::figure $name $r
        if {$worst eq "" || abs($r-1) > abs($worst-1)} { set worst $r }
    }
    meas::figure iref_ratio $worst
}
