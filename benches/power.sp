* HAWCS power: the whole channel with its logic mapped to sky130_fd_sc_hd by Yosys (make synth) and
* simulated as the kit's transistors, counting 3000 e- pulses at 100 kHz with the 5 MHz clock running.
* Supply current averaged over three pulse periods (10 to 40 us) by power_post.tcl.
.include spice/hawcs_afe.spice
.include spice/hawcs_channel.spice
.include build/synth/hawcs_logic.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000 qcal=1500 ctest=9.25f
vdd VDD 0 {vdd}
xch VDD 0 IN ITHR VCAL CLK RST_N EN TRIM_START TRIM_LOAD TI4 TI3 TI2 TI1 TI0
+ C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY SHO VTHL hawcs_channel
xsen IN VDD 0 hawcs_sensor
iq 0 IN pulse(0 {q*1.602e-19/10n} 12u 0.5n 0.5n 9.5n 10u)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCALS 0 {vdd-qcal*1.602e-19/ctest}
rcal VCALS VCAL 1k
ccal VCAL 0 1n
* the tester's 5 MHz clock with smooth edges (10 to 90% in about 3 ns) and no breakpoints: a clock of
* 1 ns corners made ngspice restart its step at every edge (doc/design-notes.md, sign-off time)
bclk CLKS 0 v = {vdd/2}*(1 + tanh(25*sin(2*pi*5e6*(time - 50n))))
rclk CLKS CLK 100
vrst RSTS 0 pwl(0 0 1u 0 1.001u {vdd})
rrst RSTS RST_N 100
ven ENS 0 pwl(0 0 5u 0 5.001u {vdd})
ren ENS EN 100
vst TRIM_START 0 0
vld TRIM_LOAD 0 0
vti4 TI4 0 0
vti3 TI3 0 0
vti2 TI2 0 0
vti1 TI1 0 0
vti0 TI0 0 0
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (doc/design-notes.md)
.ic v(xch.hit)=0
.control
tran 10n 41u
let idd = -i(vdd)
wrdata power_idd.txt idd
let n = length(v(c0)) - 1
let bits = vector(8)
let bits[0] = v(c7)[n]
let bits[1] = v(c6)[n]
let bits[2] = v(c5)[n]
let bits[3] = v(c4)[n]
let bits[4] = v(c3)[n]
let bits[5] = v(c2)[n]
let bits[6] = v(c1)[n]
let bits[7] = v(c0)[n]
* a plot of its own, so that wrdata writes the 8 values and not the time axis
setplot new
let bits = tran1.bits
wrdata power_bits.txt bits
.endc
.end
