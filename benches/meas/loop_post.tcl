# csa_loop / shaper_loop: the deck writes the loop gain T from a double-injection probe (Middlebrook's
# voltage and current injections, T = (Tv Ti - 1)/(Tv + Ti + 2)) as dB and degrees against frequency in
# loop_t.txt; the phase margin is taken at the 0 dB crossing.
source [file join [file dirname [file normalize [info script]]] common.tcl]
post_main {
    set d [meas::read_wrdata [run_file loop_t.txt] 2]
    lassign [meas::phase_margin [dict get $d x] [dict get $d y1] [dict get $d y2]] fc pm
    meas::figure pm_deg $pm
    meas::figure fc_mhz [expr {$fc/1e6}]
}
