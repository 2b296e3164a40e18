* HAWCS operating point: SHI - IN (review R1), the holder's current (R6), Mf's Vsd, the holder's baseline
* offset, VTHL - VBL at code 16, quiescent supply current. Front end on transistors, static kit-cell
* logic (plate at VDD, code 16), strip model on IN, ITHR from a tester source.
.include spice/hawcs_afe.spice
.include benches/lib/sensor.spice
.param ithr=100n qcal=1500 ctest=9.25f
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCALS 0 {vdd-qcal*1.602e-19/ctest}
rcal VCALS VCAL 1k
ccal VCAL 0 1n
* replica of Rsh (same geometry), to turn Rsh's voltage into the holder's current
xrrep RA 0 0 sky130_fd_pr__res_high_po W=0.35 L=2814 mult=1
vrrep RA 0 1
* the discriminator is SHO's load here: its output HIT is held at its idle state (0), so that the operating
* point need not solve the hysteresis latch, which Newton and its stepping cannot pass at ff_hot
vhold HIT 0 0
.control
op
let vin  = v(in)
let vshi = v(xafe.xcore.shi)
let vcs  = v(xafe.xcore.csao)
let va2o = v(xafe.xcore.xsh.a2o)
let rsh  = 1/abs(i(vrrep))
let shi_in_mv = 1000*(vshi - vin)
let vsd_mv = 1000*(vin - vcs)
let holder_na = 1e9*(100*0.35e-9 + (vshi - va2o)/rsh)
let sho_vbl_mv = 1000*(v(sho) - v(xafe.vbl))
let vthl_mv = 1000*(v(vthl) - v(xafe.vbl))
let idd_ua = -1e6*i(vdd)
let vgf = v(xafe.xcore.xrpz.vgf)
let ihold_na = 1e9*i(vhold)
* an operating point that is not the channel's own (a failed solve or a latched state) prints no figures
if abs(ihold_na) < 100 & abs(sho_vbl_mv) < 30 & vsd_mv > 5 & vsd_mv < 150 & idd_ua > 12 & idd_ua < 45 & vthl_mv > 10 & vthl_mv < 80
  echo "shi_in_mv = $&shi_in_mv"
  echo "holder_na = $&holder_na"
  echo "vsd_mv = $&vsd_mv"
  echo "sho_vbl_mv = $&sho_vbl_mv"
  echo "vthl_mv = $&vthl_mv"
  echo "idd_ua = $&idd_ua"
  echo "vgf_v = $&vgf"
else
  echo "op: not the channel's operating point: sho-vbl $&sho_vbl_mv mV, vsd $&vsd_mv mV, idd $&idd_ua uA, HIT hold $&ihold_na nA"
end
.endc
.end
