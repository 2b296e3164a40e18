v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_csa: charge-sensitive amplifier. PMOS input (source and well on VDD) with a PMOS cascode on a
VDD-referenced gate, NMOS fold with a degenerated, filtered sink, single long PMOS load, lvt source follower
inside the Cf loop (review R2). IN is the input gate alone; FB is Cf's input plate. The level above joins
them; the loop-gain bench inserts its probe between them. Sizes: see doc/design-notes.md (noise, headroom).} -40 -230 0 0 0.3 0.3 {}
C {iopin.sym} -40 -215 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -40 -165 0 0 {name=p3 lab=IN}
C {iopin.sym} -40 -140 0 0 {name=p4 lab=FB}
C {opin.sym} -40 -115 0 0 {name=p5 lab=CSAO}
C {ipin.sym} -40 -90 0 0 {name=p6 lab=VBP}
C {ipin.sym} -40 -65 0 0 {name=p7 lab=VCP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=M1 L=lin W=win nf=19 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l_M1_S lab=VDD}
C {lab_pin.sym} 220 130 0 1 {name=l_M1_D lab=X1}
C {lab_pin.sym} 180 100 0 0 {name=l_M1_G lab=IN}
C {lab_pin.sym} 220 100 0 1 {name=l_M1_B lab=VDD}
T {input, 6 uA in weak inversion; W=121.6 L=1
(19 fingers of 6.4 um) sits at the minimum of
ENC in the .noise sweep of width with the
strip's and the reset's true shot noise (bench
noise_opt): 1/f falls with gate area, white
noise rises with Cgs; lvt keeps IN 0.2-0.6 V
under VDD; the shaper copies 3 of the fingers} 260 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=M2 L=2 W=52 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l_M2_S lab=X1}
C {lab_pin.sym} 640 130 0 1 {name=l_M2_D lab=F}
C {lab_pin.sym} 600 100 0 0 {name=l_M2_G lab=VCP}
C {lab_pin.sym} 640 100 0 1 {name=l_M2_B lab=VDD}
T {input cascode, L=2: the fold node F is held
from VSS, so M2 sees VDD's ripple across it;
its gain (gm ro, 3x that of L=0.5) keeps X1,
the input's drain, on VDD (review R14: L=0.5
left 30 mV/V at X1 and 1.4 mV/V at IN, 340 e-
for a 20 mV step); X1 sits 0.25 V under VDD} 680 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 100 0 0 {name=MPB L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l_MPB_S lab=VDD}
C {lab_pin.sym} 1060 130 0 1 {name=l_MPB_D lab=VCNL}
C {lab_pin.sym} 1020 100 0 0 {name=l_MPB_G lab=VBP}
C {lab_pin.sym} 1060 100 0 1 {name=l_MPB_B lab=VDD}
T {one bias unit (0.5 uA) for the sink mirror and
the fold cascode gate} 1100 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1460 100 0 0 {name=RC W=0.35 L=460 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1460 70 0 0 {name=l_RC_P lab=VCNL}
C {lab_pin.sym} 1460 130 0 0 {name=l_RC_M lab=ND}
C {lab_pin.sym} 1440 100 0 0 {name=l_RC_B lab=VSS}
T {100 kOhm: 50 mV over the diode gate lifts the
cascode gate so F sits about 0.4 V up, the
room the degenerated sink needs} 1520 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 360 0 0 {name=MD L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l_MD_D lab=ND}
C {lab_pin.sym} 220 390 0 1 {name=l_MD_S lab=SD}
C {lab_pin.sym} 180 360 0 0 {name=l_MD_G lab=ND}
C {lab_pin.sym} 220 360 0 1 {name=l_MD_B lab=VSS}
T {mirror diode, one unit finger of the sink} 260 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 620 360 0 0 {name=RD W=0.35 L=515.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 330 0 0 {name=l_RD_P lab=SD}
C {lab_pin.sym} 620 390 0 0 {name=l_RD_M lab=VSS}
C {lab_pin.sym} 600 360 0 0 {name=l_RD_B lab=VSS}
T {513 kOhm = 13 x RS: the diode degenerated like
the sink, so the ratio is set by resistors} 680 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 1040 360 0 0 {name=RF W=0.35 L=2010 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 330 0 0 {name=l_RF_P lab=ND}
C {lab_pin.sym} 1040 390 0 0 {name=l_RF_M lab=NDF}
C {lab_pin.sym} 1020 360 0 0 {name=l_RF_B lab=VSS}
T {2 MOhm with CF2: an 8 kHz low-pass;
unfiltered, the 1:13 mirror would multiply its
diode noise by 13} 1100 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 360 0 0 {name=CF2 L=20 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l_CF2_D lab=VSS}
C {lab_pin.sym} 1480 390 0 1 {name=l_CF2_S lab=VSS}
C {lab_pin.sym} 1440 360 0 0 {name=l_CF2_G lab=NDF}
C {lab_pin.sym} 1480 360 0 1 {name=l_CF2_B lab=VSS}
T {MOS capacitor, about 10 pF on the sink gate} 1520 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MS L=2 W=52 nf=26 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l_MS_D lab=F}
C {lab_pin.sym} 220 650 0 1 {name=l_MS_S lab=SS}
C {lab_pin.sym} 180 620 0 0 {name=l_MS_G lab=NDF}
C {lab_pin.sym} 220 620 0 1 {name=l_MS_B lab=VSS}
T {fold sink, 13 units = 6.5 uA (input 6.25 +
branch 0.25)} 260 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 620 620 0 0 {name=RS W=0.35 L=39.66 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 620 590 0 0 {name=l_RS_P lab=SS}
C {lab_pin.sym} 620 650 0 0 {name=l_RS_M lab=VSS}
C {lab_pin.sym} 600 620 0 0 {name=l_RS_B lab=VSS}
T {39.5 kOhm, 0.26 V: degeneration; the sink
noise (4kT/RS) is a third of the input device
noise, an undegenerated NMOS sink gave more
than the input (design notes)} 680 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 620 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l_M4_D lab=O}
C {lab_pin.sym} 1060 650 0 1 {name=l_M4_S lab=F}
C {lab_pin.sym} 1020 620 0 0 {name=l_M4_G lab=VCNL}
C {lab_pin.sym} 1060 620 0 1 {name=l_M4_B lab=VSS}
T {fold cascode, 0.25 uA} 1100 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 620 0 0 {name=M5 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 590 0 1 {name=l_M5_S lab=VDD}
C {lab_pin.sym} 1480 650 0 1 {name=l_M5_D lab=O}
C {lab_pin.sym} 1440 620 0 0 {name=l_M5_G lab=VBP}
C {lab_pin.sym} 1480 620 0 1 {name=l_M5_B lab=VDD}
T {load, half a bias unit (0.25 uA); no cascode
so O can rise to VDD-0.15 V at ff_hot (the lvt
input puts IN there); 160 MOhm still gives 80
dB} 1520 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 880 0 0 {name=CC model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 850 0 0 {name=l_CC_c0 lab=O}
C {lab_pin.sym} 200 910 0 0 {name=l_CC_c1 lab=VDD}
T {Cc 0.15 pF to VDD: dominant pole at O; with the
drawn core's 0.68 pF on CSAO, 0.1 pF kept 62 deg and
this 67 (csa_loop); 30 and 50 fF oscillated at the
ff_hot power-up (design notes); to VDD so that O
follows the supply} 260 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 880 0 0 {name=M7 L=0.5 W=60 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l_M7_S lab=CSAO}
C {lab_pin.sym} 640 910 0 1 {name=l_M7_D lab=VSS}
C {lab_pin.sym} 600 880 0 0 {name=l_M7_G lab=O}
C {lab_pin.sym} 640 880 0 1 {name=l_M7_B lab=CSAO}
T {source follower, 4 uA, own well on its source:
2 pF of Cpz on CSAO puts its pole above the
loop crossover (review R2); wide, so O stays
0.13 V above the fold at ss_cold} 680 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 880 0 0 {name=M8 L=4 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l_M8_S lab=VDD}
C {lab_pin.sym} 1060 910 0 1 {name=l_M8_D lab=CSAO}
C {lab_pin.sym} 1020 880 0 0 {name=l_M8_G lab=VBPF}
C {lab_pin.sym} 1060 880 0 1 {name=l_M8_B lab=VDD}
T {follower bias, 8 units = 4 uA; its gate is a filtered copy of VBP:
CSAO couples through its Cgd, and on the shared VBP that
closed a loop through M5 (oscillation at ff_hot)} 1100 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 880 0 0 {name=CFB model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 850 0 0 {name=l_CFB_c0 lab=FB}
C {lab_pin.sym} 1460 910 0 0 {name=l_CFB_c1 lab=CSAO}
T {Cf 18.5 fF (2.05 fF per um2): 8.7 uV per
electron at CSAO; the same 3x3 unit as the 100
of Cpz, top plate on the input side} 1520 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1140 0 0 {name=CDP L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l_CDP_S lab=VDD}
C {lab_pin.sym} 220 1170 0 1 {name=l_CDP_D lab=VDD}
C {lab_pin.sym} 180 1140 0 0 {name=l_CDP_G lab=VBP}
C {lab_pin.sym} 220 1140 0 1 {name=l_CDP_B lab=VDD}
T {about 0.8 pF on VBP to VDD: CSAO couples into
VBP through M8 and would close a loop through
M5} 260 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1140 0 0 {name=CDC L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1110 0 1 {name=l_CDC_S lab=VDD}
C {lab_pin.sym} 640 1170 0 1 {name=l_CDC_D lab=VDD}
C {lab_pin.sym} 600 1140 0 0 {name=l_CDC_G lab=VCP}
C {lab_pin.sym} 640 1140 0 1 {name=l_CDC_B lab=VDD}
T {about 0.8 pF on VCP to VDD} 680 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po.sym} 200 1430 0 0 {name=RB8 W=0.35 L=503 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1400 0 1 {name=l_RB8_P lab=VBP}
C {lab_pin.sym} 200 1460 0 1 {name=l_RB8_M lab=VBPF}
C {lab_pin.sym} 180 1430 0 0 {name=l_RB8_B lab=VDD}
T {500 kOhm with CB8: the follower bias gate filtered (2 us), isolated from VBP at the loop's frequencies} 260 1390 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 1430 0 0 {name=CB8 L=15 W=15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1400 0 1 {name=l_CB8_S lab=VDD}
C {lab_pin.sym} 640 1460 0 1 {name=l_CB8_D lab=VDD}
C {lab_pin.sym} 600 1430 0 0 {name=l_CB8_G lab=VBPF}
C {lab_pin.sym} 640 1430 0 1 {name=l_CB8_B lab=VDD}
T {about 1.9 pF MOS capacitor, VBPF to VDD} 680 1390 0 0 0.16 0.16 {}
