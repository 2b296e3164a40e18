#!/usr/bin/env tclsh
# The logic's XSPICE view: scripts/json2xspice.tcl refuses a cell type it has no model for
# (tests/cases/gates_unknown_cell.json), and the view that make logic writes counts every HIT edge
# through a whole clock period (tests/cases/xspice_hit_sweep.sp). Needs make logic, ngspice and the kit.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
source [file join $root benches meas hawcs_meas.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hawcs_xspice_test_[pid]]
file mkdir $tmp

set bad [catch {exec tclsh [file join $root scripts json2xspice.tcl] [file join $root tests cases gates_unknown_cell.json] [file join $tmp bad.spice]} msg]
check "json2xspice: a cell type without a model fails" [expr {$bad && [string match {*$_MUX_*} $msg]}]
check "json2xspice: and writes no view" [expr {![file exists [file join $tmp bad.spice]]}]

set fh [open [file join $root tests cases xspice_hit_sweep.sp]]; set deck [read $fh]; close $fh
set deck [string map [list @ROOT@ $root @PDK_ROOT@ $::env(PDK_ROOT)] $deck]
set fh [open [file join $tmp run.sp] w]; puts $fh $deck; close $fh
set fh [open [file join $tmp .spiceinit] w]; puts $fh "set num_threads=1\nset ng_nomodcheck"; close $fh
set ok [expr {![catch {exec sh -c "cd '$tmp' && ngspice -b run.sp > run.log 2>&1"} msg]}]
if {$ok} {
    set fh [open [file join $tmp run.log]]; set log [read $fh]; close $fh
    set ok [expr {![regexp -line {^(Error|ERROR)} $log]}]
}
check "xspice: ngspice runs the sweep deck without an error" $ok
if {$ok && ![catch {meas::read_wrdata [file join $tmp xspice_bits.txt] 1} d]} {
    set count [meas::bits_value [dict get $d y1] 1.8]
    check "xspice: 64 HIT edges stepped through a clock period give COUNT 64 (got $count)" [expr {$count == 64}]
} else {
    check "xspice: the deck wrote COUNT" 0
}
file delete -force $tmp
done
