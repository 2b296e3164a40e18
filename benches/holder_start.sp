* HAWCS baseline holder, start-up from zero holder current (the second review's case 1): the front end on
* transistors; the holder's gate VH is held at VDD for the initial operating point (.ic), then released.
* The core is the extracted one, whose holder gate is the layout's net xsh_vh (layout/hawcs_core.tcl
* labels each net by its hierarchical name).
* SHO starts near its top and must come back to VBL: the stuck timer re-enables the gated integrator,
* which then slews at its limited rate. SHO - VBL goes to holder_start_post.tcl.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n ilk=0.35n
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor il={ilk}
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
.ic v(xafe.xcore.xsh_vh)={vdd}
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (doc/design-notes.md)
.ic v(hit)=0
.control
tran 10u 120m
let err = v(sho) - v(xafe.vbl)
wrdata holder_start.txt err
.endc
.end
