v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_bias: the channel's bias. Core: a beta multiplier whose NMOS pair differs in threshold (MN1 nfet_01v8 against MN2
nfet_01v8_lvt, two fingers): I = dV/R with dV = dVth + n*UT*ln2 = 0.122 V; dVth falls with temperature and the ln2 term rises,
so dV holds within +-5% over process and -20..70 C. Each output is I times a ratio of resistors (0.2 V cascode drops, VDD - VBL)
or a replica at the unit's own current density (VBN, VBP, the cascode gates), so R's +-14% spread only scales the unit currents
(0.42..0.59 uA). Each raw output reaches its pin through a single MOS pseudo-resistor (6..250 GOhm, its gate set by a twin
diode in the branch less a resistor drop; body on the raw side, so no biased junction leaks into the output) into a MIM capacitor
to the output's own rail: sqrt(4kT/Rf)/(2 pi f C) < 3 nV/rtHz at 10 kHz (tt). A bypass switch across each filter charges it at
power-up, held on by the timer TN (and its inverse TP) until ~2.5 ms after VDD stops rising; the timer ends with no current.
Start-up MS1-MS3 conducts only while PG - NG is large (core off) and carries no current at the operating point (pA).
Supply at tt: 3.4 uA. Pseudo-resistor bodies and twins of VBN, VBP, VCN, VCP sit in isolated p-wells (deep n-well on VDD).} -60 -800 0 0 0.25 0.25 {}
C {iopin.sym} -40 -480 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -450 0 0 {name=p2 lab=VSS}
C {opin.sym} 60 -480 0 0 {name=p3 lab=VBP}
C {opin.sym} 60 -450 0 0 {name=p4 lab=VBN}
C {opin.sym} 60 -420 0 0 {name=p5 lab=VCP}
C {opin.sym} 60 -390 0 0 {name=p6 lab=VCN}
C {opin.sym} 60 -360 0 0 {name=p7 lab=VBL}
T {CORE (I = 0.25 uA a branch at tt)} -40 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=NG}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {PMOS finger W=4 L=8: every PMOS copy of I is made of these
fingers, so ratios hold; 32 um2 for matching (dV within +-1.6%
over mismatch seeds), W/L of the VBP unit so PG sits near VBP} 60 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPB L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 420 -170 0 1 {name=l7 lab=PG}
C {lab_pin.sym} 420 -200 0 1 {name=l8 lab=VDD}
T {diode of the 1:1 PMOS mirror (same as MPA)} 460 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MN1 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l9 lab=NG}
C {lab_pin.sym} -20 -40 0 0 {name=l10 lab=NG}
C {lab_pin.sym} 20 -10 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 -40 0 1 {name=l12 lab=VSS}
T {NMOS finger W=2 L=8: every NMOS copy of I
(the sinks below) is made of these fingers} 60 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -40 0 0 {name=MN2 L=8 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -70 0 1 {name=l13 lab=PG}
C {lab_pin.sym} 380 -40 0 0 {name=l14 lab=NG}
C {lab_pin.sym} 420 -10 0 1 {name=l15 lab=RA}
C {lab_pin.sym} 420 -40 0 1 {name=l16 lab=VSS}
T {lvt, two fingers of MN1's size: Vgs lower by
dVth + n*UT*ln2; the difference drops across R} 460 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 120 0 0 {name=RC[9:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 90 0 1 {name=l17 lab=RA,rc[8:0]}
C {lab_pin.sym} 420 150 0 1 {name=l18 lab=rc[8:0],RB}
C {lab_pin.sym} 400 120 0 0 {name=l19 lab=VSS}
T {10 x res_high_po 0.35x48 in series (490 kOhm at tt):
I = dV/R; RA, RB name its ends for the benches} 460 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 420 260 0 0 {name=RT W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 420 230 0 1 {name=l20 lab=RB}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=VSS}
T {metal-1 net tie: keeps RB a net of its own
(0.1 Ohm, no effect on I)} 460 235 0 0 0.2 0.2 {}
T {START-UP} -40 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MS1 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l22 lab=SU}
C {lab_pin.sym} -20 440 0 0 {name=l23 lab=PG}
C {lab_pin.sym} 20 470 0 1 {name=l24 lab=NG}
C {lab_pin.sym} 20 440 0 1 {name=l25 lab=VSS}
T {senses PG - NG: ~VDD with the core off, -0.15..+0.25 V
at the op (below its Vth with body effect): pulls SU low;
L=4 keeps its leakage at the op to a few pA (ff_hot)} 60 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MS2 L=4 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=PG}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=SU}
C {lab_pin.sym} 20 600 0 1 {name=l29 lab=VDD}
T {1/4 copy of MPB: holds SU at VDD once the core runs;
no current at the op (MS1 off, SU at VDD)} 60 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 760 0 0 {name=MS3 L=1 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} -20 760 0 0 {name=l31 lab=SU}
C {lab_pin.sym} 20 790 0 1 {name=l32 lab=NG}
C {lab_pin.sym} 20 760 0 1 {name=l33 lab=VDD}
T {injects into NG while SU is low; off (Vsg = 0) at the op} 60 735 0 0 0.2 0.2 {}
T {VBN: unit nfet W=2 L=4 carries 2*I} 960 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MBN1 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 -200 0 0 {name=l35 lab=PG}
C {lab_pin.sym} 1020 -170 0 1 {name=l36 lab=XBN}
C {lab_pin.sym} 1020 -200 0 1 {name=l37 lab=VDD}
T {two fingers of MPB: 2*I into the branch} 1060 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1420 -120 0 0 {name=RXBN[5:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -150 0 1 {name=l38 lab=XBN,xbn[4:0]}
C {lab_pin.sym} 1420 -90 0 1 {name=l39 lab=xbn[4:0],GBN}
C {lab_pin.sym} 1400 -120 0 0 {name=l40 lab=VSS}
T {6 segments: GBN = XBN - 2*I*Rx (0.15 V, a ratio of R):
the filter's Vgs is the twin's less that} 1460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -40 0 0 {name=MBN2 L=0.5 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -70 0 1 {name=l41 lab=GBN}
C {lab_pin.sym} 980 -40 0 0 {name=l42 lab=XBN}
C {lab_pin.sym} 1020 -10 0 1 {name=l43 lab=BNR}
C {lab_pin.sym} 1020 -40 0 1 {name=l44 lab=BNR}
T {twin in deep weak inversion (saturated, Vds = Vgs - 2*I*Rx);
the filter then conducts ~2*I*(Sf/St)*exp(-2*I*Rx/nUT) at Vds = 0,
so Rf tracks process: 22 GOhm tt, 8 ff_hot, 250 ss_cold} 1060 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MBN3 L=4 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l45 lab=BNR}
C {lab_pin.sym} 980 120 0 0 {name=l46 lab=BNR}
C {lab_pin.sym} 1020 150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=l48 lab=VSS}
T {the VBN unit itself (W=2 L=4) as diode at 2*I:
BNR = VBN (raw), true for any width effect} 1060 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 280 0 0 {name=RFBN W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 280 0 0 {name=lb_MFBN lab=VSS}
C {lab_pin.sym} 1020 250 0 1 {name=l49 lab=BNR}
C {lab_pin.sym} 1020 310 0 1 {name=l51 lab=VBN}
T {output filter: 200 kOhm res_high_po into the MIM capacitors (0.5 to 1 us): isolates the output
from kickback and supply steps; the channel needs no more (the CSA filters its own noise-critical
sink gate), and a plain resistor settles in microseconds at every corner} 1060 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 600 0 0 {name=CBN[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l57 lab=VBN}
C {lab_pin.sym} 1020 630 0 1 {name=l58 lab=VSS}
T {filter C to VSS (VSS-referenced output): 2.6 pF,
5.6 pF with the 3 pF load} 1060 575 0 0 0.2 0.2 {}
T {VBP: unit pfet W=4 L=4 carries 2*I} 1960 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MBP1 L=4 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 1980 -200 0 0 {name=l60 lab=BPR}
C {lab_pin.sym} 2020 -170 0 1 {name=l61 lab=XBP}
C {lab_pin.sym} 2020 -200 0 1 {name=l62 lab=VDD}
T {the VBP unit (W=4 L=4) at 2*I; gate on BPR, drain one
twin Vgs higher: a diode through the level shift MBP2} 2060 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2420 -120 0 0 {name=RXBP[5:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 -150 0 1 {name=l63 lab=XBP,xbp[4:0]}
C {lab_pin.sym} 2420 -90 0 1 {name=l64 lab=xbp[4:0],GBP}
C {lab_pin.sym} 2400 -120 0 0 {name=l65 lab=VDD}
T {as RXBN} 2460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -40 0 0 {name=MBP2 L=0.5 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -70 0 1 {name=l66 lab=GBP}
C {lab_pin.sym} 1980 -40 0 0 {name=l67 lab=XBP}
C {lab_pin.sym} 2020 -10 0 1 {name=l68 lab=BPR}
C {lab_pin.sym} 2020 -40 0 1 {name=l69 lab=BPR}
T {twin of the VBP filter (as MBN2)} 2060 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 120 0 0 {name=MBP3 L=8 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 90 0 1 {name=l70 lab=BPR}
C {lab_pin.sym} 1980 120 0 0 {name=l71 lab=NG}
C {lab_pin.sym} 2020 150 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 2020 120 0 1 {name=l73 lab=VSS}
T {two fingers of MN1: 2*I} 2060 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2020 280 0 0 {name=RFBP W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 280 0 0 {name=lb_MFBP lab=VDD}
C {lab_pin.sym} 2020 250 0 1 {name=l74 lab=BPR}
C {lab_pin.sym} 2020 310 0 1 {name=l76 lab=VBP}
T {output filter: 200 kOhm res_high_po into the MIM capacitors (0.5 to 1 us): isolates the output
from kickback and supply steps; the channel needs no more (the CSA filters its own noise-critical
sink gate), and a plain resistor settles in microseconds at every corner} 2060 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 600 0 0 {name=CBP[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l82 lab=VBP}
C {lab_pin.sym} 2020 630 0 1 {name=l83 lab=VDD}
T {filter C to VDD: VBP follows VDD (5.6 pF with load)} 2060 575 0 0 0.2 0.2 {}
T {VCP: lvt cascode gate, sources 0.25 V below VDD} 2960 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 3020 -200 0 0 {name=RCP[14:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3020 -230 0 1 {name=l84 lab=VDD,rcp[13:0]}
C {lab_pin.sym} 3020 -170 0 1 {name=l85 lab=rcp[13:0],SCP}
C {lab_pin.sym} 3000 -200 0 0 {name=l86 lab=VDD}
T {15 segments: 2*I*Rcp = (2*15/10)*dV = 0.37 V, a ratio
of resistors (flat over corners); over an n-well on VDD.
With the L=2 input cascodes of the CSA and A2 (review R14)
their sources sit 0.25 V under VDD} 3060 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -40 0 0 {name=MCP1 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -70 0 1 {name=l87 lab=SCP}
C {lab_pin.sym} 2980 -40 0 0 {name=l88 lab=CPR}
C {lab_pin.sym} 3020 -10 0 1 {name=l89 lab=CPR}
C {lab_pin.sym} 3020 -40 0 1 {name=l90 lab=VDD}
T {replica cascode: W=4 per uA, L=0.5, well on VDD;
its source sits at VDD - 0.2 V, so CPR = VCP} 3060 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 120 0 0 {name=MCP3 L=8 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 90 0 1 {name=l91 lab=CPR}
C {lab_pin.sym} 2980 120 0 0 {name=l92 lab=NG}
C {lab_pin.sym} 3020 150 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 3020 120 0 1 {name=l94 lab=VSS}
T {two fingers of MN1: 2*I through the replica} 3060 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 280 0 0 {name=MCP4 L=8 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 250 0 1 {name=l95 lab=CPR}
C {lab_pin.sym} 2980 280 0 0 {name=l96 lab=NG}
C {lab_pin.sym} 3020 310 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 3020 280 0 1 {name=l98 lab=VSS}
T {one finger: takes back the twin's I, so that the
replica carries 2*I} 3060 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=MCP5 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 3480 -200 0 0 {name=l100 lab=PG}
C {lab_pin.sym} 3520 -170 0 1 {name=l101 lab=XCP}
C {lab_pin.sym} 3520 -200 0 1 {name=l102 lab=VDD}
T {one finger of MPB: I for the twin} 3560 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3920 -120 0 0 {name=RXCP[11:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3920 -150 0 1 {name=l103 lab=XCP,xcp[10:0]}
C {lab_pin.sym} 3920 -90 0 1 {name=l104 lab=xcp[10:0],GCP}
C {lab_pin.sym} 3900 -120 0 0 {name=l105 lab=VDD}
T {12 segments at I: the same drop as RXBN} 3960 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 -40 0 0 {name=MCP2 L=0.5 W=80 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -70 0 1 {name=l106 lab=GCP}
C {lab_pin.sym} 3480 -40 0 0 {name=l107 lab=XCP}
C {lab_pin.sym} 3520 -10 0 1 {name=l108 lab=CPR}
C {lab_pin.sym} 3520 -40 0 1 {name=l109 lab=CPR}
T {twin at I (half of MBN2 at half the current)} 3560 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3020 440 0 0 {name=RFCP W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 440 0 0 {name=lb_MFCP lab=VDD}
C {lab_pin.sym} 3020 410 0 1 {name=l110 lab=CPR}
C {lab_pin.sym} 3020 470 0 1 {name=l112 lab=VCP}
T {output filter: 200 kOhm res_high_po into the MIM capacitors (0.5 to 1 us): isolates the output
from kickback and supply steps; the channel needs no more (the CSA filters its own noise-critical
sink gate), and a plain resistor settles in microseconds at every corner} 3060 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 760 0 0 {name=CCP[3:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 3020 730 0 1 {name=l118 lab=VCP}
C {lab_pin.sym} 3020 790 0 1 {name=l119 lab=VDD}
T {filter C to VDD: 5.2 pF, 6.2 pF with load} 3060 735 0 0 0.2 0.2 {}
T {VCN: nfet cascode source 0.2 V above VSS} 3960 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=MCN1 L=8 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 -230 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 3980 -200 0 0 {name=l121 lab=PG}
C {lab_pin.sym} 4020 -170 0 1 {name=l122 lab=XCN}
C {lab_pin.sym} 4020 -200 0 1 {name=l123 lab=VDD}
T {two fingers of MPB: 2*I} 4060 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4420 -120 0 0 {name=RXCN[5:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4420 -150 0 1 {name=l124 lab=XCN,xcn[4:0]}
C {lab_pin.sym} 4420 -90 0 1 {name=l125 lab=xcn[4:0],GCN}
C {lab_pin.sym} 4400 -120 0 0 {name=l126 lab=VSS}
T {as RXBN} 4460 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 -40 0 0 {name=MCN2 L=0.5 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4020 -70 0 1 {name=l127 lab=GCN}
C {lab_pin.sym} 3980 -40 0 0 {name=l128 lab=XCN}
C {lab_pin.sym} 4020 -10 0 1 {name=l129 lab=CNR}
C {lab_pin.sym} 4020 -40 0 1 {name=l130 lab=CNR}
T {twin of the VCN filter (as MBN2)} 4060 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 120 0 0 {name=MCN3 L=0.5 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 90 0 1 {name=l131 lab=CNR}
C {lab_pin.sym} 3980 120 0 0 {name=l132 lab=CNR}
C {lab_pin.sym} 4020 150 0 1 {name=l133 lab=SCN}
C {lab_pin.sym} 4020 120 0 1 {name=l134 lab=VSS}
T {replica cascode: W=2 per uA, L=0.5, body on VSS;
source held 0.2 V up by RCN, so CNR = VCN} 4060 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4020 280 0 0 {name=RCN[7:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4020 250 0 1 {name=l135 lab=SCN,rcn[6:0]}
C {lab_pin.sym} 4020 310 0 1 {name=l136 lab=rcn[6:0],VSS}
C {lab_pin.sym} 4000 280 0 0 {name=l137 lab=VSS}
T {8 segments: 0.2 V at 2*I (as RCP)} 4060 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4020 440 0 0 {name=RFCN W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 440 0 0 {name=lb_MFCN lab=VSS}
C {lab_pin.sym} 4020 410 0 1 {name=l138 lab=CNR}
C {lab_pin.sym} 4020 470 0 1 {name=l140 lab=VCN}
T {output filter: 200 kOhm res_high_po into the MIM capacitors (0.5 to 1 us): isolates the output
from kickback and supply steps; the channel needs no more (the CSA filters its own noise-critical
sink gate), and a plain resistor settles in microseconds at every corner} 4060 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 760 0 0 {name=CCN[3:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 4020 730 0 1 {name=l146 lab=VCN}
C {lab_pin.sym} 4020 790 0 1 {name=l147 lab=VSS}
T {filter C to VSS: 5.2 pF, 6.2 pF with load} 4060 735 0 0 0.2 0.2 {}
T {VBL: VDD - 0.70 V} 4960 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 5020 -200 0 0 {name=RBL[20:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5020 -230 0 1 {name=l148 lab=VDD,rbl[19:0]}
C {lab_pin.sym} 5020 -170 0 1 {name=l149 lab=rbl[19:0],BLR}
C {lab_pin.sym} 5000 -200 0 0 {name=l150 lab=VDD}
T {21 segments: VDD - VBL = (2*21/10)*dV = 0.70 V;
over an n-well on VDD, so its parasitic C rides VDD} 5060 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5000 -40 0 0 {name=MBL2 L=0.5 W=160 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5020 -70 0 1 {name=l151 lab=BLR}
C {lab_pin.sym} 4980 -40 0 0 {name=l152 lab=XBL}
C {lab_pin.sym} 5020 -10 0 1 {name=l153 lab=GBL}
C {lab_pin.sym} 5020 -40 0 1 {name=l154 lab=BLR}
T {twin of the VBL filter in series (well on BLR)} 5060 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5420 40 0 0 {name=RXBL[1:0] W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5420 10 0 1 {name=l155 lab=GBL,xbl[0:0]}
C {lab_pin.sym} 5420 70 0 1 {name=l156 lab=xbl[0:0],XBL}
C {lab_pin.sym} 5400 40 0 0 {name=l157 lab=VDD}
T {2 segments: the filter's Vsg is the twin's less 2*I*Rx} 5460 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 120 0 0 {name=MBL3 L=8 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 90 0 1 {name=l158 lab=XBL}
C {lab_pin.sym} 4980 120 0 0 {name=l159 lab=VBN}
C {lab_pin.sym} 5020 150 0 1 {name=l160 lab=VSS}
C {lab_pin.sym} 5020 120 0 1 {name=l161 lab=VSS}
T {sink on the filtered VBN (W=4 L=8, a long unit, ~2.5*I): no ripple,
which RBL (1 MOhm) would turn into mV on BLR; its L=8
also flattens VDD - VBL over the corners (within +-4 mV)} 5060 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5020 280 0 0 {name=RFBL W=0.35 L=201 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5000 280 0 0 {name=lb_MFBL lab=VDD}
C {lab_pin.sym} 5020 250 0 1 {name=l162 lab=BLR}
C {lab_pin.sym} 5020 310 0 1 {name=l164 lab=VBL}
T {output filter: 200 kOhm res_high_po into the MIM capacitors (0.5 to 1 us): isolates the output
from kickback and supply steps; the channel needs no more (the CSA filters its own noise-critical
sink gate), and a plain resistor settles in microseconds at every corner} 5060 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5020 600 0 0 {name=CBL[1:0] model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {lab_pin.sym} 5020 570 0 1 {name=l170 lab=VBL}
C {lab_pin.sym} 5020 630 0 1 {name=l171 lab=VDD}
T {filter C to VDD} 5060 575 0 0 0.2 0.2 {}
T {FILTER BYPASS TIMER} 5960 -300 0 0 0.3 0.3 {}
