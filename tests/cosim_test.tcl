#!/usr/bin/env tclsh
# The logic's simulation view in ngspice (d_cosim, benches/cosim/): HIT edges swept across a clock edge
# must all count (tests/cases/cosim_hit_sweep.sp). Needs make logic, ngspice and the kit.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests testlib.tcl]
source [file join $root benches meas hawcs_meas.tcl]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hawcs_cosim_test_[pid]]
file mkdir $tmp
set fh [open [file join $root tests cases cosim_hit_sweep.sp]]; set deck [read $fh]; close $fh
set deck [string map [list @ROOT@ $root @PDK_ROOT@ $::env(PDK_ROOT)] $deck]
set fh [open [file join $tmp run.sp] w]; puts $fh $deck; close $fh
set fh [open [file join $tmp .spiceinit] w]; puts $fh "set num_threads=1\nset ng_nomodcheck"; close $fh
set ok [expr {![catch {exec sh -c "cd '$tmp' && ngspice -b run.sp > run.log 2>&1"} msg]}]
check "cosim: ngspice runs the sweep deck" $ok
if {$ok && ![catch {meas::read_wrdata [file join $tmp cosim_bits.txt] 1} d]} {
    set count [meas::bits_value [dict get $d y1] 1.8]
    check "cosim: 64 HIT edges swept across a clock edge give COUNT 64 (got $count)" [expr {$count == 64}]
} else {
    check "cosim: the deck wrote COUNT" 0
}
file delete -force $tmp
done
