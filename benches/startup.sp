* HAWCS bias start-up: the whole front end (the bias with its real loads), VDD ramped from 0 in 10 us
* and in 1 ms. The reference current is read as the voltage across the beta multiplier's resistor
* (nets RA, RB of hawcs_bias); startup_post.tcl takes it 100 us after each ramp over its
* operating-point value.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n tr=10u
vdd VDD 0 dc {vdd} pwl(0 0 {tr} {vdd})
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* the discriminator is SHO's load here: its output HIT is held at its idle state (0), so that the operating
* point need not solve the hysteresis latch, which Newton and its stepping cannot pass at ff_hot
vhold HIT 0 0
.control
op
let vr0 = v(xafe.xbias.ra) - v(xafe.xbias.rb)
* a plot of its own and two equal rows, for the post's reader
setplot new
let vop = 0*vector(2) + op1.vr0
wrdata startup_op.txt vop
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
