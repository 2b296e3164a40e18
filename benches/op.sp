* HAWCS operating point at the strip's 0.35 nA, and at 0 and 3 nA of leakage: SHI - IN (review R1), the
* holder's current read from its device (R6), Mf's Vsd, SHO - VBL, VTHL - VBL at code 16, the quiescent
* supply current, VGF; the two sides' conductances of the pole-zero pair (R12); the headroom of every device
* meant to be in saturation (R15); at 0 nA the reset's floor, at 0 and 3 nA the holder's current, and the
* baseline at both. Front end on transistors, static kit-cell logic (plate at VDD, code 16), the strip
* model on IN, ITHR from a tester source. The devices' values go to op_devices.txt for
* benches/meas/op_post.tcl. The core is wired from its leaf schematics (benches/lib/afe_leaves.spice):
* the figures read devices by name, which the extraction renumbers.
.include benches/lib/afe_leaves.spice
.include build/xschem/hawcs_csa.spice
.include build/xschem/hawcs_rpz.spice
.include build/xschem/hawcs_shaper.spice
.include benches/lib/sensor.spice
.param ithr=220n ilk=0.35n
vdd VDD 0 {vdd}
xafe VDD 0 IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe_sch
xlog VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen IN VDD 0 hawcs_sensor il={ilk}
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
* the discriminator is SHO's load here: its output HIT is held at its idle state (0), so that the operating
* point need not solve the hysteresis latch, which Newton and its stepping cannot pass at ff_hot
vhold HIT 0 0
* a second leakage source, 0 but in the DC sweep that reaches 3 nA (below)
ilx VDD IN dc 0
* the bias's levels (the mean of the three corners' own solutions) as Newton's first guess, a guess, not a
* constraint: without it the sweep below started at ss_cold from a state with the bias half on
.nodeset v(xafe.vbn)=0.62 v(xafe.vbp)={vdd-1.13} v(xafe.vcn)=0.86 v(xafe.vcp)={vdd-0.85}
+ v(xafe.xbias.nc)=0.75 v(xafe.xbias.ng)=0.62 v(xafe.xbias.pg)={vdd-1.13}
.control
op
let shi_in_mv = 1000*(v(xafe.xcore.shi) - v(in))
let holder_na = 1e9*abs(@m.xafe.xcore.xsh.xmh.msky130_fd_pr__pfet_01v8_lvt[id])
let vsd_mv = 1000*(v(in) - v(xafe.xcore.csao))
let sho_vbl_mv = 1000*(v(sho) - v(xafe.vbl))
let vthl_mv = 1000*(v(vthl) - v(xafe.vbl))
let idd_ua = -1e6*i(vdd)
let vgf_v = v(xafe.xcore.xrpz.vgf)
let ihold_na = 1e9*i(vhold)
* an operating point that is not the channel's own (a failed solve or a latched state) prints no figures
if abs(ihold_na) < 100 & abs(sho_vbl_mv) < 30 & vsd_mv > 5 & vsd_mv < 150 & idd_ua > 12 & idd_ua < 45 & vthl_mv > 10 & vthl_mv < 80
  echo "shi_in_mv = $&shi_in_mv"
  echo "holder_na = $&holder_na"
  echo "vsd_mv = $&vsd_mv"
  echo "sho_vbl_mv = $&sho_vbl_mv"
  echo "vthl_mv = $&vthl_mv"
  echo "idd_ua = $&idd_ua"
  echo "vgf_v = $&vgf_v"
else
  echo "op: not the channel's operating point: sho-vbl $&sho_vbl_mv mV, vsd $&vsd_mv mV, idd $&idd_ua uA, HIT hold $&ihold_na nA"
end
* the pole-zero pair: every unit's conductance, Mf's side (MF and its floor copy MFF) and Mpz's side (the
* 100 MPZ and the 100 MPZF units)
echo "dev xcore.xrpz.xmf pz_f" >> op_devices.txt
show m.xafe.xcore.xrpz.xmf.msky130_fd_pr__pfet_01v8_lvt : vds vdsat vgs vth gds >> op_devices.txt
echo "dev xcore.xrpz.xmff pz_f" >> op_devices.txt
show m.xafe.xcore.xrpz.xmff.msky130_fd_pr__pfet_01v8_lvt : vds vdsat vgs vth gds >> op_devices.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99
  echo "dev xcore.xrpz.xmpz[$k] pz_p" >> op_devices.txt
  show m.xafe.xcore.xrpz.xmpz[$k].msky130_fd_pr__pfet_01v8_lvt : vds vdsat vgs vth gds >> op_devices.txt
  echo "dev xcore.xrpz.xmpzf[$k] pz_p" >> op_devices.txt
  show m.xafe.xcore.xrpz.xmpzf[$k].msky130_fd_pr__pfet_01v8_lvt : vds vdsat vgs vth gds >> op_devices.txt
end
* every device meant to be in saturation (review R15): signal path, current sources and cascodes. Not
* counted: diode-connected devices, switches, MOS capacitors, the sub-nA reset devices (Mf, Mpz and their
* floor copies, which work at a Vsd of about 1.8 UT) and the anti-latch diode, the comparators' outputs
* (the holder's gate, the discriminator's latch), start-up devices that are off at the operating point,
* and the triode lower halves of deliberately stacked devices
foreach d xcore.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt xcore.xcsa.xm2.msky130_fd_pr__pfet_01v8_lvt xcore.xcsa.xms.msky130_fd_pr__nfet_01v8 xcore.xcsa.xm4.msky130_fd_pr__nfet_01v8 xcore.xcsa.xm5.msky130_fd_pr__pfet_01v8 xcore.xcsa.xm7.msky130_fd_pr__pfet_01v8_lvt xcore.xcsa.xm8.msky130_fd_pr__pfet_01v8 xcore.xcsa.xmpb.msky130_fd_pr__pfet_01v8 xcore.xrpz.xn1.msky130_fd_pr__nfet_01v8 xcore.xrpz.xp2.msky130_fd_pr__pfet_01v8 xcore.xrpz.xp3.msky130_fd_pr__pfet_01v8 xcore.xrpz.xnt.msky130_fd_pr__nfet_01v8 xcore.xrpz.xmrn.msky130_fd_pr__nfet_01v8 xcore.xrpz.xma.msky130_fd_pr__nfet_01v8 xcore.xrpz.xmb.msky130_fd_pr__nfet_01v8 xcore.xrpz.xla2.msky130_fd_pr__pfet_01v8_lvt xcore.xrpz.xno.msky130_fd_pr__nfet_01v8 xcore.xrpz.xpo.msky130_fd_pr__pfet_01v8_lvt xcore.xrpz.xnfl.msky130_fd_pr__nfet_01v8 xcore.xsh.xm1.msky130_fd_pr__pfet_01v8_lvt xcore.xsh.xm2.msky130_fd_pr__pfet_01v8_lvt xcore.xsh.xms.msky130_fd_pr__nfet_01v8 xcore.xsh.xm4.msky130_fd_pr__nfet_01v8 xcore.xsh.xm5.msky130_fd_pr__pfet_01v8 xcore.xsh.xm6.msky130_fd_pr__pfet_01v8_lvt xcore.xsh.xm7.msky130_fd_pr__pfet_01v8_lvt xcore.xsh.xm8.msky130_fd_pr__pfet_01v8 xcore.xsh.xmpb.msky130_fd_pr__pfet_01v8 xcore.xsh.xmh.msky130_fd_pr__pfet_01v8_lvt xcore.xsh.xhn1.msky130_fd_pr__nfet_01v8 xcore.xsh.xhp3.msky130_fd_pr__pfet_01v8 xcore.xsh.xhnt.msky130_fd_pr__nfet_01v8 xcore.xsh.xhma.msky130_fd_pr__nfet_01v8 xcore.xsh.xhmb.msky130_fd_pr__nfet_01v8 xcore.xsh.xhla2.msky130_fd_pr__pfet_01v8 xcore.xsh.xhno.msky130_fd_pr__nfet_01v8 xcore.xsh.xhpo.msky130_fd_pr__pfet_01v8 xcore.xsh.xgnt.msky130_fd_pr__nfet_01v8 xcore.xsh.xgm1.msky130_fd_pr__nfet_01v8 xcore.xsh.xgm2.msky130_fd_pr__nfet_01v8 xcore.xsh.xhou.msky130_fd_pr__pfet_01v8 xcore.xsh.xmbl2.msky130_fd_pr__pfet_01v8
  echo "dev $d sat" >> op_devices.txt
  show m.xafe.$d : vds vdsat vgs vth gds >> op_devices.txt
end
foreach d xbias.xmpa.msky130_fd_pr__pfet_01v8 xbias.xmpac.msky130_fd_pr__pfet_01v8_lvt xbias.xmn2c.msky130_fd_pr__nfet_01v8_lvt xbias.xmn2.msky130_fd_pr__nfet_01v8_lvt xbias.xmc1.msky130_fd_pr__pfet_01v8 xbias.xmbn1.msky130_fd_pr__pfet_01v8 xbias.xmbn2.msky130_fd_pr__pfet_01v8_lvt xbias.xmbp4.msky130_fd_pr__nfet_01v8_lvt xbias.xmbp3.msky130_fd_pr__nfet_01v8 xbias.xmcp4.msky130_fd_pr__nfet_01v8_lvt xbias.xmcp3.msky130_fd_pr__nfet_01v8 xbias.xmcn1.msky130_fd_pr__pfet_01v8
  echo "dev $d sat" >> op_devices.txt
  show m.xafe.$d : vds vdsat vgs vth gds >> op_devices.txt
end
foreach d xbias.xmcn2.msky130_fd_pr__pfet_01v8_lvt xbias.xmbl4.msky130_fd_pr__nfet_01v8_lvt xbias.xmbl3.msky130_fd_pr__nfet_01v8 xdisc.xmf1.msky130_fd_pr__nfet_01v8_lvt xdisc.xmf2.msky130_fd_pr__nfet_01v8_lvt xdisc.xms1t[0].msky130_fd_pr__nfet_01v8 xdisc.xms1t[1].msky130_fd_pr__nfet_01v8 xdisc.xms1t[2].msky130_fd_pr__nfet_01v8 xdisc.xms2t[0].msky130_fd_pr__nfet_01v8 xdisc.xms2t[1].msky130_fd_pr__nfet_01v8 xdisc.xms2t[2].msky130_fd_pr__nfet_01v8 xdisc.xmtl[0].msky130_fd_pr__nfet_01v8
  echo "dev $d sat" >> op_devices.txt
  show m.xafe.$d : vds vdsat vgs vth gds >> op_devices.txt
end
foreach d xdisc.xmtl[4].msky130_fd_pr__nfet_01v8 xdisc.xmtl[8].msky130_fd_pr__nfet_01v8 xdisc.xmn1.msky130_fd_pr__nfet_01v8_lvt xdisc.xmn2.msky130_fd_pr__nfet_01v8_lvt xdisc.xmc1.msky130_fd_pr__nfet_01v8_lvt xdisc.xmc2.msky130_fd_pr__nfet_01v8_lvt xdisc.xmt4[0].msky130_fd_pr__nfet_01v8 xdisc.xmt4[1].msky130_fd_pr__nfet_01v8 xtdac.xm1.msky130_fd_pr__nfet_01v8 xtdac.xm2.msky130_fd_pr__nfet_01v8 xtdac.xmt.msky130_fd_pr__nfet_01v8 xtdac.xm3b.msky130_fd_pr__pfet_01v8_lvt
  echo "dev $d sat" >> op_devices.txt
  show m.xafe.$d : vds vdsat vgs vth gds >> op_devices.txt
end
foreach d xtdac.xm4b.msky130_fd_pr__pfet_01v8_lvt xtdac.xmni1.msky130_fd_pr__nfet_01v8 xtdac.xmni2.msky130_fd_pr__nfet_01v8 xtdac.xmni3.msky130_fd_pr__nfet_01v8 xtdac.xmsf.msky130_fd_pr__pfet_01v8_lvt xtdac.xmsc.msky130_fd_pr__pfet_01v8_lvt xtdac.xmb0.msky130_fd_pr__pfet_01v8 xtdac.xmb1[0].msky130_fd_pr__pfet_01v8 xtdac.xmb1[1].msky130_fd_pr__pfet_01v8 xtdac.xmb2[0].msky130_fd_pr__pfet_01v8 xtdac.xmb2[1].msky130_fd_pr__pfet_01v8 xtdac.xmb2[2].msky130_fd_pr__pfet_01v8
  echo "dev $d sat" >> op_devices.txt
  show m.xafe.$d : vds vdsat vgs vth gds >> op_devices.txt
end
foreach d xtdac.xmb2[3].msky130_fd_pr__pfet_01v8 xtdac.xmb3[0].msky130_fd_pr__pfet_01v8 xtdac.xmb3[1].msky130_fd_pr__pfet_01v8 xtdac.xmb3[2].msky130_fd_pr__pfet_01v8 xtdac.xmb3[3].msky130_fd_pr__pfet_01v8 xtdac.xmb3[4].msky130_fd_pr__pfet_01v8 xtdac.xmb3[5].msky130_fd_pr__pfet_01v8 xtdac.xmb3[6].msky130_fd_pr__pfet_01v8 xtdac.xmb3[7].msky130_fd_pr__pfet_01v8 xtdac.xmb4[0].msky130_fd_pr__pfet_01v8 xtdac.xmb4[1].msky130_fd_pr__pfet_01v8 xtdac.xmb4[2].msky130_fd_pr__pfet_01v8
  echo "dev $d sat" >> op_devices.txt
  show m.xafe.$d : vds vdsat vgs vth gds >> op_devices.txt
end
foreach d xtdac.xmb4[3].msky130_fd_pr__pfet_01v8 xtdac.xmb4[4].msky130_fd_pr__pfet_01v8 xtdac.xmb4[5].msky130_fd_pr__pfet_01v8 xtdac.xmb4[6].msky130_fd_pr__pfet_01v8 xtdac.xmb4[7].msky130_fd_pr__pfet_01v8 xtdac.xmb4[8].msky130_fd_pr__pfet_01v8 xtdac.xmb4[9].msky130_fd_pr__pfet_01v8 xtdac.xmb4[10].msky130_fd_pr__pfet_01v8 xtdac.xmb4[11].msky130_fd_pr__pfet_01v8 xtdac.xmb4[12].msky130_fd_pr__pfet_01v8 xtdac.xmb4[13].msky130_fd_pr__pfet_01v8 xtdac.xmb4[14].msky130_fd_pr__pfet_01v8
  echo "dev $d sat" >> op_devices.txt
  show m.xafe.$d : vds vdsat vgs vth gds >> op_devices.txt
end
foreach d xtdac.xmb4[15].msky130_fd_pr__pfet_01v8
  echo "dev $d sat" >> op_devices.txt
  show m.xafe.$d : vds vdsat vgs vth gds >> op_devices.txt
end
* 3 nA: a second leakage source swept from 0 to 2.65 nA in steps of 0.1 nA, each point solved from the
* last, starting at the solution above. Newton from cold at 3 nA ended elsewhere at ss_cold (the bias
* half on, 7 uA: an equilibrium that a transient leaves within 300 us), and a sweep in 0.265 nA steps
* lost the channel's state on the way
save all @m.xafe.xcore.xsh.xmh.msky130_fd_pr__pfet_01v8_lvt[id]
dc ilx 0 2.65n 0.1n
let n = length(v(sho)) - 1
let sho_vbl_3na_mv = 1000*(v(sho)[n] - v(xafe.vbl)[n])
let holder_3na_na = 1e9*abs(@m.xafe.xcore.xsh.xmh.msky130_fd_pr__pfet_01v8_lvt[id][n])
let ihold_na = 1e9*i(vhold)[n]
let idd_ua = -1e6*i(vdd)[n]
if abs(ihold_na) < 100 & abs(sho_vbl_3na_mv) < 30 & idd_ua > 12 & idd_ua < 45
  echo "sho_vbl_3na_mv = $&sho_vbl_3na_mv"
  echo "holder_3na_na = $&holder_3na_na"
else
  echo "op: at 3 nA not the channel's operating point: sho-vbl $&sho_vbl_3na_mv mV, idd $&idd_ua uA"
end
* the baseline and the reset from 0 to 3 nA of leakage; an operating point that is not the channel's own
* prints no figures, as above
alterparam ilk=1e-15
reset
op
let sho_vbl_0na_mv = 1000*(v(sho) - v(xafe.vbl))
let g0 = @m.xafe.xcore.xrpz.xmf.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xafe.xcore.xrpz.xmff.msky130_fd_pr__pfet_01v8_lvt[gds]
let reset_g0_ns = 1e9*g0
let holder_0na_na = 1e9*abs(@m.xafe.xcore.xsh.xmh.msky130_fd_pr__pfet_01v8_lvt[id])
let ihold_na = 1e9*i(vhold)
let idd_ua = -1e6*i(vdd)
if abs(ihold_na) < 100 & abs(sho_vbl_0na_mv) < 30 & idd_ua > 12 & idd_ua < 45
  echo "sho_vbl_0na_mv = $&sho_vbl_0na_mv"
  echo "reset_g0_ns = $&reset_g0_ns"
  echo "holder_0na_na = $&holder_0na_na"
else
  echo "op: at 0 nA not the channel's operating point: sho-vbl $&sho_vbl_0na_mv mV, idd $&idd_ua uA"
end
.endc
.end
