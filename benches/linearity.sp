* HAWCS linearity: 500, 1000, 2000, 3000, 4000, 5000 and 6000 e- from the strip model, one every 25 us
* from 5 us (each has settled before the next); peaks in benches/meas/linearity_post.tcl.
.include spice/hawcs_core.spice
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=100n qe=1.602e-19
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
iq 0 IN pwl(0 0 5u 0 5.0005u {500*qe/10n} 5.0095u {500*qe/10n} 5.01u 0
+ 30u 0 30.0005u {1000*qe/10n} 30.0095u {1000*qe/10n} 30.01u 0
+ 55u 0 55.0005u {2000*qe/10n} 55.0095u {2000*qe/10n} 55.01u 0
+ 80u 0 80.0005u {3000*qe/10n} 80.0095u {3000*qe/10n} 80.01u 0
+ 105u 0 105.0005u {4000*qe/10n} 105.0095u {4000*qe/10n} 105.01u 0
+ 130u 0 130.0005u {5000*qe/10n} 130.0095u {5000*qe/10n} 130.01u 0
+ 155u 0 155.0005u {6000*qe/10n} 155.0095u {6000*qe/10n} 155.01u 0)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (docs/design-notes.md)
.ic v(hit)=0
.control
tran 10n 175u
wrdata lin_sho.txt v(sho)
.endc
.end
