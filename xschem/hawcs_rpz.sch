v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_rpz: continuous reset Mf (IN to CSAO) and its pole-zero copy Mpz = 100 unit copies of Mf (SHI to CSAO),
gates on VGF. The VGF loop holds Mf's Vsd (a replica of IN against CSAO) near 1.2 UT with a slow symmetric OTA whose
input pair is ratioed 1:3 (offset nUT ln 3, PTAT); Mpz sees the same Vsd because SHI = IN. A floor keeps the
reset's saturation current at 0.1 nA or more when there is no leakage (review R3). Sub-nA parts use L=20:
an L=2 lvt device leaks 0.46 nA at ff_hot; nfet W=0.42 L=20 stops ngspice at ss (W=0.5 here).} -40 -260 0 0 0.3 0.3 {}
C {iopin.sym} -40 -190 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -165 0 0 {name=p2 lab=VSS}
C {iopin.sym} -40 -140 0 0 {name=p3 lab=IN}
C {iopin.sym} -40 -115 0 0 {name=p4 lab=CSAO}
C {iopin.sym} -40 -90 0 0 {name=p5 lab=SHI}
C {ipin.sym} -40 -65 0 0 {name=p6 lab=VBN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 100 0 0 {name=MF L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l_MF_S lab=IN}
C {lab_pin.sym} 220 130 0 1 {name=l_MF_D lab=CSAO}
C {lab_pin.sym} 180 100 0 0 {name=l_MF_G lab=VGF}
C {lab_pin.sym} 220 100 0 1 {name=l_MF_B lab=VDD}
T {reset, long-channel subthreshold: carries the
sensor leakage (0.35 nA) at Vsd near 1.2 UT;
well on VDD so no IN capacitance to the
substrate} 260 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 0 {name=MPZ[99:0] L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 70 0 1 {name=l_MPZ_99_0__S lab=SHI}
C {lab_pin.sym} 640 130 0 1 {name=l_MPZ_99_0__D lab=CSAO}
C {lab_pin.sym} 600 100 0 0 {name=l_MPZ_99_0__G lab=VGF}
C {lab_pin.sym} 640 100 0 1 {name=l_MPZ_99_0__B lab=VDD}
T {pole-zero: N = 100 repeated unit copies of MF
(no m=), same Vsg and Vsd when SHI = IN, so
their current is 100 times MF at every instant} 680 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 100 0 0 {name=N1 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l_N1_D lab=DA}
C {lab_pin.sym} 1060 130 0 1 {name=l_N1_S lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l_N1_G lab=VBN}
C {lab_pin.sym} 1060 100 0 1 {name=l_N1_B lab=VSS}
T {divider stage 1: a narrow long copy of the VBN
unit, about 26 nA} 1100 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1460 100 0 0 {name=P1 L=0.5 W=20 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 70 0 1 {name=l_P1_S lab=VDD}
C {lab_pin.sym} 1480 130 0 1 {name=l_P1_D lab=DA}
C {lab_pin.sym} 1440 100 0 0 {name=l_P1_G lab=DA}
C {lab_pin.sym} 1480 100 0 1 {name=l_P1_B lab=VDD}
T {wide short diode: the L=20 copies below carry
1/300 to 1/10 of it} 1520 60 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=P2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 330 0 1 {name=l_P2_S lab=VDD}
C {lab_pin.sym} 220 390 0 1 {name=l_P2_D lab=DB}
C {lab_pin.sym} 180 360 0 0 {name=l_P2_G lab=DA}
C {lab_pin.sym} 220 360 0 1 {name=l_P2_B lab=VDD}
T {about 0.1 nA for the floor} 260 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 360 0 0 {name=N2 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 330 0 1 {name=l_N2_D lab=DB}
C {lab_pin.sym} 640 390 0 1 {name=l_N2_S lab=VSS}
C {lab_pin.sym} 600 360 0 0 {name=l_N2_G lab=DB}
C {lab_pin.sym} 640 360 0 1 {name=l_N2_B lab=VSS}
T {diode of the 0.1 nA branch} 680 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 360 0 0 {name=P3 L=20 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 330 0 1 {name=l_P3_S lab=VDD}
C {lab_pin.sym} 1060 390 0 1 {name=l_P3_D lab=DA2}
C {lab_pin.sym} 1020 360 0 0 {name=l_P3_G lab=DA}
C {lab_pin.sym} 1060 360 0 1 {name=l_P3_B lab=VDD}
T {about 1.5 nA for the OTA tail} 1100 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 360 0 0 {name=N3 L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 330 0 1 {name=l_N3_D lab=DA2}
C {lab_pin.sym} 1480 390 0 1 {name=l_N3_S lab=VSS}
C {lab_pin.sym} 1440 360 0 0 {name=l_N3_G lab=DA2}
C {lab_pin.sym} 1480 360 0 1 {name=l_N3_B lab=VSS}
T {diode of the tail branch} 1520 320 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=NT L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 590 0 1 {name=l_NT_D lab=TAIL}
C {lab_pin.sym} 220 650 0 1 {name=l_NT_S lab=VSS}
C {lab_pin.sym} 180 620 0 0 {name=l_NT_G lab=DA2}
C {lab_pin.sym} 220 620 0 1 {name=l_NT_B lab=VSS}
T {OTA tail, 1 to 2 nA: gm of a few nS into 10 pF
gives a loop time constant of about 2 ms} 260 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 620 0 0 {name=MRP L=1 W=7.2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 590 0 1 {name=l_MRP_S lab=VDD}
C {lab_pin.sym} 640 650 0 1 {name=l_MRP_D lab=REPL}
C {lab_pin.sym} 600 620 0 0 {name=l_MRP_G lab=REPL}
C {lab_pin.sym} 640 620 0 1 {name=l_MRP_B lab=VDD}
T {replica of IN: an lvt L=1 diode like the input
(two 3.6 um fingers) at 0.46 uA, 1.3 times the
input's density: REPL sits a fixed few mV under
IN, whatever A2 and the holder do; with the
pair's ln 3 it sets Mf's Vsd near 1.9 UT (one
6.4 um finger gave 2.4 UT and cut the CSA's
headroom at ss_cold)} 680 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 620 0 0 {name=MRN L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 590 0 1 {name=l_MRN_D lab=REPL}
C {lab_pin.sym} 1060 650 0 1 {name=l_MRN_S lab=VSS}
C {lab_pin.sym} 1020 620 0 0 {name=l_MRN_G lab=VBN}
C {lab_pin.sym} 1060 620 0 1 {name=l_MRN_B lab=VSS}
T {one VBN unit, 0.5 uA, for the replica} 1100 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 620 0 0 {name=MA L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 590 0 1 {name=l_MA_D lab=A}
C {lab_pin.sym} 1480 650 0 1 {name=l_MA_S lab=TAIL}
C {lab_pin.sym} 1440 620 0 0 {name=l_MA_G lab=REPL}
C {lab_pin.sym} 1480 620 0 1 {name=l_MA_B lab=VSS}
T {pair, IN-replica side (narrow); NMOS because
IN sits within 0.2 V of VDD at ff_hot. Sensing
SHI instead coupled this loop to A2 and the
holder: at ff_hot power-up the two slow loops
relaxed against each other (design notes)} 1520 580 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 880 0 0 {name=MB L=4 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 850 0 1 {name=l_MB_D lab=B}
C {lab_pin.sym} 220 910 0 1 {name=l_MB_S lab=TAIL}
C {lab_pin.sym} 180 880 0 0 {name=l_MB_G lab=CSAO}
C {lab_pin.sym} 220 880 0 1 {name=l_MB_B lab=VSS}
T {pair, CSAO side, 3 times wider: balance at SHI
- CSAO = nUT ln 3, near 1.2 UT and PTAT like
the target} 260 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 880 0 0 {name=LA L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 850 0 1 {name=l_LA_S lab=VDD}
C {lab_pin.sym} 640 910 0 1 {name=l_LA_D lab=A}
C {lab_pin.sym} 600 880 0 0 {name=l_LA_G lab=A}
C {lab_pin.sym} 640 880 0 1 {name=l_LA_B lab=VDD}
T {lvt load (the pair drain must stay above its
source near VDD); L=20 against leakage} 680 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 880 0 0 {name=LB L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 850 0 1 {name=l_LB_S lab=VDD}
C {lab_pin.sym} 1060 910 0 1 {name=l_LB_D lab=B}
C {lab_pin.sym} 1020 880 0 0 {name=l_LB_G lab=B}
C {lab_pin.sym} 1060 880 0 1 {name=l_LB_B lab=VDD}
T {lvt load, B side} 1100 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 880 0 0 {name=LA2 L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 850 0 1 {name=l_LA2_S lab=VDD}
C {lab_pin.sym} 1480 910 0 1 {name=l_LA2_D lab=C}
C {lab_pin.sym} 1440 880 0 0 {name=l_LA2_G lab=A}
C {lab_pin.sym} 1480 880 0 1 {name=l_LA2_B lab=VDD}
T {A side mirrored down, about 1:5, into the NMOS
mirror} 1520 840 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=NC L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1110 0 1 {name=l_NC_D lab=C}
C {lab_pin.sym} 220 1170 0 1 {name=l_NC_S lab=VSS}
C {lab_pin.sym} 180 1140 0 0 {name=l_NC_G lab=C}
C {lab_pin.sym} 220 1140 0 1 {name=l_NC_B lab=VSS}
T {NMOS mirror diode} 260 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1140 0 0 {name=NO L=20 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 1110 0 1 {name=l_NO_D lab=VGF}
C {lab_pin.sym} 640 1170 0 1 {name=l_NO_S lab=VSS}
C {lab_pin.sym} 600 1140 0 0 {name=l_NO_G lab=C}
C {lab_pin.sym} 640 1140 0 1 {name=l_NO_B lab=VSS}
T {sinks from VGF when SHI - CSAO is above target
(more reset current)} 680 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 1140 0 0 {name=PO L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1110 0 1 {name=l_PO_S lab=VDD}
C {lab_pin.sym} 1060 1170 0 1 {name=l_PO_D lab=VGF}
C {lab_pin.sym} 1020 1140 0 0 {name=l_PO_G lab=B}
C {lab_pin.sym} 1060 1140 0 1 {name=l_PO_B lab=VDD}
T {sources into VGF when SHI - CSAO is below
target} 1100 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1460 1140 0 0 {name=MAL L=20 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 1110 0 1 {name=l_MAL_S lab=VGF}
C {lab_pin.sym} 1480 1170 0 1 {name=l_MAL_D lab=CSAO}
C {lab_pin.sym} 1440 1140 0 0 {name=l_MAL_G lab=CSAO}
C {lab_pin.sym} 1480 1140 0 1 {name=l_MAL_B lab=VDD}
T {anti-latch: a diode from VGF down to CSAO. In
operation VGF sits 0.5 V under CSAO and it is
off (L=20, minimum W: leakage under 30 pA at
ff_hot); at power-up VGF starts at VDD with Mf
off and CSAO railed low, and it holds VGF
within one lvt threshold of CSAO, so Mf
conducts and the amplifier pulls itself out at
once} 1520 1100 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1400 0 0 {name=CG[7:0] model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l_CG_7_0__c0 lab=VGF}
C {lab_pin.sym} 200 1430 0 0 {name=l_CG_7_0__c1 lab=VDD}
T {eight 1.25 pF MIM units (24.75 um: the kit's
MIM cell stops at 30 um), 10 pF from VGF to VDD:
integrator of the loop, and VGF rides VDD (Mf
gate, review R4)} 260 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1400 0 0 {name=FD L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1370 0 1 {name=l_FD_S lab=REPL}
C {lab_pin.sym} 640 1430 0 1 {name=l_FD_D lab=VFL}
C {lab_pin.sym} 600 1400 0 0 {name=l_FD_G lab=VFL}
C {lab_pin.sym} 640 1400 0 1 {name=l_FD_B lab=VDD}
T {floor: diode-connected copy of MF from the IN
replica; at 0.1 nA its gate VFL is where MF
would carry 0.1 nA} 680 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1400 0 0 {name=NFL L=20 W=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l_NFL_D lab=VFL}
C {lab_pin.sym} 1060 1430 0 1 {name=l_NFL_S lab=VSS}
C {lab_pin.sym} 1020 1400 0 0 {name=l_NFL_G lab=DB}
C {lab_pin.sym} 1060 1400 0 1 {name=l_NFL_B lab=VSS}
T {two divider units, about 0.2 nA, into the floor
diode: the reset keeps 0.1 nA or more of saturation
current at zero leakage at every corner} 1100 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1400 0 0 {name=CFL model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1460 1370 0 0 {name=l_CFL_c0 lab=VFL}
C {lab_pin.sym} 1460 1430 0 0 {name=l_CFL_c1 lab=VDD}
T {1 pF: filters the floor diode noise (corner
near 1 kHz) and lets VFL ride VDD} 1520 1360 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1660 0 0 {name=MFF L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1630 0 1 {name=l_MFF_S lab=IN}
C {lab_pin.sym} 220 1690 0 1 {name=l_MFF_D lab=CSAO}
C {lab_pin.sym} 180 1660 0 0 {name=l_MFF_G lab=VFL}
C {lab_pin.sym} 220 1660 0 1 {name=l_MFF_B lab=VDD}
T {floor copy beside MF: 0.1 nA saturation
current when the loop runs out; the loop still
sets the total Vsd} 260 1620 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 1660 0 0 {name=MPZF[99:0] L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 640 1630 0 1 {name=l_MPZF_99_0__S lab=SHI}
C {lab_pin.sym} 640 1690 0 1 {name=l_MPZF_99_0__D lab=CSAO}
C {lab_pin.sym} 600 1660 0 0 {name=l_MPZF_99_0__G lab=VFL}
C {lab_pin.sym} 640 1660 0 1 {name=l_MPZF_99_0__B lab=VDD}
T {floor copy beside MPZ: N = 100 repeated unit
copies of MFF (review R12: one W = 100 um device
in 10 um fingers gave 37 to 65% of 100 times MFF,
narrow-width effects), so the pole-zero ratio
holds at the floor too} 680 1620 0 0 0.16 0.16 {}
