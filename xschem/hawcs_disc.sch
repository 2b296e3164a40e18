v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_disc: continuous-time discriminator with hysteresis. HIT is high while SHO is above VTHL.
Input followers (bootstrapped lvt NMOS, p-well on source) keep the load on SHO and VTHL near 10 fF;
preamp: cascoded lvt NMOS pair on res_high_po loads (gain about 12); hysteresis: dI = I_tail/48 steered
into the losing load, so the trip points sit at +-dI/gm (ratio-defined, 3.6 mV wide at tt, centred);
gain stage: symmetric OTA with a rail-to-rail output; kit inverters drive HIT and HITB.
Every current comes from VBN/VBP unit devices (0.5 uA each); quiescent 3.6 uA at tt, HIT low.
Deep n-well: MF1, MF2 (each its own p-well on its source) and MN1, MN2, MC1, MC2, MCB (p-well on TAIL).} -60 -1150 0 0 0.3 0.3 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1200 -800 0 0 {name=MT3 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1220 -770 0 1 {name=l26 lab=NR}
C {lab_pin.sym} 1180 -800 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 1220 -800 0 1 {name=l28 lab=VDD}
T {one VBP unit: 0.5 uA reference for the tail} 1310 -825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -680 0 0 {name=MNR L=1 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -710 0 1 {name=l29 lab=NR}
C {lab_pin.sym} 1220 -650 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1180 -680 0 0 {name=l31 lab=NR}
C {lab_pin.sym} 1220 -680 0 1 {name=l32 lab=VSS}
T {weak-inversion diode (W/L 20): its copy saturates at 4 UT, 0.1 V,
where a VBN unit needs 0.15 V (tail headroom at ss, -20 C, 1.71 V)} 1310 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MTL L=1 W=45 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -590 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 1220 -530 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1180 -560 0 0 {name=l35 lab=NR}
C {lab_pin.sym} 1220 -560 0 1 {name=l36 lab=VSS}
T {2.25 x MNR = 1.125 uA: 1.0 uA for the pair plus the 0.125 uA that MCB adds to the tail} 1310 -585 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -680 0 0 {name=MHD[3:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -710 0 1 {name=l75 lab=HB}
C {lab_pin.sym} 2120 -650 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 2080 -680 0 0 {name=l77 lab=HB}
C {lab_pin.sym} 2120 -680 0 1 {name=l78 lab=VSS}
T {diode of the 4:1 mirror} 2210 -705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -560 0 0 {name=MHS L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -590 0 1 {name=l79 lab=HS}
C {lab_pin.sym} 2120 -530 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 2080 -560 0 0 {name=l81 lab=HB}
C {lab_pin.sym} 2120 -560 0 1 {name=l82 lab=VSS}
T {dI = 21 nA = I_tail / 48, all from VBP units: hysteresis 2 dI/gm, 3.6 mV at tt
(3.2 to 4.1 mV over the corners), centred because the same dI moves to either side} 2210 -585 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -160 0 0 {name=MT4 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -190 0 1 {name=l91 lab=T2}
C {lab_pin.sym} 2120 -130 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2080 -160 0 0 {name=l93 lab=VBN}
C {lab_pin.sym} 2120 -160 0 1 {name=l94 lab=VSS}
T {one VBN unit: 0.5 uA for the gain stage} 2210 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -40 0 0 {name=M21 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -70 0 1 {name=l95 lab=S2L}
C {lab_pin.sym} 2120 -10 0 1 {name=l96 lab=T2}
C {lab_pin.sym} 2080 -40 0 0 {name=l97 lab=LA}
C {lab_pin.sym} 2120 -40 0 1 {name=l98 lab=VSS}
T {gain-stage pair; its offset is divided by the preamp gain of 12} 2210 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=M22 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l99 lab=S2R}
C {lab_pin.sym} 2120 110 0 1 {name=l100 lab=T2}
C {lab_pin.sym} 2080 80 0 0 {name=l101 lab=LB}
C {lab_pin.sym} 2120 80 0 1 {name=l102 lab=VSS}
T {matched to M21} 2210 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 200 0 0 {name=M23 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2120 230 0 1 {name=l104 lab=S2L}
C {lab_pin.sym} 2080 200 0 0 {name=l105 lab=S2L}
C {lab_pin.sym} 2120 200 0 1 {name=l106 lab=VDD}
T {lvt diode loads: VDD - Vsg stays above T2 at 1.71 V; small, for speed} 2210 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 320 0 0 {name=M24 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 290 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 2120 350 0 1 {name=l108 lab=OUT}
C {lab_pin.sym} 2080 320 0 0 {name=l109 lab=S2L}
C {lab_pin.sym} 2120 320 0 1 {name=l110 lab=VDD}
T {copies M21's current to OUT} 2210 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 440 0 0 {name=M26 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 410 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2120 470 0 1 {name=l112 lab=S2R}
C {lab_pin.sym} 2080 440 0 0 {name=l113 lab=S2R}
C {lab_pin.sym} 2120 440 0 1 {name=l114 lab=VDD}
T {matched to M23} 2210 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 560 0 0 {name=M27 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 530 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 2120 590 0 1 {name=l116 lab=S2M}
C {lab_pin.sym} 2080 560 0 0 {name=l117 lab=S2R}
C {lab_pin.sym} 2120 560 0 1 {name=l118 lab=VDD}
T {copies M22's current to the NMOS mirror} 2210 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 680 0 0 {name=M28 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 650 0 1 {name=l119 lab=S2M}
C {lab_pin.sym} 2120 710 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 2080 680 0 0 {name=l121 lab=S2M}
C {lab_pin.sym} 2120 680 0 1 {name=l122 lab=VSS}
T {NMOS mirror: OUT swings rail to rail with no device on VBN or VBP,
so decisions do not kick the shared bias lines} 2210 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 800 0 0 {name=M29 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 770 0 1 {name=l123 lab=OUT}
C {lab_pin.sym} 2120 830 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 2080 800 0 0 {name=l125 lab=S2M}
C {lab_pin.sym} 2120 800 0 1 {name=l126 lab=VSS}
T {matched to M28} 2210 775 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2140 950 0 0 {name=XI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2100 950 0 0 {name=l127 lab=OUT}
C {lab_pin.sym} 2180 950 0 1 {name=l128 lab=HIT}
T {kit inverter drives HIT (a flip-flop D input); OUT sits at a rail
except during a decision, so no quiescent current} 2250 925 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2140 1050 0 0 {name=XI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2100 1050 0 0 {name=l129 lab=HIT}
C {lab_pin.sym} 2180 1050 0 1 {name=l130 lab=HITB}
T {HITB for the hysteresis switch MSB} 2250 1025 0 0 0.2 0.2 {}
