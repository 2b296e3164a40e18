* HAWCS baseline holder under a leakage ramp (the second review's case 1): the front end on transistors,
* starting settled with no strip leakage; the leakage then rises to 0.35 nA over 10..110 ms (it would lift
* SHO by about 140 mV without the holder). The baseline must follow without latching above the gate.
* SHO - VBL goes to holder_ramp_post.tcl.
.include spice/hawcs_core.spice
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=200n
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor il=1e-15
iramp 0 IN pwl(0 0 10m 0 110m 0.35n)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
.control
* the channel has slow loops (VGF, holder, bias filters): if Newton and its stepping fail, a 50 ms
* transient settles the operating point (the deck checks the state it reaches)
optran 1 1 1 10u 50m 0
tran 10u 150m
let e = v(sho) - v(xafe.vbl)
wrdata holder_ramp.txt e
.endc
.end
