* HAWCS pulse: 3000 e- from the strip model (a 10 ns current pulse, midpoint at 5.005 us). SHO and the
* injected charge go to benches/meas/pulse_post.tcl: peaking time from the charge's midpoint, gain, and
* the undershoot of the pole-zero cancellation from 3 to 30 us after the charge (review R12).
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
* the charge: a 10 ns current pulse through an ammeter, whose integral the post reads
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} 5u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (doc/design-notes.md)
.ic v(hit)=0
.control
tran 5n 40u
wrdata pulse_sho.txt v(sho)
let qin = integ(i(vqm))
wrdata pulse_q.txt qin
.endc
.end
