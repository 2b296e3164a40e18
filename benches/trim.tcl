#!/usr/bin/env tclsh
# HAWCS trim bench, a command bench of one mismatch sample a run: the trim search on the whole channel,
# then the threshold's 50% points at the code it found and at the mid code 16 (row thr_sigma and its
# reported twin). Fails when a run fails or HIT makes a runt.
proc die {msg} { puts stderr "trim: $msg"; exit 1 }
foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT} {
    if {![info exists ::env($v)] || $::env($v) eq ""} { die "$v is not set" }
}
set root [pwd]
set dir $::env(SIGNOFF_DIR)
set vdd $::env(SIGNOFF_VDD)
source [file join $root benches meas hawcs_meas.tcl]
set xlogic [file join $root build logic hawcs_logic_xspice.spice]
foreach f [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $xlogic] { if {![file exists $f]} { die "missing $f" } }
set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"; close $fh

# ITHR at its nominal, the same in both decks (the search deck also sets VCAL for 1500 e- on Ctest)
set ithr 220n
# the search deck: reset, TRIM_START at 5 us, the search to its end with BUSY low (about 815 us)
proc write_search_deck {name nodeset} {
    global root dir xlogic ithr
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* HAWCS trim bench: the trim search"
    puts $fh ".include $::env(SIGNOFF_HEADER)"
    puts $fh ".include $::env(SIGNOFF_NETLIST)"
    # the kit's cells for the logic view's output buffers (the netlist holds those of the front end)
    puts $fh ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    foreach f {spice/hawcs_afe.spice spice/hawcs_channel.spice build/logic/hawcs_logic_xspice.spice benches/lib/sensor.spice} {
        puts $fh ".include [file join $root $f]"
    }
    puts $fh ".param ithr=$ithr qcal=1500 ctest=9.25f fclk=5e6"
    puts $fh {vdd VDD 0 {vdd}
xch VDD 0 IN ITHR VCAL CLK RST_N EN TRIM_START TRIM_LOAD TI4 TI3 TI2 TI1 TI0
+ C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY SHO VTHL hawcs_channel
xsen IN VDD 0 hawcs_sensor
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCALS 0 {vdd-qcal*1.602e-19/ctest}
rcal VCALS VCAL 1k
ccal VCAL 0 1n
* the tester's 5 MHz clock is a digital source inside the logic's view (fclk); CLK is left to its load
vrst RSTS 0 pwl(0 0 1u 0 1.001u {vdd})
rrst RSTS RST_N 100
vst STS 0 pwl(0 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
rst STS TRIM_START 100
vld TRIM_LOAD 0 0
ven EN 0 0
vti4 TI4 0 0
vti3 TI3 0 0
vti2 TI2 0 0
vti1 TI1 0 0
vti0 TI0 0 0}
    # HIT held at its idle state (0) while the operating point is solved, released at t = 0 (the
    # hysteresis latch stops Newton at ff_hot; doc/design-notes.md)
    puts $fh ".ic v(xch.hit)=0"
    # the operating point of the front end at code 16 (the code after reset) as Newton's first guess:
    # from cold, one mismatch sample's ops ended in ngspice's transient fallback with the bias half on
    # and VBL 0.6 V high, and the search found code 0 (doc/design-notes.md)
    puts -nonewline $fh $nodeset
    # KLU: a third less time a search here; this deck runs no .noise. The step ceiling, 250 ns, gives
    # each 1 us pulse at least four points wherever the error control would allow longer steps
    puts $fh ".option klu"
    puts $fh ".control\ntran 20n 0.85m 0 250n"
    puts $fh "let n = length(v(c0)) - 1\nlet bits = vector(14)"
    set k 0
    foreach nd {c7 c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 busy} { puts $fh "let bits\[$k\] = v($nd)\[n\]"; incr k }
    # a plot of its own, so that wrdata writes the 14 values and not the time axis
    puts $fh "setplot new\nlet bits = tran1.bits\nwrdata ${name}_bits.txt bits\nsetplot tran1"
    puts $fh "wrdata ${name}_plate.txt v(xch.xafe.xinj.plate) v(xch.tp)"
    puts $fh ".endc\n.end"
    close $fh
}
proc run_plain {name} {
    global dir
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp > $name.log 2>&1"} msg]} { die "ngspice failed on $name ($msg); see $dir/$name.log" }
    set fh [open [file join $dir $name.log]]; set log [read $fh]; close $fh
    if {[regexp -line {^(Error|ERROR)[^\n]*} $log m]} { die "$name: $m" }
    return $log
}
proc run_deck {name} {
    global dir
    run_plain $name
    return [dict get [meas::read_wrdata [file join $dir ${name}_bits.txt] 1] y1]
}

# 2, 3. the 50% point at the code found and at the mid code 16: the front end alone (the sample's
# hawcs_afe, the kit's buffers holding the trim code and the test plate, the strip model). For each code
# one ngspice process finds the operating point and a second runs the trials from it; every process draws
# the same sample (the same seed, the devices in the same order). Each trial is one pulse of Q electrons
# from the strip model and a transient; HIT going high means counted. The bracket is 200..4000 e- and nine
# halvings leave 7.4 e-; a point that stays at an end is printed as that end.

# the circuit of the threshold decks: the sample's front end, the kit's buffers holding the trim code and the
# test plate, the strip model and its charge source
proc thr_circuit {fh} {
    global root ithr
    puts $fh ".include $::env(SIGNOFF_HEADER)"
    puts $fh ".include $::env(SIGNOFF_NETLIST)"
    puts $fh ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    puts $fh ".include [file join $root spice hawcs_afe.spice]"
    puts $fh ".include [file join $root benches lib sensor.spice]"
    puts $fh ".param ithr=$ithr"
    puts $fh {vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
* the test plate at VDD and the five trim bits through kit buffers, as in the channel; the loop sets B4..B0
xlog VDD 0 B4 B3 B2 B1 B0 TP T4 T3 T2 T1 T0 hawcs_code_logic
cw_tp TP 0 10f
vb4 B4 0 0
vb3 B3 0 0
vb2 B2 0 0
vb1 B1 0 0
vb0 B0 0 0
xsen IN VDD 0 hawcs_sensor
* the strip's charge: a 10 ns current pulse of QE electrons (QE, a source that the loop alters)
vqp QP 0 pulse(0 1 5u 0.5n 0.5n 9.5n 1)
vqe QE 0 1500
bq 0 IN i = v(QP)*v(QE)*1.602e-19/10n
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
.ic v(hit)=0}
    puts $fh ".option klu"
}
proc code_bits {fh c} {
    global vdd
    foreach k {4 3 2 1 0} { puts $fh "alter vb$k dc = [expr {(($c >> $k) & 1) * $vdd}]" }
}
# the operating point at one code, every node's voltage to a file: that code's trials start their own from
# these (.nodeset), which Newton closes in a few iterations where a cold start needs gmin stepping (5 s)
proc write_thr_op_deck {name code} {
    global dir
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* HAWCS trim bench: the operating point at code $code"
    thr_circuit $fh
    puts $fh ".control"
    code_bits $fh $code
    puts $fh "op\nset width=400\nprint all > ${name}_nodes.txt\n.endc\n.end"
    close $fh
}
proc read_nodeset {name} {
    global dir
    set nf [file join $dir ${name}_nodes.txt]
    if {![file exists $nf]} { die "$name: no node voltages; see $dir/$name.log" }
    set fh [open $nf]; set lines [split [read $fh] "\n"]; close $fh
    set nodeset ""
    set nn 0
    foreach ln $lines {
        if {[string trim $ln] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $ln -> nd val]} { die "$name: unparsed line '$ln' in $nf" }
        if {![string is double -strict $val]} { die "$name: not a number in '$ln'" }
        # branch currents and devices' inner nodes (names with #) are not nodes that .nodeset takes
        if {![regexp {^[][A-Za-z0-9_.]+$} $nd]} continue
        append nodeset ".nodeset v($nd)=$val\n"
        incr nn
    }
    if {$nn < 100} { die "$name: only $nn node voltages in $nf" }
    return $nodeset
}
# nine halvings of the strip's charge at one code; each trial starts with reset, which restores the
# .nodeset lines (ngspice reads them for the first operating point after a parse or a reset only) and the
# netlist's sources, and keeps the sample
proc write_thr_deck {name code tag nodeset} {
    global dir vdd
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* HAWCS trim bench: the 50% point of the threshold at code $code"
    thr_circuit $fh
    puts -nonewline $fh $nodeset
    puts $fh ".control"
    puts $fh "set lo = 200\nset hi = 4000\nrepeat 9\n  reset"
    code_bits $fh $code
    puts $fh "  let mid = (\$lo + \$hi)/2\n  set mid = \"\$&mid\"\n  alter vqe dc = \$mid"
    puts $fh "  tran 20n 10u 0 250n\n  meas tran hmax max v(hit) from=4.9u to=10u"
    puts $fh "  if hmax > [expr {$vdd/2}]\n    set hi = \"\$mid\"\n  else\n    set lo = \"\$mid\"\n  end"
    puts $fh "  echo \"trial $tag $code \$mid \$&hmax\"\n  destroy\nend"
    puts $fh "echo \"point $tag \$lo \$hi\""
    puts $fh ".endc\n.end"
    close $fh
}
# 1. the front end's operating point at code 16, first (the search starts from it, its names under xch),
# then the search; 2, 3 below use the same operating point at code 16
write_thr_op_deck thr_op_mid 16
run_plain thr_op_mid
proc search_nodeset {name} {
    set out ""
    foreach ln [split [read_nodeset $name] "\n"] {
        if {![regexp {^\.nodeset v\((\S+)\)=(\S+)$} $ln -> nd val]} continue
        # the thr decks' static code logic, test sources and VCAL (there at VDD) have no match; HIT has its .ic
        if {[regexp {^(xlog\.|b[0-4]$|qp$|qe$|vcal$)} $nd]} continue
        if {$nd eq "hit"} continue
        if {[string match xafe.* $nd] || $nd eq "tp"} { set nd xch.$nd }
        append out ".nodeset v($nd)=$val\n"
    }
    return $out
}
# 1. the search, with VCAL set for 1500 e-: the code found and the test plate's swing (review R7). Both decks
# draw the front end's devices first, so both see the same mismatch sample.
write_search_deck search [search_nodeset thr_op_mid]
set b [run_deck search]
set code [meas::bits_value [lrange $b 8 12] $vdd]
if {[meas::bits_value [lrange $b 13 13] $vdd] != 0} { die "BUSY still high at the end of the search" }
# the plate's swing from its settled levels, 200 ns before each edge of TP (review R19: the maximum minus
# the minimum read a few-ns glitch at the plate's first return, 25 mV against a settled 17 mV)
set p [meas::read_wrdata [file join $dir search_plate.txt] 2]
lassign [meas::settled_levels [dict get $p x] [dict get $p y1] [dict get $p y2] [expr {$vdd/2}] 200e-9] vhi vlo
set swing [expr {1000*($vhi - $vlo)}]

set pts [dict create]
foreach c [list $code 16] tag {trim mid} {
    if {$tag ne "mid"} {
        write_thr_op_deck thr_op_$tag $c
        run_plain thr_op_$tag
    }
    write_thr_deck thr_$tag $c $tag [read_nodeset thr_op_$tag]
    set log [run_plain thr_$tag]
    set trials [regexp -all -inline -line "^trial $tag \\S+ \\S+ \\S+\$" $log]
    if {[llength $trials] != 9} { die "thr_$tag: not nine trials; see $dir/thr_$tag.log" }
    # HIT is a logic level or nothing (review R18): a peak between 10% and 90% of VDD is a runt, and fails
    foreach tr $trials {
        set hmax [lindex $tr end]
        if {![string is double -strict $hmax]} { die "thr_$tag: not a number in '$tr'" }
        if {$hmax > 0.1*$vdd && $hmax < 0.9*$vdd} { die "thr_$tag: HIT made a runt of $hmax V ($tr)" }
    }
    if {![regexp -line "^point $tag (\\S+) (\\S+)\$" $log -> lo hi]} { die "thr_$tag: no result" }
    foreach v [list $lo $hi] { if {![string is double -strict $v]} { die "thr_$tag: not a number: $v" } }
    if {$hi >= 4000} { set p 4000.0 } elseif {$lo <= 200} { set p 200.0 } else { set p [expr {0.5*($lo+$hi)}] }
    dict set pts $tag $p
}
meas::figure thr_trimmed_e [dict get $pts trim]
meas::figure thr_untrimmed_e [dict get $pts mid]
meas::figure trim_code $code
meas::figure plate_swing_mv $swing
