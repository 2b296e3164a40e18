v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_shaper: first-order CR-RC after pole-zero cancellation. Cpz (100 unit MIMs, N*Cf) and Mpz (in hawcs_rpz)
go straight into A2's summing node SHI (review R1); A2 is a folded cascode whose input copies 3 of the CSA's
19 input fingers at the same current density, so SHI sits at IN's voltage. Rsh||Csh is the CR, R2-C2 (to VDD)
the RC; tau = 0.72 us each (tau parameter scales both resistors, for the .noise sweep). A2 has a follower
output. The baseline holder returns current into SHI so that SHO rests at VBL (reviews R5, R6): it integrates
SHO - VBL while SHO is below VBL + 12 mV, and, once SHO has stayed above that gate longer than any pulse
(a leakage rise, power-up), the stuck timer re-enables it, so it slews back at its limited rate.} -40 -320 0 0 0.3 0.3 {}
C {iopin.sym} -40 -315 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -40 -265 0 0 {name=p3 lab=CSAO}
C {iopin.sym} -40 -240 0 0 {name=p4 lab=SHI}
C {ipin.sym} -40 -215 0 0 {name=p5 lab=SHG}
C {opin.sym} -40 -190 0 0 {name=p6 lab=SHO}
C {ipin.sym} -40 -165 0 0 {name=p7 lab=VBL}
C {ipin.sym} -40 -140 0 0 {name=p8 lab=VBP}
C {ipin.sym} -40 -115 0 0 {name=p9 lab=VBN}
C {ipin.sym} -40 -90 0 0 {name=p10 lab=VCP}
C {ipin.sym} -40 -65 0 0 {name=p11 lab=VCN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=lin W='win*3/19' nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l_M1_S lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l_M1_D lab=X1}
C {lab_pin.sym} 180 100 0 0 {name=l_M1_G lab=SHG}
C {lab_pin.sym} 220 100 0 1 {name=l_M1_B lab=VDD}
T {A2 input: 3 of the 19 CSA input fingers (6.4 um,
same L), 0.95 uA (3/19 of the CSA current), same
density: SHI - IN within 1.1 mV (review R1)} 260 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=M2 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l_M2_S lab=X1}
C {lab_pin.sym} 640 130 0 1 {name=l_M2_D lab=F}
C {lab_pin.sym} 600 100 0 0 {name=l_M2_G lab=VCP}
C {lab_pin.sym} 640 100 0 1 {name=l_M2_B lab=VDD}
T {input cascode, L=2 at the CSA cascode's
density (review R14, as in the CSA)} 680 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MPB L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l_MPB_S lab=VDD}
C {lab_pin.sym} 1060 130 0 1 {name=l_MPB_D lab=ND}
C {lab_pin.sym} 1020 100 0 0 {name=l_MPB_G lab=VBP}
C {lab_pin.sym} 1060 100 0 1 {name=l_MPB_B lab=VDD}
T {one bias unit for the sink mirror} 1100 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=MD L=10 W=24 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l_MD_D lab=ND}
C {lab_pin.sym} 1480 130 0 1 {name=l_MD_S lab=VSS}
C {lab_pin.sym} 1440 100 0 0 {name=l_MD_G lab=ND}
C {lab_pin.sym} 1480 100 0 1 {name=l_MD_B lab=VSS}
T {sink mirror diode, 24 unit fingers} 1520 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MS L=10 W=96 nf=96 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l_MS_D lab=F}
C {lab_pin.sym} 220 390 0 1 {name=l_MS_S lab=VSS}
C {lab_pin.sym} 180 360 0 0 {name=l_MS_G lab=ND}
C {lab_pin.sym} 220 360 0 1 {name=l_MS_B lab=VSS}
T {fold sink, 96 unit fingers against the diode's
24 (1 um each; unequal widths gave the narrow-width
error): the input's 0.95 uA plus the fold's 1 uA,
A2's input at the CSA input's density, so SHI - IN
is within 1.1 mV at three corners (95 fingers: 1.1
mV the other way) and Mpz copies Mf's large-signal
current; sink wide for 100 mV of headroom (R15)} 260 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=M4 L=0.5 W=18 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l_M4_D lab=O}
C {lab_pin.sym} 640 390 0 1 {name=l_M4_S lab=F}
C {lab_pin.sym} 600 360 0 0 {name=l_M4_G lab=VCN}
C {lab_pin.sym} 640 360 0 1 {name=l_M4_B lab=VSS}
T {fold cascode, 1 uA, four times the 0.25 uA
device's width: at 0.25 uA a 6000 e- charge cut it
off and A2 slewed (INL 2.09% FS at ss, -20 C, low R
and C)} 680 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=M5 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l_M5_S lab=VDD}
C {lab_pin.sym} 1060 390 0 1 {name=l_M5_D lab=Y}
C {lab_pin.sym} 1020 360 0 0 {name=l_M5_G lab=VBP}
C {lab_pin.sym} 1060 360 0 1 {name=l_M5_B lab=VDD}
T {load, two bias units (1 uA): the fold's current} 1100 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 360 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l_M6_S lab=Y}
C {lab_pin.sym} 1480 390 0 1 {name=l_M6_D lab=O}
C {lab_pin.sym} 1440 360 0 0 {name=l_M6_G lab=VCP}
C {lab_pin.sym} 1480 360 0 1 {name=l_M6_B lab=VDD}
T {load cascode, 1 uA at the 0.25 uA device's
density (O stays low here: A2O rests at VBL)} 1520 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 620 0 0 {name=CC2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 590 0 0 {name=l_CC2_c0 lab=O}
C {lab_pin.sym} 200 650 0 0 {name=l_CC2_c1 lab=VDD}
T {0.1 pF to VDD, A2's dominant pole: 0.2 pF
left A2 too slow for the drawn core's 0.57 pF
on SHI (a 5% dip 1.5 us after the peak at
ff_hot, extracted); shaper_loop 72 to 76 deg} 260 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 620 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 590 0 1 {name=l_M7_S lab=A2O}
C {lab_pin.sym} 640 650 0 1 {name=l_M7_D lab=VSS}
C {lab_pin.sym} 600 620 0 0 {name=l_M7_G lab=O}
C {lab_pin.sym} 640 620 0 1 {name=l_M7_B lab=A2O}
T {follower, 1 uA, own well: drives Rsh||Csh and
R2 inside the loop} 680 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 620 0 0 {name=M8 L=4 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l_M8_S lab=VDD}
C {lab_pin.sym} 1060 650 0 1 {name=l_M8_D lab=A2O}
C {lab_pin.sym} 1020 620 0 0 {name=l_M8_G lab=VBP}
C {lab_pin.sym} 1060 620 0 1 {name=l_M8_B lab=VDD}
T {follower bias, 2 units = 1 uA} 1100 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 620 0 0 {name=CPZ[99:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 590 0 0 {name=l_CPZ_99_0__c0 lab=SHI}
C {lab_pin.sym} 1460 650 0 0 {name=l_CPZ_99_0__c1 lab=CSAO}
T {Cpz = 100 copies of the 3x3 Cf unit (N*Cf,
1.85 pF), straight into SHI; top plates on SHI} 1520 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 880 0 0 {name=CSH model=cap_mim_m3_1 W=11.18 L=11.18 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 850 0 0 {name=l_CSH_c0 lab=SHI}
C {lab_pin.sym} 200 910 0 0 {name=l_CSH_c1 lab=A2O}
T {Csh 0.256 pF: gain N*Q/Csh, 23 uV per electron
at SHO} 260 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 620 880 0 0 {name=RSH W=0.35 L='2270*tau' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 850 0 0 {name=l_RSH_P lab=A2O}
C {lab_pin.sym} 620 910 0 0 {name=l_RSH_M lab=SHI}
C {lab_pin.sym} 600 880 0 0 {name=l_RSH_B lab=VDD}
T {Rsh 2270 um (about 2.2 MOhm at W=0.35): near the
noise optimum of bench noise_opt (ENC within 2% of
the sweep's lowest), with the peaking time inside
0.7 to 1.4 us at the crossings too (ff at 70 C with
high R and C 1.41 us at 2360 um once A2's fold
carried 1 uA, 1.385 us here; make crossings); body
on the VDD n-well shield} 680 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1040 880 0 0 {name=R2 W=0.35 L='1135*tau' model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 850 0 0 {name=l_R2_P lab=A2O}
C {lab_pin.sym} 1040 910 0 0 {name=l_R2_M lab=SHO}
C {lab_pin.sym} 1020 880 0 0 {name=l_R2_B lab=VDD}
T {R2 1135 um, half of Rsh} 1100 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 880 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 0 {name=l_C2_c0 lab=SHO}
C {lab_pin.sym} 1460 910 0 0 {name=l_C2_c1 lab=VDD}
T {C2 0.5 pF to VDD: R2*C2 = 0.5 us, as Rsh*Csh;
SHO rides VDD} 1520 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1140 0 0 {name=MH L=4 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l_MH_S lab=VDD}
C {lab_pin.sym} 220 1170 0 1 {name=l_MH_D lab=SHI}
C {lab_pin.sym} 180 1140 0 0 {name=l_MH_G lab=VH}
C {lab_pin.sym} 220 1140 0 1 {name=l_MH_B lab=VDD}
T {holder output: lvt PMOS W/L = 5, up to 500 nA
into SHI (N*IL plus (SHI - VBL)/Rsh: 135 nA at tt
with 0.35 nA, about 450 nA with 3 nA of leakage),
saturated within the 0.25 V that SHI leaves under
VDD at ff_hot (review R15; W=0.6 L=20 sat in
triode). Its noise current into SHI counts 1/N^2
at the input: under 2% of the ENC at 500 nA} 260 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1140 0 0 {name=CH L=20 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1110 0 1 {name=l_CH_S lab=VDD}
C {lab_pin.sym} 640 1170 0 1 {name=l_CH_D lab=VDD}
C {lab_pin.sym} 600 1140 0 0 {name=l_CH_G lab=VH}
C {lab_pin.sym} 640 1140 0 1 {name=l_CH_B lab=VDD}
T {about 10 pF MOS capacitor from VH to VDD:
holds the holder current, and it rides VDD} 680 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1140 0 0 {name=HN1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l_HN1_D lab=HA}
C {lab_pin.sym} 1060 1170 0 1 {name=l_HN1_S lab=VSS}
C {lab_pin.sym} 1020 1140 0 0 {name=l_HN1_G lab=VBN}
C {lab_pin.sym} 1060 1140 0 1 {name=l_HN1_B lab=VSS}
T {divider: about 26 nA} 1100 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1140 0 0 {name=HP1 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1110 0 1 {name=l_HP1_S lab=VDD}
C {lab_pin.sym} 1480 1170 0 1 {name=l_HP1_D lab=HA}
C {lab_pin.sym} 1440 1140 0 0 {name=l_HP1_G lab=HA}
C {lab_pin.sym} 1480 1140 0 1 {name=l_HP1_B lab=VDD}
T {wide diode of the divider} 1520 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=HP3 L=20 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l_HP3_S lab=VDD}
C {lab_pin.sym} 220 1430 0 1 {name=l_HP3_D lab=HA2}
C {lab_pin.sym} 180 1400 0 0 {name=l_HP3_G lab=HA}
C {lab_pin.sym} 220 1400 0 1 {name=l_HP3_B lab=VDD}
T {about 1.5 nA} 260 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1400 0 0 {name=HN3 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l_HN3_D lab=HA2}
C {lab_pin.sym} 640 1430 0 1 {name=l_HN3_S lab=VSS}
C {lab_pin.sym} 600 1400 0 0 {name=l_HN3_G lab=HA2}
C {lab_pin.sym} 640 1400 0 1 {name=l_HN3_B lab=VSS}
T {diode} 680 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=HNT L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l_HNT_D lab=HT}
C {lab_pin.sym} 1060 1430 0 1 {name=l_HNT_S lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l_HNT_G lab=HA2}
C {lab_pin.sym} 1060 1400 0 1 {name=l_HNT_B lab=VSS}
T {integrator tail, 1 to 2 nA, never cut: a tail
switched off at each pulse left the L=20 mirrors
recovering for tens of us, a net 75 pA out of VH
and a threshold that climbed with rate (R17)} 1100 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1660 0 0 {name=HMA L=4 W=6 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l_HMA_D lab=HOA}
C {lab_pin.sym} 220 1690 0 1 {name=l_HMA_S lab=HT}
C {lab_pin.sym} 180 1660 0 0 {name=l_HMA_G lab=SG}
C {lab_pin.sym} 220 1660 0 1 {name=l_HMA_B lab=VSS}
T {integrator pair, SHO side: its gate SG is SI
(SHO filtered) while EN is high, VBLF while low; 6 unit
fingers against the VBL side's 7 cancel the
output mirrors' Vds mismatch (SHO - VBL within
2 mV at three corners; 8 mV with equal pairs)} 260 1620 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1660 0 0 {name=HMB L=4 W=7 nf=7 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1630 0 1 {name=l_HMB_D lab=HOB}
C {lab_pin.sym} 640 1690 0 1 {name=l_HMB_S lab=HT}
C {lab_pin.sym} 600 1660 0 0 {name=l_HMB_G lab=VBLF}
C {lab_pin.sym} 640 1660 0 1 {name=l_HMB_B lab=VSS}
T {integrator pair, VBL side, 7 unit fingers} 680 1620 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1660 0 0 {name=HLA L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1630 0 1 {name=l_HLA_S lab=VDD}
C {lab_pin.sym} 1060 1690 0 1 {name=l_HLA_D lab=HOA}
C {lab_pin.sym} 1020 1660 0 0 {name=l_HLA_G lab=HOA}
C {lab_pin.sym} 1060 1660 0 1 {name=l_HLA_B lab=VDD}
T {regular-Vt loads, L=20: they leak little at 70
C, and VBL leaves them room} 1100 1620 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1660 0 0 {name=HLB L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1630 0 1 {name=l_HLB_S lab=VDD}
C {lab_pin.sym} 1480 1690 0 1 {name=l_HLB_D lab=HOB}
C {lab_pin.sym} 1440 1660 0 0 {name=l_HLB_G lab=HOB}
C {lab_pin.sym} 1480 1660 0 1 {name=l_HLB_B lab=VDD}
T {load, VBL side} 1520 1620 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=HLA2 L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1890 0 1 {name=l_HLA2_S lab=VDD}
C {lab_pin.sym} 220 1950 0 1 {name=l_HLA2_D lab=HOC}
C {lab_pin.sym} 180 1920 0 0 {name=l_HLA2_G lab=HOA}
C {lab_pin.sym} 220 1920 0 1 {name=l_HLA2_B lab=VDD}
T {SHO side, mirrored 1:1 by a unit copy (W=0.42
against W=2 made about 2.4x, not 0.21x, and a
4 to 10 mV offset between the two sides)} 260 1880 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1920 0 0 {name=HNC L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1890 0 1 {name=l_HNC_D lab=HOC}
C {lab_pin.sym} 640 1950 0 1 {name=l_HNC_S lab=VSS}
C {lab_pin.sym} 600 1920 0 0 {name=l_HNC_G lab=HOC}
C {lab_pin.sym} 640 1920 0 1 {name=l_HNC_B lab=VSS}
T {NMOS mirror diode} 680 1880 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1920 0 0 {name=HNO L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1890 0 1 {name=l_HNO_D lab=VH}
C {lab_pin.sym} 1060 1950 0 1 {name=l_HNO_S lab=VSS}
C {lab_pin.sym} 1020 1920 0 0 {name=l_HNO_G lab=HOC}
C {lab_pin.sym} 1060 1920 0 1 {name=l_HNO_B lab=VSS}
T {sinks from VH when SHO is above VBL: more
holder current, A2O and SHO go down} 1100 1880 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 1920 0 0 {name=HPO L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 1890 0 1 {name=l_HPO_S lab=VDD}
C {lab_pin.sym} 1480 1950 0 1 {name=l_HPO_D lab=VH}
C {lab_pin.sym} 1440 1920 0 0 {name=l_HPO_G lab=HOB}
C {lab_pin.sym} 1480 1920 0 1 {name=l_HPO_B lab=VDD}
T {sources into VH when SHO is below VBL (1:1 from
the VBL side, a unit copy)} 1520 1880 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2180 0 0 {name=GNT L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2150 0 1 {name=l_GNT_D lab=GT}
C {lab_pin.sym} 220 2210 0 1 {name=l_GNT_S lab=VSS}
C {lab_pin.sym} 180 2180 0 0 {name=l_GNT_G lab=VBN}
C {lab_pin.sym} 220 2180 0 1 {name=l_GNT_B lab=VSS}
T {gate comparator tail, half a VBN unit (0.25 uA):
the gate closes within tens of ns of SHO crossing
it (at 26 nA it took hundreds, and the integrator
took in each pulse's leading edge: review R17)} 260 2140 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2180 0 0 {name=GM1 L=2 W=4 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2150 0 1 {name=l_GM1_D lab=GC}
C {lab_pin.sym} 640 2210 0 1 {name=l_GM1_S lab=GT}
C {lab_pin.sym} 600 2180 0 0 {name=l_GM1_G lab=A2O}
C {lab_pin.sym} 640 2180 0 1 {name=l_GM1_B lab=VSS}
T {gate pair, A2O side: A2O carries the CR pulse
ahead of SHO's RC, and its DC is SHO's; a load
here does not touch SHO} 680 2140 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2180 0 0 {name=GM2 L=2 W=5 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2150 0 1 {name=l_GM2_D lab=GD}
C {lab_pin.sym} 1060 2210 0 1 {name=l_GM2_S lab=GT}
C {lab_pin.sym} 1020 2180 0 0 {name=l_GM2_G lab=VBLF}
C {lab_pin.sym} 1060 2180 0 1 {name=l_GM2_B lab=VSS}
T {VBL side 5 unit fingers against 4: the gate
trips at SHO = VBL + nUT ln 1.25, about 8 mV
(3 of the 1500 e- threshold's 35 mV); with the
hold-off, a pulse's tail under the gate is not
integrated (review R17)} 1100 2140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 2180 0 0 {name=GL1 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 2150 0 1 {name=l_GL1_S lab=VDD}
C {lab_pin.sym} 1480 2210 0 1 {name=l_GL1_D lab=GC}
C {lab_pin.sym} 1440 2180 0 0 {name=l_GL1_G lab=GD}
C {lab_pin.sym} 1480 2180 0 1 {name=l_GL1_B lab=VDD}
T {mirror output} 1520 2140 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 2440 0 0 {name=GL2 L=2 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2410 0 1 {name=l_GL2_S lab=VDD}
C {lab_pin.sym} 220 2470 0 1 {name=l_GL2_D lab=GD}
C {lab_pin.sym} 180 2440 0 0 {name=l_GL2_G lab=GD}
C {lab_pin.sym} 220 2440 0 1 {name=l_GL2_B lab=VDD}
T {mirror diode} 260 2400 0 0 0.16 0.16 {}
C {sky130_stdcells/inv_1.sym} 620 2440 0 0 {name=XGI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 580 2440 0 0 {name=l_GI1_A lab=GC}
C {lab_pin.sym} 660 2440 0 1 {name=l_GI1_Y lab=G}
T {G high: SHO above the gate} 680 2400 0 0 0.16 0.16 {}
C {sky130_stdcells/inv_1.sym} 1040 2440 0 0 {name=XGI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1000 2440 0 0 {name=l_GI2_A lab=G}
C {lab_pin.sym} 1080 2440 0 1 {name=l_GI2_Y lab=GB}
T {GB, its complement} 1100 2400 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 2440 0 0 {name=TP1 L=4 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 2410 0 1 {name=l_TP1_S lab=VDD}
C {lab_pin.sym} 1480 2470 0 1 {name=l_TP1_D lab=TS}
C {lab_pin.sym} 1440 2440 0 0 {name=l_TP1_G lab=HA}
C {lab_pin.sym} 1480 2440 0 1 {name=l_TP1_B lab=VDD}
T {timer charge current, a few nA} 1520 2400 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2700 0 0 {name=TP2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l_TP2_S lab=TS}
C {lab_pin.sym} 220 2730 0 1 {name=l_TP2_D lab=T}
C {lab_pin.sym} 180 2700 0 0 {name=l_TP2_G lab=GB}
C {lab_pin.sym} 220 2700 0 1 {name=l_TP2_B lab=VDD}
T {charges T while G is high} 260 2660 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 2700 0 0 {name=TN1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 2670 0 1 {name=l_TN1_D lab=T}
C {lab_pin.sym} 640 2730 0 1 {name=l_TN1_S lab=VSS}
C {lab_pin.sym} 600 2700 0 0 {name=l_TN1_G lab=GB}
C {lab_pin.sym} 640 2700 0 1 {name=l_TN1_B lab=VSS}
T {empties T as soon as SHO is back under the
gate} 680 2660 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 2700 0 0 {name=CT model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 2670 0 0 {name=l_CT_c0 lab=T}
C {lab_pin.sym} 1040 2730 0 0 {name=l_CT_c1 lab=VSS}
T {0.2 pF: the inverter trips after tens of us
above the gate, longer than any pulse} 1100 2660 0 0 0.16 0.16 {}
C {sky130_stdcells/inv_1.sym} 1460 2700 0 0 {name=XTI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1420 2700 0 0 {name=l_TI1_A lab=T}
C {lab_pin.sym} 1500 2700 0 1 {name=l_TI1_Y lab=STB}
T {STB low: stuck above the gate} 1520 2660 0 0 0.16 0.16 {}
C {sky130_stdcells/nand2_1.sym} 200 2960 0 0 {name=XTNA VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 140 2940 0 0 {name=l_TNA_A lab=HOLD}
C {lab_pin.sym} 140 2980 0 0 {name=l_TNA_B lab=STB}
C {lab_pin.sym} 260 2960 0 1 {name=l_TNA_Y lab=EN}
T {EN = not HOLD, or stuck} 260 2920 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 3220 0 0 {name=SWS L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 3250 0 1 {name=l_SWS_D lab=SS1}
C {lab_pin.sym} 220 3190 0 1 {name=l_SWS_S lab=A2O}
C {lab_pin.sym} 180 3220 0 0 {name=l_SWS_G lab=ENB}
C {lab_pin.sym} 220 3220 0 1 {name=l_SWS_B lab=VDD}
T {input switch: SI follows A2O (SHO's DC) while
EN is high (lvt: on with 1 V of Vsg at ss_cold);
its charge goes into A2O's follower, not SHO} 260 3180 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 3220 0 0 {name=SWV L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 3250 0 1 {name=l_SWV_D lab=SG}
C {lab_pin.sym} 640 3190 0 1 {name=l_SWV_S lab=VBLF}
C {lab_pin.sym} 600 3220 0 0 {name=l_SWV_G lab=EN}
C {lab_pin.sym} 640 3220 0 1 {name=l_SWV_B lab=VDD}
T {SG, the integrator's gate, on VBLF while EN is
low: the integrator sees no input and stays
biased; SI keeps its 1 pF off VBLF (below)} 680 3180 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 3220 0 0 {name=SWA L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 3250 0 1 {name=l_SWA_D lab=SG}
C {lab_pin.sym} 1480 3190 0 1 {name=l_SWA_S lab=SI}
C {lab_pin.sym} 1440 3220 0 0 {name=l_SWA_G lab=ENB}
C {lab_pin.sym} 1480 3220 0 1 {name=l_SWA_B lab=VDD}
T {SG on SI while EN is high. With SI itself
switched onto VBLF, SI's 1 pF, charged a few tens
of mV up the pulse before the gate closed, went
into VBLF and on to VBL at every pulse: 2.5 nA at
100 kHz lifted VBL, and VTHL with it, by 2.5 mV,
90 e- of threshold (review R17, function)} 1520 3180 0 0 0.16 0.16 {}
C {sky130_stdcells/inv_1.sym} 1040 3220 0 0 {name=XENI VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1000 3220 0 0 {name=l_XENI_A lab=EN}
C {lab_pin.sym} 1080 3220 0 1 {name=l_XENI_Y lab=ENB}
T {ENB, the complement of EN} 1100 3180 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3480 0 0 {name=HOP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3510 0 1 {name=l_HOP_D lab=H}
C {lab_pin.sym} 220 3450 0 1 {name=l_HOP_S lab=VDD}
C {lab_pin.sym} 180 3480 0 0 {name=l_HOP_G lab=GB}
C {lab_pin.sym} 220 3480 0 1 {name=l_HOP_B lab=VDD}
T {hold-off: H to VDD while G is high (a pulse)} 260 3440 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 3480 0 0 {name=HOS L=20 W=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 3450 0 1 {name=l_HOS_D lab=H}
C {lab_pin.sym} 640 3510 0 1 {name=l_HOS_S lab=VSS}
C {lab_pin.sym} 600 3480 0 0 {name=l_HOS_G lab=HOSB}
C {lab_pin.sym} 640 3480 0 1 {name=l_HOS_B lab=VSS}
T {then two units of the local HOD diode empty it,
about 20 nA; not a VBN copy: its drain steps by
1.8 V and a switching sink on the shared VBN
kicked VTHL through VBL by 2 mV} 680 3440 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 3480 0 0 {name=CHO model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 3450 0 0 {name=l_CHO_c0 lab=H}
C {lab_pin.sym} 1040 3510 0 0 {name=l_CHO_c1 lab=VSS}
T {0.1 pF: H falls through the inverter's trip
4 to 7 us after SHO is back under the gate,
when a pulse's tail is under 0.3 mV} 1100 3440 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 3480 0 0 {name=HIP L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 3510 0 1 {name=l_HIP_D lab=HN}
C {lab_pin.sym} 1480 3450 0 1 {name=l_HIP_S lab=VDD}
C {lab_pin.sym} 1440 3480 0 0 {name=l_HIP_G lab=H}
C {lab_pin.sym} 1480 3480 0 1 {name=l_HIP_B lab=VDD}
T {long-L inverter on the slow ramp of H: its
crossover current stays under 1 uA} 1520 3440 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3740 0 0 {name=HIN L=2 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3710 0 1 {name=l_HIN_D lab=HN}
C {lab_pin.sym} 220 3770 0 1 {name=l_HIN_S lab=VSS}
C {lab_pin.sym} 180 3740 0 0 {name=l_HIN_G lab=H}
C {lab_pin.sym} 220 3740 0 1 {name=l_HIN_B lab=VSS}
T {its NMOS} 260 3700 0 0 0.16 0.16 {}
C {sky130_stdcells/inv_1.sym} 620 3740 0 0 {name=XHI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 580 3740 0 0 {name=l_XHI1_A lab=HN}
C {lab_pin.sym} 660 3740 0 1 {name=l_XHI1_Y lab=HOLD}
T {HOLD high: a pulse, or its hold-off} 680 3700 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1460 3740 0 0 {name=RSI W=0.35 L=490 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 3710 0 0 {name=l_RSI_P lab=SS1}
C {lab_pin.sym} 1460 3770 0 0 {name=l_RSI_M lab=SI}
C {lab_pin.sym} 1440 3740 0 0 {name=l_RSI_B lab=VDD}
T {500 kOhm with CSI: SI follows A2O with 0.6 us,
so that a pulse's leading edge has closed the
gate before it reaches the integrator} 1520 3700 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4000 0 0 {name=CSI model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 3970 0 0 {name=l_CSI_c0 lab=SI}
C {lab_pin.sym} 200 4030 0 0 {name=l_CSI_c1 lab=VDD}
T {1 pF, to VDD as SHO and VBL ride it} 260 3960 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 620 4260 0 0 {name=RVF W=0.35 L=490 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 4230 0 0 {name=l_RVF_P lab=VBL}
C {lab_pin.sym} 620 4290 0 0 {name=l_RVF_M lab=VBLF}
C {lab_pin.sym} 600 4260 0 0 {name=l_RVF_B lab=VDD}
T {the holder's own copy of VBL, 500 kOhm into CVF:
the charge that SI's switches share lands here, not
on VBL, which VTHL and the discriminator use (a
1 pF share on VBL moved VTHL by 2 mV for 20 us)} 680 4220 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 4260 0 0 {name=CVF model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1040 4230 0 0 {name=l_CVF_c0 lab=VBLF}
C {lab_pin.sym} 1040 4290 0 0 {name=l_CVF_c1 lab=VDD}
T {1 pF to VDD, as VBL's own filter} 1100 4220 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 4260 0 0 {name=HOU L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4290 0 1 {name=l_HOU_D lab=HOSB}
C {lab_pin.sym} 1480 4230 0 1 {name=l_HOU_S lab=VDD}
C {lab_pin.sym} 1440 4260 0 0 {name=l_HOU_G lab=VBP}
C {lab_pin.sym} 1480 4260 0 1 {name=l_HOU_B lab=VDD}
T {a long VBP copy, about 10 nA, into the hold-off's
own diode} 1520 4220 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 4520 0 0 {name=HOD L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4490 0 1 {name=l_HOD_D lab=HOSB}
C {lab_pin.sym} 220 4550 0 1 {name=l_HOD_S lab=VSS}
C {lab_pin.sym} 180 4520 0 0 {name=l_HOD_G lab=HOSB}
C {lab_pin.sym} 220 4520 0 1 {name=l_HOD_B lab=VSS}
T {the hold-off sink's diode (unit of HOS)} 260 4480 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 4520 0 0 {name=CHB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 620 4490 0 0 {name=l_CHB_c0 lab=HOSB}
C {lab_pin.sym} 620 4550 0 0 {name=l_CHB_c1 lab=VSS}
T {0.2 pF: absorbs HOS's drain steps} 680 4480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 4520 0 0 {name=MBL L=20 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4490 0 1 {name=l_MBL_S lab=VDD}
C {lab_pin.sym} 1480 4550 0 1 {name=l_MBL_D lab=BLX}
C {lab_pin.sym} 1440 4520 0 0 {name=l_MBL_G lab=VBP}
C {lab_pin.sym} 1480 4520 0 1 {name=l_MBL_B lab=VDD}
T {fixed share of Rsh's DC current: a long VBP copy
(MBL above MBL2, one gate), so that the holder's
current stays within 0 to 250 nA at every corner
(review R6; 205 nA at ff_hot) and above zero with
no leakage (12 nA at ss_cold, 8 at ss with low R
and C; with MBL L = 12 it reached zero there and
the baseline moved 9 mV, make crossings). MBL2, at
SHI's side, is the device in saturation with SHI
only 0.27 V under VDD at ff_hot: W = 3 keeps its
overdrive low (107 mV over Vdsat there); MBL,
narrow, sets the current and takes a small drop
in triode. (With L = 5 at SHI's side and L = 20
above: 47 mV.)
Gate on VBP, which rides VDD through its 2.5 pF to
VDD, as MH's VH does through CH} 1520 4480 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 4780 0 0 {name=MBL2 L=20 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 4750 0 1 {name=l_MBL2_S lab=BLX}
C {lab_pin.sym} 1480 4810 0 1 {name=l_MBL2_D lab=SHI}
C {lab_pin.sym} 1440 4780 0 0 {name=l_MBL2_G lab=VBP}
C {lab_pin.sym} 1480 4780 0 1 {name=l_MBL2_B lab=VDD}
T {MBL's lower half} 1520 4740 0 0 0.16 0.16 {}
