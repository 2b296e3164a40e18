* HAWCS supply rejection: a 20 mVpp square ripple at 1 MHz with 2 ns edges on VDD from 30 us, centred on
* the nominal supply (+10 mV, then -10 mV, ...), so that the ripple does not also move the supply's mean
* (a mean step would charge the strip through its bias return, a different disturbance). The strip
* returns to VDD through its board decoupling. d = SHO - VTHL is written for supply_post.tcl; a 3000 e-
* pulse at 5 us gives the gain.
.include spice/hawcs_core.spice
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=100n q=3000
vdd VD1 0 {vdd}
vrip VD2 VD1 pulse(0 0.02 30u 2n 2n 498n 1u)
vofs VDD VD2 pwl(0 0 30u 0 30.002u -0.01)
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
iq 0 IN pulse(0 {q*1.602e-19/10n} 5u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (docs/design-notes.md)
.ic v(hit)=0
.control
tran 2n 45u
wrdata supply_pulse.txt v(sho)
let d = v(sho) - v(vthl)
wrdata supply_d.txt d
.endc
.end
