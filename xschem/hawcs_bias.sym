v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 57.5 -62.5 62.5 -57.5 {name=VBP dir=out}
B 5 57.5 -32.5 62.5 -27.5 {name=VBN dir=out}
B 5 57.5 -2.5 62.5 2.5 {name=VCP dir=out}
B 5 57.5 27.5 62.5 32.5 {name=VCN dir=out}
B 5 57.5 57.5 62.5 62.5 {name=VBL dir=out}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 0 0 0 0.2 0.2 {hcenter=true}
T {VDD} 5 -75 0 0 0.15 0.15 {}
T {VSS} 5 65 0 0 0.15 0.15 {}
T {VBP} 55 -65 0 1 0.15 0.15 {}
T {VBN} 55 -35 0 1 0.15 0.15 {}
T {VCP} 55 -5 0 1 0.15 0.15 {}
T {VCN} 55 25 0 1 0.15 0.15 {}
T {VBL} 55 55 0 1 0.15 0.15 {}
