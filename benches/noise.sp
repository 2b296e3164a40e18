* HAWCS noise: ENC at SHO with the strip (1.3 pF, 0.35 nA and its shot noise from a true resistor) on the
* input, the whole front end on transistors and static kit-cell logic. A 3000 e- transient gives the gain
* (its charge integrated from the source's own current); .noise gives the output density (no KLU).
* The reset's shot noise is counted at no less than 2qIL: the kit's model gives Mf and its floor copy less
* than that at their Vsd of about 1.8 UT, so a first .noise reads the reset's share against the strip's
* (both are white currents into IN, shaped alike), and a second adds the shortfall at IN with a resistor
* like the strip's (rtop, far end driven to IN's voltage). ENC is an estimate from .noise; it is
* integrated in benches/meas/noise_post.tcl.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=100n q=3000
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} 5u 0.5n 0.5n 9.5n 1)
* the reset's shortfall: off (1e20 Ohm) in the first .noise, set from its result in the second
rtop IN NTOP 1e20 tc1={1/300.15}
etop NTOP 0 IN 0 1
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
* first .noise: the reset's share of the strip's 2qIL (a missing rn or Mf vector is an error)
noise v(sho) vcal dec 20 100 100meg 1
let srn = onoise_total_r.xsen.rn^2
let sreset = onoise_total.m.xafe.xcore.xrpz.xmf.msky130_fd_pr__pfet_01v8_lvt^2 + onoise_total.m.xafe.xcore.xrpz.xmff.msky130_fd_pr__pfet_01v8_lvt^2
let k = sreset/srn
let rn0 = @r.xsen.rn[resistance]
let rtop = 1e20
if k < 1
  let rtop = rn0/(1 - k)
end
alter rtop = $&rtop
* second .noise, with the shortfall at IN: the figure's spectrum
noise v(sho) vcal dec 20 100 100meg 1
let ktop = onoise_total_rtop^2/noise2.srn
let parts = vector(4)
let parts[0] = noise2.k
let parts[1] = ktop
let parts[2] = noise2.srn
let parts[3] = noise2.sreset
setplot noise3
wrdata noise_spec.txt onoise_spectrum
setplot new
let parts = noise4.parts
wrdata noise_parts.txt parts
.endc
.end
