v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_bias: the channel's bias. Core: a beta multiplier whose NMOS pair differs in threshold (MN1 nfet_01v8 against MN2
nfet_01v8_lvt, two units): I = dV/R with dV = dVth + n*UT*ln2 = 0.12 V; dVth falls with temperature and the ln2 term rises,
so dV holds within +-5% over process and -20..70 C. What made I follow VDD is cascoded away: MN2's drain sits at D2 = 0.31..0.35 V
under MN2C (gate NC from its own replica branch MC1-MC2-RX), so MN2's barrier lowering no longer moves dV (I moved 5%/V
of VDD at 1 kHz without it, 0.10..0.16%/V with it, .ac of VDD in the bias with the whole front end as its load); the PMOS copies
are cascoded by lvt devices on their own gate PG, the NMOS sinks by lvt units on NC. MOS capacitors hold PG on VDD and NG, NC
on VSS above 10 kHz, which keeps I within 0.9%/V at 100 kHz and filters the core's noise before it reaches VBP and VCP.
Each output is I times a ratio of resistors (0.2 V and 0.39 V cascode drops, VDD - VBL) or a replica at a unit's current density
(VBN, VBP, the cascode gates), so R's +-14% spread only scales the unit currents (2*I = 0.41..0.59 uA over corners and crossings).
Each raw output reaches its pin through a res_high_po low-pass into MIM capacitors to the output's own rail: 200 kOhm for VBN,
600 kOhm for VBP, VCN and VBL, 1 MOhm for VCP, whose noise reaches the charge amplifier through its input cascode.
Start-up MS1-MS4 conducts only while PG - NC is large (core off, or MN2 starved under its cascode) and is off at the operating
point (PG - NC = -0.32..+0.15 V). Supply at tt: 3.35 uA. Every device meant to be in saturation keeps 130 mV or more of
|Vds| - max(vdsat, Vgs - Vth) at 1.71..1.89 V, -20..70 C, all process and R/C corners (op, bench op's corners and crossings).} -60 -1000 0 0 0.25 0.25 {}
C {iopin.sym} -40 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -530 0 0 {name=p2 lab=VSS}
C {opin.sym} 60 -560 0 0 {name=p3 lab=VBP}
C {opin.sym} 60 -530 0 0 {name=p4 lab=VBN}
C {opin.sym} 60 -500 0 0 {name=p5 lab=VCP}
C {opin.sym} 60 -470 0 0 {name=p6 lab=VCN}
C {opin.sym} 60 -440 0 0 {name=p7 lab=VBL}
T {CORE (I = 0.25 uA a branch at tt)} -40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -280 0 0 {name=MPA L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -280 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=DA}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=VDD}
T {PMOS unit W=4 L=8: every PMOS copy of I is made of it,
32 um2 for matching, the VBP unit's density so PG sits near VBP} 60 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MPAC L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l5 lab=DA}
C {lab_pin.sym} -20 -120 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 20 -90 0 1 {name=l7 lab=NG}
C {lab_pin.sym} 20 -120 0 1 {name=l8 lab=VDD}
T {cascode on MPA's own gate: the lvt device's lower Vsg leaves MPA
0.51..0.68 V of Vsd, so MN1's current no longer follows VDD
through MPA's output conductance; wide, L=1 for a low Vsg.
On PG it conducts as soon as MPA does: a gate on VCP's replica
held MPA off while that replica was off (op settled at nA)} 60 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=l9 lab=NG}
C {lab_pin.sym} -20 40 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 20 70 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 40 0 1 {name=l12 lab=VSS}
T {NMOS unit W=2 L=8: every NMOS copy of I
(the sinks below) is made of it} 60 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MPB L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -310 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 680 -280 0 0 {name=l14 lab=PG}
C {lab_pin.sym} 720 -250 0 1 {name=l15 lab=PG}
C {lab_pin.sym} 720 -280 0 1 {name=l16 lab=VDD}
T {diode of the 1:1 PMOS mirror (as MPA)} 760 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -120 0 0 {name=MN2C L=1 W=16 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -150 0 1 {name=l17 lab=PG}
C {lab_pin.sym} 680 -120 0 0 {name=l18 lab=NC}
C {lab_pin.sym} 720 -90 0 1 {name=l19 lab=D2}
C {lab_pin.sym} 720 -120 0 1 {name=l20 lab=VSS}
T {cascode of MN2: four units of MC2, so D2 = SC + n*UT*ln4 =
0.31..0.35 V, between MN2's headroom (RA + 0.18 V) and its own
(PG - 0.15 V, 0.49 V at 1.71 V, ss, -20 C, low R); four units pass
4x the replica's current while the core starts (one unit let the
core settle at a few nA with MN2 starved)} 760 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 40 0 0 {name=MN2 L=8 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 10 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 680 40 0 0 {name=l22 lab=NG}
C {lab_pin.sym} 720 70 0 1 {name=l23 lab=RA}
C {lab_pin.sym} 720 40 0 1 {name=l24 lab=VSS}
T {lvt, two units of MN1's size: Vgs lower by
dVth + n*UT*ln2; the difference drops across R} 760 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 200 0 0 {name=RC[9:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 170 0 1 {name=l25 lab=RA,rc[8:0]}
C {lab_pin.sym} 720 230 0 1 {name=l26 lab=rc[8:0],RB}
C {lab_pin.sym} 700 200 0 0 {name=l27 lab=VSS}
T {10 x res_high_po 0.35x48 in series (490 kOhm at tt):
I = dV/R; RA, RB name its ends for the benches} 760 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 720 340 0 0 {name=RT W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 720 310 0 1 {name=l28 lab=RB}
C {lab_pin.sym} 720 370 0 1 {name=l29 lab=VSS}
T {metal-1 net tie: keeps RB a net of its own
(0.1 Ohm, no effect on I)} 760 315 0 0 0.2 0.2 {}
T {CASCODE GATE NC} 1360 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -280 0 0 {name=MC1 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -310 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 1380 -280 0 0 {name=l31 lab=PG}
C {lab_pin.sym} 1420 -250 0 1 {name=l32 lab=NC}
C {lab_pin.sym} 1420 -280 0 1 {name=l33 lab=VDD}
T {one PMOS unit: a copy of I for the replica} 1460 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -120 0 0 {name=MC2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l34 lab=NC}
C {lab_pin.sym} 1380 -120 0 0 {name=l35 lab=NC}
C {lab_pin.sym} 1420 -90 0 1 {name=l36 lab=SC}
C {lab_pin.sym} 1420 -120 0 1 {name=l37 lab=VSS}
T {the cascode unit (lvt W=4 L=1) as a diode at I: each cascode
on NC holds its source near SC (D2, the sinks' drains)} 1460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 40 0 0 {name=RX[23:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 10 0 1 {name=l38 lab=SC,rx[22:0]}
C {lab_pin.sym} 1420 70 0 1 {name=l39 lab=rx[22:0],VSS}
C {lab_pin.sym} 1400 40 0 0 {name=l40 lab=VSS}
T {24 units of R at I: SC = 2.4*dV = 0.28..0.30 V (a ratio
of resistors, flat over corners); the sinks keep 160 mV
or more, their cascodes 170 mV or more} 1460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MKC[1:0] L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l42 lab=NC}
C {lab_pin.sym} 1420 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1420 200 0 1 {name=l44 lab=VSS}
T {MOS capacitor, 2 x 10x10 um lvt (about 1.6 pF): NC sees
1.2 MOhm; without it the core had not started 100 us
after a 10 us ramp at ss_cold (it had by 200 us)} 1460 175 0 0 0.2 0.2 {}
T {START-UP} 2360 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 -280 0 0 {name=MS1 L=2 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -310 0 1 {name=l45 lab=SU}
C {lab_pin.sym} 2380 -280 0 0 {name=l46 lab=PG}
C {lab_pin.sym} 2420 -250 0 1 {name=l47 lab=NC}
C {lab_pin.sym} 2420 -280 0 1 {name=l48 lab=VSS}
T {senses PG - NC: -0.32..+0.15 V at the op (off), above 0.4 V with
the core off or MN2 starved: pulls SU low. lvt, so that the
starved state of a 1 ms ramp at ss_cold trips it (a regular
W=0.5 L=4 on NG left the core at nA); small, its gate loads PG} 2460 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -120 0 0 {name=MS2 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -150 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2380 -120 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 2420 -90 0 1 {name=l51 lab=SU}
C {lab_pin.sym} 2420 -120 0 1 {name=l52 lab=VDD}
T {1/4 copy of MPB: holds SU at VDD once the core runs;
no current at the op (MS1 off, SU at VDD)} 2460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 40 0 0 {name=MS3 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 10 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 2380 40 0 0 {name=l54 lab=SU}
C {lab_pin.sym} 2420 70 0 1 {name=l55 lab=NG}
C {lab_pin.sym} 2420 40 0 1 {name=l56 lab=VDD}
T {injects into NG while SU is low; off (Vsg = 0) at the op} 2460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 200 0 0 {name=MS4 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2380 200 0 0 {name=l58 lab=SU}
C {lab_pin.sym} 2420 230 0 1 {name=l59 lab=NC}
C {lab_pin.sym} 2420 200 0 1 {name=l60 lab=VDD}
T {injects into NC while SU is low; off (Vsg = 0) at the op} 2460 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=MKP[7:0] L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2380 400 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 2420 430 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 2420 400 0 1 {name=l64 lab=VDD}
T {MOS capacitor PG to VDD, 8 x 10x10 um lvt (about 6 pF):
holds the PMOS copies' Vsg against their drains' coupling;
with NG's, I moves 0.65..0.87%/V at 100 kHz (1.5..2.3 without)} 2460 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 560 0 0 {name=MKN[5:0] L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 2380 560 0 0 {name=l66 lab=NG}
C {lab_pin.sym} 2420 590 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 2420 560 0 1 {name=l68 lab=VSS}
T {MOS capacitor NG to VSS, 6 x 10x10 um lvt (about 4.5 pF):
as MKP for the NMOS copies; with MKP it halves the bias's
share of the ENC's power (5.9% to 3.1%, .noise at tt)} 2460 535 0 0 0.2 0.2 {}
T {VBN: unit nfet W=2 L=4 carries 2*I} 3360 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -280 0 0 {name=MBN1 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 -310 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 3380 -280 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 3420 -250 0 1 {name=l71 lab=DBN}
C {lab_pin.sym} 3420 -280 0 1 {name=l72 lab=VDD}
T {two PMOS units: 2*I into the branch} 3460 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3400 -120 0 0 {name=MBN2 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -150 0 1 {name=l73 lab=DBN}
C {lab_pin.sym} 3380 -120 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 3420 -90 0 1 {name=l75 lab=BNR}
C {lab_pin.sym} 3420 -120 0 1 {name=l76 lab=VDD}
T {cascode, two units of MPAC (as MPAC)} 3460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 40 0 0 {name=MBN3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 10 0 1 {name=l77 lab=BNR}
C {lab_pin.sym} 3380 40 0 0 {name=l78 lab=BNR}
C {lab_pin.sym} 3420 70 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 3420 40 0 1 {name=l80 lab=VSS}
T {the VBN unit itself (W=2 L=4) as diode at 2*I:
BNR = VBN (raw), true for any width effect} 3460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3420 200 0 0 {name=RFBN W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3420 170 0 1 {name=l81 lab=BNR}
C {lab_pin.sym} 3420 230 0 1 {name=l82 lab=VBN}
C {lab_pin.sym} 3400 200 0 0 {name=l83 lab=VSS}
T {output filter: 200 kOhm res_high_po into the MIM capacitors
(pole near 300 kHz): VBN moves 2 mV/V of VDD at 100 kHz} 3460 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3420 360 0 0 {name=CBN[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 3420 330 0 1 {name=l84 lab=VBN}
C {lab_pin.sym} 3420 390 0 1 {name=l85 lab=VSS}
T {filter C to VSS (VSS-referenced output): 2.6 pF} 3460 335 0 0 0.2 0.2 {}
T {VBP: unit pfet W=4 L=4 carries 2*I} 4360 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -280 0 0 {name=MBP1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 -310 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 4380 -280 0 0 {name=l87 lab=BPR}
C {lab_pin.sym} 4420 -250 0 1 {name=l88 lab=BPR}
C {lab_pin.sym} 4420 -280 0 1 {name=l89 lab=VDD}
T {the VBP unit (W=4 L=4) as diode at 2*I: BPR = VBP (raw)} 4460 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 -120 0 0 {name=MBP4 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4420 -150 0 1 {name=l90 lab=BPR}
C {lab_pin.sym} 4380 -120 0 0 {name=l91 lab=NC}
C {lab_pin.sym} 4420 -90 0 1 {name=l92 lab=XBP}
C {lab_pin.sym} 4420 -120 0 1 {name=l93 lab=VSS}
T {cascode, two units of MC2 at 2*I: XBP near SC, so BPR (0.49 V
at 1.71 V, ss, -20 C) still leaves it 0.17 V; without it
MBP3's drain follows VDD} 4460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 40 0 0 {name=MBP3 L=8 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 10 0 1 {name=l94 lab=XBP}
C {lab_pin.sym} 4380 40 0 0 {name=l95 lab=NG}
C {lab_pin.sym} 4420 70 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 4420 40 0 1 {name=l97 lab=VSS}
T {two units of MN1: 2*I} 4460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4420 200 0 0 {name=RFBP[2:0] W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4420 170 0 1 {name=l98 lab=BPR,rfbp[1:0]}
C {lab_pin.sym} 4420 230 0 1 {name=l99 lab=rfbp[1:0],VBP}
C {lab_pin.sym} 4400 200 0 0 {name=l100 lab=VDD}
T {output filter: 3 x 201 um res_high_po (600 kOhm) into the MIM
capacitors, pole near 100 kHz: VBP is the CSA load's gate, so the
core's noise on it is filtered within the shaper's band} 4460 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4420 360 0 0 {name=CBP[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 4420 330 0 1 {name=l101 lab=VBP}
C {lab_pin.sym} 4420 390 0 1 {name=l102 lab=VDD}
T {filter C to VDD: VBP follows VDD (2.6 pF)} 4460 335 0 0 0.2 0.2 {}
T {VCP: lvt cascode gate, sources 0.39 V below VDD} 5360 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 5420 -280 0 0 {name=RCP[15:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5420 -310 0 1 {name=l103 lab=VDD,rcp[14:0]}
C {lab_pin.sym} 5420 -250 0 1 {name=l104 lab=rcp[14:0],SCP}
C {lab_pin.sym} 5400 -280 0 0 {name=l105 lab=VDD}
T {16 units at 2*I: 2*I*Rcp = 3.2*dV = 0.39 V, a ratio of
resistors (flat over corners); over an n-well on VDD. 16, not
15: with the sinks cascoded at 0.3 V, 15 units put
VDD - VCP 29 mV low at tt} 5460 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -120 0 0 {name=MCP1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -150 0 1 {name=l106 lab=SCP}
C {lab_pin.sym} 5380 -120 0 0 {name=l107 lab=CPR}
C {lab_pin.sym} 5420 -90 0 1 {name=l108 lab=CPR}
C {lab_pin.sym} 5420 -120 0 1 {name=l109 lab=VDD}
T {replica cascode: W=4 per uA, L=0.5, well on VDD;
its source sits at VDD - 0.39 V, so CPR = VCP} 5460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5400 40 0 0 {name=MCP4 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 10 0 1 {name=l110 lab=CPR}
C {lab_pin.sym} 5380 40 0 0 {name=l111 lab=NC}
C {lab_pin.sym} 5420 70 0 1 {name=l112 lab=XCP}
C {lab_pin.sym} 5420 40 0 1 {name=l113 lab=VSS}
T {cascode, two units of MC2 (as MBP4)} 5460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 200 0 0 {name=MCP3 L=8 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 170 0 1 {name=l114 lab=XCP}
C {lab_pin.sym} 5380 200 0 0 {name=l115 lab=NG}
C {lab_pin.sym} 5420 230 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 5420 200 0 1 {name=l117 lab=VSS}
T {two units of MN1: 2*I through the replica} 5460 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5420 360 0 0 {name=RFCP[4:0] W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5420 330 0 1 {name=l118 lab=CPR,rfcp[3:0]}
C {lab_pin.sym} 5420 390 0 1 {name=l119 lab=rfcp[3:0],VCP}
C {lab_pin.sym} 5400 360 0 0 {name=l120 lab=VDD}
T {output filter: 5 x 201 um res_high_po (1 MOhm) into the MIM
capacitors, pole near 30 kHz: the replica's 0.8 MOhm source
makes VCP the bias's noisiest output, and it reaches the charge
amplifier through its input cascode} 5460 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5420 520 0 0 {name=CCP[3:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 5420 490 0 1 {name=l121 lab=VCP}
C {lab_pin.sym} 5420 550 0 1 {name=l122 lab=VDD}
T {filter C to VDD: 5.2 pF} 5460 495 0 0 0.2 0.2 {}
T {VCN: nfet cascode source 0.2 V above VSS} 6360 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -280 0 0 {name=MCN1 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -310 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 6380 -280 0 0 {name=l124 lab=PG}
C {lab_pin.sym} 6420 -250 0 1 {name=l125 lab=DCN}
C {lab_pin.sym} 6420 -280 0 1 {name=l126 lab=VDD}
T {two PMOS units: 2*I} 6460 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6400 -120 0 0 {name=MCN2 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 6420 -150 0 1 {name=l127 lab=DCN}
C {lab_pin.sym} 6380 -120 0 0 {name=l128 lab=PG}
C {lab_pin.sym} 6420 -90 0 1 {name=l129 lab=CNR}
C {lab_pin.sym} 6420 -120 0 1 {name=l130 lab=VDD}
T {cascode, two units of MPAC (as MPAC)} 6460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6400 40 0 0 {name=MCN3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 10 0 1 {name=l131 lab=CNR}
C {lab_pin.sym} 6380 40 0 0 {name=l132 lab=CNR}
C {lab_pin.sym} 6420 70 0 1 {name=l133 lab=SCN}
C {lab_pin.sym} 6420 40 0 1 {name=l134 lab=VSS}
T {replica cascode: W=2 per uA, L=0.5, body on VSS;
source held 0.2 V up by RCN, so CNR = VCN} 6460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6420 200 0 0 {name=RCN[7:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6420 170 0 1 {name=l135 lab=SCN,rcn[6:0]}
C {lab_pin.sym} 6420 230 0 1 {name=l136 lab=rcn[6:0],VSS}
C {lab_pin.sym} 6400 200 0 0 {name=l137 lab=VSS}
T {8 units at 2*I: 1.6*dV = 0.2 V} 6460 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6420 360 0 0 {name=RFCN[2:0] W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 6420 330 0 1 {name=l138 lab=CNR,rfcn[1:0]}
C {lab_pin.sym} 6420 390 0 1 {name=l139 lab=rfcn[1:0],VCN}
C {lab_pin.sym} 6400 360 0 0 {name=l140 lab=VSS}
T {output filter: 600 kOhm (3 x 201 um) into the MIM capacitors,
pole near 50 kHz: VCN stays within 3 mV/V of VSS at 100 kHz} 6460 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6420 520 0 0 {name=CCN[3:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 6420 490 0 1 {name=l141 lab=VCN}
C {lab_pin.sym} 6420 550 0 1 {name=l142 lab=VSS}
T {filter C to VSS: 5.2 pF} 6460 495 0 0 0.2 0.2 {}
T {VBL: VDD - 0.68 V} 7360 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 7420 -280 0 0 {name=RBL[20:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7420 -310 0 1 {name=l143 lab=VDD,rbl[19:0]}
C {lab_pin.sym} 7420 -250 0 1 {name=l144 lab=rbl[19:0],BLR}
C {lab_pin.sym} 7400 -280 0 0 {name=l145 lab=VDD}
T {21 units: VDD - VBL = 5.6*dV; over an n-well on VDD,
so its parasitic C rides VDD} 7460 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7400 -120 0 0 {name=MBL4 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7420 -150 0 1 {name=l146 lab=BLR}
C {lab_pin.sym} 7380 -120 0 0 {name=l147 lab=NC}
C {lab_pin.sym} 7420 -90 0 1 {name=l148 lab=XBL}
C {lab_pin.sym} 7420 -120 0 1 {name=l149 lab=VSS}
T {cascode, two units of MC2: MBL3's drain at about 0.3 V
(without it MBL3's drain would follow VDD)} 7460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 40 0 0 {name=MBL3 L=6 W=3.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7420 10 0 1 {name=l150 lab=XBL}
C {lab_pin.sym} 7380 40 0 0 {name=l151 lab=VBN}
C {lab_pin.sym} 7420 70 0 1 {name=l152 lab=VSS}
C {lab_pin.sym} 7420 40 0 1 {name=l153 lab=VSS}
T {sink on the filtered VBN (no ripple, which RBL's 1 MOhm would
turn into mV). L=6 against the VBN unit's L=4 flattens
VDD - VBL over the corners (0.680..0.681 V at tt, ss_cold,
ff_hot; L=8 spread it 20 mV); W=3.4 sets its level} 7460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 7420 200 0 0 {name=RFBL[2:0] W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 7420 170 0 1 {name=l154 lab=BLR,rfbl[1:0]}
C {lab_pin.sym} 7420 230 0 1 {name=l155 lab=rfbl[1:0],VBL}
C {lab_pin.sym} 7400 200 0 0 {name=l156 lab=VDD}
T {output filter: 600 kOhm (3 x 201 um) into the capacitors below} 7460 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 7420 360 0 0 {name=CBL[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 7420 330 0 1 {name=l157 lab=VBL}
C {lab_pin.sym} 7420 390 0 1 {name=l158 lab=VDD}
T {filter C to VDD: 2.6 pF} 7460 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7400 520 0 0 {name=MKL[3:0] L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 7420 490 0 1 {name=l159 lab=VDD}
C {lab_pin.sym} 7380 520 0 0 {name=l160 lab=VBL}
C {lab_pin.sym} 7420 550 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 7420 520 0 1 {name=l162 lab=VDD}
T {MOS capacitor VBL to VDD, 4 x 20x20 um lvt (about 10 pF at tt,
less at ss_cold): the channel loads VBL with about 60 fF of
gates on nodes that do not follow VDD; VBL - VDD moves 4..9 mV/V
at 100 kHz with it, 12..19 without it} 7460 495 0 0 0.2 0.2 {}
