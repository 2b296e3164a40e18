* HAWCS pulse: 3000 e- from the strip model (a 10 ns current pulse, midpoint at 5.005 us); SHO is
* written for benches/meas/pulse_post.tcl (peaking time from the charge midpoint, amplitude).
.include spice/hawcs_core.spice
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=100n q=3000
vdd VDD 0 {vdd}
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
tran 5n 20u
wrdata pulse_sho.txt v(sho)
.endc
.end
