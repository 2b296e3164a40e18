* HAWCS supply rejection: 20 mVpp square ripples with 2 ns edges on VDD, centred on the nominal supply so
* that the ripple does not also move its mean; the disturbance of SHO - VTHL from the ripple's first edge
* (benches/meas/supply_post.tcl), at 1 MHz (the specification's row) and 100 kHz (review R14), each with
* the strip's return filtered on the board (1 MOhm and 10 nF, 10 ms: a board requirement of the
* datasheet) and tied to VDD (the chip alone).
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000 frip=1meg rtie=1e15
vdd VD1 0 {vdd}
vrip VD2 VD1 pulse(0 0.02 30u 2n 2n {0.5/frip-2n} {1/frip})
vofs VDD VD2 pwl(0 0 30u 0 30.002u -0.01)
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor rtie={rtie}
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} 5u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* HIT held at its idle state (0) while the operating point is solved, released at t = 0: Newton and its
* gmin and source stepping cannot pass the discriminator's hysteresis latch at ff_hot (doc/design-notes.md)
.ic v(hit)=0
.control
* 1 MHz, board return; each transient carries a 3000 e- pulse at 5 us for its own gain, the ripple from 30 us
tran 2n 45u 0 20n
let d = v(sho) - v(vthl)
let qin = integ(i(vqm))
wrdata supply_1m_board.txt d v(sho) qin v(hit)
* 2. 1 MHz, chip alone
alterparam rtie=1
reset
tran 2n 45u 0 20n
let d = v(sho) - v(vthl)
let qin = integ(i(vqm))
wrdata supply_1m_chip.txt d v(sho) qin v(hit)
* 3. 100 kHz, board return
alterparam frip=100k
alterparam rtie=1e15
reset
tran 2n 80u 0 20n
let d = v(sho) - v(vthl)
let qin = integ(i(vqm))
wrdata supply_100k_board.txt d v(sho) qin v(hit)
* 4. 100 kHz, chip alone
alterparam rtie=1
reset
tran 2n 80u 0 20n
let d = v(sho) - v(vthl)
let qin = integ(i(vqm))
wrdata supply_100k_chip.txt d v(sho) qin v(hit)
.endc
.end
