v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_tdac: threshold and 5-bit trim DAC.   VTHL = VBL + (k*ITHR + code*I_LSB)*Rth,  code = T4..T0 (T4 the MSB),
k = 2.5 (a 1:2 ITHR mirror into Rth' = 5/4 Rth), I_LSB = 41 nA (the VBP unit scaled down), Rth = 28.8 kOhm (res_high_po).
At ITHR = 100 nA (nominal): VTHL - VBL = 27.7 mV (1200 e-) at code 16, 1.18 mV (51 e-) a step. The 50% point sits about 290 e-
higher (SHO's baseline 4.4 mV under VBL, and the discriminator's overdrive), so at tt code 16 lands near 1500 e-, mid-range.
A slow, quiet buffer holds VB2 = VBL + k*ITHR*Rth: its op-amp forces F = VBL while the mirror pulls 2*ITHR from VB2 through Rth'.
Each DAC bit is steered either into VTHL (returning to VB2 through Rth) or into VDMP, a quarter-scale replica of the
VTHL node (4*Rth to VB2, C_th/4 to VDD), so the current into VB2 stays constant even while VTHL moves after a code
change: VTHL settles alone with tau = Rth*C_th = 0.28 us, and VB2 moves by less than 0.16 mV.
Every reference node rides VDD: C_th, C_d, C_b, C1 and C_TN return to VDD, VBL is VDD-referenced, and the input pair sits
in a deep n-well with its body on its source, so VBL sees no capacitance to VSS.  No DC current from VBL, VBP or VBN.
Supply 1.40 uA at tt: DAC 31 x 41 nA (always drawn, steered) and the op-amp tail 0.13 uA; ITHR itself returns to VSS.} -60 -1120 0 0 0.3 0.3 {}
C {iopin.sym} -40 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -730 0 0 {name=p2 lab=VSS}
C {iopin.sym} -40 -700 0 0 {name=p3 lab=ITHR}
C {ipin.sym} -40 -670 0 0 {name=p4 lab=VBL}
C {ipin.sym} -40 -640 0 0 {name=p5 lab=VBN}
C {ipin.sym} -40 -610 0 0 {name=p6 lab=VBP}
C {ipin.sym} -40 -580 0 0 {name=p7 lab=T4}
C {ipin.sym} -40 -550 0 0 {name=p8 lab=T3}
C {ipin.sym} -40 -520 0 0 {name=p9 lab=T2}
C {ipin.sym} -40 -490 0 0 {name=p10 lab=T1}
C {ipin.sym} -40 -460 0 0 {name=p11 lab=T0}
C {opin.sym} -40 -430 0 0 {name=p12 lab=VTHL}
T {Each trim input drives one kit inv_1 (TBn: low when the bit is set,\nthe gate of the switch to VTHL) and a second one (TTn, the gate of the\nswitch to VDMP).  Setting a bit turns the VTHL switch on before the\nVDMP switch turns off (make before break); the logic sees one inv_1 input.} 140 -870 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 200 -760 0 0 {name=XIB4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -760 0 0 {name=l1 lab=T4}
C {lab_pin.sym} 240 -760 0 1 {name=l2 lab=TB4}
C {sky130_stdcells/inv_1.sym} 360 -760 0 0 {name=XIT4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -760 0 0 {name=l3 lab=TB4}
C {lab_pin.sym} 400 -760 0 1 {name=l4 lab=TT4}
C {sky130_stdcells/inv_1.sym} 200 -700 0 0 {name=XIB3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -700 0 0 {name=l5 lab=T3}
C {lab_pin.sym} 240 -700 0 1 {name=l6 lab=TB3}
C {sky130_stdcells/inv_1.sym} 360 -700 0 0 {name=XIT3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -700 0 0 {name=l7 lab=TB3}
C {lab_pin.sym} 400 -700 0 1 {name=l8 lab=TT3}
C {sky130_stdcells/inv_1.sym} 200 -640 0 0 {name=XIB2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -640 0 0 {name=l9 lab=T2}
C {lab_pin.sym} 240 -640 0 1 {name=l10 lab=TB2}
C {sky130_stdcells/inv_1.sym} 360 -640 0 0 {name=XIT2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -640 0 0 {name=l11 lab=TB2}
C {lab_pin.sym} 400 -640 0 1 {name=l12 lab=TT2}
C {sky130_stdcells/inv_1.sym} 200 -580 0 0 {name=XIB1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -580 0 0 {name=l13 lab=T1}
C {lab_pin.sym} 240 -580 0 1 {name=l14 lab=TB1}
C {sky130_stdcells/inv_1.sym} 360 -580 0 0 {name=XIT1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -580 0 0 {name=l15 lab=TB1}
C {lab_pin.sym} 400 -580 0 1 {name=l16 lab=TT1}
C {sky130_stdcells/inv_1.sym} 200 -520 0 0 {name=XIB0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 -520 0 0 {name=l17 lab=T0}
C {lab_pin.sym} 240 -520 0 1 {name=l18 lab=TB0}
C {sky130_stdcells/inv_1.sym} 360 -520 0 0 {name=XIT0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 320 -520 0 0 {name=l19 lab=TB0}
C {lab_pin.sym} 400 -520 0 1 {name=l20 lab=TT0}
T {DAC: bit n = 2^n unit cells in parallel (repeated instances, no m=).  A unit is two pfet_01v8 in series on VBP,\nW=1 L=20 over W=1 L=4: 41 nA, the VBP unit (W=4 L=4, 0.5 uA) scaled down by 12.2, 39.8 to 41.4 nA over five corners.\nLong devices: 0.8 %% mismatch a unit, low noise, saturated for Vsd > 0.25 V.  The two devices of a bit share one mid node.\nEach bit has two switches, pfet W=0.42 L=0.5 (little charge, little leakage), to VTHL or to VDMP; bodies on VDD.} 640 -890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=MA4[15:0] L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -790 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 720 -730 0 1 {name=l22 lab=MD4}
C {lab_pin.sym} 680 -760 0 0 {name=l23 lab=VBP}
C {lab_pin.sym} 720 -760 0 1 {name=l24 lab=VDD}
T {upper unit device, 16 copies} 760 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -660 0 0 {name=MB4[15:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -690 0 1 {name=l25 lab=MD4}
C {lab_pin.sym} 720 -630 0 1 {name=l26 lab=ND4}
C {lab_pin.sym} 680 -660 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 720 -660 0 1 {name=l28 lab=VDD}
T {lower unit device} 760 -685 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -540 0 0 {name=MST4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -570 0 1 {name=l29 lab=ND4}
C {lab_pin.sym} 720 -510 0 1 {name=l30 lab=VTHL}
C {lab_pin.sym} 680 -540 0 0 {name=l31 lab=TB4}
C {lab_pin.sym} 720 -540 0 1 {name=l32 lab=VDD}
T {to VTHL} 760 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -540 0 0 {name=MSD4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -570 0 1 {name=l33 lab=ND4}
C {lab_pin.sym} 920 -510 0 1 {name=l34 lab=VDMP}
C {lab_pin.sym} 880 -540 0 0 {name=l35 lab=TT4}
C {lab_pin.sym} 920 -540 0 1 {name=l36 lab=VDD}
T {to VDMP} 960 -565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -760 0 0 {name=MA3[7:0] L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -790 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1280 -730 0 1 {name=l38 lab=MD3}
C {lab_pin.sym} 1240 -760 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 1280 -760 0 1 {name=l40 lab=VDD}
T {8 copies} 1320 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -660 0 0 {name=MB3[7:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -690 0 1 {name=l41 lab=MD3}
C {lab_pin.sym} 1280 -630 0 1 {name=l42 lab=ND3}
C {lab_pin.sym} 1240 -660 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 1280 -660 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -540 0 0 {name=MST3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -570 0 1 {name=l45 lab=ND3}
C {lab_pin.sym} 1280 -510 0 1 {name=l46 lab=VTHL}
C {lab_pin.sym} 1240 -540 0 0 {name=l47 lab=TB3}
C {lab_pin.sym} 1280 -540 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -540 0 0 {name=MSD3 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -570 0 1 {name=l49 lab=ND3}
C {lab_pin.sym} 1480 -510 0 1 {name=l50 lab=VDMP}
C {lab_pin.sym} 1440 -540 0 0 {name=l51 lab=TT3}
C {lab_pin.sym} 1480 -540 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -760 0 0 {name=MA2[3:0] L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -790 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1840 -730 0 1 {name=l54 lab=MD2}
C {lab_pin.sym} 1800 -760 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 1840 -760 0 1 {name=l56 lab=VDD}
T {4 copies} 1880 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -660 0 0 {name=MB2[3:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -690 0 1 {name=l57 lab=MD2}
C {lab_pin.sym} 1840 -630 0 1 {name=l58 lab=ND2}
C {lab_pin.sym} 1800 -660 0 0 {name=l59 lab=VBP}
C {lab_pin.sym} 1840 -660 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -540 0 0 {name=MST2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 -570 0 1 {name=l61 lab=ND2}
C {lab_pin.sym} 1840 -510 0 1 {name=l62 lab=VTHL}
C {lab_pin.sym} 1800 -540 0 0 {name=l63 lab=TB2}
C {lab_pin.sym} 1840 -540 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -540 0 0 {name=MSD2 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2040 -570 0 1 {name=l65 lab=ND2}
C {lab_pin.sym} 2040 -510 0 1 {name=l66 lab=VDMP}
C {lab_pin.sym} 2000 -540 0 0 {name=l67 lab=TT2}
C {lab_pin.sym} 2040 -540 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -760 0 0 {name=MA1[1:0] L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -790 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2400 -730 0 1 {name=l70 lab=MD1}
C {lab_pin.sym} 2360 -760 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 2400 -760 0 1 {name=l72 lab=VDD}
T {2 copies} 2440 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -660 0 0 {name=MB1[1:0] L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -690 0 1 {name=l73 lab=MD1}
C {lab_pin.sym} 2400 -630 0 1 {name=l74 lab=ND1}
C {lab_pin.sym} 2360 -660 0 0 {name=l75 lab=VBP}
C {lab_pin.sym} 2400 -660 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -540 0 0 {name=MST1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -570 0 1 {name=l77 lab=ND1}
C {lab_pin.sym} 2400 -510 0 1 {name=l78 lab=VTHL}
C {lab_pin.sym} 2360 -540 0 0 {name=l79 lab=TB1}
C {lab_pin.sym} 2400 -540 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2580 -540 0 0 {name=MSD1 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2600 -570 0 1 {name=l81 lab=ND1}
C {lab_pin.sym} 2600 -510 0 1 {name=l82 lab=VDMP}
C {lab_pin.sym} 2560 -540 0 0 {name=l83 lab=TT1}
C {lab_pin.sym} 2600 -540 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -760 0 0 {name=MA0 L=20 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -790 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2960 -730 0 1 {name=l86 lab=MD0}
C {lab_pin.sym} 2920 -760 0 0 {name=l87 lab=VBP}
C {lab_pin.sym} 2960 -760 0 1 {name=l88 lab=VDD}
T {1 copies} 3000 -785 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -660 0 0 {name=MB0 L=4 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -690 0 1 {name=l89 lab=MD0}
C {lab_pin.sym} 2960 -630 0 1 {name=l90 lab=ND0}
C {lab_pin.sym} 2920 -660 0 0 {name=l91 lab=VBP}
C {lab_pin.sym} 2960 -660 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2940 -540 0 0 {name=MST0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -570 0 1 {name=l93 lab=ND0}
C {lab_pin.sym} 2960 -510 0 1 {name=l94 lab=VTHL}
C {lab_pin.sym} 2920 -540 0 0 {name=l95 lab=TB0}
C {lab_pin.sym} 2960 -540 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -540 0 0 {name=MSD0 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3160 -570 0 1 {name=l97 lab=ND0}
C {lab_pin.sym} 3160 -510 0 1 {name=l98 lab=VDMP}
C {lab_pin.sym} 3120 -540 0 0 {name=l99 lab=TT0}
C {lab_pin.sym} 3160 -540 0 1 {name=l100 lab=VDD}
T {Rth: 4 res_high_po W=1 L=21 in series, VTHL to VB2, 28.8 kOhm: 41 nA makes the 1.18 mV step.\nRth': 5 segments of the same unit, VB2 to F, so k = 2*5/4 = 2.5 tracks Rth over corners and mismatch.\nBodies on VDD (the poly over an n-well tied to VDD): their own capacitance rides VDD.} 640 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RT1 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -330 0 1 {name=l101 lab=VTHL}
C {lab_pin.sym} 700 -270 0 1 {name=l102 lab=RT1}
C {lab_pin.sym} 680 -300 0 0 {name=l103 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 840 -300 0 0 {name=RT2 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -330 0 1 {name=l104 lab=RT1}
C {lab_pin.sym} 840 -270 0 1 {name=l105 lab=RT2}
C {lab_pin.sym} 820 -300 0 0 {name=l106 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 980 -300 0 0 {name=RT3 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -330 0 1 {name=l107 lab=RT2}
C {lab_pin.sym} 980 -270 0 1 {name=l108 lab=RT3}
C {lab_pin.sym} 960 -300 0 0 {name=l109 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1120 -300 0 0 {name=RT4 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -330 0 1 {name=l110 lab=RT3}
C {lab_pin.sym} 1120 -270 0 1 {name=l111 lab=VB2}
C {lab_pin.sym} 1100 -300 0 0 {name=l112 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 -140 0 0 {name=RK1 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -170 0 1 {name=l113 lab=VB2}
C {lab_pin.sym} 700 -110 0 1 {name=l114 lab=RK1}
C {lab_pin.sym} 680 -140 0 0 {name=l115 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 840 -140 0 0 {name=RK2 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 -170 0 1 {name=l116 lab=RK1}
C {lab_pin.sym} 840 -110 0 1 {name=l117 lab=RK2}
C {lab_pin.sym} 820 -140 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 980 -140 0 0 {name=RK3 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -170 0 1 {name=l119 lab=RK2}
C {lab_pin.sym} 980 -110 0 1 {name=l120 lab=RK3}
C {lab_pin.sym} 960 -140 0 0 {name=l121 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1120 -140 0 0 {name=RK4 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 -170 0 1 {name=l122 lab=RK3}
C {lab_pin.sym} 1120 -110 0 1 {name=l123 lab=RK4}
C {lab_pin.sym} 1100 -140 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1260 -140 0 0 {name=RK5 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -170 0 1 {name=l125 lab=RK4}
C {lab_pin.sym} 1260 -110 0 1 {name=l126 lab=F}
C {lab_pin.sym} 1240 -140 0 0 {name=l127 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -300 0 0 {name=CTH[11:0] model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=l128 lab=VTHL}
C {lab_pin.sym} 1600 -270 0 1 {name=l129 lab=VDD}
T {C_th: 12 MIM 20x20 um (capm under 20 um a side), 9.7 pF to VDD.  tau = 0.28 us: a 31-step\nchange settles to 0.2 mV in 1.8 us at ss_hot; the 40 fF of load to VSS moves VTHL by under\n0.09 mV on a 20 mV VDD edge.  MIM, not MOS: it keeps its value at Vsg = 0.65 V at every corner.} 1660 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 60 0 0 {name=RD1 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 30 0 1 {name=l130 lab=VDMP}
C {lab_pin.sym} 700 90 0 1 {name=l131 lab=RD1}
C {lab_pin.sym} 680 60 0 0 {name=l132 lab=VDD}
T {dump replica: 16 segments (4 x Rth), VDMP to VB2} 760 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 60 0 0 {name=RD2 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 30 0 1 {name=l133 lab=RD1}
C {lab_pin.sym} 840 90 0 1 {name=l134 lab=RD2}
C {lab_pin.sym} 820 60 0 0 {name=l135 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 980 60 0 0 {name=RD3 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 30 0 1 {name=l136 lab=RD2}
C {lab_pin.sym} 980 90 0 1 {name=l137 lab=RD3}
C {lab_pin.sym} 960 60 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1120 60 0 0 {name=RD4 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 30 0 1 {name=l139 lab=RD3}
C {lab_pin.sym} 1120 90 0 1 {name=l140 lab=RD4}
C {lab_pin.sym} 1100 60 0 0 {name=l141 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1260 60 0 0 {name=RD5 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 30 0 1 {name=l142 lab=RD4}
C {lab_pin.sym} 1260 90 0 1 {name=l143 lab=RD5}
C {lab_pin.sym} 1240 60 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1400 60 0 0 {name=RD6 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 30 0 1 {name=l145 lab=RD5}
C {lab_pin.sym} 1400 90 0 1 {name=l146 lab=RD6}
C {lab_pin.sym} 1380 60 0 0 {name=l147 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1540 60 0 0 {name=RD7 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 30 0 1 {name=l148 lab=RD6}
C {lab_pin.sym} 1540 90 0 1 {name=l149 lab=RD7}
C {lab_pin.sym} 1520 60 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1680 60 0 0 {name=RD8 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 30 0 1 {name=l151 lab=RD7}
C {lab_pin.sym} 1680 90 0 1 {name=l152 lab=RD8}
C {lab_pin.sym} 1660 60 0 0 {name=l153 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 700 220 0 0 {name=RD9 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 190 0 1 {name=l154 lab=RD8}
C {lab_pin.sym} 700 250 0 1 {name=l155 lab=RD9}
C {lab_pin.sym} 680 220 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 840 220 0 0 {name=RD10 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 190 0 1 {name=l157 lab=RD9}
C {lab_pin.sym} 840 250 0 1 {name=l158 lab=RD10}
C {lab_pin.sym} 820 220 0 0 {name=l159 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 980 220 0 0 {name=RD11 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 190 0 1 {name=l160 lab=RD10}
C {lab_pin.sym} 980 250 0 1 {name=l161 lab=RD11}
C {lab_pin.sym} 960 220 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1120 220 0 0 {name=RD12 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 190 0 1 {name=l163 lab=RD11}
C {lab_pin.sym} 1120 250 0 1 {name=l164 lab=RD12}
C {lab_pin.sym} 1100 220 0 0 {name=l165 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1260 220 0 0 {name=RD13 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 190 0 1 {name=l166 lab=RD12}
C {lab_pin.sym} 1260 250 0 1 {name=l167 lab=RD13}
C {lab_pin.sym} 1240 220 0 0 {name=l168 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1400 220 0 0 {name=RD14 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 190 0 1 {name=l169 lab=RD13}
C {lab_pin.sym} 1400 250 0 1 {name=l170 lab=RD14}
C {lab_pin.sym} 1380 220 0 0 {name=l171 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1540 220 0 0 {name=RD15 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1540 190 0 1 {name=l172 lab=RD14}
C {lab_pin.sym} 1540 250 0 1 {name=l173 lab=RD15}
C {lab_pin.sym} 1520 220 0 0 {name=l174 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 1680 220 0 0 {name=RD16 W=1 L=21 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 190 0 1 {name=l175 lab=RD15}
C {lab_pin.sym} 1680 250 0 1 {name=l176 lab=VB2}
C {lab_pin.sym} 1660 220 0 0 {name=l177 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 60 0 0 {name=CD[2:0] model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 30 0 1 {name=l178 lab=VDMP}
C {lab_pin.sym} 2000 90 0 1 {name=l179 lab=VDD}
T {C_d: 3 units of C_th's MIM = C_th/4.  VDMP has VTHL's tau, so the two\ncurrents into VB2 always add up to the DAC's 31 units: a code change\ndoes not disturb VB2 (the slow buffer could not follow it).} 2060 35 0 0 0.2 0.2 {}
T {ITHR mirror 1:2: the tester pushes ITHR into the diode MNI1; two copies sink 2*ITHR from F.\nnfet W=4 L=10, each on its own res_high_po W=0.35 L=300 (0.3 MOhm, 30 mV at 100 nA): the degeneration\ncuts the mirror's 1/f noise, which goes straight to VB2, and lets the resistors set the 1:2 ratio.\nLinear up to ITHR = 500 nA (then the follower runs out of current).} 640 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 460 0 0 {name=MNI1 L=10 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 430 0 1 {name=l180 lab=ITHR}
C {lab_pin.sym} 720 490 0 1 {name=l181 lab=SI1}
C {lab_pin.sym} 680 460 0 0 {name=l182 lab=ITHR}
C {lab_pin.sym} 720 460 0 1 {name=l183 lab=VSS}
T {diode on the ITHR pin} 760 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 560 0 0 {name=RSI1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 530 0 1 {name=l184 lab=SI1}
C {lab_pin.sym} 700 590 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 680 560 0 0 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 460 0 0 {name=MNI2 L=10 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l187 lab=F}
C {lab_pin.sym} 1020 490 0 1 {name=l188 lab=SI2}
C {lab_pin.sym} 980 460 0 0 {name=l189 lab=ITHR}
C {lab_pin.sym} 1020 460 0 1 {name=l190 lab=VSS}
T {copy 1} 1060 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 560 0 0 {name=RSI2 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 530 0 1 {name=l191 lab=SI2}
C {lab_pin.sym} 1000 590 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 980 560 0 0 {name=l193 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 460 0 0 {name=MNI3 L=10 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 430 0 1 {name=l194 lab=F}
C {lab_pin.sym} 1320 490 0 1 {name=l195 lab=SI3}
C {lab_pin.sym} 1280 460 0 0 {name=l196 lab=ITHR}
C {lab_pin.sym} 1320 460 0 1 {name=l197 lab=VSS}
T {copy 2} 1360 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 560 0 0 {name=RSI3 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 530 0 1 {name=l198 lab=SI3}
C {lab_pin.sym} 1300 590 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1280 560 0 0 {name=l200 lab=VSS}
T {Buffer (F follows VBL).  nfet pair in a deep n-well, body on its source TN: neither input has capacitance to VSS,\nand C_TN ties TN to VDD, so a VDD edge does not kick VBL.  Loads: lvt pfet stacks W=2, 2 x L=20: low gm against\nthe pair's, for offset (sigma 0.57 mV over 20 seeds).  X drives the lvt follower MSF; its source VB2 sinks the DAC\ncurrent less 2*ITHR (0.85 uA), its drain returns through the cascode MSC, whose gate TN rides VDD, so MSF's Vsd\ndoes not move with VDD.  C1 at X sets a loop crossing near 10 kHz; the buffer's noise is about kT/C1.} 640 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1300 0 0 {name=MT L=8 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1270 0 1 {name=l201 lab=TN}
C {lab_pin.sym} 720 1330 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 680 1300 0 0 {name=l203 lab=VBN}
C {lab_pin.sym} 720 1300 0 1 {name=l204 lab=VSS}
T {tail from VBN: W=1 L=8, 0.13 uA} 760 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1180 0 0 {name=M1 L=20 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1150 0 1 {name=l205 lab=DN}
C {lab_pin.sym} 720 1210 0 1 {name=l206 lab=TN}
C {lab_pin.sym} 680 1180 0 0 {name=l207 lab=VBL}
C {lab_pin.sym} 720 1180 0 1 {name=l208 lab=TN}
T {input pair W=12 L=20 (WL=240 um2, 0.31 mV sigma),\nweak inversion; deep n-well, body = TN} 760 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1180 0 0 {name=M2 L=20 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1150 0 1 {name=l209 lab=X}
C {lab_pin.sym} 1020 1210 0 1 {name=l210 lab=TN}
C {lab_pin.sym} 980 1180 0 0 {name=l211 lab=F}
C {lab_pin.sym} 1020 1180 0 1 {name=l212 lab=TN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 870 0 0 {name=M3A L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 840 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 720 900 0 1 {name=l214 lab=D31}
C {lab_pin.sym} 680 870 0 0 {name=l215 lab=DN}
C {lab_pin.sym} 720 870 0 1 {name=l216 lab=VDD}
T {load, lvt stack} 760 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 960 0 0 {name=M3B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 930 0 1 {name=l217 lab=D31}
C {lab_pin.sym} 720 990 0 1 {name=l218 lab=DN}
C {lab_pin.sym} 680 960 0 0 {name=l219 lab=DN}
C {lab_pin.sym} 720 960 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 870 0 0 {name=M4A L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 840 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1020 900 0 1 {name=l222 lab=D41}
C {lab_pin.sym} 980 870 0 0 {name=l223 lab=DN}
C {lab_pin.sym} 1020 870 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 960 0 0 {name=M4B L=20 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l225 lab=D41}
C {lab_pin.sym} 1020 990 0 1 {name=l226 lab=X}
C {lab_pin.sym} 980 960 0 0 {name=l227 lab=DN}
C {lab_pin.sym} 1020 960 0 1 {name=l228 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1060 0 0 {name=MSF L=0.35 W=160 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1030 0 1 {name=l229 lab=VB2}
C {lab_pin.sym} 1420 1090 0 1 {name=l230 lab=SD}
C {lab_pin.sym} 1380 1060 0 0 {name=l231 lab=X}
C {lab_pin.sym} 1420 1060 0 1 {name=l232 lab=VB2}
T {follower: lvt W=160 L=0.35, own well on VB2: low Vsg\nkeeps X above TN (pair saturated at ss_cold)} 1460 1035 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1200 0 0 {name=MSC L=0.35 W=100 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 1 {name=l233 lab=SD}
C {lab_pin.sym} 1420 1230 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l235 lab=TN}
C {lab_pin.sym} 1420 1200 0 1 {name=l236 lab=SD}
T {cascode: lvt W=100 L=0.35, own well on SD;\nwide, so MSF keeps 0.24 V of Vsd at ss_cold} 1460 1175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 940 0 0 {name=MC1[11:0] L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 910 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 2020 970 0 1 {name=l238 lab=VDD}
C {lab_pin.sym} 1980 940 0 0 {name=l239 lab=X}
C {lab_pin.sym} 2020 940 0 1 {name=l240 lab=VDD}
T {C1: 12 lvt MOS caps W=L=20 (2 to 3 pF each), X to VDD} 2060 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1100 0 0 {name=MCT[1:0] L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 2020 1130 0 1 {name=l242 lab=VDD}
C {lab_pin.sym} 1980 1100 0 0 {name=l243 lab=TN}
C {lab_pin.sym} 2020 1100 0 1 {name=l244 lab=VDD}
T {C_TN: 2 units, TN to VDD} 2060 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1260 0 0 {name=MCB[3:0] L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 2020 1290 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 1980 1260 0 0 {name=l247 lab=VB2}
C {lab_pin.sym} 2020 1260 0 1 {name=l248 lab=VDD}
T {C_b: 4 units, VB2 to VDD: filters the follower's noise and\nholds VB2 against the follower well's capacitance to VSS} 2060 1235 0 0 0.2 0.2 {}
