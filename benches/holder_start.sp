* HAWCS baseline holder, start-up from zero holder current (the second review's case 1): the front end on
* transistors; the holder's gate VH is held at VDD for the initial operating point (.ic), then released.
* SHO starts near its top and must come back to VBL: the stuck timer re-enables the gated integrator,
* which then slews at its limited rate. SHO - VBL goes to holder_start_post.tcl.
.include spice/hawcs_core.spice
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=200n ilk=0.35n
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor il={ilk}
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
.ic v(xafe.xcore.xsh.vh)={vdd}
.control
* the channel has slow loops (VGF, holder, bias filters): if Newton and its stepping fail, a 50 ms
* transient settles the operating point (the deck checks the state it reaches)
optran 1 1 1 10u 50m 0
tran 5u 60m
let e = v(sho) - v(xafe.vbl)
wrdata holder_start.txt e
.endc
.end
