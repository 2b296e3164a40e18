* HAWCS noise-optimal point: ENC from .noise (and the gain from a 3000 e- transient) over a sweep of the
* shaping time (both shaping resistors scaled by 0.6 to 1.4, input width at its design value 121.6 um)
* and over a sweep of the input width (73 to 170 um, -40% to +40%, at its fixed current and length 1 um, tau at
* its design value). noise_opt_post.tcl integrates each point and prints ENC at the chosen point over
* the lowest of each sweep. The A2 replica follows the input width (3 of its 19 fingers).
.include benches/lib/afe_leaves.spice
.include build/xschem/hawcs_csa.spice
.include build/xschem/hawcs_rpz.spice
.include build/xschem/hawcs_shaper.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000 tau_b=1 win_b=121.6
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe_sch tau={tau_b} win={win_b}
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
  noise v(sho) vcal dec 20 100 100meg 1
  print all > nopt_tau_{$tv}_summary.txt
  * the spectrum is the plot before the integrated noise's: this run's, not the first run's
  setplot previous
  wrdata nopt_tau_{$tv}_spec.txt onoise_spectrum onoise_r.xsen.rn
end
alterparam tau_b=1
foreach wv 72.96 85.12 97.28 109.44 121.6 133.76 145.92 158.08 170.24
  alterparam win_b=$wv
  reset
  tran 5n 20u
  wrdata nopt_w_{$wv}_pulse.txt v(sho)
  let qin = integ(i(vqm))
  wrdata nopt_w_{$wv}_q.txt qin
  noise v(sho) vcal dec 20 100 100meg 1
  print all > nopt_w_{$wv}_summary.txt
  * the spectrum is the plot before the integrated noise's: this run's, not the first run's
  setplot previous
  wrdata nopt_w_{$wv}_spec.txt onoise_spectrum onoise_r.xsen.rn
end
.endc
.end
