v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -130 80 -130 {}
L 4 -80 130 80 130 {}
L 4 -80 -130 -80 130 {}
L 4 80 -130 80 130 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=VDD dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=VSS dir=inout}
B 5 -82.5 -112.5 -77.5 -107.5 {name=ITHR dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VBL dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VBN dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VBP dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=T4 dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=T3 dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=T2 dir=in}
B 5 -82.5 67.5 -77.5 72.5 {name=T1 dir=in}
B 5 -82.5 87.5 -77.5 92.5 {name=T0 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=VTHL dir=out}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 0 0 0 0.2 0.2 {hcenter=true}
T {VDD} 5 -125 0 0 0.15 0.15 {}
T {VSS} 5 115 0 0 0.15 0.15 {}
T {ITHR} -75 -115 0 0 0.15 0.15 {}
T {VBL} -75 -85 0 0 0.15 0.15 {}
T {VBN} -75 -55 0 0 0.15 0.15 {}
T {VBP} -75 -25 0 0 0.15 0.15 {}
T {T4} -75 5 0 0 0.15 0.15 {}
T {T3} -75 25 0 0 0.15 0.15 {}
T {T2} -75 45 0 0 0.15 0.15 {}
T {T1} -75 65 0 0 0.15 0.15 {}
T {T0} -75 85 0 0 0.15 0.15 {}
T {VTHL} 75 -5 0 1 0.15 0.15 {}
