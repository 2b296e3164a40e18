v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
T {VDD} -55 -35 0 0 0.15 0.15 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}
T {VSS} -55 25 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
T {IN} -75 -25 0 0 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=CSAO dir=inout}
T {CSAO} 75 -25 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=SHI dir=inout}
T {SHI} 75 -5 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBN dir=in}
T {VBN} -75 -5 0 0 0.15 0.15 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
