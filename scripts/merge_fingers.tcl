#!/usr/bin/env tclsh
# Merges the parallel fingers of the drawn core's extracted netlist for simulation:
#   tclsh scripts/merge_fingers.tcl IN.spice SCHEMATIC.spice OUT.spice
# Magic extracts every gate stripe of a multi-finger device, and every unit of a repeated array, as a MOS
# device of its own (560 in the core against the schematic's 276 instances). Devices with the same model,
# length, gate and bulk between the same two nets are merged, as the schematic draws them:
# - the fingers of one schematic instance become that instance, of their summed width and nf, with the
#   junction areas and perimeters of each side summed (BSIM4 evaluates the same per-finger geometry);
# - the units of a repeated array (N schematic instances on the same nets, such as the 100 Mpz units)
#   become one unit with m = N and mult = N: the kit's model corrects the threshold by the device's
#   total width (delvto's 0.008*7/w term), so one W = 100, nf = 100 device is not 100 W = 1 units
#   (5.6% less current in the pole-zero pair's weak inversion, a 0.5% tail after each pulse at ff_hot);
#   m copies the unit exactly, and mult = N gives the mismatch of their sum (1/sqrt(l w mult)).
# Devices whose four terminals are one net (dummies) carry nothing and are dropped. Capacitors,
# resistors and MIM devices are kept as extracted. The schematic is the core's SPICE level
# (build/core/hawcs_core.spice); the extraction names a net of instance x as x_net. The written file says
# that it is generated; it is the `extracted` netlist of signoff/hawcs.toml and signoff/hawcs_core.toml.
proc die {msg} { puts stderr "merge_fingers: $msg"; exit 1 }
if {[llength $argv] != 3} { die "usage: tclsh scripts/merge_fingers.tcl IN.spice SCHEMATIC.spice OUT.spice" }
lassign $argv in sch out
foreach f [list $in $sch] { if {![file exists $f]} { die "no file $f" } }

# the schematic's MOS instances, flattened through hawcs_core, counted by their merge key (nets lower case)
proc read_subckts {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text " " text
    set subs [dict create]; set cur ""
    foreach l [split $text \n] {
        set f [regexp -all -inline {\S+} $l]
        if {![llength $f] || [string index [lindex $f 0] 0] eq "*"} continue
        set k [string tolower [lindex $f 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $f 1]; set ports {}
            foreach t [lrange $f 2 end] { if {[string first = $t] < 0} { lappend ports $t } }
            dict set subs $cur [dict create ports $ports lines {}]
        } elseif {$k eq ".ends"} { set cur ""
        } elseif {$cur ne ""} { dict set subs $cur lines [concat [dict get $subs $cur lines] [list $f]] }
    }
    return $subs
}
set subs [read_subckts $sch]
if {![dict exists $subs hawcs_core]} { die "$sch has no subckt hawcs_core" }
set schcount [dict create]
foreach f [dict get $subs hawcs_core lines] {
    set inst [lindex $f 0]
    if {[string tolower [string index $inst 0]] ne "x"} continue
    set nets {}; set cell ""
    foreach t [lrange $f 1 end] { if {[string first = $t] >= 0} break; lappend nets $t }
    set cell [lindex $nets end]; set nets [lrange $nets 0 end-1]
    if {![dict exists $subs $cell]} continue
    set map [dict create]
    foreach p [dict get $subs $cell ports] n $nets { dict set map $p $n }
    foreach g [dict get $subs $cell lines] {
        if {[llength $g] < 6 || ![regexp {^sky130_fd_pr__[np]fet_} [lindex $g 5]]} continue
        set tn {}
        foreach n [lrange $g 1 4] { lappend tn [string tolower [expr {[dict exists $map $n] ? [dict get $map $n] : "[string tolower $inst]_$n"}]] }
        lassign $tn d gg s b
        set nf 1; foreach kv [lrange $g 6 end] { if {[regexp -nocase {^nf=(\d+)$} $kv -> v]} { set nf $v } }
        set key [list {*}[lsort [list $d $s]] $gg $b [lindex $g 5]]
        dict lappend schcount $key $nf
    }
}
set fh [open $in]; set lines [split [read $fh] \n]; close $fh
set keep {}; set groups [dict create]; set order {}; set nmos 0; set ndummy 0
foreach l $lines {
    set f [regexp -all -inline {\S+} $l]
    if {[llength $f] >= 6 && [regexp {^sky130_fd_pr__[np]fet_} [lindex $f 5]]} {
        lassign $f name d g s b model
        incr nmos
        set p [dict create]
        foreach kv [lrange $f 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $kv -> k v]} { die "unread parameter '$kv' in: $l" }
            dict set p [string tolower $k] $v
        }
        foreach k {w l} { if {![dict exists $p $k]} { die "no $k in: $l" } }
        if {$d eq $g && $g eq $s && $s eq $b} { incr ndummy; continue }
        lassign [lsort [list $d $s]] a c
        set key [list $a $c $g $b $model [dict get $p l]]
        if {![dict exists $groups $key]} { lappend order $key; dict set groups $key {} }
        dict lappend groups $key [list $name $d $p]
        lappend keep "@$key"
        continue
    }
    lappend keep $l
}
proc num {v} {
    # Magic writes SI suffixes (1.2552k)
    if {[regexp {^([-+0-9.eE]+)([kmunpf]?)$} $v -> x s]} {
        return [expr {$x * [dict get {"" 1 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} $s]}]
    }
    error "not a number: $v"
}
set done [dict create]; set outl {}; set nout 0; set narr 0
foreach l $keep {
    if {[string index $l 0] ne "@"} { lappend outl $l; continue }
    set key [string range $l 1 end]
    if {[dict exists $done $key]} continue
    dict set done $key 1
    lassign $key a c g b model len
    set w 0.0; set nf 0; set ad 0.0; set as 0.0; set pd 0.0; set ps 0.0; set first {}
    foreach m [dict get $groups $key] {
        lassign $m name d p
        if {$first eq ""} { set first $name }
        set w [expr {$w + [num [dict get $p w]]}]
        incr nf [expr {[dict exists $p nf] ? int([num [dict get $p nf]]) : 1}]
        set pad [expr {[dict exists $p ad] ? [num [dict get $p ad]] : 0}]; set pas [expr {[dict exists $p as] ? [num [dict get $p as]] : 0}]
        set ppd [expr {[dict exists $p pd] ? [num [dict get $p pd]] : 0}]; set pps [expr {[dict exists $p ps] ? [num [dict get $p ps]] : 0}]
        if {$d eq $a} { set ad [expr {$ad+$pad}]; set as [expr {$as+$pas}]; set pd [expr {$pd+$ppd}]; set ps [expr {$ps+$pps}] } else {
            set ad [expr {$ad+$pas}]; set as [expr {$as+$pad}]; set pd [expr {$pd+$pps}]; set ps [expr {$ps+$ppd}] }
    }
    set skey [list {*}[lsort [list [string tolower $a] [string tolower $c]]] [string tolower $g] [string tolower $b] $model]
    set units [expr {[dict exists $schcount $skey] ? [llength [dict get $schcount $skey]] : 1}]
    if {$units > 1} {
        # a repeated array of units: one unit, m copies
        if {$nf % $units} { die "$first: $nf fingers are not $units equal units" }
        lappend outl [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d mult=%d m=%d" $first $a $g $c $b $model \
            [expr {$ad/$units}] [expr {$pd/$units}] [expr {$as/$units}] [expr {$ps/$units}] [expr {$w/$units}] $len [expr {$nf/$units}] $units $units]
        incr narr
    } else {
        lappend outl [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%s nf=%d" $first $a $g $c $b $model $ad $pd $as $ps $w $len $nf]
    }
    incr nout
}
set fh [open $out w]
puts $fh "* Generated by scripts/merge_fingers.tcl from [file tail $in] (Magic's extraction through signoff extract):"
puts $fh "* $nmos MOS devices read, $ndummy dummies dropped, $nout after merging parallel fingers ($narr unit arrays as m copies). Do not edit."
puts $fh [join $outl \n]
close $fh
puts "merge_fingers: $nmos MOS devices, $ndummy dummies dropped, $nout written ($narr unit arrays as m copies) to $out"
