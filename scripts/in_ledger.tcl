# in_ledger.tcl: the ledger of every capacitance at IN in the drawn core (review R4), from the extracted
# netlist, as a markdown table grouped by far node.
#   tclsh scripts/in_ledger.tcl ?EXTRACTED.spice?
# Default input: build/extracted/hawcs_core.spice, made by `signoff extract signoff/hawcs_core.toml hawcs_core`.
# Every capacitor with one end on IN is listed: the extraction's wiring capacitors (C...) and the kit's
# capacitor devices (X... sky130_fd_pr__cap_mim_*, by size; their value is the model's, not summed here).
# A far node rides VDD if it is VDD or one of the nodes the architecture names as VDD-referenced
# (architecture.md, supply rejection): the input's drain X1 (folded cascode with a VDD-referenced gate),
# Mf's gate VGF and Mff's gate VFL. The budget for IN's capacitance to nodes that don't ride VDD is
# 2.8 fF (architecture.md, review R4).
# Last, the pole-zero pair's wiring ratio (Cpz + its wiring) / (Cf + its wiring): Cpz is the MIM units from
# SHI to CSAO, Cf the one from IN to CSAO, each at the kit's typical MIM value (camimc, cpmimc, m3_dw of
# $PDK_ROOT/sky130A/libs.tech/ngspice); their wiring is the extraction's CSAO-SHI and IN-CSAO capacitance.

set file [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [info script]] .. build extracted hawcs_core.spice]}]
set rides {VDD xcsa_x1 xrpz_vgf xrpz_vfl}
set named {VDD "the supply" xcsa_x1 "X1, the input's drain" xrpz_vgf "VGF, Mf's gate" xrpz_vfl "VFL, Mff's gate"}
set budget 2.8

proc si {v} {
    # a SPICE value in farads
    set v [string tolower $v]
    if {[regexp {^([-+0-9.e]+)(meg|[fpnumk])?} $v -> n s]} {
        set m [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} $s]
        return [expr {$n * $m}]
    }
    error "in_ledger.tcl: cannot read the value '$v'"
}

if {[catch {open $file} fh]} { puts stderr "in_ledger.tcl: cannot read $file (run signoff extract first)"; exit 1 }
set lines {}
foreach l [split [read $fh] \n] {
    if {[string match +* $l]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
}
close $fh

set wire [dict create]    ;# far node -> {{name fF} ...}
set pair [dict create]    ;# "a b" (lower case, sorted) -> wiring fF, for CSAO-SHI
set mims [dict create]    ;# "a b" -> {{w l} ...} of the MIM devices between a and b
proc key {a b} { lsort [list [string tolower $a] [string tolower $b]] }
set devs [dict create]    ;# far node -> {{name "w x l model"} ...}
foreach l $lines {
    set t [regexp -all -inline {\S+} $l]
    if {[llength $t] < 3} continue
    set name [lindex $t 0]
    if {[string match -nocase c* $name]} {
        lassign $t - a b v
        dict set pair [key $a $b] [expr {([dict exists $pair [key $a $b]] ? [dict get $pair [key $a $b]] : 0.0) + [si $v] * 1e15}]
        if {[string equal -nocase $a IN]} { set far $b } elseif {[string equal -nocase $b IN]} { set far $a } else continue
        dict lappend wire $far [list $name [expr {[si $v] * 1e15}]]
    } elseif {[string match -nocase x* $name]} {
        # X name nodes... model key=value...
        set pars [lsearch -all -inline -glob [lrange $t 1 end] *=*]
        set words [lsearch -all -inline -not -glob [lrange $t 1 end] *=*]
        set nodes [lrange $words 0 end-1]; set model [lindex $words end]
        if {![string match -nocase *cap* $model] || [llength $nodes] != 2} continue
        lassign $nodes a b
        if {[string match -nocase *cap_mim_m3_1 $model]} {
            set wl {}; foreach p $pars { if {[regexp -nocase {^(w|l)=(.*)$} $p -> k v]} { dict set wl [string tolower $k] [si $v] } }
            dict lappend mims [key $a $b] [list [dict get $wl w] [dict get $wl l]]
        }
        if {[string equal -nocase $a IN]} { set far $b } elseif {[string equal -nocase $b IN]} { set far $a } else continue
        set size {}
        foreach p $pars { if {[regexp -nocase {^(w|l)=(.*)$} $p -> k v]} { dict set size [string tolower $k] $v } }
        set desc "$model[expr {[dict exists $size w] ? " [dict get $size w] x [dict get $size l] um" : ""}]"
        dict lappend devs $far [list $name $desc]
    }
}
if {![dict size $wire] && ![dict size $devs]} { puts stderr "in_ledger.tcl: no capacitor on IN in $file"; exit 1 }

set fars [lsort -unique [concat [dict keys $wire] [dict keys $devs]]]
set tot [dict create]
foreach f $fars { set s 0.0; if {[dict exists $wire $f]} { foreach c [dict get $wire $f] { set s [expr {$s + [lindex $c 1]}] } }; dict set tot $f $s }
set fars [lsort -command {apply {{a b} { upvar tot tot; expr {[dict get $tot $b] < [dict get $tot $a] ? -1 : [dict get $tot $b] > [dict get $tot $a] ? 1 : 0} }}} $fars]

puts "Capacitance at IN, by far node, from [file tail $file] ([clock format [file mtime $file] -format {%Y-%m-%d %H:%M}])."
puts "Rides VDD: [join [lmap {n d} $named { string cat $n " (" $d ")" }] {, }] (architecture.md, supply rejection)."
puts ""
puts "| far node | rides VDD | wiring (fF) | wiring capacitors (fF) | capacitor devices |"
puts "|---|---|---|---|---|"
set off 0.0; set on 0.0
foreach f $fars {
    set r [expr {$f in $rides}]
    set s [dict get $tot $f]
    if {$r} { set on [expr {$on + $s}] } else { set off [expr {$off + $s}] }
    set cs [expr {[dict exists $wire $f] ? [join [lmap c [dict get $wire $f] { format "%s %.3f" {*}$c }] {, }] : ""}]
    set ds [expr {[dict exists $devs $f] ? [join [lmap d [dict get $devs $f] { format "%s %s" {*}$d }] {, }] : ""}]
    puts [format "| %s | %s | %.3f | %s | %s |" $f [expr {$r ? "yes" : "no"}] $s $cs $ds]
}
puts ""
puts [format "Wiring to nodes that ride VDD: %.2f fF. Wiring to nodes that don't: %.2f fF (budget %.1f fF)." $on $off $budget]

# the pole-zero pair
proc kitparam {file name} {
    set fh [open $file]; set txt [read $fh]; close $fh
    if {![regexp -nocase "\\m$name\\s*=\\s*(\\S+)" $txt -> v]} { error "in_ledger.tcl: no $name in $file" }
    return [si [string trim $v \{\}\"]]
}
set ng [file join $env(PDK_ROOT) sky130A libs.tech ngspice]
set camimc [kitparam [file join $ng r+c res_typical__cap_typical__lin.spice] camimc]
set cpmimc [kitparam [file join $ng r+c res_typical__cap_typical__lin.spice] cpmimc]
set dw [expr {[kitparam [file join $ng sky130_fd_pr__model__r+c.model.spice] m3_dw] * 1e6}]
proc mimsum {k} {
    # total typical capacitance (fF) of the MIM devices between the nodes of key k, and their count
    global mims camimc cpmimc dw
    set c 0.0; set n 0
    if {[dict exists $mims $k]} { foreach wl [dict get $mims $k] { lassign $wl w l
        set w [expr {$w + $dw}]; set l [expr {$l + $dw}]
        set c [expr {$c + ($camimc*$w*$l + $cpmimc*2*($w+$l)) * 1e15}]; incr n } }
    return [list $c $n]
}
lassign [mimsum [key csao shi]] cpz npz
lassign [mimsum [key IN csao]] cf nf
if {!$npz || !$nf} { puts stderr "in_ledger.tcl: no Cpz or Cf devices in $file"; exit 1 }
set wpz [expr {[dict exists $pair [key csao shi]] ? [dict get $pair [key csao shi]] : 0.0}]
set wf [expr {[dict exists $pair [key IN csao]] ? [dict get $pair [key IN csao]] : 0.0}]
puts [format "Pole-zero pair: Cpz %d units, %.1f fF, with %.2f fF of CSAO-SHI wiring; Cf %d unit, %.2f fF, with %.3f fF of IN-CSAO wiring; (Cpz + wiring) / (Cf + wiring) = %.2f (units alone %.0f)." \
    $npz $cpz $wpz $nf $cf $wf [expr {($cpz + $wpz) / ($cf + $wf)}] [expr {$cpz / $cf}]]
