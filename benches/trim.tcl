#!/usr/bin/env tclsh
# HAWCS trim bench (a command bench: one mismatch sample a run). In this sample's netlist and models
# ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), the whole channel with its logic in d_cosim:
#   1. a trim search with VCAL set for 1500 e-; the code found, and the test plate's swing (review R7);
#   2. the 50% point of the threshold at the code found, from the front end alone with the code held by
#      kit buffers: a bisection of the strip's charge in one ngspice process; transients are noiseless,
#      so the 50% point is where HIT starts to fire;
#   3. the same at the mid code 16, before trim.
# Both decks draw the front end's devices first, so both see the same mismatch sample.
# Prints thr_trimmed_e, thr_untrimmed_e, trim_code, plate_swing_mv. Exits 1 if any run fails, and if HIT
# makes a runt (a peak between 10% and 90% of VDD) in any trial.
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

# ITHR at its nominal, the same in both decks (the search deck also sets VCAL for 1500 e- on Ctest)
set ithr 220n
# the search deck: reset, TRIM_START at 5 us, the search to its end with BUSY low (about 815 us)
proc write_search_deck {name} {
    global root dir vvp ithr
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* HAWCS trim bench: the trim search"
    puts $fh ".include $::env(SIGNOFF_HEADER)"
    puts $fh ".include $::env(SIGNOFF_NETLIST)"
    # the kit's cells for the logic view's output buffers (the netlist holds those of the front end)
    puts $fh ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
    foreach f {spice/hawcs_afe.spice spice/hawcs_channel.spice benches/cosim/hawcs_logic_cosim.spice benches/lib/sensor.spice} {
        puts $fh ".include [file join $root $f]"
    }
    puts $fh ".model hawcs_lg d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]"
    puts $fh ".param ithr=$ithr qcal=1500 ctest=9.25f"
    puts $fh {vdd VDD 0 {vdd}
xch VDD 0 IN ITHR VCAL CLK RST_N EN TRIM_START TRIM_LOAD TI4 TI3 TI2 TI1 TI0
+ C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY SHO VTHL hawcs_channel
xsen IN VDD 0 hawcs_sensor
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCALS 0 {vdd-qcal*1.602e-19/ctest}
rcal VCALS VCAL 1k
ccal VCAL 0 1n
* the tester's clock: 5 MHz with smooth 3 ns edges (tanh of a sine) through 100 Ohm; its edges set no
* breakpoints, so the time step between them stays at the 50 ns ceiling (a pulse source's corners cut
* it to 0.1 ns and regrow it at every edge: 30 points a clock period, 10 minutes a search). The logic
* sees each edge at the first time point past mid-supply, at most 50 ns late
bclk CLKS 0 v={vdd}/2*(1+tanh(20*sin(2*pi*5e6*(time-50n)-pi/2+0.05)))
rclk CLKS CLK 100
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
    # hysteresis latch stops Newton at ff_hot; docs/design-notes.md)
    puts $fh ".ic v(xch.hit)=0"
    # KLU: a third less time a search here; this deck runs no .noise
    puts $fh ".option klu"
    puts $fh ".control\ntran 20n 0.85m 0 50n"
    puts $fh "let n = length(v(c0)) - 1\nlet bits = vector(14)"
    set k 0
    foreach nd {c7 c6 c5 c4 c3 c2 c1 c0 t4 t3 t2 t1 t0 busy} { puts $fh "let bits\[$k\] = v($nd)\[n\]"; incr k }
    # a plot of its own, so that wrdata writes the 14 values and not the time axis
    puts $fh "setplot new\nlet bits = tran1.bits\nwrdata ${name}_bits.txt bits\nsetplot tran1"
    puts $fh "wrdata ${name}_plate.txt v(xch.xafe.xinj.plate) v(xch.tp)"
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

# 1. the search
write_search_deck search
set b [run_deck search]
set code [meas::bits_value [lrange $b 8 12] $vdd]
if {[meas::bits_value [lrange $b 13 13] $vdd] != 0} { die "BUSY still high at the end of the search" }
# the plate's swing from its settled levels, 200 ns before each edge of TP (review R19: the maximum minus
# the minimum read a few-ns glitch at the plate's first return, 25 mV against a settled 17 mV)
set p [meas::read_wrdata [file join $dir search_plate.txt] 2]
lassign [meas::settled_levels [dict get $p x] [dict get $p y1] [dict get $p y2] [expr {$vdd/2}] 200e-9] vhi vlo
set swing [expr {1000*($vhi - $vlo)}]

# 2, 3. the 50% point at the code found and at the mid code 16: the front end alone (the sample's
# hawcs_afe, the kit's buffers holding the trim code and the test plate, the strip model), one ngspice
# process, so that the models are read once and every trial sees the same sample. Each trial is one
# pulse of Q electrons from the strip model and a transient; HIT going high means counted. The bracket
# is 200..4000 e- and nine halvings leave 7.4 e-; a point that stays at an end is printed as that end.
proc write_thr_deck {name code} {
    global root dir vdd ithr
    set fh [open [file join $dir $name.sp] w]
    puts $fh "* HAWCS trim bench: 50% points of the threshold at codes $code and 16"
    puts $fh ".include $::env(SIGNOFF_HEADER)"
    puts $fh ".include $::env(SIGNOFF_NETLIST)"
    puts $fh ".include [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]"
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
    puts $fh ".control"
    foreach c [list $code 16] tag {trim mid} {
        foreach k {4 3 2 1 0} { puts $fh "alter vb$k dc = [expr {(($c >> $k) & 1) * $vdd}]" }
        puts $fh "set lo = 200\nset hi = 4000\nrepeat 9"
        puts $fh "  let mid = (\$lo + \$hi)/2\n  set mid = \"\$&mid\"\n  alter vqe dc = \$mid"
        puts $fh "  tran 20n 10u\n  meas tran hmax max v(hit) from=4.9u to=10u"
        puts $fh "  if hmax > [expr {$vdd/2}]\n    set hi = \"\$mid\"\n  else\n    set lo = \"\$mid\"\n  end"
        puts $fh "  echo \"trial $tag $c \$mid \$&hmax\"\n  destroy\nend"
        puts $fh "echo \"point $tag \$lo \$hi\""
    }
    puts $fh ".endc\n.end"
    close $fh
}
write_thr_deck thr $code
if {[catch {exec sh -c "cd '$dir' && ngspice -b thr.sp > thr.log 2>&1"} msg]} { die "ngspice failed on thr ($msg); see $dir/thr.log" }
set fh [open [file join $dir thr.log]]; set log [read $fh]; close $fh
if {[regexp -line {^(Error|ERROR)[^\n]*} $log m]} { die "thr: $m" }
set pts [dict create]
foreach tag {trim mid} {
    set trials [regexp -all -inline -line "^trial $tag \\S+ \\S+ \\S+\$" $log]
    if {[llength $trials] != 9} { die "thr: not nine trials at the $tag code; see $dir/thr.log" }
    # HIT is a logic level or nothing (review R18): a peak between 10% and 90% of VDD is a runt, and fails
    foreach tr $trials {
        set hmax [lindex $tr end]
        if {![string is double -strict $hmax]} { die "thr: not a number in '$tr'" }
        if {$hmax > 0.1*$vdd && $hmax < 0.9*$vdd} { die "thr: HIT made a runt of $hmax V ($tr)" }
    }
    if {![regexp -line "^point $tag (\\S+) (\\S+)\$" $log -> lo hi]} { die "thr: no result at the $tag code" }
    foreach v [list $lo $hi] { if {![string is double -strict $v]} { die "thr: not a number: $v" } }
    if {$hi >= 4000} { set p 4000.0 } elseif {$lo <= 200} { set p 200.0 } else { set p [expr {0.5*($lo+$hi)}] }
    dict set pts $tag $p
}
meas::figure thr_trimmed_e [dict get $pts trim]
meas::figure thr_untrimmed_e [dict get $pts mid]
meas::figure trim_code $code
meas::figure plate_swing_mv $swing
