v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_disc: continuous-time discriminator with hysteresis. HIT is high while SHO is above VTHL,
and it goes rail to rail or not at all (review R18).
Input followers (bootstrapped lvt NMOS, p-well on source) keep the load on SHO and VTHL near 10 fF;
preamp: cascoded lvt NMOS pair on res_high_po loads (gain about 12); hysteresis in two parts, both centred:
dI = I_tail/120 steered into the losing load (+-dI/gm), and the gain stage's own latch;
gain stage: regenerative. Its loads are diodes with cross-coupled copies 1.5 times as strong, so it latches,
and the output mirrors copy the diodes' currents. Up to its fold, the losing side's cross device (in triode)
carries all its pair current and that side's diode none, so OUT stays at a rail until the latch flips,
and once it flips it completes: a held input near a trip point gives HIT low or high, never between.
Kit inverters drive HIT and HITB. Every current comes from VBN/VBP unit devices (0.5 uA each);
quiescent 3.9 uA at tt, HIT low (bench disc).
Deep n-well: MF1, MF2 (each its own p-well on its source) and MN1, MN2, MC1, MC2, MCB (p-well on TAIL).} -60 -1250 0 0 0.3 0.3 {}
C {iopin.sym} -40 -850 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -820 0 0 {name=p2 lab=VSS}
C {ipin.sym} -40 -790 0 0 {name=p3 lab=SHO}
C {ipin.sym} -40 -760 0 0 {name=p4 lab=VTHL}
C {ipin.sym} -40 -730 0 0 {name=p5 lab=VBN}
C {ipin.sym} -40 -700 0 0 {name=p6 lab=VBP}
C {opin.sym} -40 -670 0 0 {name=p7 lab=HIT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -800 0 0 {name=MF1 L=8 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 320 -770 0 1 {name=l2 lab=FP}
C {lab_pin.sym} 280 -800 0 0 {name=l3 lab=SHO}
C {lab_pin.sym} 320 -800 0 1 {name=l4 lab=FP}
T {input follower, own p-well on its source (deep n-well): Cgs and Cgb follow the gate,
so SHO sees 10 fF where a plain pair of the same matching shows 30 fF or more;
160 um2 (0.65 mV of the offset sigma); lvt so that follower and pair fit above
the tail at 1.71 V, -20 C with SHO = VDD - 0.75} 410 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -620 0 0 {name=MF2 L=8 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -650 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 320 -590 0 1 {name=l6 lab=FM}
C {lab_pin.sym} 280 -620 0 0 {name=l7 lab=VTHL}
C {lab_pin.sym} 320 -620 0 1 {name=l8 lab=FM}
T {matched to MF1 (VTHL side)} 410 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=MS1T[2:0] L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -210 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 320 -150 0 1 {name=l10 lab=S1[2:0]}
C {lab_pin.sym} 280 -180 0 0 {name=l11 lab=VBN}
C {lab_pin.sym} 320 -180 0 1 {name=l12 lab=VSS}
T {follower sink: six VBN units, 2 in series x 3 in parallel = 0.75 uA at unit density;
3x the area of one unit, so their mismatch (times nUT) adds about 0.5 mV} 410 -205 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MS1B[2:0] L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 1 {name=l13 lab=S1[2:0]}
C {lab_pin.sym} 320 -30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 280 -60 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 320 -60 0 1 {name=l16 lab=VSS}
T {lower half of the FP sink} 410 -85 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MS2T[2:0] L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 1 {name=l17 lab=FM}
C {lab_pin.sym} 320 90 0 1 {name=l18 lab=S2[2:0]}
C {lab_pin.sym} 280 60 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 320 60 0 1 {name=l20 lab=VSS}
T {FM sink, matched to FP's} 410 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 180 0 0 {name=MS2B[2:0] L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 150 0 1 {name=l21 lab=S2[2:0]}
C {lab_pin.sym} 320 210 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 280 180 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 320 180 0 1 {name=l24 lab=VSS}
T {lower half of the FM sink} 410 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MT3[1:0] L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l205 lab=VDD,TR}
C {lab_pin.sym} 1220 -770 0 1 {name=l206 lab=TR,NR}
C {lab_pin.sym} 1180 -800 0 0 {name=l207 lab=VBP}
C {lab_pin.sym} 1220 -800 0 1 {name=l208 lab=VDD}
T {two VBP units in series: 0.25 uA reference for the tail (half a unit, so that the
gain stage's second VBN unit fits the 4 uA budget)} 1310 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=MNR[1:0] L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -710 0 1 {name=l209 lab=NR}
C {lab_pin.sym} 1220 -650 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 1180 -680 0 0 {name=l211 lab=NR}
C {lab_pin.sym} 1220 -680 0 1 {name=l212 lab=VSS}
T {weak-inversion diode, two units W=5 L=1 (W/L 10 at 0.25 uA, the density of the
earlier W/L 20 at 0.5 uA): its copy saturates at 4 UT, 0.1 V, where a VBN unit needs
0.15 V (tail headroom at ss, -20 C, 1.71 V)} 1310 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MTL[8:0] L=1 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l213 lab=TAIL}
C {lab_pin.sym} 1220 -530 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1180 -560 0 0 {name=l215 lab=NR}
C {lab_pin.sym} 1220 -560 0 1 {name=l216 lab=VSS}
T {nine units of MNR's: 4.5 x 0.25 uA = 1.125 uA, 1.0 uA for the pair plus the 0.125 uA that MCB adds to the tail} 1310 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -620 0 0 {name=CNR model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -650 0 1 {name=l217 lab=NR}
C {lab_pin.sym} 1700 -590 0 1 {name=l218 lab=VSS}
T {200 fF, NR to VSS: at 0.25 uA the diode is 125 kOhm, and the charge that VDD edges couple
through MTL (TAIL rides VDD on CT) moved the tail current: 1.9 e- more supply disturbance at ss_cold
(bench supply) without it} 1810 -645 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -440 0 0 {name=CT model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -470 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 1200 -410 0 1 {name=l38 lab=VDD}
T {400 fF, tail to VDD: a supply edge lifts the input stage at once, so the followers
need not charge it and SHO - VTHL moves only +-0.9 mV with 20 mVpp ripple} 1310 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -320 0 0 {name=MN1 L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -350 0 1 {name=l39 lab=DA}
C {lab_pin.sym} 1220 -290 0 1 {name=l40 lab=TAIL}
C {lab_pin.sym} 1180 -320 0 0 {name=l41 lab=FP}
C {lab_pin.sym} 1220 -320 0 1 {name=l42 lab=TAIL}
T {preamp pair, lvt, weak inversion (W/L 10), p-well on the tail: 160 um2 for about
0.7 mV sigma; gm/I about 25 /V sets the hysteresis with dI} 1310 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MN2 L=4 W=40 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l43 lab=DB}
C {lab_pin.sym} 1220 -170 0 1 {name=l44 lab=TAIL}
C {lab_pin.sym} 1180 -200 0 0 {name=l45 lab=FM}
C {lab_pin.sym} 1220 -200 0 1 {name=l46 lab=TAIL}
T {matched to MN1} 1310 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -80 0 0 {name=MC1 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 1 {name=l47 lab=LA}
C {lab_pin.sym} 1220 -50 0 1 {name=l48 lab=DA}
C {lab_pin.sym} 1180 -80 0 0 {name=l49 lab=VC}
C {lab_pin.sym} 1220 -80 0 1 {name=l50 lab=TAIL}
T {cascode: the pair's drains stay 0.2 V above the tail and never see LA/LB,
so decisions and hysteresis steps do not reach the followers (kickback)} 1310 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 40 0 0 {name=MC2 L=0.5 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 10 0 1 {name=l51 lab=LB}
C {lab_pin.sym} 1220 70 0 1 {name=l52 lab=DB}
C {lab_pin.sym} 1180 40 0 0 {name=l53 lab=VC}
C {lab_pin.sym} 1220 40 0 1 {name=l54 lab=TAIL}
T {matched to MC1} 1310 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MCB L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l55 lab=VC}
C {lab_pin.sym} 1220 190 0 1 {name=l56 lab=TAIL}
C {lab_pin.sym} 1180 160 0 0 {name=l57 lab=VC}
C {lab_pin.sym} 1220 160 0 1 {name=l58 lab=TAIL}
T {diode on the tail at 125 nA: VC follows the input common mode one Vgs above the tail,
0.2 V more than the lvt cascodes need} 1310 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 280 0 0 {name=MG[3:0] L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l59 lab=VDD,CB2,CB1,CB0}
C {lab_pin.sym} 1220 310 0 1 {name=l60 lab=CB2,CB1,CB0,VC}
C {lab_pin.sym} 1180 280 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 1220 280 0 1 {name=l62 lab=VDD}
T {four VBP units in series: one quarter of a unit, 125 nA, for MCB} 1310 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 400 0 0 {name=CVC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l63 lab=VC}
C {lab_pin.sym} 1200 430 0 1 {name=l64 lab=VDD}
T {200 fF, VC to VDD: holds the cascode gates against the steps at LA/LB and lets them follow supply edges} 1310 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 520 0 0 {name=RLA W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 490 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1200 550 0 1 {name=l66 lab=LA}
C {lab_pin.sym} 1180 520 0 0 {name=l67 lab=VDD}
T {930 kOhm load to VDD: 0.47 V drop, preamp gain gm*R about 12; poly matches to 0.1 %;
body over an n-well on VDD} 1310 495 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 660 0 0 {name=RLB W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 630 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1200 690 0 1 {name=l69 lab=LB}
C {lab_pin.sym} 1180 660 0 0 {name=l70 lab=VDD}
T {matched to RLA} 1310 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -800 0 0 {name=MH[5:0] L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -830 0 1 {name=l71 lab=VDD,H4,H3,H2,H1,H0}
C {lab_pin.sym} 2120 -770 0 1 {name=l72 lab=H4,H3,H2,H1,H0,HB}
C {lab_pin.sym} 2080 -800 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 2120 -800 0 1 {name=l74 lab=VDD}
T {six VBP units in series: 83 nA, one sixth of a unit} 2210 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -680 0 0 {name=MHD[9:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -710 0 1 {name=l219 lab=HB}
C {lab_pin.sym} 2120 -650 0 1 {name=l220 lab=VSS}
C {lab_pin.sym} 2080 -680 0 0 {name=l221 lab=HB}
C {lab_pin.sym} 2120 -680 0 1 {name=l222 lab=VSS}
T {diode of the 10:1 mirror} 2210 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -560 0 0 {name=MHS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -590 0 1 {name=l79 lab=HS}
C {lab_pin.sym} 2120 -530 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 2080 -560 0 0 {name=l81 lab=HB}
C {lab_pin.sym} 2120 -560 0 1 {name=l82 lab=VSS}
T {dI = 8.3 nA = I_tail / 120, all from VBP units: +-dI/gm, about +-0.55 mV, to which the
gain stage's latch adds about +-1.3 mV (3.1 to 3.7 mV in all over the corners, bench disc);
centred because the same dI moves to either side} 2210 -585 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -440 0 0 {name=MSA L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -470 0 1 {name=l83 lab=LA}
C {lab_pin.sym} 2120 -410 0 1 {name=l84 lab=HS}
C {lab_pin.sym} 2080 -440 0 0 {name=l85 lab=HIT}
C {lab_pin.sym} 2120 -440 0 1 {name=l86 lab=VSS}
T {steering switches, minimum size: HIT low takes dI from LB (holds LA > LB),
HIT high takes it from LA} 2210 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -320 0 0 {name=MSB L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -350 0 1 {name=l87 lab=LB}
C {lab_pin.sym} 2120 -290 0 1 {name=l88 lab=HS}
C {lab_pin.sym} 2080 -320 0 0 {name=l89 lab=HITB}
C {lab_pin.sym} 2120 -320 0 1 {name=l90 lab=VSS}
T {matched to MSA} 2210 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -160 0 0 {name=MT4[1:0] L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 1 {name=l223 lab=T2}
C {lab_pin.sym} 2120 -130 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 2080 -160 0 0 {name=l225 lab=VBN}
C {lab_pin.sym} 2120 -160 0 1 {name=l226 lab=VSS}
T {two VBN units: 1.0 uA for the gain stage, whose node capacitance sets the delay
(0.28 us at 10 mV of overdrive, tt) and the band of pulse peaks that is slow to resolve} 2210 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=M21 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 1 {name=l95 lab=S2L}
C {lab_pin.sym} 2120 -10 0 1 {name=l96 lab=T2}
C {lab_pin.sym} 2080 -40 0 0 {name=l97 lab=LA}
C {lab_pin.sym} 2120 -40 0 1 {name=l98 lab=VSS}
T {gain-stage pair; its offset, and that of the latch, are divided by the preamp gain of 12} 2210 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=M22 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l99 lab=S2R}
C {lab_pin.sym} 2120 110 0 1 {name=l100 lab=T2}
C {lab_pin.sym} 2080 80 0 0 {name=l101 lab=LB}
C {lab_pin.sym} 2120 80 0 1 {name=l102 lab=VSS}
T {matched to M21} 2210 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=MDL[1:0] L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 2120 230 0 1 {name=l228 lab=S2L}
C {lab_pin.sym} 2080 200 0 0 {name=l229 lab=S2L}
C {lab_pin.sym} 2120 200 0 1 {name=l230 lab=VDD}
T {diode load, two lvt units W=4 L=1: VDD - Vsg stays above T2 at 1.71 V} 2210 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=MXL[2:0] L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l231 lab=VDD}
C {lab_pin.sym} 2120 350 0 1 {name=l232 lab=S2L}
C {lab_pin.sym} 2080 320 0 0 {name=l233 lab=S2R}
C {lab_pin.sym} 2120 320 0 1 {name=l234 lab=VDD}
T {cross-coupled load, three units: beta = 3/2 of the diode. ln 1.5 = 0.41 against a sigma of
0.1 for the mismatch of the 2 and 3 units (W=4 L=1, 5.2 mV sigma a unit: 4.7 mV), so the
latch keeps its hysteresis in every sample; W=4 L=2 units made the delay 1.3 times longer} 2210 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 440 0 0 {name=MDR[1:0] L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l235 lab=VDD}
C {lab_pin.sym} 2120 470 0 1 {name=l236 lab=S2R}
C {lab_pin.sym} 2080 440 0 0 {name=l237 lab=S2R}
C {lab_pin.sym} 2120 440 0 1 {name=l238 lab=VDD}
T {matched to MDL} 2210 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 560 0 0 {name=MXR[2:0] L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l239 lab=VDD}
C {lab_pin.sym} 2120 590 0 1 {name=l240 lab=S2R}
C {lab_pin.sym} 2080 560 0 0 {name=l241 lab=S2L}
C {lab_pin.sym} 2120 560 0 1 {name=l242 lab=VDD}
T {matched to MXL} 2210 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 680 0 0 {name=MOL L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 650 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 2120 710 0 1 {name=l244 lab=OUT}
C {lab_pin.sym} 2080 680 0 0 {name=l245 lab=S2L}
C {lab_pin.sym} 2120 680 0 1 {name=l246 lab=VDD}
T {one unit: copies half of MDL's current to OUT (0.5 uA when the stage has switched,
none while MDL is off)} 2210 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=MOR L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 2120 830 0 1 {name=l248 lab=S2M}
C {lab_pin.sym} 2080 800 0 0 {name=l249 lab=S2R}
C {lab_pin.sym} 2120 800 0 1 {name=l250 lab=VDD}
T {copies half of MDR's current to the NMOS mirror} 2210 775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M28 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l255 lab=S2M}
C {lab_pin.sym} 3020 230 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 2980 200 0 0 {name=l257 lab=S2M}
C {lab_pin.sym} 3020 200 0 1 {name=l258 lab=VSS}
T {NMOS mirror, small (W=1 L=1) for speed; its match does not matter, one side
is off when OUT settles. OUT swings rail to rail with no device on VBN or VBP,
so decisions do not kick the shared bias lines} 3110 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=M29 L=1 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 290 0 1 {name=l259 lab=OUT}
C {lab_pin.sym} 3020 350 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 2980 320 0 0 {name=l261 lab=S2M}
C {lab_pin.sym} 3020 320 0 1 {name=l262 lab=VSS}
T {pulls OUT down with MOR's current} 3110 295 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2140 950 0 0 {name=XI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2100 950 0 0 {name=l127 lab=OUT}
C {lab_pin.sym} 2180 950 0 1 {name=l128 lab=HIT}
T {kit inverter drives HIT (a flip-flop D input); OUT sits at a rail
except during a decision, so no quiescent current} 2250 925 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2140 1050 0 0 {name=XI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2100 1050 0 0 {name=l129 lab=HIT}
C {lab_pin.sym} 2180 1050 0 1 {name=l130 lab=HITB}
T {HITB for the hysteresis switch MSB} 2250 1025 0 0 0.2 0.2 {}
