#!/usr/bin/env tclsh
# HAWCS trim bench (a command bench: one mismatch sample a run). In this sample's netlist and models
# ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the whole channel with its logic in d_cosim:
#   1. a trim search with VCAL set for 1500 e-; the code found, and the test plate's swing (review R7);
#   2. the 50% point of the threshold, by bisection of the strip's charge to 8 e-: each trial loads the
#      code with TRIM_LOAD, enables, injects one pulse and reads COUNT (0 or 1); transients are noiseless,
#      so the 50% point is where the count changes;
#   3. the same at the mid code 16, before trim.
# Every trial deck has the same devices (only .param values change), so all runs see the same sample.
# Prints thr_trimmed_e, thr_untrimmed_e, trim_code, plate_swing_mv. Exits 1 if any run fails.
proc die {msg} { puts stderr "trim: $msg"; exit 1 }
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "$v is not set" }
}
set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
source [file join $root benches meas hawcs_meas.tcl]
set vvp [file join $root build logic hawcs_logic_cosim.vvp]
foreach f [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $vvp] { if {![file exists $f]} { die "missing $f" } }
set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"; close $fh

# one deck: mode search (q unused) or trial (load code, one pulse of q electrons)
proc write_deck {name mode code q} {
    global root dir vvp
    lassign [list [expr {($code>>4)&1}] [expr {($code>>3)&1}] [expr {($code>>2)&1}] [expr {($code>>1)&1}] [expr {$code&1}]] b4 b3 b2 b1 b0
    set tstop [expr {$mode eq "search" ? "0.85m" : "32u"}]
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* HAWCS trim bench: $mode run (code $code, $q e-)"
    puts $fh ".include $::env(SIGNOFF_HEADER)"
    puts $fh ".include $::env(SIGNOFF_NETLIST)"
    # the kit's cells for the logic view's output buffers (the netlist holds those of the front end)
    puts $fh ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    foreach f {spice/hawcs_channel.spice benches/cosim/hawcs_logic_cosim.spice benches/lib/sensor.spice} {
        puts $fh ".include [file join $root $f]"
    }
    puts $fh ".model hawcs_lg d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]"
    puts $fh ".param ithr=200n qcal=1500 ctest=8.2f q=$q issearch=[expr {$mode eq "search"}] ld=[expr {$mode eq "search" ? 0 : 1}]"
    puts $fh ".param b4=$b4 b3=$b3 b2=$b2 b1=$b1 b0=$b0"
    puts $fh {vdd VDD 0 {vdd}
xch VDD 0 IN ITHR VCAL CLK RST_N EN TRIM_START TRIM_LOAD TI4 TI3 TI2 TI1 TI0
+ C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY SHO VTHL hawcs_channel
xsen IN VDD 0 hawcs_sensor
iq 0 IN pulse(0 {q*1.602e-19/10n*(1-issearch)} 20u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCALS 0 {vdd-qcal*1.602e-19/ctest}
rcal VCALS VCAL 1k
ccal VCAL 0 1n
vclk CLKS 0 pulse(0 {vdd} 50n 1n 1n 99n 200n)
rclk CLKS CLK 100
vrst RSTS 0 pwl(0 0 1u 0 1.001u {vdd})
rrst RSTS RST_N 100
vst STS 0 pwl(0 0 5u 0 5.001u {vdd*issearch} 6u {vdd*issearch} 6.001u 0)
rst STS TRIM_START 100
vld LDS 0 pwl(0 0 2u 0 2.001u {vdd*ld} 3u {vdd*ld} 3.001u 0)
rld LDS TRIM_LOAD 100
ven ENS 0 pwl(0 0 5u 0 5.001u {vdd*(1-issearch)})
ren ENS EN 100
vti4 TI4 0 {vdd*b4}
vti3 TI3 0 {vdd*b3}
vti2 TI2 0 {vdd*b2}
vti1 TI1 0 {vdd*b1}
vti0 TI0 0 {vdd*b0}}
    # HIT held at its idle state (0) while the operating point is solved, released at t = 0 (the
    # hysteresis latch stops Newton at ff_hot; docs/design-notes.md)
    puts $fh ".ic v(xch.hit)=0"
    puts $fh ".control\ntran 20n $tstop"
    puts $fh "let n = length(v(c0)) - 1\nlet bits = vector(14)"
    set k 0
    foreach nd {c7 c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 busy} { puts $fh "let bits\[$k\] = v($nd)\[n\]"; incr k }
    # a plot of its own, so that wrdata writes the 14 values and not the time axis
    puts $fh "setplot new\nlet bits = tran1.bits\nwrdata ${name}_bits.txt bits\nsetplot tran1"
    if {$mode eq "search"} { puts $fh "wrdata ${name}_plate.txt v(xch.xafe.xinj.plate)" }
    puts $fh ".endc\n.end"
    close $fh
}
proc run_deck {name} {
    global dir
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} msg]} { die "ngspice failed on $name ($msg); see $dir/$name.log" }
    set fh [open [file join $dir $name.log]]; set log [read $fh]; close $fh
    if {[regexp -line {^(Error|ERROR)[^\n]*} $log m]} { die "$name: $m" }
    return [dict get [meas::read_wrdata [file join $dir ${name}_bits.txt] 1] y1]
}
proc count_of {bits} { global vdd; meas::bits_value [lrange $bits 0 7] $vdd }

# 1. the search
write_deck search search 0 0
set b [run_deck search]
set code [meas::bits_value [lrange $b 8 12] $vdd]
if {[meas::bits_value [lrange $b 13 13] $vdd] != 0} { die "BUSY still high at the end of the search" }
set p [meas::read_wrdata [file join $dir search_plate.txt] 1]
set pv [dict get $p y1]
set swing [expr {1000*([tcl::mathfunc::max {*}$pv] - [tcl::mathfunc::min {*}$pv])}]

# 2, 3. bisection of the charge at which one pulse is counted
set trial 0
proc counts {code q} {
    global trial
    set name trial[incr trial]
    write_deck $name trial $code $q
    set c [count_of [run_deck $name]]
    if {$c > 1} { die "one pulse of $q e- counted $c times (code $code)" }
    return $c
}
# The bracket starts at 1500 +- 512 e- (the aim of the search, and about 3 sigma of the untrimmed
# spread); if the 50% point lies outside it, it opens to 200..4000 e-. A run at 200 e- that counts, or
# one at 4000 e- that doesn't, gives that end as the figure.
proc threshold {code} {
    set lo 988.0; set hi 2012.0
    if {[counts $code $lo]} {
        set hi $lo; set lo 200.0
        if {[counts $code $lo]} { return $lo }
    } elseif {![counts $code $hi]} {
        set lo $hi; set hi 4000.0
        if {![counts $code $hi]} { return $hi }
    }
    while {$hi - $lo > 8.0} {
        set mid [expr {0.5*($lo+$hi)}]
        if {[counts $code $mid]} { set hi $mid } else { set lo $mid }
    }
    return [expr {0.5*($lo+$hi)}]
}
set thr [threshold $code]
set thr16 [threshold 16]
meas::figure thr_trimmed_e $thr
meas::figure thr_untrimmed_e $thr16
meas::figure trim_code $code
meas::figure plate_swing_mv $swing
