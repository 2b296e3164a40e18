* HAWCS linearity: 500, 1000, 2000, 3000, 4000, 5000 and 6000 e- from the strip model, one every 25 us
* from 5 us (each has settled before the next); peaks against the injected charges in
* benches/meas/linearity_post.tcl. tmax is the transient's step ceiling: 10 ns in the sign-off, where
* it reads INL up to 0.06% FS low at the fastest crossing; the record row of signoff/records.toml runs
* 2.5 ns, where halving the ceiling moves INL by under 0.05% FS.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n qe=1.602176634e-19 tmax=10n
.csparam tmax={tmax}
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
* the charges: 10 ns current pulses (0.5 ns edges, so each carries exactly its charge) through an
* ammeter whose integral the post reads
vqm QM IN 0
iq1 0 QM pulse(0 {500*qe/10n} 5u 0.5n 0.5n 9.5n 1)
iq2 0 QM pulse(0 {1000*qe/10n} 30u 0.5n 0.5n 9.5n 1)
iq3 0 QM pulse(0 {2000*qe/10n} 55u 0.5n 0.5n 9.5n 1)
iq4 0 QM pulse(0 {3000*qe/10n} 80u 0.5n 0.5n 9.5n 1)
iq5 0 QM pulse(0 {4000*qe/10n} 105u 0.5n 0.5n 9.5n 1)
iq6 0 QM pulse(0 {5000*qe/10n} 130u 0.5n 0.5n 9.5n 1)
iq7 0 QM pulse(0 {6000*qe/10n} 155u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (doc/design-notes.md)
.ic v(hit)=0
.control
tran 10n 175u 0 $&tmax
wrdata lin_sho.txt v(sho)
let qin = integ(i(vqm))
wrdata lin_q.txt qin
.endc
.end
