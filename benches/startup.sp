* HAWCS bias start-up: the whole front end (the bias with its real loads), VDD ramped from 0 in 10 us
* and in 1 ms. The reference current is read as the voltage across the beta multiplier's resistor
* (nets RA, RB of hawcs_bias); startup_post.tcl takes it 100 us after each ramp over its
* operating-point value.
.include spice/hawcs_core.spice
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=200n tr=10u
vdd VDD 0 dc {vdd} pwl(0 0 {tr} {vdd})
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
.control
* the channel has slow loops (VGF, holder, bias filters): if Newton and its stepping fail, a 50 ms
* transient settles the operating point (the deck checks the state it reaches)
optran 1 1 1 10u 50m 0
op
let vr = v(xafe.xbias.ra) - v(xafe.xbias.rb)
wrdata startup_op.txt vr
tran 100n 130u
let vr = v(xafe.xbias.ra) - v(xafe.xbias.rb)
wrdata startup_fast.txt vr
alterparam tr=1m
reset
tran 1u 1.15m
let vr = v(xafe.xbias.ra) - v(xafe.xbias.rb)
wrdata startup_slow.txt vr
.endc
.end
