# Known-answer tests of benches/meas/hawcs_meas.tcl
set here [file dirname [file normalize [info script]]]
source [file join $here testlib.tcl]
source [file join $here .. benches meas hawcs_meas.tcl]
set pi [expr {acos(-1)}]

# --- integrate_psd / enc: white 10 nV/rtHz over 1 Hz..1 MHz is 1e-16*(1e6-1) V^2; 1/f: K ln(f2/f1)
set f {}; set w {}; set p {}
for {set k 0} {$k <= 60} {incr k} { set fk [expr {pow(10, $k/10.0)}]; lappend f $fk; lappend w 1e-8; lappend p [expr {sqrt(1e-14/$fk)}] }
near "integrate white" [meas::integrate_psd $f $w] [expr {1e-16*(1e6-1)}] 1e-6
near "integrate 1/f" [meas::integrate_psd $f $p] [expr {1e-14*log(1e6)}] 1e-6
near "enc = rms/gain" [meas::enc $f $w 2e-5] [expr {sqrt(1e-16*(1e6-1))/2e-5}] 1e-6
check "enc catches a factor of 2 in density" [expr {abs([meas::enc $f [lmap v $w {expr {2*$v}}] 2e-5]/[meas::enc $f $w 2e-5] - 2.0) < 1e-9}]
fails "enc rejects a zero gain" { meas::enc $f $w 0 }
fails "integrate rejects a garbled density" { meas::integrate_psd $f [lreplace $w 3 3 abc] }
fails "integrate rejects unequal lengths" { meas::integrate_psd $f [lrange $w 1 end] }
fails "integrate rejects a frequency out of order" { meas::integrate_psd [lreplace $f 2 2 1e9] $w }

# --- peak / peaking_time: CR-RC (t/tau) exp(1 - t/tau) after t0, tau = 0.9 us, coarse 37 ns grid
set tau 0.9e-6; set t0 5e-6; set tt {}; set yy {}
for {set k 0} {$k < 400} {incr k} {
    set tk [expr {$k*37e-9}]; lappend tt $tk
    set x [expr {($tk-$t0)/$tau}]
    lappend yy [expr {$x > 0 ? 0.07*$x*exp(1-$x) + 1.1 : 1.1}]
}
lassign [meas::peak $tt $yy $t0 1] tp yp
near "peak time of a CR-RC" $tp [expr {$t0+$tau}] 2e-3
near "peak height of a CR-RC" $yp 1.17 1e-4
near "peaking time" [meas::peaking_time $tt $yy $t0 4e-6 14e-6] $tau 1e-2
set neg [lmap v $yy {expr {2.2 - $v}}]
fails "peaking time rejects a pulse of the wrong sign" { meas::peaking_time $tt $neg $t0 4e-6 14e-6 }
fails "peak rejects an empty window" { meas::peak $tt $yy 20 21 }

# --- charge_e / pulse_gain: a 10 ns pulse of 3000 e- integrated; a CR-RC of 69 mV peak over it
set tq {}; set qq {}
for {set k 0} {$k <= 200} {incr k} {
    set tk [expr {4.9e-6 + $k*1e-9}]; lappend tq $tk
    set f [expr {$tk < 5e-6 ? 0.0 : ($tk > 5.01e-6 ? 1.0 : ($tk-5e-6)/10e-9)}]
    lappend qq [expr {$f*3000*1.602176634e-19}]
}
near "charge of 3000 e-" [meas::charge_e $tq $qq 4.95e-6 5.05e-6] 3000 1e-9
fails "charge_e rejects a window before the charge" { meas::charge_e $tq $qq 4.9e-6 4.95e-6 }
set g [meas::pulse_gain $tt $yy $t0 3000 [expr {$t0 + 10e-6}]]
near "pulse gain = peak over charge" [dict get $g gain] [expr {0.07/3000}] 1e-4
near "pulse gain: the charge halved doubles it" [dict get [meas::pulse_gain $tt $yy $t0 1500 [expr {$t0 + 10e-6}]] gain] [expr {0.07/1500}] 1e-4
near "pulse gain: peaking time" [dict get $g tpeak] $tau 1e-2
fails "pulse gain rejects a pulse of the wrong sign" { meas::pulse_gain $tt $neg $t0 3000 14e-6 }
fails "pulse gain rejects a zero charge" { meas::pulse_gain $tt $yy $t0 0 14e-6 }

# --- settled_levels: a plate at 1.80 V that goes to 1.774 V while c is high, with 30 mV glitches
# right at each edge; the levels 100 ns before the edges are the settled ones
set tp {}; set yp {}; set cp {}
for {set k 0} {$k < 4000} {incr k} {
    set tk [expr {$k*10e-9}]; lappend tp $tk
    set ph [expr {int($tk/5e-6) % 2}]
    lappend cp [expr {$ph ? 1.8 : 0.0}]
    set edge [expr {fmod($tk, 5e-6) < 20e-9 && $k > 2}]
    lappend yp [expr {($ph ? 1.774 : 1.80) + ($edge ? 0.03 : 0.0)}]
}
lassign [meas::settled_levels $tp $yp $cp 0.9 100e-9] hi lo
near "settled level with c low" $hi 1.80 1e-9
near "settled level with c high" $lo 1.774 1e-9
check "settled swing is 26 mV, not the glitch's 56 mV" [expr {abs(($hi - $lo) - 0.026) < 1e-9}]
fails "settled_levels needs edges" { meas::settled_levels $tp $yp [lmap v $cp {expr {0.0}}] 0.9 100e-9 }
near "median of an even list" [meas::median {4 1 3 2}] 2.5 1e-12

# --- rising_edges: a 0/1.8 V square of 5 periods from 0; edges at or after 3 us only
set te {}; set ye {}
for {set k 0} {$k < 1000} {incr k} { lappend te [expr {$k*10e-9}]; lappend ye [expr {(($k/100) % 2) ? 1.8 : 0.0}] }
check "rising edges of a square: 5" [expr {[meas::rising_edges $te $ye 0.9 0] == 5}]
check "rising edges after 3 us: 4 (at 3, 5, 7, 9 us)" [expr {[meas::rising_edges $te $ye 0.9 3e-6] == 4}]
check "falling edges are not counted" [expr {[meas::rising_edges $te [lmap v $ye {expr {1.8 - $v}}] 0.9 0.5e-6] == 4}]

# --- sat_margin / read_show_blocks: the larger of vdsat and the overdrive counts, in either order
near "margin with the model's vdsat larger" [meas::sat_margin 0.25 0.058 0.413 0.466] 0.192 1e-9
near "margin with the overdrive larger" [meas::sat_margin 0.193 0.062 0.729 0.621] 0.085 1e-9
near "margin of a PMOS (negative values)" [meas::sat_margin -0.193 -0.062 -0.729 -0.621] 0.085 1e-9
set sb [meas::read_show_blocks [file join [file dirname [info script]] cases show_blocks.txt] {vds vdsat vgs vth gds}]
check "show blocks: two devices, names and roles" [expr {[llength $sb] == 2 && [lindex $sb 1 0] eq "xcore.xcsa.xms" && [lindex $sb 1 1] eq "sat"}]
near "show blocks: a value read" [dict get [lindex $sb 1 2] vgs] 0.729 1e-12
fails "show blocks: a missing vth fails" { meas::read_show_blocks [file join [file dirname [info script]] cases show_blocks_garbled.txt] {vds vdsat vgs vth gds} }
fails "show blocks: a missing file fails" { meas::read_show_blocks [file join [file dirname [info script]] cases no_such.txt] {vds} }

# --- read_print / reset_devices: the reset found by nets and size in an extracted core (not the W=0.42
# anti-latch, not the L=2 look-alike, not the Mpz unit on shi), by name in the schematic core
set cs [file join [file dirname [info script]] cases]
set rd [lsort [meas::reset_devices [file join $cs cells_extracted.spice]]]
check "reset devices of an extracted core: X41 and X57 (got $rd)" [expr {$rd eq [list x41.msky130_fd_pr__pfet_01v8_lvt x57.msky130_fd_pr__pfet_01v8_lvt]}]
set tmpc [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hawcs_cells_[pid].spice]
set fh [open $tmpc w]; puts $fh ".subckt hawcs_rpz VDD VSS IN CSAO SHI VBN\n.ends"; close $fh
check "reset devices of the schematic core by name" [expr {[lindex [meas::reset_devices $tmpc] 0] eq "xrpz.xmf.msky130_fd_pr__pfet_01v8_lvt"}]
set fh [open $tmpc w]; puts $fh ".subckt hawcs_core VDD VSS IN SHO VBL VBP VBN VCP VCN\n.ends"; close $fh
fails "a core without its reset devices fails" { meas::reset_devices $tmpc }
file delete $tmpc
set ps [meas::read_print [file join $cs print_summary.txt]]
near "noise summary value" [meas::summary_value $ps onoise_total_r.xsen.rn] 1.25e-3 1e-12
fails "a missing summary entry fails" { meas::summary_value $ps onoise_total.m.xafe.xcore.xrpz.xmf }
fails "a garbled summary fails" { meas::read_print [file join $cs print_garbled.txt] }

# --- inl_pct: q = {1,2,3}, the middle peak raised by d: LS residual 2d/3, full scale 3 -> 200 d/9 %
set d 0.09
near "inl of one raised point" [meas::inl_pct {1 2 3} [list 1 [expr {2+$d}] 3]] [expr {200.0*$d/9}] 1e-9
near "inl in the other order" [meas::inl_pct {3 2 1} [list 3 [expr {2+$d}] 1]] [expr {200.0*$d/9}] 1e-9
near "inl of a line is 0" [expr {[meas::inl_pct {500 1000 2000 6000} {0.5 1.0 2.0 6.0}] + 1.0}] 1.0 1e-12
set q {500 1000 2000 3000 4000 5000 6000}
near "inl: worst point picked, low end" [meas::inl_pct $q {0.52 1 2 3 4 5 6}] [meas::inl_pct [lreverse $q] [lreverse {0.52 1 2 3 4 5 6}]] 1e-12
check "inl: a larger error gives a larger figure" [expr {[meas::inl_pct $q {0.6 1 2 3 4 5 6}] > [meas::inl_pct $q {0.52 1 2 3 4 5 6}]}]
fails "inl rejects a garbled peak" { meas::inl_pct {1 2 3} {1 x 3} }
fails "inl rejects unequal lists" { meas::inl_pct {1 2 3} {1 2} }

# --- disturbance: d steps by +1 mV and -0.5 mV after the reference; worst |change| 1 mV over 25 uV/e
set t {}; set dd {}
for {set k 0} {$k < 200} {incr k} { lappend t [expr {$k*0.1e-6}]; lappend dd [expr {$k < 100 ? -0.003 : (($k/5)%2 ? -0.002 : -0.0035)}] }
near "disturbance" [meas::disturbance $t $dd 5e-6 10e-6 25e-6] [expr {1e-3/25e-6}] 1e-9
fails "disturbance rejects a zero gain" { meas::disturbance $t $dd 5e-6 10e-6 0 }

# --- phase_margin: T = A / ((1+s/p1)(1+s/p2)), A=1000, p1=1 kHz, p2=2 MHz; expected by bisection
proc tmag {fr} { expr {1000.0/sqrt((1+pow($fr/1e3,2))*(1+pow($fr/2e6,2)))} }
set lo 1e3; set hi 1e9
for {set k 0} {$k < 200} {incr k} { set m [expr {sqrt($lo*$hi)}]; if {[tmag $m] > 1} { set lo $m } else { set hi $m } }
set fc $lo
set pm_want [expr {180.0 - (atan($fc/1e3) + atan($fc/2e6))*180/$pi}]
set ff {}; set mg {}; set ph {}
for {set k 0} {$k <= 600} {incr k} {
    set fr [expr {pow(10, 2 + $k/100.0)}]; lappend ff $fr
    lappend mg [expr {20*log10([tmag $fr])}]
    set phv [expr {-(atan($fr/1e3) + atan($fr/2e6))*180/$pi}]
    lappend ph [expr {$k % 7 == 3 ? $phv + 360 : $phv}]
}
lassign [meas::phase_margin $ff $mg $ph] fcx pm
near "crossover" $fcx $fc 2e-3
near "phase margin, wrapped phase" $pm $pm_want 1e-3
fails "phase margin needs a crossing" { meas::phase_margin $ff [lmap v $mg {expr {$v + 200}}] $ph }
lassign [meas::phase_margin {1e3 1e4 1e5 1e6} {60.0 40.0 20.0 -20.0} {-10.0 170.0 -100.0 -120.0}] fcx pm
near "phase margin past a half turn under the crossing" $pm 70.0 1e-9

# --- bits_value: MSB first
check "bits 101 = 5" [expr {[meas::bits_value {1.8 0.01 1.79} 1.8] == 5}]
check "bits order: 011 = 3, not 6" [expr {[meas::bits_value {0 1.8 1.8} 1.8] == 3}]
check "64 from eight bits" [expr {[meas::bits_value {0 1.8 0 0 0 0 0 0} 1.8] == 64}]
fails "a bit at mid-supply fails" { meas::bits_value {1.8 0.9 0} 1.8 }

# --- mean: ramp 0..2 uA over 0..10 us, window 2..4 us -> 0.6 uA
set t {}; set i {}
for {set k 0} {$k <= 100} {incr k} { lappend t [expr {$k*0.1e-6}]; lappend i [expr {$k*0.02e-6}] }
near "mean of a ramp" [meas::mean $t $i 2e-6 4e-6] 0.6e-6 1e-9
fails "mean rejects a window outside" { meas::mean $t $i 2e-6 20e-6 }

# --- figure: what signoff reads; a value that is no finite number fails
fails "figure rejects a word" { meas::figure count none }
fails "figure rejects inf" { meas::figure count inf }
fails "figure rejects nan" { meas::figure count NaN }
fails "figure rejects 2^2000 bits read as a number" { meas::figure count [expr {2.0**2000}] }

# --- read_wrdata
set tmp [file join [file dirname [info script]] cases wrdata_sample.txt]
set r [meas::read_wrdata $tmp 2]
check "wrdata: two vectors read" [expr {[llength [dict get $r y2]] == 3 && [lindex [dict get $r y2] 2] == 6.0}]
fails "wrdata: wrong vector count fails" { meas::read_wrdata $tmp 3 }
fails "wrdata: missing file fails" { meas::read_wrdata [file join [file dirname $tmp] no_such_file.txt] }
fails "wrdata: garbled file fails" { meas::read_wrdata [file join [file dirname $tmp] wrdata_garbled.txt] }
done
