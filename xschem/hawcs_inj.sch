v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hawcs_inj: test charge. Q = Ctest * (VDD - VCAL) on each plate step.
TP high puts the plate at VCAL (-Q into IN, not counted); TP falling returns it to VDD (+Q, counted).
Two PMOS switches, because VDD - VCAL is only 24 to 48 mV: an NMOS or a kit inverter output
never reaches VCAL (review R7). Idle, the plate sits at VDD, so Ctest rides the supply like
the sensor (review R4: no IN capacitance to a node that does not follow VDD).} -40 -420 0 0 0.3 0.3 {}
C {iopin.sym} -40 -240 0 0 {name=p1 lab=VDD}
C {iopin.sym} -40 -210 0 0 {name=p2 lab=VSS}
C {iopin.sym} -40 -180 0 0 {name=p3 lab=IN}
C {ipin.sym} -40 -150 0 0 {name=p4 lab=VCAL}
C {ipin.sym} -40 -120 0 0 {name=p5 lab=TP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 500 -170 0 1 {name=l2 lab=PLATE}
T {Ctest 2x2 um MIM, 9.25 fF at tt (kit model: 7.75 fF area + 1.50 fF perimeter): 1500 e- needs 26 mV on the plate.
Top plate on IN (c0), bottom plate on the driven PLATE node.} 540 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MSV L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 320 30 0 1 {name=l4 lab=PLATE}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=GVDD}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=VDD}
T {plate to VDD: minimum size, so that its gate edge puts little charge on PLATE;
Ron of a few kOhm settles 8 fF in well under 1 ns} 360 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MSC L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 120 0 1 {name=l7 lab=VCAL}
C {lab_pin.sym} 320 180 0 1 {name=l8 lab=PLATE}
C {lab_pin.sym} 280 150 0 0 {name=l9 lab=GCAL}
C {lab_pin.sym} 320 150 0 1 {name=l10 lab=VDD}
T {plate to VCAL: PMOS, gate driven to 0 V, so it conducts at VCAL = VDD - 48 mV;
well on VDD keeps its junctions reverse biased} 360 130 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 150 0 0 {name=XI1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -40 150 0 0 {name=l11 lab=TP}
C {lab_pin.sym} 40 150 0 1 {name=l12 lab=GCAL}
C {sky130_stdcells/inv_1.sym} 120 0 0 0 {name=XI2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 80 0 0 0 {name=l13 lab=GCAL}
C {lab_pin.sym} 160 0 0 1 {name=l14 lab=GVDD}
T {kit inverters drive the switch gates rail to rail: TP high turns MSC on first,
then MSV off (make before break; VCAL's source takes the short overlap)} -60 200 0 0 0.2 0.2 {}
