# op: from op_devices.txt (each block "dev NAME ROLE" then ngspice's `show` of vds, vdsat, vgs, vth, gds):
# the pole-zero pair's conductance ratio, Mpz's side (role pz_p, 200 units) over Mf's side (pz_f, 2), which
# Cpz/Cf = 100 asks for (review R12); and the worst headroom of the devices meant to be in saturation
# (role sat): |vds| - max(|vdsat|, |vgs| - |vth|), in mV (review R15), with the device named in a comment.
# Also the reset's floor at zero leakage as a saturation current, g0 * kT/q at the corner's temperature.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set blocks [meas::read_show_blocks [run_file op_devices.txt] {vds vdsat vgs vth gds}]
    set gf 0.0; set gp 0.0; set nf 0; set np 0; set worst {}; set wname {}; set nsat 0
    foreach b $blocks {
        lassign $b name role v
        switch -- $role {
            pz_f { set gf [expr {$gf + [dict get $v gds]}]; incr nf }
            pz_p { set gp [expr {$gp + [dict get $v gds]}]; incr np }
            sat {
                set m [meas::sat_margin [dict get $v vds] [dict get $v vdsat] [dict get $v vgs] [dict get $v vth]]
                if {$worst eq "" || $m < $worst} { set worst $m; set wname $name }
                incr nsat
            }
            default { error "op: unknown role $role for $name" }
        }
    }
    if {$nf != 2 || $np != 200} { error "op: $nf Mf-side and $np Mpz-side units read, expected 2 and 200" }
    if {$nsat < 1} { error "op: no device listed for the headroom" }
    meas::figure pz_ratio [expr {$gp/$gf}]
    meas::figure sat_margin_mv [expr {1000*$worst}]
    puts "# worst headroom of $nsat devices: $wname"
    # the reset's floor: the deck prints reset_g0_ns, its conductance at zero leakage
    set log [run_file run.log]
    set fh [open $log]; set text [read $fh]; close $fh
    if {![regexp -line {^reset_g0_ns = (\S+)$} $text -> g0]} { error "op: no reset_g0_ns in run.log" }
    if {![info exists ::env(SIGNOFF_TEMP)]} { error "op: SIGNOFF_TEMP is not set" }
    set ut [expr {1.380649e-23*($::env(SIGNOFF_TEMP) + 273.15)/1.602176634e-19}]
    meas::figure reset_isat0_na [expr {$g0*$ut}]
}
