# hawcs_core: the drawn core (charge amplifier, reset and pole-zero pair, shaper), Magic Tcl.
# Run by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/hawcs_core.tcl
# Reads every device's W, L, nf (and MIM and resistor sizes) from build/core/hawcs_core.spice, the
# one-file schematic of `make netlist`, so that the layout and the schematic stay in step; writes
# build/layout/hawcs_core.gds (the generated device cells go to build/layout/mag, and every stub of
# every channel to build/layout/stubs.txt). A device that no table below places stops the script.
#
# Floorplan (x right, y up; um):
#   band, at the bottom, one column on the IN line x = xin, bottom to top:
#     the Mf/Mpz array (Mf at its centre), the input device XM1 (gate bars across its top and bottom),
#     the MIM array (Cf at its centre, 100 Cpz units around it, a ring of dummies);
#     to the right of the band, the VGF and VFL capacitors of hawcs_rpz in columns.
#   above it, rows of devices no wider than the band, packed from the blocks' tables below (which list
#   every device of the schematic by its instance name), each with a routing channel of M3 tracks above it;
#   at the top, four rows of the shaper's quiet nets (filter, holder inputs, holder output, hold-off) in a fixed order,
#   each ending at the right spine. Every device hangs from its row's top.
#   spines: one vertical M4 trunk for each net that leaves a channel, at the right for the nets that ride
#   VDD (then VDD, then the switching nets), at the left for the nets held from VSS (then VSS); ports are
#   labelled there.
# Wiring: each device terminal rises on a short M2 stub (M4 for MIM plates) to its net's M3 track in the
# channel above its row; a track that leaves the channel runs to its trunk. The supply's ripple orders
# them (see Channels): a net that rides VDD never lies beside one held from VSS, and has VDD under it
# (M1 under its tracks and the right spine; n-well and M1 under the band). VDD and VSS have wide tracks and
# trunks, and are also the shields between the shaper's quiet nets and its switching nets.
# IN never enters a channel: it is one straight M4 line from Mf's and Mff's sources up over XM1 (a via
# stack into each gate bar) to Cf's top plate, inside a VDD sleeve on M4 (0.3 um either side, closed at
# Mf's end, open at Cf's), over n-well or VDD metal 3 all the way; the sleeve ties to VDD through that M3
# and the Mf/Mpz array's tap ring. Same-layer VDD on both sides of IN is what stops its fringe field reaching the
# substrate (VSS) and the SHI and CSAO straps beside it.

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(HAWCS_NETLIST)]} { set netlist $env(HAWCS_NETLIST) } else { set netlist [file join $root build core hawcs_core.spice] }
if {[info exists env(HAWCS_OUT)]} { set outdir $env(HAWCS_OUT) } else { set outdir [file join $root build layout] }
set magdir [file join $outdir mag]
file delete -force $magdir [file join $outdir hawcs_core.gds]
file mkdir $magdir
addpath $magdir
set stdmag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]

proc die {msg} { puts stderr "hawcs_core.tcl: $msg"; exit 1 }

#---------------------------------------------------------------------------------------------------
# Schematic: read build/core/hawcs_core.spice and flatten hawcs_core into one list of devices
#---------------------------------------------------------------------------------------------------
proc read_spice {file} {
    set fh [open $file]; set lines {}
    foreach l [split [read $fh] \n] {
        if {[string match +* $l]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
    }
    close $fh
    set subs [dict create]; set cur ""
    foreach l $lines {
        set l [string trim $l]
        if {$l eq "" || [string match {\**} $l]} continue
        set lc [string tolower $l]
        if {[string match ".subckt *" $lc]} {
            set w [regexp -all -inline {\S+} $l]; set cur [lindex $w 1]; set ports {}; set pars {}
            foreach t [lrange $w 2 end] { if {[regexp {^(\w+)=(.*)$} $t -> k v]} { dict set pars $k $v } else { lappend ports $t } }
            dict set subs $cur [dict create ports $ports params $pars devs {}]
        } elseif {[string match ".ends*" $lc]} { set cur ""
        } elseif {$cur ne "" && [string match x* $lc]} {
            # X name nodes... model k=v...; quoted values may hold spaces
            set parts [split $l ']; set l2 ""
            foreach {out in} $parts { append l2 $out; if {$in ne ""} { append l2 [string map {" " ""} $in] } }
            set toks [regexp -all -inline {\S+} $l2]
            set nodes {}; set pars {}; set model ""
            foreach t [lrange $toks 1 end] {
                if {[regexp {^(\w+)=(.*)$} $t -> k v]} { dict set pars [string tolower $k] [string trim $v '] } else { lappend nodes $t }
            }
            set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
            dict with subs $cur { lappend devs [list [lindex $toks 0] $nodes $model $pars] }
        }
    }
    return $subs
}
proc evalp {expr env} {
    # value of a SPICE parameter expression in the environment env (a dict)
    set e $expr
    foreach k [lsort -decreasing -command {apply {{a b} {expr {[string length $a]-[string length $b]}}}} [dict keys $env]] {
        regsub -all "\\m$k\\M" $e [dict get $env $k] e
    }
    if {[catch {expr "double($e)"} v]} { die "cannot evaluate '$expr' (as '$e')" }
    return $v
}
set subs [read_spice $netlist]
if {![dict exists $subs hawcs_core]} { die "no hawcs_core in $netlist" }
set corepar [dict get $subs hawcs_core params]
set dev [dict create]   ;# flat name (xcsa.XM1) -> {model nodes params}
foreach inst [dict get $subs hawcs_core devs] {
    lassign $inst iname inodes imodel ipars
    set sub [dict get $subs $imodel]
    set penv [dict get $sub params]
    dict for {k v} $ipars { dict set penv $k [evalp $v $corepar] }
    set map [dict create]
    foreach p [dict get $sub ports] n $inodes { dict set map $p $n }
    set pre [string tolower $iname]
    foreach d [dict get $sub devs] {
        lassign $d dname dnodes dmodel dpars
        set nodes {}
        foreach n $dnodes { if {[dict exists $map $n]} { lappend nodes [dict get $map $n] } else { lappend nodes "$pre/$n" } }
        set vals [dict create]
        foreach k {w l nf} { if {[dict exists $dpars $k]} { dict set vals $k [evalp [dict get $dpars $k] $penv] } }
        dict set dev "$pre.$dname" [list $dmodel $nodes $vals]
    }
}
puts "hawcs_core.tcl: [dict size $dev] devices in $netlist"
set placed [dict create]  ;# devices drawn so far; every one of $dev must be drawn once

#---------------------------------------------------------------------------------------------------
# Drawing primitives (um in, Magic internal units of 5 nm out)
#---------------------------------------------------------------------------------------------------
proc i {x} { return [expr {int(round($x / 0.005))}] }
proc r {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { set t $x1; set x1 $x2; set x2 $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box values [i $x1] [i $y1] [i $x2] [i $y2]; paint $layer
}
proc sq {layer x y s} { set h [expr {$s / 2.0}]; r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# vias: drawn contact (cut plus Magic's border) and metal pads that meet the enclosure rules both ways
proc via1 {x y} { sq via1 $x $y 0.26; sq metal1 $x $y 0.32; sq metal2 $x $y 0.32 }
# the same with pads 0.26 wide and 0.32 high, for contact columns closer than 0.46 um (short channels)
proc via1v {x y} { sq via1 $x $y 0.26; foreach m {metal1 metal2} { r $m [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}] } }
proc via2 {x y} { sq via2 $x $y 0.28; sq metal2 $x $y 0.37; sq metal3 $x $y 0.40 }
proc via3 {x y} { sq via3 $x $y 0.32; sq metal3 $x $y 0.40; sq metal4 $x $y 0.40 }
proc via4 {x y} { sq via4 $x $y 1.18; sq metal4 $x $y 1.30; sq metal5 $x $y 1.60 }
proc hw {layer x1 x2 y w} { set h [expr {$w/2.0}]; r $layer $x1 [expr {$y-$h}] $x2 [expr {$y+$h}] }
proc vw {layer x y1 y2 w} { set h [expr {$w/2.0}]; r $layer [expr {$x-$h}] $y1 [expr {$x+$h}] $y2 }
proc lab {name layer x y} { box values [i $x] [i $y] [i $x] [i $y]; label $name FreeSans 100 0 0 0 c $layer }

#---------------------------------------------------------------------------------------------------
# Kit devices: one generated cell per distinct size, its terminals read back from the cell it wrote
#---------------------------------------------------------------------------------------------------
set gencache [dict create]
proc magrects {file} {
    # rectangles of a .mag file by layer, in um
    set fh [open $file]; set txt [read $fh]; close $fh
    set unit 0.01
    if {[regexp {magscale (\d+) (\d+)} $txt -> a b]} { set unit [expr {0.01 * $a / $b}] }
    set out [dict create]; set layer ""
    foreach l [split $txt \n] {
        # the checkpaint layer is Magic's DRC halo, not drawn: leave it out of every extent
        if {[regexp {^<< (\S+) >>} $l -> layer]} { if {$layer eq "checkpaint"} { set layer "" }; continue }
        if {$layer eq ""} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            dict lappend out $layer [list [expr {$a*$unit}] [expr {$b*$unit}] [expr {$c*$unit}] [expr {$d*$unit}]]
        }
    }
    return $out
}
proc bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach q $rects { lassign $q a b c d
        if {$a<$x1} {set x1 $a}; if {$b<$y1} {set y1 $b}; if {$c>$x2} {set x2 $c}; if {$d>$y2} {set y2 $d} }
    return [list $x1 $y1 $x2 $y2]
}
proc gen {kind args} {
    # generated cell for kit device kind with the given parameters: {def geometry}
    global gencache magdir
    set key "$kind $args"
    if {[dict exists $gencache $key]} { return [dict get $gencache $key] }
    load hawcs_scratch -silent
    box 0 0 0 0
    if {$kind eq "sky130_fd_pr__cap_mim_m3_1" && ([dict get $args w] > 30 || [dict get $args l] > 30)} {
        die "MIM $args is over the kit cell's 30 um: draw it as units in the schematic"
    }
    magic::gencell sky130::$kind GENTMP {*}$args
    set def [instance list celldef GENTMP]
    select cell GENTMP; delete
    load $def -silent
    set here [pwd]; cd $magdir; save $def; cd $here
    set g [magrects [file join $magdir $def.mag]]
    load hawcs_core -silent
    snap internal
    dict set gencache $key [list $def $g]
    return [list $def $g]
}
# transforms of Magic's orientations (child point -> parent offset)
proc xf {orient x y} {
    switch -- $orient {
        0 { return [list $x $y] }  v { return [list $x [expr {-$y}]] }  h { return [list [expr {-$x}] $y] }
        180 { return [list [expr {-$x}] [expr {-$y}]] }  90 { return [list $y [expr {-$x}]] }
        270 { return [list [expr {-$y}] $x] }
    }
    die "orientation $orient"
}
proc xfrect {orient ox oy q} {
    lassign $q a b c d
    lassign [xf $orient $a $b] x1 y1; lassign [xf $orient $c $d] x2 y2
    return [list [expr {min($x1,$x2)+$ox}] [expr {min($y1,$y2)+$oy}] [expr {max($x1,$x2)+$ox}] [expr {max($y1,$y2)+$oy}]]
}
proc place {name def orient x y} {
    # the cell def with its origin at (x, y), orientation orient, instance name name
    box values 0 0 0 0
    if {$orient eq "0"} { getcell $def child 0 0 parent [i $x] [i $y] } else { getcell $def $orient child 0 0 parent [i $x] [i $y] }
    identify [string map {. _ / _ [ _ ] _ : _} $name]
}
# A MOS too wide for a row is drawn as parts in parallel, named BASE:K:NF (part K of NF fingers)
proc base {name} { return [lindex [split $name :] 0] }
proc partnf {name} { set p [split $name :]; expr {[llength $p] == 3 ? [lindex $p 2] : int([val $name nf])} }
proc mark {name} {
    global placed dev
    set p [split $name :]
    if {[llength $p] == 3 && [lindex $p 1] != 1} return
    set name [lindex $p 0]
    if {![dict exists $dev $name]} { die "$name is not in the schematic" }
    if {[dict exists $placed $name]} { die "$name drawn twice" }
    dict set placed $name 1
}
proc nets {name} { global dev; return [lindex [dict get $dev [base $name]] 1] }
proc val {name k} { global dev; return [dict get [lindex [dict get $dev [base $name]] 2] $k] }
proc model {name} { global dev; return [lindex [dict get $dev [base $name]] 0] }
proc fmt {v} { return [string trimright [string trimright [format %.3f $v] 0] .] }

load hawcs_core -silent
snap internal

#---------------------------------------------------------------------------------------------------
# Rows: devices side by side, bottoms aligned; each terminal gets a stub {x y net layer} that the
# channel above the row finishes (M2 stubs from a via1 on the terminal, M4 stubs from a MIM plate)
#---------------------------------------------------------------------------------------------------
set GAP 1.6          ;# between devices in a row (over nwell-to-nwell and tap-to-well spacings)
set RESLEG 20.0      ;# longest resistor leg: of 15, 20 and 30 um, 20 gave the smallest cell (make layout)
set RESLEG_OF {xcsa.XRD 40.0}   ;# a longer leg where a ratio needs it (res_cell)
set stubs {}         ;# stubs of the row being drawn
set stublog [open [file join $outdir stubs.txt] w]

proc mos_cell {name} {
    # generated cell and its terminals (child um): cols {x ytop}, gate {x1 x2 y1 y2}, guard {x1 x2 y1 y2}
    set m [model $name]; set nf [partnf $name]
    set w [expr {[val $name w] / int([val $name nf])}]; set l [val $name l]
    lassign [gen $m w [fmt $w] l [fmt $l] nf $nf guard 1 topc 1 botc 0] def g
    set cols {}
    foreach q [concat [expr {[dict exists $g pdiffc] ? [dict get $g pdiffc] : {}}] [expr {[dict exists $g ndiffc] ? [dict get $g ndiffc] : {}}]] {
        lassign $q a b c d; lappend cols [list [expr {($a+$c)/2.0}] [expr {$d + 0.06}]]
    }
    set cols [lsort -real -index 0 $cols]
    if {[llength $cols] != $nf + 1} { die "$name: [llength $cols] contact columns for nf=$nf" }
    lassign [bbox [dict get $g polycont]] gx1 gy1 gx2 gy2
    set tap [expr {[dict exists $g nsubdiffcont] ? "nsubdiffcont" : "psubdiffcont"}]
    set top {}; set ymax -1e9; set rx -1e9
    foreach q [dict get $g $tap] { lassign $q a b c d
        if {$c - $a > $d - $b && $d > $ymax} { set ymax $d; set top $q } }
    foreach q [dict get $g [expr {$tap eq "nsubdiffcont" ? "nsubdiff" : "psubdiff"}]] { set rx [expr {max($rx, [lindex $q 2])}] }
    return [list $def [bbox [concat {*}[dict values $g]]] $cols [list $gx1 $gx2 $gy1 $gy2] $top $rx]
}
proc mos_draw {name ox oy} {
    # place a row MOS with its origin at (ox, oy); join its gate pads, contact its guard ring, make stubs
    global stubs
    lassign [mos_cell $name] def bb cols gate top rx
    place $name $def 0 $ox $oy; mark $name
    lassign [nets $name] nd ng ns nb
    set k 0
    foreach c $cols { lassign $c x yt
        set x [expr {$x+$ox}]; set yv [expr {$yt + $oy - 0.16}]
        via1v $x $yv; lappend stubs [list $x $yv [expr {$k % 2 ? $nd : $ns}] m2]; incr k }
    lassign $gate gx1 gx2 gy1 gy2
    set xg [expr {[lindex $cols 0 0] - 0.5 + $ox}]; set yg [expr {($gy1+$gy2)/2.0 + $oy}]
    r metal1 [expr {$xg - 0.16}] [expr {$gy1 - 0.03 + $oy}] [expr {$gx2 + 0.06 + $ox}] [expr {$gy2 + 0.03 + $oy}]
    via1 $xg $yg; lappend stubs [list $xg $yg $ng m2]
    lassign $top a b c d
    r viali [expr {$a+$ox}] [expr {$b+$oy}] [expr {$c+$ox}] [expr {$d+$oy}]
    r metal1 [expr {$a - 0.06 + $ox}] [expr {$b - 0.03 + $oy}] [expr {$rx + $ox}] [expr {$d + 0.03 + $oy}]
    set xb [expr {$rx - 0.2 + $ox}]
    if {$xb - ([lindex $cols end 0] + $ox) < 0.43} { die "$name: no room for the guard ring's stub" }
    via1 $xb [expr {($b+$d)/2.0 + $oy}]; lappend stubs [list $xb [expr {($b+$d)/2.0 + $oy}] $nb m2]
}
proc mim_cell {name} {
    lassign [gen sky130_fd_pr__cap_mim_m3_1 w [fmt [val $name w]] l [fmt [val $name l]]] def g
    lassign [bbox [dict get $g mimcapcontact]] a b c d
    set tp [list [expr {$a-0.005}] [expr {$b-0.005}] [expr {$c+0.005}] [expr {$d+0.005}]]
    lassign [bbox [dict get $g via3]] a b c d
    set bp [list [expr {$a-0.08}] [expr {$b-0.08}] [expr {$c+0.08}] [expr {$d+0.08}]]
    return [list $def [bbox [concat {*}[dict values $g]]] $tp $bp]
}
proc mim_draw {name ox oy} {
    global stubs
    lassign [mim_cell $name] def bb tp bp
    place $name $def 0 $ox $oy; mark $name
    lassign [nets $name] nt nb
    lassign $tp a b c d; lappend stubs [list [expr {($a+$c)/2.0+$ox}] [expr {$d+$oy}] $nt m4]
    lassign $bp a b c d; lappend stubs [list [expr {($a+$c)/2.0+$ox}] [expr {$d+$oy}] $nb m4]
    if {[family $nt] in {R V} && [family $nb] in {R V}} {
        # M1 (VDD) under a capacitor whose plates both ride VDD: the fringe of its plates' edges ends on
        # VDD, not on the substrate (an n-well takes only their area: Magic gives the fringe to the
        # substrate through it); its own VDD stub at the left
        lassign $bb a b c d
        r metal1 [expr {$a + $ox - 0.6}] [expr {$b + $oy - 0.4}] [expr {$c + $ox + 0.6}] [expr {$d + $oy}]
        set x [expr {$a + $ox - 0.3}]; set y [expr {$d + $oy - 0.3}]
        via1 $x $y; lappend stubs [list $x $y VDD m2]
    }
}
proc res_cell {name} {
    # res_high_po W=0.35 as an even number of equal straight legs (the generator's nx, no snake) that
    # the script joins in series on M1, alternately at the bottom and at the top: both ends at the top
    # Each leg is a device of its own with its own heads, which the kit's model counts (345.8 Ohm/sq
    # over w + 0.156 um, about 0.72 um of body at W = 0.35, and 0.247 um of end): nx legs add nx - 1
    # heads and ends to the schematic's one device. A ratio of two resistors holds when both gain the
    # same share: the CSA's degenerated sink mirror, 515.6 um (XRD) against 39.66 um (XRS), as 26 and 2
    # legs gained 4.8% and 2.4%, which moved its current 2.2%, IN 1.2 mV under SHI, and the pole-zero
    # ratio 4% at ff_hot (doc/design-notes.md). XRD is drawn in 14 legs of 36.8 um: 2.4%, as XRS.
    global RESLEG RESLEG_OF
    set L [val $name l]
    set lmax [expr {[dict exists $RESLEG_OF $name] ? [dict get $RESLEG_OF $name] : $RESLEG}]
    set nx [expr {2 * int(ceil($L / (2.0 * $lmax)))}]
    set leg [expr {round($L / $nx / 0.005) * 0.005}]
    lassign [gen sky130_fd_pr__res_high_po_0p35 l [fmt $leg] nx $nx guard 0] def g
    set ends {}
    foreach q [dict get $g xpolycontact] { lappend ends $q }
    set ends [lsort -real -index 0 $ends]
    if {[llength $ends] != 2 * $nx} { die "$name: [llength $ends] resistor ends for $nx legs" }
    return [list $def [bbox [concat {*}[dict values $g]]] $ends $nx]
}
proc res_draw {name ox oy} {
    global stubs
    lassign [res_cell $name] def bb ends nx
    place $name $def 0 $ox $oy; mark $name
    lassign [nets $name] np nm nb
    # ends by leg: {bottom top}
    set legs {}
    foreach {e1 e2} $ends {
        if {[lindex $e1 1] > [lindex $e2 1]} { set t $e1; set e1 $e2; set e2 $t }
        lappend legs [list $e1 $e2]
    }
    for {set k 0} {$k < $nx - 1} {incr k} {
        set w [expr {$k % 2 ? 1 : 0}]
        lassign [lindex $legs $k $w] a b c d; lassign [lindex $legs [expr {$k+1}] $w] - - c2 -
        r metal1 [expr {$a+$ox}] [expr {$b+$oy+0.05}] [expr {$c2+$ox}] [expr {$d+$oy-0.05}]
    }
    foreach k [list 0 [expr {$nx-1}]] n [list $np $nm] {
        lassign [lindex $legs $k 1] a b c d
        set x [expr {($a+$c)/2.0+$ox}]; set y [expr {$d+$oy-0.3}]
        via1 $x $y; lappend stubs [list $x $y $n m2]
    }
    if {$nb eq "VDD"} {
        # body on an n-well tied to VDD: taps at most 20 um apart in a row along the bottom and at the
        # top corners, joined on M1 round the bottom and the sides, the stub at the top right. Magic
        # checks a well's tap (nwell.4) within a window: one tap at one end of Rsh's 120 um well was
        # missed from its far end
        lassign $bb a b c d
        set a [expr {$a+$ox}]; set b [expr {$b+$oy}]; set c [expr {$c+$ox}]; set d [expr {$d+$oy}]
        r nwell [expr {$a-2.0}] [expr {$b-1.8}] [expr {$c+2.0}] [expr {$d+0.6}]
        set xl [expr {$a-1.2}]; set xr [expr {$c+1.2}]; set yb [expr {$b-0.9}]; set yt [expr {$d-0.6}]
        set n [expr {int(ceil(($xr - $xl) / 20.0))}]
        for {set k 0} {$k <= $n} {incr k} { ntap1 [expr {$xl + $k*($xr - $xl)/$n}] $yb }
        ntap1 $xl $yt
        hw metal1 $xl $xr $yb 0.32; vw metal1 $xl $yb $yt 0.32; vw metal1 $xr $yb $yt 0.32
        ntap $xr $yt
        lappend stubs [list $xr $yt VDD m2]
    }
}
proc ntap {x y} {
    # one n-tap contact to M1 with a via1 on it
    sq nsubdiff $x $y 0.57; sq nsubdiffcont $x $y 0.17
    r locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    sq viali $x $y 0.17; via1 $x $y
}
proc ntap1 {x y} {
    # one n-tap contact to M1
    sq nsubdiff $x $y 0.57; sq nsubdiffcont $x $y 0.17
    r locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    sq viali $x $y 0.17; sq metal1 $x $y 0.32
}
proc ptap {x y} {
    sq psubdiff $x $y 0.57; sq psubdiffcont $x $y 0.17
    r locali [expr {$x-0.085}] [expr {$y-0.165}] [expr {$x+0.085}] [expr {$y+0.165}]
    sq viali $x $y 0.17; via1 $x $y
}
set stdpins [dict create]
proc std_pins {cell} {
    # the kit cell's pins: name -> {x y} of a label on li (first one), rails at y 0 and 2.72
    global stdmag stdpins
    if {[dict exists $stdpins $cell]} { return [dict get $stdpins $cell] }
    set fh [open [file join $stdmag $cell.mag]]; set txt [read $fh]; close $fh
    set p [dict create]
    foreach {- a b c d n} [regexp -all -inline -line {^flabel locali s (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $txt] {
        # of a pin's labels, the one nearest the cells' pin row (y = 1.19 um), clear of both rails
        set xy [list [expr {($a+$c)*0.0025}] [expr {($b+$d)*0.0025}]]
        if {![dict exists $p $n] || abs([lindex $xy 1] - 1.19) < abs([lindex [dict get $p $n] 1] - 1.19)} { dict set p $n $xy }
    }
    regexp {FIXED_BBOX 0 0 (\d+) (\d+)} $txt -> wx wy
    dict set p _w [expr {$wx*0.005}]
    dict set stdpins $cell $p
    return $p
}
proc std_draw {names ox oy} {
    # kit cells abutted in one piece of row, with a tap cell at each end (VGND stub left, VPWR right)
    global stubs
    set x $ox
    place ${ox}_tapl sky130_fd_sc_hd__tapvpwrvgnd_1 0 $x $oy
    via1 [expr {$x+0.23}] [expr {$oy+0.0}]; lappend stubs [list [expr {$x+0.23}] $oy VSS m2]
    set x [expr {$x+0.46}]
    foreach name $names {
        set cell [model $name]; set p [std_pins $cell]
        place $name $cell 0 $x $oy; mark $name
        set sub [lindex [dict get $::subs_std $cell] 0]
        foreach pin $sub n [nets $name] {
            if {![dict exists $p $pin]} continue
            lassign [dict get $p $pin] px py
            set px [expr {$px+$x}]; set py [expr {$py+$oy}]
            sq viali $px $py 0.17; via1 $px $py; lappend stubs [list $px $py $n m2]
        }
        set x [expr {$x + [dict get $p _w]}]
    }
    place ${ox}_tapr sky130_fd_sc_hd__tapvpwrvgnd_1 0 $x $oy
    via1 [expr {$x+0.23}] [expr {$oy+2.72}]; lappend stubs [list [expr {$x+0.23}] [expr {$oy+2.72}] VDD m2]
    return [expr {$x + 0.46}]
}
set subs_std [dict create sky130_fd_sc_hd__inv_1 {{A VGND VNB VPB VPWR Y}} sky130_fd_sc_hd__nand2_1 {{A B VGND VNB VPB VPWR Y}}]

proc kind {name} {
    set m [model $name]
    if {[string match sky130_fd_pr__?fet* $m]} { return mos }
    if {$m eq "sky130_fd_pr__cap_mim_m3_1"} { return mim }
    if {[string match sky130_fd_pr__res_high_po* $m]} { return res }
    if {[string match sky130_fd_sc_hd__* $m]} { return std }
    die "$name: no drawing for model $m"
}
proc cell_bb {name} {
    # bounding box (child um, orientation as drawn in rows) of a row device
    switch [kind $name] {
        mos { return [lindex [mos_cell $name] 1] }
        mim { return [lindex [mim_cell $name] 1] }
        res {
            # a resistor whose body is VDD sits on its own n-well, with its taps round it
            lassign [lindex [res_cell $name] 1] a b c d
            if {[lindex [nets $name] 2] eq "VDD"} { return [list [expr {$a-2.0}] [expr {$b-1.8}] [expr {$c+2.0}] [expr {$d+0.6}]] }
            return [list $a $b $c $d]
        }
    }
}
proc row {x0 y0 names} {
    # draw the row's devices left to right from x0, between y0 and the top of the tallest one, each with
    # its top at the row's top (terminals and stubs are at the devices' tops: the stubs stay short);
    # returns {right top}
    global GAP stubs
    set h 0
    foreach name $names {
        if {![dict exists $::dev [base $name]]} { die "$name is in a table but not in the schematic" }
        if {[kind $name] eq "std"} { set h [expr {max($h, 2.72)}]; continue }
        lassign [cell_bb $name] a b c d; set h [expr {max($h, $d - $b)}]
    }
    set top [expr {$y0 + $h}]
    set x $x0; set i 0; set n [llength $names]
    while {$i < $n} {
        set name [lindex $names $i]
        if {[kind $name] eq "std"} {
            set run {}
            while {$i < $n && [kind [lindex $names $i]] eq "std"} { lappend run [lindex $names $i]; incr i }
            set x [expr {[std_draw $run $x [expr {$top - 2.72}]] + $GAP}]
            continue
        }
        lassign [cell_bb $name] a b c d
        set ox [expr {$x - $a}]; set oy [expr {$top - $d}]
        set k [kind $name]; $::kind_draw($k) $name $ox $oy
        set x [expr {$ox + $c + $GAP}]
        incr i
    }
    return [list $x $top]
}
array set kind_draw {mos mos_draw mim mim_draw res res_draw}

#---------------------------------------------------------------------------------------------------
# Channels: one M3 track per net. The supply's ripple sets their order: the nets that ride VDD (family R)
# and the nets held from VSS (family G) never lie side by side. From the row below upward a channel holds
# the R tracks, VDD, the switching tracks (D), VSS and the G tracks; an R or D track runs right to its trunk in
# the right spine (D beyond VDD), a G track left to its trunk in the left spine, so that no track of one family
# passes a trunk of the other. M1 tied to VDD lies under the R tracks and under the right spine (the
# substrate under them is VSS); the G tracks and the left spine lie over the substrate. VDD and VSS get
# wide tracks and trunks (shields, not current: the core draws about 10 uA).
#---------------------------------------------------------------------------------------------------
set TS 0.3           ;# M3 track spacing
set chans {}         ;# {name y0 top {net y ...} {net {x1 x2} ...} {xmin xmax} {VDD stub x ...} {G, VSS, D stub x ...}}
proc twidth {n} { expr {$n in {VDD VSS} ? 1.0 : 0.4} }
proc channel {cname y0 order} {
    global stubs TS chans
    foreach layer {m2 m4} minsp {0.43 0.7} {
        set s [lsort -real -index 0 [lsearch -all -inline -index 3 $stubs $layer]]
        for {set k 1} {$k < [llength $s]} {incr k} {
            lassign [lindex $s [expr {$k-1}]] xa - na; lassign [lindex $s $k] xb - nb
            if {$na ne $nb && $xb - $xa < $minsp} { die "$cname: stubs of $na and $nb $xa and $xb too close" }
        }
    }
    global stublog
    foreach st $stubs { puts $stublog "$cname $st" }
    set ty [dict create]; set span [dict create]
    set yn [expr {$y0 + 0.5}]
    foreach n $order { set w [twidth $n]; dict set ty $n [expr {$yn + $w/2.0}]; set yn [expr {$yn + $w + $TS}] }
    set xs {}; set vdd {}; set cross {}
    foreach s [lsort -real -index 0 $stubs] {
        lassign $s x y n layer
        if {![dict exists $ty $n]} { die "$cname: no track for net $n" }
        set yt [dict get $ty $n]
        if {$layer eq "m2"} { vw metal2 $x $y $yt 0.2; via2 $x $yt } else { vw metal4 $x $y $yt 0.4; via3 $x $yt }
        if {[info exists last($layer,$n)] && abs($x - $last($layer,$n)) < 0.8} {
            # close stubs of one net: their pads at the track become one piece
            if {$layer eq "m2"} { hw metal2 $last($layer,$n) $x $yt 0.37 } else { hw metal4 $last($layer,$n) $x $yt 0.4 }
        }
        set last($layer,$n) $x
        if {[dict exists $span $n]} { lassign [dict get $span $n] a b; dict set span $n [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
        } else { dict set span $n [list $x $x] }
        lappend xs $x
        if {$n eq "VDD" && $layer eq "m2"} { lappend vdd $x }
        if {$layer eq "m2" && [family $n] in {G S D}} { lappend cross $x }
    }
    set stubs {}
    set top [expr {$yn - $TS + 0.3}]
    lappend chans [list $cname $y0 $top $ty $span [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]] $vdd $cross]
    return $top
}
proc trunkw {n} { expr {$n in {VDD VSS} ? 2.8 : 0.4} }
proc spines {xl xr ports} {
    # the right spine (R trunks from the rows outward, VDD, the switching trunks) from xr rightward, the
    # left spine (G trunks, then VSS) from xl leftward; every net that leaves its channel, and every port,
    # has a trunk. Returns the right spine's outer edge.
    global chans quiet
    set count [dict create]
    foreach c $chans { dict for {n -} [lindex $c 3] { dict incr count $n } }
    set trunks {}
    foreach n $ports { if {[dict exists $count $n]} { lappend trunks $n } }
    foreach n [lsort [dict keys $count]] { if {[dict get $count $n] > 1 && $n ni $trunks} { lappend trunks $n } }
    set R {}; set G {}; set D {}
    foreach n $trunks { switch [family $n] { R { lappend R $n } G { lappend G $n } D { lappend D $n } } }
    # CSAO nearest the rows, SHI next to VDD (the plates of Cpz apart); quiet G trunks beside VSS. Of the
    # others, the nets that carry the pulse first and the holder's nA nodes last, the static ones between
    # (in name order A2's O lay beside the holder's HOB: 10 fF)
    global swing static
    set rq [lmap n $R { expr {$n in $quiet ? $n : [continue]} }]
    set ro [lmap n $R { expr {$n ni $quiet && $n ni {CSAO SHI} ? $n : [continue]} }]
    set ro [concat [lmap n $ro { expr {$n in $swing ? $n : [continue]} }] \
                   [lmap n $ro { expr {$n in $static ? $n : [continue]} }] \
                   [lmap n $ro { expr {$n ni $swing && $n ni $static ? $n : [continue]} }]]
    set rorder [concat [lsearch -all -inline $R CSAO] $ro $rq [lsearch -all -inline $R SHI] VDD]
    set gq [lmap n $G { expr {$n in $quiet ? $n : [continue]} }]
    set go [lmap n $G { expr {$n ni $quiet ? $n : [continue]} }]
    set lorder [concat $go $gq VSS]
    # the switching trunks outermost on the right, beyond VDD: the quiet rows end at the right spine with
    # their switching devices, and those tracks stay short
    set rorder [concat $rorder $D]
    set tx [dict create]
    set x $xr
    foreach n $rorder { set w [trunkw $n]; dict set tx $n [expr {$x + $w/2.0}]; set x [expr {$x + $w + 0.4}] }
    set xend [expr {$x - 0.4}]
    set x $xl
    foreach n $lorder { set w [trunkw $n]; dict set tx $n [expr {$x - $w/2.0}]; set x [expr {$x - $w - 0.4}] }
    set ext [dict create]
    set ylo 1e9; set yhi -1e9
    foreach c $chans {
        lassign $c cname y0 top ty span xmm vdd cross
        lassign $xmm xmin xmax
        dict for {n yt} $ty {
            set f [family $n]
            if {$n eq "VDD"} { set a [expr {$xmin - 0.6}]; set b [dict get $tx VDD]
            } elseif {$n eq "VSS"} { set a [dict get $tx VSS]; set b [expr {$xmax + 0.6}]
            } else {
                if {![dict exists $span $n]} { die "$cname: track $n has no stub" }
                lassign [dict get $span $n] a b
                if {[dict exists $tx $n]} { if {$f in {R D}} { set b [dict get $tx $n] } else { set a [dict get $tx $n] } }
            }
            if {[dict exists $tx $n]} {
                set t [dict get $tx $n]
                if {$n in {VDD VSS}} {
                    foreach dx {-0.9 0 0.9} { via3 [expr {$t + $dx}] $yt }
                    if {$n eq "VDD"} { set b [expr {$b + 1.0}] } else { set a [expr {$a - 1.0}] }
                } else { via3 $t $yt }
                if {[dict exists $ext $n]} { lassign [dict get $ext $n] p q; dict set ext $n [list [expr {min($p,$yt)}] [expr {max($q,$yt)}]]
                } else { dict set ext $n [list $yt $yt] }
            }
            hw metal3 [expr {$a - 0.2}] [expr {$b + 0.2}] $yt [twidth $n]
            set ylo [expr {min($ylo, $yt)}]; set yhi [expr {max($yhi, $yt)}]
        }
        # M1 (VDD) under the R tracks, from the leftmost R stub to the right spine, tied to VDD at every
        # VDD stub of the channel and beside the spine
        set ys {}; set xr0 1e9
        dict for {n yt} $ty { if {[family $n] in {R V}} { lappend ys $yt; if {$n ne "VDD" && [dict exists $span $n]} { set xr0 [expr {min($xr0, [lindex [dict get $span $n] 0])}] } } }
        if {[dict exists $ty VDD] && [llength $ys] > 1} {
            set yv [dict get $ty VDD]
            # (0.55 um above a row's top: 0.28 um from a kit cell's VPWR rail, which overhangs it by 0.24;
            # over the band, into the MIM array's tap line)
            set y1 [expr {max($y0 - ($cname eq "band" ? 0.5 : 0.25), [tcl::mathfunc::min {*}$ys] - 1.2)}]
            set y2 [expr {min($top + 0.3, [tcl::mathfunc::max {*}$ys] + 1.2)}]
            # the floor stops 0.3 um past VDD's centre on the side away from the R tracks
            if {[tcl::mathfunc::max {*}$ys] == $yv} { set y2 [expr {$yv + 0.3}] } elseif {[tcl::mathfunc::min {*}$ys] == $yv} { set y1 [expr {$yv - 0.3}] }
            r metal1 [expr {$xr0 - 1.2}] $y1 [expr {$xr - 1.0}] $y2
            # a slot in the floor under every G, VSS and D stub that crosses it (the substrate, not VDD,
            # under a G stub), slots closer than 0.5 um as one, none within 1.3 um of a VDD stub
            set slots {}
            foreach x [lsort -real $cross] {
                set near 0; foreach v $vdd { if {abs($v - $x) < 0.8 + 0.5} { set near 1 } }
                if {$near} continue
                set a [expr {$x - 0.5}]; set b [expr {$x + 0.5}]
                if {[llength $slots] && $a - [lindex $slots end 1] < 0.5} { lset slots end 1 $b } else { lappend slots [list $a $b] }
            }
            # (the slots stop short of VDD's track, where the floor stays whole and ties every tooth)
            if {$yv > ($y1 + $y2)/2.0} { set s1 $y1; set s2 [expr {$yv - 0.65}] } else { set s1 [expr {$yv + 0.65}]; set s2 $y2 }
            foreach sl $slots { lassign $sl a b
                if {$b < $xr0 - 1.2 || $a > $xr - 1.0} continue
                box values [i $a] [i $s1] [i $b] [i $s2]; erase metal1 }
            foreach x $vdd { if {$x > $xr0 - 1.0} { via1 $x $yv } }
            via1 [expr {$xr - 1.2}] $yv; via2 [expr {$xr - 1.2}] $yv
        }
    }
    # M1 (VDD) under the right spine
    r metal1 [expr {$xr - 1.5}] [expr {$ylo - 1.5}] [expr {$xend + 1.5}] [expr {$yhi + 1.5}]
    dict for {n x} $tx {
        if {![dict exists $ext $n]} { die "spines: trunk $n meets no track" }
        lassign [dict get $ext $n] p q
        vw metal4 $x [expr {$p - 0.6}] [expr {$q + 0.6}] [trunkw $n]
        if {$n in $ports} { lab $n metal4 $x [expr {$q + 0.2}]; port_make $n }
    }
    return $xend
}
proc port_make {n} {
    # the label just made becomes a port, numbered in the order of the schematic's ports
    global ports
    port make [expr {[lsearch $ports $n] + 1}]
}

#---------------------------------------------------------------------------------------------------
# The band: the Mf/Mpz array, the input device XM1 and the MIM array on IN's line, VGF/VFL capacitors
#---------------------------------------------------------------------------------------------------
proc ring_tap {x1 y1 x2 y2} {
    # n-tap ring on M1 (VDD), centre line on the given rectangle
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        r nsubdiff [expr {$a-0.285}] [expr {$b-0.285}] [expr {$c+0.285}] [expr {$d+0.285}]
        r nsubdiffcont [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        r locali [expr {$a-0.17}] [expr {$b-0.17}] [expr {$c+0.17}] [expr {$d+0.17}]
        r viali [expr {$a-0.085}] [expr {$b-0.085}] [expr {$c+0.085}] [expr {$d+0.085}]
        r metal1 [expr {$a-0.175}] [expr {$b-0.175}] [expr {$c+0.175}] [expr {$d+0.175}]
    }
}
proc tap_line {x1 y1 x2 y2} {
    # a straight n-tap line on M1 (VDD), centre line from (x1, y1) to (x2, y2)
    r nsubdiff [expr {$x1-0.285}] [expr {$y1-0.285}] [expr {$x2+0.285}] [expr {$y2+0.285}]
    r nsubdiffcont [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]
    r locali [expr {$x1-0.17}] [expr {$y1-0.17}] [expr {$x2+0.17}] [expr {$y2+0.17}]
    r viali [expr {$x1-0.085}] [expr {$y1-0.085}] [expr {$x2+0.085}] [expr {$y2+0.085}]
    r metal1 [expr {$x1-0.175}] [expr {$y1-0.175}] [expr {$x2+0.175}] [expr {$y2+0.175}]
}
proc same_size {names} {
    set w [val [lindex $names 0] w]; set l [val [lindex $names 0] l]
    foreach n $names { if {[val $n w] != $w || [val $n l] != $l} { die "$n differs in size from [lindex $names 0]" } }
    return [list $w $l]
}
proc units {pattern} {
    # the schematic's devices whose flat names match pattern, in index order
    global dev
    return [lsort -dictionary [lsearch -all -inline -glob [dict keys $dev] $pattern]]
}
proc stack14 {x y} { via1 $x $y; via2 $x $y; via3 $x $y; hw metal3 [expr {$x-0.3}] [expr {$x+0.3}] $y 0.4 }

# IN's M4 pieces; sleeve draws a VDD ring of SW um at SG um around their union, then IN itself
set SG 0.3; set SW 0.4
set inrects {}
proc in4 {x1 y1 x2 y2 {open {}}} {
    # an IN piece; on the sides named in open (l, r, b, t) it runs 0.7 um on into the terminal that it
    # meets there, and its sleeve is left open there (start the piece 0.35 um clear of the terminal)
    global inrects
    lappend inrects [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}] $open]
}
proc sleeve {} {
    global inrects SG SW
    set o [expr {$SG + $SW}]
    foreach q $inrects { lassign $q a b c d p
        set e {}; foreach side {l b r t} { lappend e [expr {$side in $p ? 0 : $o}] }
        lassign $e ol ob or ot
        r metal4 [expr {$a-$ol}] [expr {$b-$ob}] [expr {$c+$or}] [expr {$d+$ot}] }
    foreach q $inrects { lassign $q a b c d
        box values [i [expr {$a-$SG}]] [i [expr {$b-$SG}]] [i [expr {$c+$SG}]] [i [expr {$d+$SG}]]; erase metal4 }
    foreach q $inrects { lassign $q a b c d p
        set e {}; foreach side {l b r t} { lappend e [expr {$side in $p ? 0.7 : 0}] }
        lassign $e ol ob or ot
        r metal4 [expr {$a-$ol}] [expr {$b-$ob}] [expr {$c+$or}] [expr {$d+$ot}] }
}

# --- MIM array: 23 x 7 units of one 3 x 3 um cell (pitch 8.46 x 5.0): Cf at the centre of the 21 x 5
#     active units, 100 Cpz units around it, four spare units at the inner corners (shorted, so that Cpz
#     keeps its centroid on Cf), a ring of dummies at the edges tied to VDD. Tops (SHI) rise on M4
#     straps to a bus in the top inner gap; bottoms (CSAO) fall on M4 straps to a bus in the bottom inner
#     gap, in two halves either side of IN's way out, joined on M2 under it. Every other column is
#     mirrored, so that CSAO straps face CSAO straps and SHI straps face SHI straps across the gaps (less
#     wiring in Cpz than one orientation gives); the centre column is one of the mirrored ones, so that
#     Cf's top plate faces the gap on its right, where IN leaves downward between VDD lines, over VDD.
proc mim_array {xin y0} {
    global stubs
    set cpz [units {xsh.XCPZ\[*\]}]
    if {[llength $cpz] != 100} { die "the MIM array is drawn for 100 Cpz units, the schematic has [llength $cpz]" }
    lassign [same_size [concat xcsa.XCFB $cpz]] w l
    lassign [gen sky130_fd_pr__cap_mim_m3_1 w [fmt $w] l [fmt $l]] def g
    lassign [bbox [dict get $g metal3]] px1 py1 px2 py2
    lassign [bbox [dict get $g mimcapcontact]] ta tb tc td
    set tpx [expr {($ta+$tc)/2.0}]; set tpy2 [expr {$td+0.005}]
    lassign [bbox [dict get $g via3]] a b c d; set bpx [expr {($a+$c)/2.0}]; set bpy2 [expr {$d+0.08}]
    set PX [expr {$px2 - $px1 + 3.6}]; set PY [expr {$py2 - $py1 + 1.6}]
    set NC 23; set NR 7; set cc 11; set rc 3
    set Xc [expr {$xin - $px2 - 1.8}]
    set X0 [expr {$Xc - $cc*$PX}]; set Y0 [expr {$y0 - $py1}]
    set x0 [expr {$X0 + $px1}]
    set k 0
    for {set r 0} {$r < $NR} {incr r} { for {set c 0} {$c < $NC} {incr c} {
        set x [expr {$X0 + $c*$PX}]; set y [expr {$Y0 + $r*$PY}]
        set o [expr {$c % 2 == $cc % 2 ? "h" : "0"}]; set s [expr {$o eq "h" ? -1 : 1}]
        if {$r == 0 || $r == $NR-1 || $c == 0 || $c == $NC-1} { set role vdd
        } elseif {($c == 1 || $c == $NC-2) && $r == 1} { set role csao
        } elseif {($c == 1 || $c == $NC-2) && $r == $NR-2} { set role shi
        } elseif {$c == $cc && $r == $rc} { set role cf
        } else { set role cpz }
        set name "mim_${c}_$r"
        if {$role eq "cf"} { set name xcsa.XCFB; mark $name }
        if {$role eq "cpz"} { set name [lindex $cpz $k]; mark $name; incr k }
        place $name $def $o $x $y
        if {$role in {vdd shi csao}} {
            # dummy: top plate to bottom plate on M4
            r metal4 [expr {$x + $s*$tpx}] [expr {$y-0.5}] [expr {$x + $s*$bpx}] [expr {$y+0.5}]
        }
        if {$role eq "vdd"} {
            # ring: plates linked on M3 to the next ring unit right and up
            if {($r == 0 || $r == $NR-1) && $c < $NC-1} { r metal3 [expr {$x+$px2-0.1}] [expr {$y-0.5}] [expr {$x+$PX+$px1+0.1}] [expr {$y+0.5}] }
            if {($c == 0 || $c == $NC-1) && $r < $NR-1} { r metal3 [expr {$x-0.5}] [expr {$y+$py2-0.1}] [expr {$x+0.5}] [expr {$y+$PY+$py1+0.1}] }
        }
    } }
    # straps of the active columns
    set ybot [expr {$Y0 + $PY + $py1 - 0.8}]            ;# bottom inner gap (CSAO bus)
    set ytop [expr {$Y0 + ($NR-2)*$PY + $py2 + 0.8}]   ;# top inner gap (SHI bus)
    set shix {}; set csx {}
    for {set c 1} {$c < $NC-1} {incr c} {
        set s [expr {$c % 2 == $cc % 2 ? -1 : 1}]; set x [expr {$X0 + $c*$PX}]
        set xs [expr {$x + $s*$tpx}]; set xc [expr {$x + $s*$bpx}]; lappend shix $xs; lappend csx $xc
        # SHI: from the lowest SHI top plate up to the bus (the centre column only above Cf)
        set r1 [expr {$c == $cc ? $rc+1 : 1}]
        if {$c == 1 || $c == $NC-2} { set r1 2 }
        vw metal4 $xs [expr {$Y0 + $r1*$PY - 1.0}] [expr {$ytop + 0.3}] 0.6
        # CSAO: from the highest CSAO bottom plate down to the bus
        set r2 [expr {($c == 1 || $c == $NC-2) ? $NR-3 : $NR-2}]
        vw metal4 $xc [expr {$ybot - 0.3}] [expr {$Y0 + $r2*$PY + $bpy2}] 0.48
    }
    # the centre column's SHI tops below Cf join the next column's strap on M5 in a row gap
    set x4 [expr {$Xc - $tpx}]; set x3 [expr {$Xc - $PX + $tpx}]
    vw metal4 $x4 [expr {$Y0 + $PY}] [expr {$Y0 + ($rc-1)*$PY + 1.0}] 0.6
    set yj [expr {$Y0 + $PY + $py2 + 0.8}]
    via4 $x4 $yj; via4 $x3 $yj; hw metal5 $x3 $x4 $yj 1.6
    # buses and risers to the channel above the band: CSAO's bus in two halves either side of IN's way
    # out, each with its riser; SHI's riser 2.3 um from CSAO's on the left
    set xL [expr {$x0 - 4.0}]; set xS [expr {$x0 - 1.7}]; set xR [expr {$X0 + ($NC-1)*$PX + $px2 + 3.2}]
    hw metal4 [expr {$xL - 0.3}] [expr {$Xc - $bpx + 0.24}] $ybot 0.6
    hw metal4 [expr {$Xc + $PX + $bpx - 0.24}] [expr {$xR + 0.3}] $ybot 0.6
    hw metal4 [expr {$xS - 0.3}] [expr {[tcl::mathfunc::max {*}$shix] + 0.3}] $ytop 0.6
    set yt [expr {$Y0 + ($NR-1)*$PY + $py2}]
    vw metal4 $xL [expr {$ybot - 0.3}] $yt 0.6; lappend stubs [list $xL $yt CSAO m4]
    vw metal4 $xS [expr {$ytop - 0.3}] $yt 0.6; lappend stubs [list $xS $yt SHI m4]
    vw metal4 $xR [expr {$ybot - 0.3}] $yt 0.6; lappend stubs [list $xR $yt CSAO m4]
    lappend stubs [list [expr {$X0 + $tpx}] [expr {$Y0 + ($NR-1)*$PY + $tpy2}] VDD m4]
    # IN: from Cf's top plate right into the gap (the band draws the line down and the sleeve). The
    # sleeve stops 0.35 um short of the plate, so that Cf's unit sees what every Cpz unit sees and its
    # wiring to CSAO stays one hundredth of theirs
    set ycf [expr {$Y0 + $rc*$PY}]
    in4 [expr {$Xc - $ta + 0.35}] [expr {$ycf - 0.3}] [expr {$xin + 0.2}] [expr {$ycf + 0.3}] l
    # VDD on M3 under IN in the gap, from the ring's bottom row (whose M3 link crosses the gap) up past
    # Cf; 1.2 um wide, 1.4 um from the units' top plates (capm.11)
    r metal3 [expr {$xin - 0.6}] $Y0 [expr {$xin + 0.6}] [expr {$ycf + 2.0}]
    # n-taps for the n-well (VDD) that the band draws under the array: a line in every column gap but
    # IN's, one at either side, joined by a line above the array; each gap's line rises to the ring's M3
    # links (VDD) at the bottom and top rows
    set ya [expr {$Y0 + $py1}]; set yz [expr {$Y0 + ($NR-1)*$PY + $py2 + 1.0}]
    set xa [expr {$X0 + $px1 - 1.2}]; set xz [expr {$X0 + ($NC-1)*$PX + $px2 + 1.2}]
    tap_line $xa $ya $xa $yz; tap_line $xz $ya $xz $yz; tap_line $xa $yz $xz $yz
    # and M1 (VDD) under the whole array, the tap lines in it: the fringe of the plates' edges (Cf's and
    # Cpz's top plates, the bottom plates, the straps) ends on VDD, not on the substrate (an n-well takes
    # only their area: Magic gives the fringe to the substrate through it)
    r metal1 [expr {$xa - 0.175}] [expr {$ya - 0.3}] [expr {$xz + 0.175}] [expr {$yz + 0.175}]
    for {set c 0} {$c < $NC-1} {incr c} {
        if {$c == $cc} continue
        set x [expr {$X0 + $c*$PX + $PX/2.0}]
        tap_line $x $ya $x $yz
        foreach r [list 0 [expr {$NR-1}]] { set y [expr {$Y0 + $r*$PY}]; via1 $x $y; via2 $x $y }
    }
    return [list $ycf $Y0 $yt [expr {$xL - 0.3}] [expr {$xR + 0.3}]]
}

# --- Mf/Mpz array: 7 x 15 sites of two units (top gate VGF, bottom gate VFL) with a ring of dummy units
#     (gate, source and drain on VDD) and an n-tap ring. The centre site holds MF over MFF; the others
#     MPZ over MPZF, and the four corner sites are dummies, so each 100 has its unit's centroid. Sources
#     and drains meet M2 straps in the gaps between columns (CSAO and SHI in turn); gates rise to M3 rails.
#     MF's and MFF's sources run on M1 over their own gates to the centre column's middle, where IN rises.
proc pz_array {xin ybot} {
    global stubs
    set names {xrpz.XMF xrpz.XMFF}
    set mpz [units {xrpz.XMPZ\[*\]}]; set mpzf [units {xrpz.XMPZF\[*\]}]
    if {[llength $mpz] != 100 || [llength $mpzf] != 100} { die "the Mf/Mpz array is drawn for 100 + 100 units" }
    lassign [same_size [concat $names $mpz $mpzf]] w l
    lassign [gen sky130_fd_pr__pfet_01v8_lvt w [fmt $w] l [fmt $l] nf 1 guard 0 topc 1 botc 0] def g
    set cx [expr {abs([lindex [lindex [dict get $g pdiffc] 0] 0] + [lindex [lindex [dict get $g pdiffc] 0] 2]) / 2.0}]
    lassign [bbox [dict get $g polycont]] gx1 gy1 gx2 gy2
    set gyc [expr {($gy1+$gy2)/2.0}]
    lassign [bbox [dict get $g pdiff]] dx1 dy1 dx2 dy2
    set NC 9; set NS 15; set cc 4; set sc 7
    set PX 22.6; set P 4.2; set h 1.0; set D 2.5
    set X0 [expr {$xin - $cc*$PX}]
    set yc [expr {$ybot + 1.6 + 0.8 + $gyc + $D + $h + $sc*$P}]
    set xg [expr {$PX / 2.0}]       ;# gap centre from a column centre
    # unit rows: {y orientation site role-row}
    set urows {}
    lappend urows [list [expr {$yc + (0-$sc)*$P - $h - $D}] v -1 dummy]
    for {set s 0} {$s < $NS} {incr s} {
        set ys [expr {$yc + ($s-$sc)*$P}]
        lappend urows [list [expr {$ys - $h}] v $s VFL] [list [expr {$ys + $h}] 0 $s VGF]
    }
    lappend urows [list [expr {$yc + ($NS-1-$sc)*$P + $h + $D}] 0 $NS dummy]
    set k 0; set kf 0
    set ylo [expr {[lindex $urows 0 0] - $gyc - 0.8}]; set yhi [expr {[lindex $urows end 0] + $gyc + 0.8}]
    set xlo [expr {$X0 + $dx1 - 0.8}]; set xhi [expr {$X0 + ($NC-1)*$PX + $dx2 + 0.8}]
    set rails {}
    foreach u $urows { lassign $u y o s rr
        set sg [expr {$o eq "v" ? -1 : 1}]
        for {set c 0} {$c < $NC} {incr c} {
            set x [expr {$X0 + $c*$PX}]
            set corner [expr {($c == 1 || $c == $NC-2) && ($s == 0 || $s == $NS-1)}]
            set dummy [expr {$rr eq "dummy" || $c == 0 || $c == $NC-1 || $corner}]
            if {$dummy} { set name "pz_${c}_[lsearch $urows $u]"
            } elseif {$c == $cc && $s == $sc} { set name [expr {$rr eq "VGF" ? "xrpz.XMF" : "xrpz.XMFF"}]
            } elseif {$rr eq "VGF"} { set name [lindex $mpz $k]; incr k
            } else { set name [lindex $mpzf $kf]; incr kf }
            place $name $def $o $x $y
            if {!$dummy} { mark $name }
            set yg [expr {$y + $sg*$gyc}]
            if {$dummy} {
                # both contacts onto the gate strip
                foreach e {-1 1} {
                    r metal1 [expr {$x + $e*($cx - 0.115)}] [expr {$y - $sg*0.3}] [expr {$x + $e*($gx2 - 0.1)}] [expr {$y + $sg*($gy2 + 0.03)}]
                    r metal1 [expr {$x + $e*($cx + 0.115)}] [expr {$y - $sg*0.3}] [expr {$x + $e*($cx - 0.115)}] [expr {$y + $sg*($gy2 + 0.03)}]
                }
                # to the tap ring: dummy rows through the gate strip, dummy columns through the outer contact
                if {$rr eq "dummy"} {
                    set ye [expr {$sg > 0 ? $yhi : $ylo}]
                    vw metal1 $x $yg $ye 0.3
                } elseif {$c == 0 || $c == $NC-1} {
                    set e [expr {$c == 0 ? -1 : 1}]
                    hw metal1 [expr {$x + $e*$cx}] [expr {$c == 0 ? $xlo : $xhi}] $y 0.3
                } else {
                    # corner site: across the outer gap to the dummy column beside it
                    set e [expr {$c == 1 ? -1 : 1}]
                    hw metal1 [expr {$x + $e*$cx}] [expr {$x + $e*($PX - $cx)}] $y 0.3
                }
                continue
            }
            # active unit: gate to its rail; contacts to the straps in the gaps
            set xv [expr {$rr eq "VGF" ? $x - 3.0 : $x + 3.0}]
            via1 $xv $yg; via2 $xv $yg
            foreach e {-1 1} {
                set gi [expr {$e < 0 ? $c-1 : $c}]       ;# gap index
                set xs [expr {$X0 + $gi*$PX + $xg}]
                if {$c == $cc && $s == $sc && $e < 0} {
                    # Mf, Mff: source on IN, on M1 over the unit to the column's centre
                    hw metal1 [expr {$x - $cx - 0.115}] [expr {$x + 0.15}] $y 0.3
                    continue
                }
                hw metal1 [expr {$x + $e*($cx - 0.115)}] $xs $y 0.3
                via1 $xs $y
            }
        }
        if {$rr ne "dummy"} { lappend rails [list [expr {$y + $sg*$gyc}] $rr] }
    }
    if {$k != 100 || $kf != 100} { die "Mpz array holds $k and $kf units" }
    # IN: the two source strips joined at the centre column (the band raises it to M4)
    vw metal1 $xin [expr {$yc - $h - 0.15}] [expr {$yc + $h + 0.15}] 0.3
    # n-well over the array, tap ring
    r nwell [expr {$xlo - 1.0}] [expr {$ylo - 1.0}] [expr {$xhi + 1.0}] [expr {$yhi + 1.0}]
    ring_tap $xlo $ylo $xhi $yhi
    # n-taps down the middle of every gap on li (under the tabs and straps), into the ring
    for {set gi 0} {$gi < $NC-1} {incr gi} {
        set xs [expr {$X0 + $gi*$PX + $xg}]
        r nsubdiff [expr {$xs-0.285}] $ylo [expr {$xs+0.285}] $yhi
        r nsubdiffcont [expr {$xs-0.085}] [expr {$ylo+0.3}] [expr {$xs+0.085}] [expr {$yhi-0.3}]
        r locali [expr {$xs-0.17}] $ylo [expr {$xs+0.17}] $yhi
    }
    # straps: even gaps CSAO down to a bus below the ring, odd gaps SHI up to a bus above it
    set yb [expr {$ylo - 1.4}]; set yt [expr {$yhi + 1.4}]
    set ya [expr {[lindex $urows 1 0] - 0.5}]; set yz [expr {[lindex $urows end-1 0] + 0.5}]
    for {set gi 0} {$gi < $NC-1} {incr gi} {
        set xs [expr {$X0 + $gi*$PX + $xg}]
        if {$gi % 2 == 0} { vw metal2 $xs [expr {$yb - 0.2}] $yz 0.4 } else { vw metal2 $xs $ya [expr {$yt + 0.2}] 0.4 }
    }
    set xr [expr {$xhi + 1.4}]
    hw metal2 [expr {$X0 + $xg - 0.2}] [expr {$xr + 0.2}] $yb 0.4
    hw metal2 [expr {$X0 + $PX + $xg - 0.2}] [expr {$X0 + ($NC-2)*$PX + $xg + 0.2}] $yt 0.4
    vw metal2 $xr [expr {$yb - 0.2}] [expr {$yt + 2.0}] 0.4; lappend stubs [list $xr [expr {$yt + 2.0}] CSAO m2]
    via1 $xhi $yhi; vw metal2 $xhi $yhi [expr {$yt + 2.0}] 0.2; lappend stubs [list $xhi [expr {$yt + 2.0}] VDD m2]
    # the CSAO bus below the ring and its riser at the right over n-well and M1 joined to the tap ring (VDD),
    # not over the substrate
    r nwell [expr {$xlo - 1.0}] [expr {$yb - 1.0}] [expr {$xr + 1.0}] [expr {$yhi + 1.0}]
    r metal1 [expr {$xlo - 0.175}] [expr {$yb - 0.8}] [expr {$xr + 0.8}] $ylo
    r metal1 $xhi [expr {$yb - 0.8}] [expr {$xr + 0.8}] $yhi
    # gate rails (M3) to two M4 collectors right of the array
    set xcg [expr {$xr + 1.6}]; set xcf [expr {$xr + 3.2}]
    set yg1 1e9; set yf1 1e9
    foreach rl $rails { lassign $rl y rr
        set xe [expr {$rr eq "VGF" ? $xcg : $xcf}]
        hw metal3 [expr {$X0 + $PX - 3.2}] [expr {$xe + 0.2}] $y 0.4; via3 $xe $y
        if {$rr eq "VGF"} { set yg1 [expr {min($yg1,$y)}] } else { set yf1 [expr {min($yf1,$y)}] }
    }
    vw metal4 $xcg [expr {$yg1 - 0.2}] [expr {$yt + 2.0}] 0.6; lappend stubs [list $xcg [expr {$yt + 2.0}] xrpz/VGF m4]
    vw metal4 $xcf [expr {$yf1 - 0.2}] [expr {$yt + 2.0}] 0.6; lappend stubs [list $xcf [expr {$yt + 2.0}] xrpz/VFL m4]
    # SHI leaves the bus's right end on M3, past the collectors, to its riser
    set xsh [expr {$X0 + ($NC-2)*$PX + $xg}]; set xsr [expr {$xcf + 1.6}]
    via2 $xsh $yt; hw metal3 $xsh $xsr $yt 0.4; via2 $xsr $yt
    vw metal2 $xsr $yt [expr {$yt + 2.0}] 0.4; lappend stubs [list $xsr [expr {$yt + 2.0}] SHI m2]
    # VDD on M3 between IN (M4) and the SHI bus where IN crosses it; the band ties it to IN's sleeve
    r metal3 [expr {$xin - 1.2}] [expr {$yt - 0.6}] [expr {$xin + 1.2}] [expr {$yt + 0.6}]
    return [list $yc $yhi $yt [expr {$yhi + 1.0}] [expr {$xlo - 1.0}] [expr {$xsr + 0.2}]]
}

# --- the input device XM1, unrotated, its middle finger on IN's line: the gate bars across its top and
#     bottom take IN from above (Cf) and below (Mf); sources (VDD) on an M2 strap 1.6 um above its
#     centre, drains (X1) on one 1.6 um below; both leave left to risers at xl1 (X1) and xl2 (VDD), the
#     VDD strap through the guard ring's left side
proc xm1_cell {} {
    set name xcsa.XM1
    set nf [expr {int([val $name nf])}]
    return [gen [model $name] w [fmt [expr {[val $name w]/$nf}]] l [fmt [val $name l]] nf $nf guard 1 topc 1 botc 1]
}
proc xm1_draw {xin yx xl1 xl2} {
    global stubs
    set name xcsa.XM1
    lassign [xm1_cell] def g
    set pt {}; set pb {}
    foreach q [dict get $g polycont] { if {[lindex $q 1] > 0} { lappend pt $q } else { lappend pb $q } }
    set pt [lsort -real -index 0 $pt]
    set m [lindex $pt [expr {[llength $pt]/2}]]
    set xo [expr {$xin - ([lindex $m 0] + [lindex $m 2])/2.0}]
    place $name $def 0 $xo $yx; mark $name
    set k 0
    foreach q [lsort -real -index 0 [dict get $g pdiffc]] { lassign $q a b c d
        set x [expr {($a+$c)/2.0 + $xo}]
        if {$k % 2} { via1 $x [expr {$yx - 1.6}]; set xd $x } else { via1 $x [expr {$yx + 1.6}]; set xs $x }
        incr k }
    set bars {}
    foreach p [list $pt $pb] {
        lassign [bbox $p] a b c d
        r metal1 [expr {$a-0.06+$xo}] [expr {$b-0.03+$yx}] [expr {$c+0.06+$xo}] [expr {$d+0.03+$yx}]
        lappend bars [expr {($b+$d)/2.0 + $yx}]
    }
    set lq {}; set xmin 1e9
    foreach q [dict get $g nsubdiffcont] { lassign $q a b c d; if {$d - $b > $c - $a && $a < $xmin} { set xmin $a; set lq $q } }
    lassign $lq a b c d
    r viali [expr {$a+$xo}] [expr {$b+$yx}] [expr {$c+$xo}] [expr {$d+$yx}]
    r metal1 [expr {$a-0.03+$xo}] [expr {$b-0.06+$yx}] [expr {$c+0.03+$xo}] [expr {$d+0.06+$yx}]
    via1 [expr {($a+$c)/2.0 + $xo}] [expr {$yx + 1.6}]
    hw metal2 [expr {$xl2 - 0.2}] [expr {$xs + 0.16}] [expr {$yx + 1.6}] 0.3
    hw metal2 [expr {$xl1 - 0.2}] [expr {$xd + 0.16}] [expr {$yx - 1.6}] 0.3
    lappend stubs [list $xl1 [expr {$yx - 1.6}] xcsa/X1 m2] [list $xl2 [expr {$yx + 1.6}] VDD m2]
    return $bars
}

# --- hawcs_rpz's capacitors to VDD: XCG units in columns of four, then XCFL; bottom plates (VDD) joined
#     on M3, each column's top plates on an M4 strap that rises to the channel
proc cap_block {x0 y0} {
    global stubs
    set cg [units {xrpz.XCG\[*\]}]
    lassign [same_size $cg] w l
    set cols {}
    for {set k 0} {$k < [llength $cg]} {incr k 4} { lappend cols [list [lrange $cg $k [expr {$k+3}]] xrpz/VGF] }
    lappend cols [list xrpz.XCFL xrpz/VFL]
    set x $x0; set top $y0; set first 1
    foreach col $cols { lassign $col names net
        lassign [mim_cell [lindex $names 0]] def bb tp bp
        lassign [bbox [dict get [lindex [gen sky130_fd_pr__cap_mim_m3_1 w [fmt [val [lindex $names 0] w]] l [fmt [val [lindex $names 0] l]]] 1] metal3]] px1 py1 px2 py2
        set X [expr {$x - $px1}]; set Y [expr {$y0 - $py1}]; set PY [expr {$py2 - $py1 + 1.6}]
        set j 0
        foreach n $names {
            place $n $def 0 $X [expr {$Y + $j*$PY}]; mark $n
            if {$j > 0} { r metal3 [expr {$X-0.5}] [expr {$Y + ($j-1)*$PY + $py2 - 0.1}] [expr {$X+0.5}] [expr {$Y + $j*$PY + $py1 + 0.1}] }
            incr j
        }
        if {!$first} {
            r metal3 [expr {$xprev - 0.1}] [expr {$y0 + 1.5}] [expr {$X + $px1 + 0.1}] [expr {$y0 + 2.5}]
            if {![info exists xv]} { set xv [expr {($xprev + $X + $px1)/2.0}] }
        }
        lassign $tp a b c d
        set yz [expr {$Y + ($j-1)*$PY + $d}]
        vw metal4 [expr {$X + ($a+$c)/2.0}] [expr {$Y + ($b+$d)/2.0}] $yz 0.6
        lappend stubs [list [expr {$X + ($a+$c)/2.0}] $yz $net m4]
        if {$first} { lassign $bp a b c d; lappend stubs [list [expr {$X + ($a+$c)/2.0}] [expr {$Y + ($j-1)*$PY + $d}] VDD m4] }
        set xprev [expr {$X + $px2}]; set x [expr {$X + $px2 + 1.6}]; set top [expr {max($top, $yz)}]; set first 0
    }
    # M1 (VDD) under the block, tied to the bottom plates' M3 link between the first two columns: the
    # fringe of the plates' edges ends on VDD, not on the substrate
    r metal1 [expr {$x0 - 1.0}] [expr {$y0 - 1.0}] [expr {$x - 0.6}] $top
    via1 $xv [expr {$y0 + 2.0}]; via2 $xv [expr {$y0 + 2.0}]
    return [list [expr {$x - 1.6}] $top]
}

proc band {} {
    global stubs
    set xin 108.0       ;# IN's line: the band's left edge (XM1's X1 riser) lands near x = 2
    lassign [pz_array $xin 0.5] ypz yhi yt ynw pxl pxr
    # XM1 above the Mf/Mpz array, its n-well 1.3 um clear of the array's (they join under IN)
    lassign [bbox [dict get [lindex [xm1_cell] 1] nwell]] - nwb - nwt
    set yx [expr {$ynw + 1.3 - $nwb}]
    # the MIM array above XM1
    set y0m [expr {$yx + $nwt + 1.5}]
    lassign [mim_array $xin $y0m] ycf Y0m ymt mxl mxr
    set xl1 [expr {$mxl - 1.6}]; set xl2 [expr {$mxl - 0.8}]
    lassign [xm1_draw $xin $yx $xl1 $xl2] ybt ybb
    # IN: one line from Mf's and Mff's sources over XM1 to Cf, inside its sleeve
    in4 [expr {$xin - 0.2}] [expr {$ypz - 0.2}] [expr {$xin + 0.2}] [expr {$ycf + 0.3}]
    sleeve
    stack14 $xin $ypz; stack14 $xin $ybb; stack14 $xin $ybt
    # VDD on M3 under IN where M3 is free: over XM1 between its bars, from XM1 to the SHI bus's patch,
    # from XM1 up into the MIM array's gap
    r metal3 [expr {$xin - 1.2}] [expr {$ybb + 0.55}] [expr {$xin + 1.2}] [expr {$ybt - 0.55}]
    r metal3 [expr {$xin - 1.2}] [expr {$yt}] [expr {$xin + 1.2}] [expr {$ybb - 0.55}]
    r metal3 [expr {$xin - 0.6}] [expr {$ybt + 0.55}] [expr {$xin + 0.6}] [expr {$Y0m + 0.5}]
    # the sleeve's ties to that M3 (outside the MIM array, whose top plates keep M3 1.34 um away) and
    # down to the tap ring of the Mf/Mpz array
    foreach dx {-0.7 0.7} {
        set x [expr {$xin + $dx}]
        via3 $x $yt; via3 $x [expr {($ybb + $ybt)/2.0}]; via3 $x [expr {($yt + $ybb)/2.0}]
        stack14 $x $yhi
    }
    # n-well (VDD) 3 um wider than XM1's own on either side, from the Mf/Mpz array's up under the MIM
    # array's bottom (VDD) row: XM1's gate poly then has n-well, not substrate, all round it
    lassign [bbox [dict get [lindex [xm1_cell] 1] nwell]] nwl - nwr -
    r nwell [expr {$xin + $nwl - 3.0}] [expr {$ynw - 0.5}] [expr {$xin + $nwr + 3.0}] [expr {$y0m + 2.0}]
    # and under the whole MIM array, XM1's drain and source risers at its left and the Mf/Mpz array's
    # risers at its right: the plates of Cpz and Cf, their straps and buses and the risers then face VDD,
    # not the substrate (VSS); the array's tap lines tie it
    r nwell [expr {$xl1 - 1.5}] [expr {$ynw - 0.5}] [expr {max($pxr, $mxr) + 1.0}] [expr {$ymt + 1.6}]
    lab IN metal4 $xin [expr {($yt + $yx + $nwb)/2.0}]; port make 3
    # hawcs_rpz's VGF and VFL capacitors right of the arrays
    lassign [cap_block [expr {max($pxr, $mxr) + 2.0}] 0.5] cbr cbt
    # every stub rises to the channel above the band
    set ych [expr {max($ymt, $cbt) + 1.5}]
    foreach s $stubs { lassign $s x y n l; if {$y < $ych} { if {$l eq "m2"} { vw metal2 $x $y $ych 0.2 } else { vw metal4 $x $y $ych 0.4 } } }
    set stubs [lmap s $stubs { lreplace $s 1 1 $ych }]
    return [list $ych [expr {min($pxl, $xl1 - 0.2)}] $cbr]
}

#---------------------------------------------------------------------------------------------------
# The blocks' tables: every device of the schematic by instance name, block by block. Each block is
# packed into rows no wider than the band, tallest devices first, each device into the lowest of the
# block's rows that still has room for it (first fit): the rows come out even, no row is much higher
# than its devices, and most nets stay in one block's channels. The shaper's quiet rows come last.
#---------------------------------------------------------------------------------------------------
# hawcs_csa (XM1 and XCFB are in the band)
set table_csa {XCF2 XMS XMD XM4 XM2 XMPB XM5 XM7 XM8 XCDP XCDC XCB8 XCC XRF XRD XRC XRS XRB8}
# hawcs_rpz (MF, MFF, MPZ, MPZF and the VGF and VFL capacitors XCG, XCFL are in the band)
set table_rpz {XP1 XP2 XP3 XMRP XLA XLB XLA2 XPO XMAL XFD XMRN XMA XMB XN1 XN2 XN3 XNT XNC XNO XNFL}
# hawcs_shaper (XCPZ is in the band): A2, packed like the others
set table_sh {XM1 XM2 XMPB XM5 XM6 XMD XMS XM4 XCC2}
# hawcs_shaper's quiet nets (high impedance or references: SI, VBLF, HOSB, H, A2O, and the holder's
# integrator VH) and the switching nets of the holder's control. Quiet and switching tracks sit on either
# side of VDD and VSS in every channel, and their trunks on either side of the spine (shielded, below).
# The quiet nets' devices are drawn in four rows of their own at the top, left to right as listed, each
# row ending at the spine, so that SI, VBLF, H and HOSB stay in one channel and A2O in two neighbouring ones:
#   filter: C2, R2, Rsh, Csh, A2's follower (A2O, SHO) and the gate comparator's tail (GT, which follows
#   A2O), to leave room in the next row for the gate's inverter;
#   holder inputs: the holder pair's loads and tail, VBL's filter, the holder pair about the VBLF/SI switch,
#   SI's filter, the A2O switch, the gate's comparator and its inverter (SI, VBLF, A2O, GC). GC is the
#   comparator's output, which its 0.25 uA slews: with the inverter among the hold-off's kit cells it ran
#   to the spine and back with 30 fF of wiring, and the gate closed 0.25 us after A2O crossed it, so that
#   SI took in 38 mV of a 3000 e- pulse's leading edge, which the integrator then sees (review R17);
#   holder output: the bleed, the holder, the integrator's output stage and its tail's bias (VH, HOA, HOB,
#   HOC, HA, HA2). These nodes carry nA: packed with A2 they shared its channel, where A2's output node O
#   lay beside HA for the row's length (31 fF) and beside HOB in the spine, and each pulse kicked the
#   holder (a 4% dip after the pulse at ff_hot, extracted; doc/design-notes.md);
#   hold-off: the integrator's capacitor, HOSB's source and capacitor, H's sink, capacitor, pull-up and
#   inverter, then the kit cells and the timer (H, HOSB; the switching nets stay at the row's spine end).
# Each row's devices hang from its top, where their terminals are: a small switch in a tall row has stubs
# as short as its neighbours' (bottom-aligned, XSWV's and XSWS's gate stubs ran 20 um beside VBLF and A2O).
set rows_sh {
    {XC2 XR2 XRSH XCSH XM8 XM7 XGNT}
    {XHLB XHLA XHNT XRVF XCVF XHMB XSWV XSWA XHMA XCSI XRSI XSWS XGM1 XGM2 XGL2 XGL1 XGI1}
    {XMBL XMBL2 XMH XHPO XHNO XHNC XHLA2 XHN3 XHP3 XHN1 XHP1}
    {XCH XHOU XHOD XCHB XHOS XCHO XHIN XHIP XHOP XHI1 XTNA XENI XGI2 XTI1 XTN1 XTP2 XTP1 XCT}
}
set quiet {xsh/SI xsh/SG xsh/VBLF xsh/HOSB xsh/H xsh/A2O xsh/VH}
# Families for the supply's ripple (architecture.md, supply rejection). The sensor returns to VDD, the
# input device, A2 and the bias's PMOS references are VDD-referenced: these nets ride VDD (R) and must
# see as little capacitance as possible to the nets held from VSS (G: the NMOS sinks' gates, the fold
# nodes, the NMOS diodes, VCN, VBN), and the G nets as little to VDD. The switching nets (D) of the
# holder's control sit at a rail between edges. The gate's comparator output GC rests at its trip point,
# a PMOS load's drain (A2O sits on VBLF while the holder works): it rides VDD, and it is as sensitive as
# any node of A2 (drawn as a switching net, with its trunk at the left, it had 54 fF to VSS and 60 fF to
# ENB, and the supply bench's 100 kHz disturbance at tt was 110 e- against 80 e- as drawn here). Every
# net in a channel has a family.
set rides {
    IN SHI CSAO SHO VBL VBP VCP
    xcsa/X1 xcsa/O xcsa/VBPF
    xrpz/VGF xrpz/VFL xrpz/DA xrpz/A xrpz/B xrpz/TAIL xrpz/REPL
    xsh/X1 xsh/Y xsh/O xsh/A2O xsh/VH xsh/SI xsh/SG xsh/VBLF xsh/SS1 xsh/HT xsh/HOA xsh/HOB xsh/HA xsh/TS xsh/GT xsh/GD
    xsh/GC xsh/BLX
}
set held {
    VCN VBN
    xcsa/F xcsa/SS xcsa/SD xcsa/ND xcsa/NDF xcsa/VCNL
    xrpz/DB xrpz/DA2 xrpz/C
    xsh/F xsh/ND xsh/HA2 xsh/HOC xsh/HOSB xsh/H
}
set switching {xsh/EN xsh/ENB xsh/G xsh/GB xsh/HN xsh/HOLD xsh/STB xsh/T}
# R nets that carry no signal (biases, the VGF loop's slow gates): the neighbours for SHI
set static {VBP VCP VBL xcsa/VBPF xrpz/VGF xrpz/VFL}
# R nets that carry the pulse at large swing (the amplifiers' internal nodes): kept from the holder's nA nets
set swing {xcsa/X1 xcsa/O xsh/X1 xsh/Y xsh/O}
proc family {n} {
    global rides held switching
    if {$n eq "VDD"} { return V }; if {$n eq "VSS"} { return S }
    if {$n in $rides} { return R }; if {$n in $held} { return G }; if {$n in $switching} { return D }
    die "net $n has no family: add it to rides, held or switching"
}

#---------------------------------------------------------------------------------------------------
# Draw
#---------------------------------------------------------------------------------------------------
addpath $stdmag
proc fam_order {} {
    # the channel's tracks from the row upward: R (CSAO, the others, the quiet nets, the static ones, SHI:
    # the follower's low-impedance output nearest the row, A2's summing node between a bias net and VDD,
    # so that no signal net lies beside it), VDD, D, VSS, G (the others, then the quiet ones); VDD and VSS
    # wherever they part two families. (With the quiet nets beside SHI, A2O's track lay next to it and the
    # wiring across Csh, SHI to A2O, was 25.8 fF; with a bias net there it is 17.8 fF, 12.1 fF in the
    # previous layout, on which the shaping was set.)
    global stubs quiet
    set o {}
    foreach s [lsort -real -index 0 $stubs] { set n [lindex $s 2]; if {$n ni $o} { lappend o $n } }
    set R {}; set G {}; set D {}
    foreach n $o { switch [family $n] { R { lappend R $n } G { lappend G $n } D { lappend D $n } } }
    global static
    set rq [lmap n $R { expr {$n in $quiet ? $n : [continue]} }]
    set rs [lmap n $R { expr {$n in $static ? $n : [continue]} }]
    set ro [lmap n $R { expr {$n ni $quiet && $n ni $static && $n ni {CSAO SHI} ? $n : [continue]} }]
    set rr [concat [lsearch -all -inline $R CSAO] $ro $rq $rs [lsearch -all -inline $R SHI]]
    if {"SHI" in $rr && [llength $rr] > 1 && [lindex $rr end-1] ni $static} { die "no static net beside SHI in a channel: [concat $rr]" }
    if {[llength $rr] == 2 && "CSAO" in $rr && "SHI" in $rr} { die "CSAO and SHI alone in a channel: no net parts them" }
    set gq [lmap n $G { expr {$n in $quiet ? $n : [continue]} }]
    set go [lmap n $G { expr {$n ni $quiet ? $n : [continue]} }]
    set vdd [expr {"VDD" in $o || ([llength $R] && [llength [concat $D $G]])}]
    set vss [expr {"VSS" in $o || ([llength $G] && [llength [concat $R $D]])}]
    # (R tracks next to the row, where their stubs rise straight to them over the floor: the mirror order,
    # G next to the row, drew the R stubs across the G tracks and over the substrate, and gave two-thirds
    # more of a 150 kHz ripple at SHO - VTHL in an .ac of VDD on the extracted channel)
    return [concat $rr [expr {$vdd ? "VDD" : ""}] $D [expr {$vss ? "VSS" : ""}] $go $gq]
}
proc pack {names wmax} {
    # rows of names (first fit, tallest first); the kit logic cells go as one abutted piece
    global GAP dev
    set items {}; set std {}; set wstd 0.92
    foreach n $names {
        if {![dict exists $dev $n]} { die "$n is in a table but not in the schematic" }
        if {[kind $n] eq "std"} { lappend std $n; set wstd [expr {$wstd + [dict get [std_pins [model $n]] _w]}]; continue }
        lassign [cell_bb $n] a b c d
        if {[kind $n] eq "mos" && $c - $a > $wmax} {
            # too wide: parts in parallel, fingers shared out evenly
            set nf [expr {int([val $n nf])}]; set k [expr {int(ceil(($c - $a) / ($wmax - 4.0)))}]
            for {set j 1} {$j <= $k} {incr j} {
                set pn "$n:$j:[expr {$nf / $k + ($j <= $nf % $k)}]"
                lassign [cell_bb $pn] a b c d
                lappend items [list [expr {$c - $a}] [expr {$d - $b}] [list $pn]]
            }
            continue
        }
        lappend items [list [expr {$c - $a}] [expr {$d - $b}] [list $n]]
    }
    if {[llength $std]} { lappend items [list $wstd 2.72 $std] }
    set rows {}; set used {}
    foreach it [lsort -real -decreasing -index 1 $items] { lassign $it w h ns
        set k 0
        foreach u $used { if {$u + $GAP + $w <= $wmax} break; incr k }
        if {$k == [llength $rows]} { lappend rows $ns; lappend used $w
        } else { lset rows $k [concat [lindex $rows $k] $ns]; lset used $k [expr {[lindex $used $k] + $GAP + $w}] }
    }
    return $rows
}
proc rowwidth {names} {
    # width of a row of names as row draws it
    global GAP
    set w [expr {-$GAP}]; set std 0
    foreach n $names {
        if {[kind $n] eq "std"} { if {!$std} { set w [expr {$w + $GAP + 0.92}]; set std 1 }; set w [expr {$w + [dict get [std_pins [model $n]] _w]}]; continue }
        set std 0
        lassign [cell_bb $n] a b c d; set w [expr {$w + $GAP + $c - $a}]
    }
    return $w
}
set ports {VDD VSS IN SHO VBL VBP VBN VCP VCN}
lassign [band] y xleft xright
set wmax [expr {$xright - $xleft}]
puts "hawcs_core.tcl: band [format %.1f $wmax] um wide, [format %.1f $y] um high"
set y [channel band $y [fam_order]]
set allrows {}; set tails {}
foreach {pre tbl} [list xcsa $table_csa xrpz $table_rpz xsh $table_sh] {
    set rs [pack [lmap n $tbl { string cat $pre . $n }] $wmax]
    lappend allrows {*}[lrange $rs 0 end-1]; lappend tails [lindex $rs end]
}
# the blocks' last rows share rows where they fit side by side
set used {}; set merged {}
foreach t $tails {
    set w [rowwidth $t]
    set k 0
    foreach u $used { if {$u + $GAP + $w <= $wmax} break; incr k }
    if {$k == [llength $merged]} { lappend merged $t; lappend used $w
    } else { lset merged $k [concat [lindex $merged $k] $t]; lset used $k [expr {[lindex $used $k] + $GAP + $w}] }
}
lappend allrows {*}$merged
# the shaper's quiet rows on top, each ending at the band's right edge (next to the spine)
set nfixed [llength $allrows]
foreach r $rows_sh { lappend allrows [lmap n $r { string cat xsh. $n }] }
set k 0
foreach names $allrows {
    set y [expr {$y + 1.2}]
    set x0 $xleft
    if {$k >= $nfixed} {
        set w [rowwidth $names]
        if {$w > $wmax} { die "row $k is [format %.1f $w] um wide, over the band's [format %.1f $wmax]" }
        set x0 [expr {$xleft + $wmax - $w}]
    }
    lassign [row $x0 $y $names] xr top
    set xright [expr {max($xright, $xr)}]
    puts "hawcs_core.tcl: row $k [format %.1f [expr {$xr - $x0 - $GAP}]] um wide, [format %.1f [expr {$top - $y}]] um high"
    set y [channel row$k [expr {$top + 0.8}] [fam_order]]
    incr k
}
set xend [spines [expr {$xleft - 2.0}] [expr {$xright + 2.0}] $ports]

# every device of the schematic is drawn
set missing {}
dict for {n -} $dev { if {![dict exists $placed $n]} { lappend missing $n } }
if {[llength $missing]} { die "not drawn (no table places them): $missing" }

close $stublog
select top cell
lassign [box values] bx1 by1 bx2 by2
puts "hawcs_core.tcl: cell [format %.1f [expr {($bx2 - $bx1)*0.005}]] x [format %.1f [expr {($by2 - $by1)*0.005}]] um"
gds write [file join $outdir hawcs_core.gds]
quit -noprompt
