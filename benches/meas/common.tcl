# Shared start of every post script: the measurement library and the run folder.
source [file join [file dirname [file normalize [info script]]] hawcs_meas.tcl]
proc run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} { error "SIGNOFF_DIR is not set" }
    return $::env(SIGNOFF_DIR)
}
proc run_file {name} { file join [run_dir] $name }
proc post_main {body} {
    if {[catch {uplevel 1 $body} msg]} { puts stderr "post: $msg"; exit 1 }
}
