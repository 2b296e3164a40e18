* HAWCS baseline holder under a leakage ramp (the second review's case 1): the front end on transistors,
* starting settled with no strip leakage; the leakage then rises to 0.35 nA over 10..110 ms (it would lift
* SHO by about 140 mV without the holder). The baseline must follow without latching above the gate.
* SHO - VBL goes to holder_ramp_post.tcl.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor il=1e-15
iramp 0 IN pwl(0 0 10m 0 110m 0.35n)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (doc/design-notes.md)
.ic v(hit)=0
.control
tran 10u 150m
let err = v(sho) - v(xafe.vbl)
wrdata holder_ramp.txt err
.endc
.end
