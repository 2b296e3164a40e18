#!/usr/bin/env tclsh
# Datasheet plots from the run folders of a signoff run (schematic figures):
#   tclsh scripts/plot.tcl SPEC_DIR OUT_DIR
# SPEC_DIR is the run's spec folder (build/signoff/hawcs/spec after `signoff run`), holding
# BENCH/CORNER/ with what each deck wrote. Writes pulse.png, noise.png, trim_dac.png and holder.png
# to OUT_DIR with ImageMagick (magick). A missing record fails: no plot is drawn from part of a run.
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches meas hawcs_meas.tcl]
if {[llength $argv] != 2} { puts stderr "usage: tclsh scripts/plot.tcl SPEC_DIR OUT_DIR"; exit 2 }
lassign $argv spec out
file mkdir $out
set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
foreach f [list $font] { if {![file exists $f]} { puts stderr "plot: no font $f"; exit 1 } }
set corners {tt ss_cold ff_hot}
set colours {tt "#1f4e9c" ss_cold "#2a8a3a" ff_hot "#c0392b"}

proc rec {bench corner file n} {
    global spec
    set p [file join $spec $bench $corner $file]
    if {![file exists $p]} { puts stderr "plot: no record $p"; exit 1 }
    return [meas::read_wrdata $p $n]
}

# Round axis steps: 1, 2 or 5 times a power of ten, about six a side.
proc nice_step {span} {
    set raw [expr {$span/6.0}]
    set p [expr {pow(10, floor(log10($raw)))}]
    foreach m {1 2 5 10} { if {$m*$p >= $raw} { return [expr {$m*$p}] } }
}

# One chart: series is a list of {label colour xs ys}; logx draws x in decades.
proc chart {file title xlabel ylabel series {logx 0}} {
    global font
    set W 720; set H 440; set L 95; set R 20; set T 40; set B 60
    set xmin 1e300; set xmax -1e300; set ymin 1e300; set ymax -1e300
    foreach s $series {
        lassign $s lab col xs ys
        foreach x $xs y $ys {
            if {$logx} { set x [expr {log10($x)}] }
            set xmin [expr {min($xmin,$x)}]; set xmax [expr {max($xmax,$x)}]
            set ymin [expr {min($ymin,$y)}]; set ymax [expr {max($ymax,$y)}]
        }
    }
    if {$ymax == $ymin} { set ymax [expr {$ymin + 1}] }
    set ys_ [nice_step [expr {$ymax-$ymin}]]
    set ymin [expr {$ys_*floor($ymin/$ys_)}]; set ymax [expr {$ys_*ceil($ymax/$ys_)}]
    if {$logx} { set xmin [expr {floor($xmin)}]; set xmax [expr {ceil($xmax)}]; set xs_ 1.0 } else {
        set xs_ [nice_step [expr {$xmax-$xmin}]]
        set xmin [expr {$xs_*floor($xmin/$xs_)}]; set xmax [expr {$xs_*ceil($xmax/$xs_)}]
    }
    set px [list apply {{v xmin xmax L W R} { expr {$L + ($v-$xmin)/($xmax-$xmin)*($W-$L-$R)} }}]
    set py [list apply {{v ymin ymax T H B} { expr {$H - $B - ($v-$ymin)/($ymax-$ymin)*($H-$T-$B)} }}]
    set cmd [list magick -size ${W}x${H} xc:white -font $font -pointsize 13]
    # grid and tick labels
    for {set v $xmin} {$v <= $xmax + 1e-9*abs($xmax-$xmin)} {set v [expr {$v + $xs_}]} {
        set x [{*}$px $v $xmin $xmax $L $W $R]
        lappend cmd -stroke "#dddddd" -draw [format "line %.1f,%d %.1f,%d" $x $T $x [expr {$H-$B}]]
        if {$logx} { set lab [format "1e%d" [expr {round($v)}]] } else { set lab [format "%g" [expr {abs($v) < 1e-12 ? 0 : $v}]] }
        lappend cmd -stroke none -fill black -annotate [format "+%d+%d" [expr {int($x)-12}] [expr {$H-$B+18}]] $lab
    }
    for {set v $ymin} {$v <= $ymax + 1e-9*abs($ymax-$ymin)} {set v [expr {$v + $ys_}]} {
        set y [{*}$py $v $ymin $ymax $T $H $B]
        lappend cmd -stroke "#dddddd" -draw [format "line %d,%.1f %d,%.1f" $L $y [expr {$W-$R}] $y]
        lappend cmd -stroke none -fill black -annotate [format "+%d+%d" 40 [expr {int($y)+5}]] [format "%g" [expr {abs($v) < 1e-12 ? 0 : $v}]]
    }
    lappend cmd -fill none -stroke black -draw "rectangle $L,$T [expr {$W-$R}],[expr {$H-$B}]"
    # curves and legend
    set k 0
    foreach s $series {
        lassign $s lab col xs ys
        set pts {}
        foreach x $xs y $ys {
            if {$logx} { set x [expr {log10($x)}] }
            lappend pts [format "%.1f,%.1f" [{*}$px $x $xmin $xmax $L $W $R] [{*}$py $y $ymin $ymax $T $H $B]]
        }
        lappend cmd -fill none -stroke $col -strokewidth 2 -draw "polyline [join $pts { }]" -strokewidth 1
        set ly [expr {$T + 18 + 18*$k}]
        lappend cmd -stroke $col -strokewidth 2 -draw "line [expr {$W-$R-150}],$ly [expr {$W-$R-125}],$ly" -strokewidth 1
        lappend cmd -stroke none -fill black -annotate +[expr {$W-$R-118}]+[expr {$ly+5}] $lab
        incr k
    }
    lappend cmd -pointsize 15 -annotate +$L+[expr {$T-14}] $title -pointsize 13
    lappend cmd -annotate +[expr {($W)/2-60}]+[expr {$H-14}] $xlabel
    lappend cmd -annotate 270x270+22+[expr {$H/2+60}] $ylabel
    lappend cmd -strip $file
    exec {*}$cmd
    puts "wrote $file"
}

# 1. pulse: SHO minus its baseline, 3000 e-, from the charge's midpoint (5.005 us)
set series {}
foreach c $corners {
    set d [rec pulse $c pulse_sho.txt 1]
    set t [dict get $d x]; set v [dict get $d y1]
    set base [meas::at $t $v 4.9e-6]
    set xs {}; set ys {}
    foreach ti $t vi $v { if {$ti >= 4e-6 && $ti <= 13e-6} { lappend xs [expr {1e6*($ti-5.005e-6)}]; lappend ys [expr {1000*($vi-$base)}] } }
    lappend series [list $c [dict get $colours $c] $xs $ys]
}
chart [file join $out pulse.png] "SHO, 3000 e- from the strip model (bench pulse)" "time from the charge's midpoint (us)" "SHO - baseline (mV)" $series

# 2. noise: output density at SHO
set series {}
foreach c $corners {
    set d [rec noise $c noise_spec.txt 1]
    set xs {}; set ys {}
    foreach f [dict get $d x] v [dict get $d y1] { if {$f >= 1e3 && $f <= 1e8} { lappend xs $f; lappend ys [expr {1e6*$v}] } }
    lappend series [list $c [dict get $colours $c] $xs $ys]
}
chart [file join $out noise.png] "Output noise density at SHO (bench noise, .noise)" "frequency (Hz)" "uV/rtHz" $series 1

# 3. threshold against trim code, in electrons of each corner (bench dac)
set series {}
foreach c $corners {
    set p [rec dac $c dac_pulse.txt 1]
    set t [dict get $p x]; set v [dict get $p y1]
    set base [meas::at $t $v 4.9e-6]
    lassign [meas::peak $t $v 5.005e-6 14e-6] tp vp
    set gain [expr {($vp - $base)/3000.0}]
    set d [rec dac $c dac_d.txt 1]
    set xs {}; set ys {}
    for {set k 0} {$k < 32} {incr k} {
        lappend xs $k; lappend ys [expr {[meas::at [dict get $d x] [dict get $d y1] [expr {24.5e-6 + 10e-6*$k}]]/$gain}]
    }
    lappend series [list $c [dict get $colours $c] $xs $ys]
}
chart [file join $out trim_dac.png] "Threshold against trim code, ITHR 100 nA (bench dac)" "trim code" "VTHL - VBL over gain (e-)" $series

# 4. baseline holder starting from zero current (bench holder_start)
set series {}
foreach c $corners {
    set d [rec holder_start $c holder_start.txt 1]
    set xs {}; set ys {}
    set k 0
    foreach ti [dict get $d x] v [dict get $d y1] { if {[incr k] % 5 == 0} { lappend xs [expr {1000*$ti}]; lappend ys [expr {1000*$v}] } }
    lappend series [list $c [dict get $colours $c] $xs $ys]
}
chart [file join $out holder.png] "Baseline holder from zero current (bench holder_start)" "time (ms)" "SHO - VBL (mV)" $series
