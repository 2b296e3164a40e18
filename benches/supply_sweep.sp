* HAWCS supply rejection against the ripple's frequency (a record, signoff/records.toml: make
* supply-sweep): the supply bench's 20 mVpp square ripple with 2 ns edges, centred on the nominal supply,
* at frequency frip (swept with --at frip=...), from 30 us for four and a half periods, the strip's return
* filtered to VDD on the board (1 MOhm and 10 nF). A 3000 e- pulse at 5 us gives this run's gain.
* d = SHO - VTHL, SHO, the charge and HIT go to benches/meas/supply_sweep_post.tcl.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=220n q=3000 frip=1meg
vdd VD1 0 {vdd}
vrip VD2 VD1 pulse(0 0.02 30u 2n 2n {0.5/frip-2n} {1/frip})
vofs VDD VD2 pwl(0 0 30u 0 30.002u -0.01)
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
vqm QM IN 0
iq 0 QM pulse(0 {q*1.602176634e-19/10n} 5u 0.5n 0.5n 9.5n 1)
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
.ic v(hit)=0
.tran 2n {30u + 4.5/frip} 0 20n
.control
run
let d = v(sho) - v(vthl)
let qin = integ(i(vqm))
wrdata sweep.txt d v(sho) qin v(hit)
.endc
.end
