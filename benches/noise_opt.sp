* HAWCS noise-optimal point: ENC from .noise (and the gain from a 3000 e- transient) over a sweep of the
* shaping time (both shaping resistors scaled by 0.6 to 1.4, input width at its design value 160 um)
* and over a sweep of the input width (96 to 224 um, -40% to +40%, at its fixed current 6.25 uA and length 1 um, tau at
* its design value). noise_opt_post.tcl integrates each point and prints ENC at the chosen point over
* the lowest of each sweep. The A2 replica follows the input width (4 of its 25 fingers).
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=100n q=3000 tau_b=1 win_b=160
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe tau={tau_b} win={win_b}
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
* the charge: a 10 ns current pulse through an ammeter, whose integral the post reads
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} 5u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 dc {vdd} ac 0
* the discriminator is SHO's load here: its output HIT is held at its idle state (0), so that the operating
* point need not solve the hysteresis latch, which Newton and its stepping cannot pass at ff_hot
vhold HIT 0 0
.control
foreach tv 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
  alterparam tau_b=$tv
  reset
  tran 5n 20u
  wrdata nopt_tau_{$tv}_pulse.txt v(sho)
  let qin = integ(i(vqm))
  wrdata nopt_tau_{$tv}_q.txt qin
  noise v(sho) vcal dec 20 100 100meg
  * the spectrum is the plot before the integrated noise's: this run's, not the first run's
  setplot previous
  wrdata nopt_tau_{$tv}_spec.txt onoise_spectrum
end
alterparam tau_b=1
foreach wv 96 112 128 144 160 176 192 208 224
  alterparam win_b=$wv
  reset
  tran 5n 20u
  wrdata nopt_w_{$wv}_pulse.txt v(sho)
  let qin = integ(i(vqm))
  wrdata nopt_w_{$wv}_q.txt qin
  noise v(sho) vcal dec 20 100 100meg
  * the spectrum is the plot before the integrated noise's: this run's, not the first run's
  setplot previous
  wrdata nopt_w_{$wv}_spec.txt onoise_spectrum
end
.endc
.end
