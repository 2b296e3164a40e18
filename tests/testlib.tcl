# Minimal test helpers for the project's Tcl code.
set ::nfail 0
proc check {name cond} { if {$cond} { puts "PASS $name" } else { puts "FAIL $name"; incr ::nfail } }
proc near {name got want tol} {
    if {![string is double -strict $got]} { puts "FAIL $name: got $got"; incr ::nfail; return }
    set ok [expr {abs($got-$want) <= $tol*abs($want) + 1e-300}]
    if {$ok} { puts "PASS $name ($got)" } else { puts "FAIL $name: got $got, want $want (tol [expr {$tol*100}]%)"; incr ::nfail }
}
proc fails {name script} {
    if {[catch {uplevel 1 $script} msg]} { puts "PASS $name (fails: [string range $msg 0 60])" } else { puts "FAIL $name: did not fail, gave $msg"; incr ::nfail }
}
proc done {} { puts "$::nfail failed" }
