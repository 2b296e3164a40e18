v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname win=@win lin=@lin"
template="name=x1 win=121.6 lin=1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=VDD dir=inout}
T {VDD} -55 -55 0 0 0.15 0.15 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VSS dir=inout}
T {VSS} -55 45 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=IN dir=in}
T {IN} -75 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=FB dir=inout}
T {FB} -75 -25 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=CSAO dir=out}
T {CSAO} 75 -45 0 1 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBP dir=in}
T {VBP} -75 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VCP dir=in}
T {VCP} -75 15 0 0 0.15 0.15 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
