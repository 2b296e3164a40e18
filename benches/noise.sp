* HAWCS noise: ENC at SHO with the strip (1.3 pF, 0.35 nA and its shot noise from a true resistor) on the
* input, the whole front end on transistors (the drawn core, extracted) and static kit-cell logic. A
* 3000 e- transient gives the gain (its charge integrated from the source's own current); .noise gives the
* output density (no KLU) and, with one summary point, every device's share.
* The reset is counted at no less than 2qIL: the kit's model gives Mf and its floor copy less than that at
* their Vsd of about 1.8 UT. benches/meas/noise_post.tcl reads the reset's integrated share against the
* strip's rn (both white currents into IN, shaped alike) and adds the shortfall at IN, as rn's own output
* density times (1 - share); it fails when rn or the reset devices are missing from the summary. ENC is an
* estimate from .noise.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} 5u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 dc {vdd} ac 0
* the discriminator is SHO's load here: its output HIT is held at its idle state (0), so that the operating
* point need not solve the hysteresis latch, which Newton and its stepping cannot pass at ff_hot
vhold HIT 0 0
.control
tran 5n 20u
wrdata noise_pulse.txt v(sho)
let qin = integ(i(vqm))
wrdata noise_q.txt qin
noise v(sho) vcal dec 20 100 100meg 1
setplot noise1
wrdata noise_spec.txt onoise_spectrum onoise_r.xsen.rn
setplot noise2
print all > noise_summary.txt
.endc
.end
