* HAWCS function: the whole channel with its logic (rtl/hawcs_logic.sv as XSPICE gates, make logic), every
* analog block on transistors. Reset, a trim search (VCAL set for 1500 e-), then EN (COUNT cleared), then 64
* pulses of 3000 e- at 100 kHz from the strip model. The control inputs come from tester sources through
* 100 Ohm (1 ns edges); the tester's 5 MHz clock is a digital source inside the logic's view (fclk). COUNT,
* TRIM and BUSY at the end go to function_post.tcl.
.include spice/hawcs_afe.spice
.include spice/hawcs_channel.spice
.include build/logic/hawcs_logic_xspice.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000 qcal=1500 ctest=9.25f tsearch=5u ten=850u tp0=860u fclk=5e6
vdd VDD 0 {vdd}
xch VDD 0 IN ITHR VCAL CLK RST_N EN TRIM_START TRIM_LOAD TI4 TI3 TI2 TI1 TI0
+ C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY SHO VTHL hawcs_channel
xsen IN VDD 0 hawcs_sensor
* the strip's charges through an ammeter, whose integral gives the first pulse's charge
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} {tp0} 0.5n 0.5n 9.5n 10u 64)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
* VCAL from the tester: VDD less 1500 e- over Ctest, through 1 kOhm with 1 nF on the board
vcal VCALS 0 {vdd-qcal*1.602176634e-19/ctest}
rcal VCALS VCAL 1k
ccal VCAL 0 1n
* tester: reset, search start, enable; trim load and stored code unused (0); the clock is in the logic's
* view, so CLK is left to that view's load
vrst RSTS 0 pwl(0 0 1u 0 1.001u {vdd})
rrst RSTS RST_N 100
vst STS 0 pwl(0 0 {tsearch} 0 {tsearch+1n} {vdd} {tsearch+1u} {vdd} {tsearch+1.001u} 0)
rst STS TRIM_START 100
ven ENS 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren ENS EN 100
vld TRIM_LOAD 0 0
vti4 TI4 0 0
vti3 TI3 0 0
vti2 TI2 0 0
vti1 TI1 0 0
vti0 TI0 0 0
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (doc/design-notes.md)
.ic v(xch.hit)=0
* KLU: a third less time here; this deck runs no .noise. The step ceiling, 250 ns, gives each 1 us
* pulse at least four points wherever the error control would allow longer steps
.option klu
.control
tran 20n 1.51m 0 250n
* the threshold between pulses (VTHL - SHO), SHO for the gain and the injected charge (review R17)
let d = v(vthl) - v(sho)
let qin = integ(i(vqm))
wrdata fn_thr.txt d v(sho) qin
let n = length(v(c0)) - 1
let bits = vector(14)
let bits[0] = v(c7)[n]
let bits[1] = v(c6)[n]
let bits[2] = v(c5)[n]
let bits[3] = v(c4)[n]
let bits[4] = v(c3)[n]
let bits[5] = v(c2)[n]
let bits[6] = v(c1)[n]
let bits[7] = v(c0)[n]
let bits[8] = v(t4)[n]
let bits[9] = v(t3)[n]
let bits[10] = v(t2)[n]
let bits[11] = v(t1)[n]
let bits[12] = v(t0)[n]
let bits[13] = v(busy)[n]
* a plot of its own, so that wrdata writes the 14 values and not the time axis
setplot new
let bits = tran1.bits
wrdata fn_bits.txt bits
.endc
.end
