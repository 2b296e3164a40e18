v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=IN dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VCAL dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=TP dir=in}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
T {VDD} 5 -45 0 0 0.15 0.15 {}
T {VSS} 5 35 0 0 0.15 0.15 {}
T {IN} 55 -5 0 1 0.15 0.15 {}
T {VCAL} -55 -25 0 0 0.15 0.15 {}
T {TP} -55 15 0 0 0.15 0.15 {}
