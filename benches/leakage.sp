* HAWCS leakage: the SHO baseline with 0.35 nA of strip leakage minus without (holder and VGF loop at
* their operating points); the stretch row baseline_shift reads shift_mv.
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
* the discriminator is SHO's load here: its output HIT is held at its idle state (0), so that the operating
* point need not solve the hysteresis latch, which Newton and its stepping cannot pass at ff_hot
vhold HIT 0 0
.control
op
let s1 = v(sho)
let ok1 = abs(v(sho) - v(xafe.vbl))
alterparam ilk=1e-15
reset
op
let s0 = v(sho)
let ok0 = abs(v(sho) - v(xafe.vbl))
let shift_mv = 1000*(op1.s1 - s0)
if op1.ok1 < 0.03 & ok0 < 0.03
  echo "shift_mv = $&shift_mv"
else
  echo "leakage: an operating point is not the channel's own"
end
.endc
.end
