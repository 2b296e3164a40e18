* HAWCS core noise: ENC of the drawn core alone (extracted) with the strip (1.3 pF, 0.35 nA and its shot
* noise from a true resistor) on IN, its bias from the bias cell, and the discriminator (with the threshold
* DAC that drives its other input, code 16) as the load on SHO. A 3000 e- transient gives the gain (the
* charge integrated from the source); .noise gives the output density (no KLU) and the summary, from which
* benches/meas/noise_post.tcl counts the reset at no less than 2qIL, as in bench noise. An estimate from
* .noise.
.include build/xschem/hawcs_bias.spice
.include build/xschem/hawcs_disc.spice
.include build/xschem/hawcs_tdac.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000
vdd VDD 0 {vdd}
xbias VDD 0 VBP VBN VCP VCN VBL hawcs_bias
xcore VDD 0 IN SHO VBL VBP VBN VCP VCN hawcs_core
xdisc VDD 0 SHO VTHL VBN VBP HIT hawcs_disc
xtdac VDD 0 ITHR VBL VBN VBP T4 T3 T2 T1 T0 VTHL hawcs_tdac
* the trim code 16 (10000) on the DAC's inputs, as the logic's outputs would hold it
vt4 T4 0 {vdd}
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
xsen IN VDD 0 hawcs_sensor
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} 5u 0.5n 0.5n 9.5n 1)
vcal VCAL 0 dc {vdd} ac 0
rcal VCAL 0 1meg
* the discriminator's output held at its idle state for the operating point (its latch, see bench noise)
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
