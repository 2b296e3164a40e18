* HAWCS disc: the discriminator alone (review R18), with the real bias cell on VBN/VBP. SHO comes from a
* source through a copy of the shaper's R2 (res_high_po 0.35 x 1407 um, body on VDD) and C2 (MIM 15.6 um
* a side, to VDD); VTHL from a source through a copy of the threshold DAC's output (Rth, four res_high_po
* W=1 L=21 in series, 28.8 kOhm, and C_th, twelve MIM 20 um a side, 9.7 pF to VDD). Both sources sit on
* a copy of the bias cell's VBL, so that the input common mode is the channel's at every corner.
* x = the level of SHO's source above VTHL's, in mV; SHO - VTHL is measured at the end of each trial.
*   1. the upper trip point: x rests at -30 mV (HIT low), steps to the trial level at 10 us, held to 50 us;
*      fifteen halvings of [-10, 10] mV (0.6 uV); fired = HIT above VDD/2 at 50 us;
*   2. the lower trip point: x steps to +15 mV at 1 us (HIT high), then to the trial level at 10 us;
*      fifteen halvings; released = HIT below VDD/2 at 50 us;
*   3. the R18 trials: each trip point +-0.05 and +-0.1 mV, and HIT's extreme after the step (its maximum
*      for the upper point, its minimum for the lower); in those that fire, the kickback: the largest move
*      of SHO (against an unloaded replica of its RC), VBN and VBP (up and down, uV) from 0.2 us before
*      HIT's edge to 2 us after it;
*   4. the delays with 10 mV of overdrive beyond each trip point: from SHO - VTHL crossing the trip point to
*      HIT crossing VDD/2;
*   5. the discriminator's own supply current (through vdi), HIT low (x = -30 mV) and HIT high (x = +15 mV);
*   6. shaped pulses from x = -30 mV, as the trim bench's trials: the band of pulse peaks over which HIT
*      is a runt (its maximum between 10% and 90% of VDD) or narrower than a 5 MHz clock period;
*   7. the upper trip point's shift under the 20 mVpp supply ripple (SHO and VTHL ride VDD through C2 and
*      C_th, as in the channel).
* Every trial is written to disc_trials.txt for benches/meas/disc_post.tcl:
*   trial up|down LEVEL_MV SHO-VTHL_MV EXTREME_V FINAL_V   delay rise|fall NS   idd low|high UA HIT_V
*   kick SHO+ SHO- VBN+ VBN- VBP+ VBP- (uV)   ripple D_MV SHO-VTHL_MV HITMAX_V   vdd V
*   pulse GOAL AMP_MV PEAK_SHO-VTHL_MV HITMAX_V FINAL_V WIDTH_NS
* HIT drives a kit inverter (the synchroniser's flip-flop input) and 10 fF of wire.
.param vthl_ofs=27.7m
vdd VD1 0 {vdd}
* the supply ripple of section 7 (none until the loop alters it)
vrip VDD VD1 pulse(0 0 30u 2n 2n 498n 1u)
* the discriminator's own supply, through a 0 V ammeter
vdi VDD VDDD 0
xbias VDD 0 VBP VBN VCP VCN VBL hawcs_bias
cw_vbp VBP VDD 40f
cw_vbn VBN 0 40f
xdisc VDDD 0 SHO VTHL VBN VBP HIT hawcs_disc
cw_hit HIT 0 10f
xload HIT 0 0 VDD VDD HITL sky130_fd_sc_hd__inv_1
* a copy of VBL (no load on the bias cell), the sources' reference
evbl VBLC 0 VBL 0 1
* the trial's level (mV) and the level before it (mV), altered by the control loop; two unit steps
vlev LEV 0 dc 0
vxh XH 0 dc -30
vp1 P1 0 pulse(0 1 1u 2n 2n 1 1)
vp2 P2 0 pulse(0 1 10u 2n 2n 1 1)
* a pulse of AMP mV at 10 us that decays with 1 us (the shaper's CR); R2 and C2 make it a CR-RC pulse
vamp AMP 0 dc 0
bsrc A2O VBLC v = {vthl_ofs} + 1m*(-30 + (v(XH) + 30)*v(P1) + (v(LEV) - v(XH))*v(P2)
+ + v(AMP)*v(P2)*exp(-(time - 10u)/1u))
* R2 and C2, as in hawcs_shaper, and SHO's wire
xr2 SHO A2O VDD sky130_fd_pr__res_high_po W=0.35 L=1407 mult=1
xc2 SHO VDD sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
cw_sho SHO 0 10f
* a replica of SHO's RC with no discriminator (10 fF of wire and 10 fF for the followers' input), so that
* K = SHO - SHOR in uV shows what the discriminator does to SHO (its kickback) and not the step's approach
xr2r SHOR A2O VDD sky130_fd_pr__res_high_po W=0.35 L=1407 mult=1
xc2r SHOR VDD sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
cw_shor SHOR 0 20f
bk K 0 v = 1e6*(v(SHO) - v(SHOR))
* VTHL: the threshold DAC's buffer output VB2 as a source, Rth and C_th as in hawcs_tdac, VTHL's wire
vthr VB2 VBLC {vthl_ofs}
xrt1 VB2 T1 VDD sky130_fd_pr__res_high_po W=1 L=21 mult=1
xrt2 T1 T2 VDD sky130_fd_pr__res_high_po W=1 L=21 mult=1
xrt3 T2 T3 VDD sky130_fd_pr__res_high_po W=1 L=21 mult=1
xrt4 T3 VTHL VDD sky130_fd_pr__res_high_po W=1 L=21 mult=1
xct1 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct2 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct3 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct4 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct5 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct6 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct7 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct8 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct9 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct10 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct11 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
xct12 VTHL VDD sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
cw_vthl VTHL 0 20f
* SHO - VTHL in mV, a probe
bd D 0 v = 1000*(v(SHO) - v(VTHL))
* HIT held at its idle state (0) while the operating point is solved, released at t = 0, as in the
* channel's benches (doc/design-notes.md, "Operating point at ff_hot")
.ic v(hit)=0
.save v(hit) v(d) i(vdi) v(vdd) v(k) v(vbn) v(vbp)
.control
set rec = disc_trials.txt
echo "* disc trials" > $rec
* the loop's numbers are vectors of the constant plot, made before the first simulation (a vector made
* in a transient's plot goes with it) and passed to alter as vectors (echo keeps only six digits)
let lo = 0
let hi = 0
let mid = 0
let tup = 0
let tdn = 0
let lv = 0
let vh = 0
let goal = 0
* 5. the supply current, first: HIT low from 5 to 10 us at x = -30 mV, HIT high from 45 to 50 us
alter vxh dc = -30
alter vlev dc = 15
tran 10n 50u
meas tran vddv avg v(vdd) from=5u to=10u > /dev/null
meas tran ilo avg i(vdi) from=5u to=10u > /dev/null
meas tran ihi avg i(vdi) from=45u to=50u > /dev/null
meas tran hlo avg v(hit) from=5u to=10u > /dev/null
meas tran hhi avg v(hit) from=45u to=50u > /dev/null
let ilo_ua = 1e6*ilo
let ihi_ua = 1e6*ihi
let vh = vddv*0.5
echo "vdd $&vddv" >> $rec
echo "idd low $&ilo_ua $&hlo" >> $rec
echo "idd high $&ihi_ua $&hhi" >> $rec
destroy
* 1. the upper trip point
alter vxh dc = -30
let lo = -10
let hi = 10
repeat 15
  let mid = (lo + hi)/2
  alter vlev dc = mid
  tran 10n 50u
  meas tran dfin avg v(d) from=45u to=50u > /dev/null
  meas tran hpk max v(hit) from=10u to=50u > /dev/null
  meas tran hfin find v(hit) at=50u > /dev/null
  echo "trial up $&mid $&dfin $&hpk $&hfin" >> $rec
  if hfin > vh
    let hi = mid
  else
    let lo = mid
  end
  destroy
end
let tup = (lo + hi)/2
* 2. the lower trip point
alter vxh dc = 15
let lo = -10
let hi = 10
repeat 15
  let mid = (lo + hi)/2
  alter vlev dc = mid
  tran 10n 50u
  meas tran dfin avg v(d) from=45u to=50u > /dev/null
  meas tran hmin min v(hit) from=10u to=50u > /dev/null
  meas tran hfin find v(hit) at=50u > /dev/null
  echo "trial down $&mid $&dfin $&hmin $&hfin" >> $rec
  if hfin < vh
    let lo = mid
  else
    let hi = mid
  end
  destroy
end
let tdn = (lo + hi)/2
* 3. the R18 trials: within 0.1 mV of each trip point
alter vxh dc = -30
foreach dx -0.1 -0.05 0.05 0.1
  let lv = tup + $dx
  alter vlev dc = lv
  tran 10n 50u
  meas tran dfin avg v(d) from=45u to=50u > /dev/null
  meas tran hpk max v(hit) from=10u to=50u > /dev/null
  meas tran hfin find v(hit) at=50u > /dev/null
  echo "trial up $&lv $&dfin $&hpk $&hfin" >> $rec
  if hfin > vh
    * kickback: the largest move of K (SHO against its replica), VBN and VBP from 0.2 us before HIT's
    * edge to 2 us after it
    meas tran tf when v(hit)=vh rise=1 from=10u > /dev/null
    let ta = tf - 0.2u
    let tb = tf + 2u
    meas tran s0 find v(k) at=ta > /dev/null
    meas tran smx max v(k) from=ta to=tb > /dev/null
    meas tran smn min v(k) from=ta to=tb > /dev/null
    meas tran n0 find v(vbn) at=ta > /dev/null
    meas tran nmx max v(vbn) from=ta to=tb > /dev/null
    meas tran nmn min v(vbn) from=ta to=tb > /dev/null
    meas tran p0 find v(vbp) at=ta > /dev/null
    meas tran pmx max v(vbp) from=ta to=tb > /dev/null
    meas tran pmn min v(vbp) from=ta to=tb > /dev/null
    let k1 = smx - s0
    let k2 = s0 - smn
    let k3 = 1e6*(nmx - n0)
    let k4 = 1e6*(n0 - nmn)
    let k5 = 1e6*(pmx - p0)
    let k6 = 1e6*(p0 - pmn)
    echo "kick $&k1 $&k2 $&k3 $&k4 $&k5 $&k6" >> $rec
  end
  destroy
end
alter vxh dc = 15
foreach dx -0.1 -0.05 0.05 0.1
  let lv = tdn + $dx
  alter vlev dc = lv
  tran 10n 50u
  meas tran dfin avg v(d) from=45u to=50u > /dev/null
  meas tran hmin min v(hit) from=10u to=50u > /dev/null
  meas tran hfin find v(hit) at=50u > /dev/null
  echo "trial down $&lv $&dfin $&hmin $&hfin" >> $rec
  destroy
end
* 4. the delays, 10 mV beyond each trip point
alter vxh dc = -30
let lv = tup + 10
alter vlev dc = lv
tran 1n 12u
meas tran tin when v(d)=tup rise=1 from=10u > /dev/null
meas tran tout when v(hit)=vh rise=1 from=10u > /dev/null
let dly = 1e9*(tout - tin)
echo "delay rise $&dly" >> $rec
destroy
alter vxh dc = 15
let lv = tdn - 10
alter vlev dc = lv
tran 1n 12u
meas tran tin when v(d)=tdn fall=1 from=10u > /dev/null
meas tran tout when v(hit)=vh fall=1 from=10u > /dev/null
let dly = 1e9*(tout - tin)
echo "delay fall $&dly" >> $rec
destroy
* 6. shaped pulses from x = -30 mV (R2 and C2 make the source's decaying step a CR-RC pulse): three
*    bisections of the amplitude, twenty halvings each between 40 and 120 mV: goal 1, the pulse that
*    first lifts HIT over 10% of VDD; goal 2, over 90%; goal 3, the first HIT pulse of 200 ns (the
*    5 MHz clock's period) above VDD/2. Each trial's peak of SHO - VTHL, HIT's maximum, its final value
*    and its width above VDD/2 (0 when it never crosses).
alter vxh dc = -30
alter vlev dc = -30
foreach g 1 2 3
  let goal = $g
  let lo = 40
  let hi = 120
  repeat 20
    let mid = (lo + hi)/2
    alter vamp dc = mid
    tran 10n 20u
    meas tran dpk max v(d) from=10u to=20u > /dev/null
    meas tran hpk max v(hit) from=10u to=20u > /dev/null
    meas tran hfin find v(hit) at=20u > /dev/null
    let w = 0
    if hpk > vh
      meas tran t1 when v(hit)=vh rise=1 from=10u > /dev/null
      meas tran t2 when v(hit)=vh fall=1 from=10u > /dev/null
      let w = 1e9*(t2 - t1)
    end
    echo "pulse $g $&mid $&dpk $&hpk $&hfin $&w" >> $rec
    let met = (goal eq 1)*(hpk gt 0.2*vh) + (goal eq 2)*(hpk gt 1.8*vh) + (goal eq 3)*(w gt 200)
    if met > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy
  end
end
* 7. supply ripple: SHO held at the upper trip point less D, 20 mVpp square ripple on VDD at 1 MHz with
*    2 ns edges from 30 to 45 us, centred on the supply; twelve halvings of D between 0 and 3 mV for the
*    smallest D at which HIT stays low (the trip point's shift under the ripple)
alter vrip pulse = [ -0.01 0.01 30u 2n 2n 498n 1u ]
alter vamp dc = 0
alter vxh dc = -30
let lo = 0
let hi = 3
repeat 12
  let mid = (lo + hi)/2
  let lv = tup - mid
  alter vlev dc = lv
  tran 2n 45u 0 20n
  meas tran dfin avg v(d) from=28u to=30u > /dev/null
  meas tran hpk max v(hit) from=30u to=45u > /dev/null
  echo "ripple $&mid $&dfin $&hpk" >> $rec
  if hpk > vh
    let lo = mid
  else
    let hi = mid
  end
  destroy
end
echo "disc: done" >> $rec
.endc
.end
