* HAWCS trim DAC: the five trim inputs count through codes 0..31 (10 us a code from 15 us; code 0 before),
* driven by tester sources through 1 kOhm into kit buffers; VTHL - VBL is written for dac_post.tcl,
* which samples each code 0.5 us before it ends. A 3000 e- pulse at 5 us gives this corner's gain.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xsen IN VDD 0 hawcs_sensor
* the charge: a 10 ns current pulse through an ammeter, whose integral the post reads
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} 5u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* binary counter on the trim inputs: bit b high for codes with bit b set, code k from 15u + 10u*k
vb0 S0 0 pulse(0 {vdd} 25u 2n 2n {10u-2n} 20u)
vb1 S1 0 pulse(0 {vdd} 35u 2n 2n {20u-2n} 40u)
vb2 S2 0 pulse(0 {vdd} 55u 2n 2n {40u-2n} 80u)
vb3 S3 0 pulse(0 {vdd} 95u 2n 2n {80u-2n} 160u)
vb4 S4 0 pulse(0 {vdd} 175u 2n 2n {160u-2n} 320u)
rs0 S0 B0 1k
rs1 S1 B1 1k
rs2 S2 B2 1k
rs3 S3 B3 1k
rs4 S4 B4 1k
* the test plate stays at VDD; the bits reach the front end through kit buffers
xlog VDD 0 B4 B3 B2 B1 B0 TP T4 T3 T2 T1 T0 hawcs_code_logic
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (doc/design-notes.md)
.ic v(hit)=0
.control
tran 20n 340u
wrdata dac_pulse.txt v(sho)
let qin = integ(i(vqm))
wrdata dac_q.txt qin
let d = v(vthl) - v(xafe.vbl)
wrdata dac_d.txt d
.endc
.end
