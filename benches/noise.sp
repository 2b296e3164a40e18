* HAWCS noise: ENC at SHO with the strip (1.3 pF, 0.35 nA and its shot noise) on the input, the whole
* front end on transistors and static kit-cell logic. A 3000 e- transient gives the gain; .noise gives
* the output density (no KLU). ENC is an estimate from .noise; benches/meas/noise_post.tcl integrates it.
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
vcal VCAL 0 dc {vdd} ac 0
* the discriminator is SHO's load here: its output HIT is held at its idle state (0), so that the operating
* point need not solve the hysteresis latch, which Newton and its stepping cannot pass at ff_hot
vhold HIT 0 0
.control
tran 5n 20u
wrdata noise_pulse.txt v(sho)
noise v(sho) vcal dec 20 100 100meg
setplot noise1
wrdata noise_spec.txt onoise_spectrum
.endc
.end
