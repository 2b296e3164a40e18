v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname win=@win lin=@lin tau=@tau"
template="name=x1 win=121.6 lin=1 tau=1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -62.5 -82.5 -57.5 -77.5 {name=VDD dir=inout}
T {VDD} -55 -75 0 0 0.15 0.15 {}
B 5 -62.5 77.5 -57.5 82.5 {name=VSS dir=inout}
T {VSS} -55 65 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=CSAO dir=in}
T {CSAO} -75 -65 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=SHI dir=inout}
T {SHI} -75 -45 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=SHG dir=in}
T {SHG} -75 -25 0 0 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=SHO dir=out}
T {SHO} 75 -65 0 1 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=VBL dir=in}
T {VBL} 75 -45 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=VBP dir=in}
T {VBP} 75 -25 0 1 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=VBN dir=in}
T {VBN} 75 -5 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=VCP dir=in}
T {VCP} 75 15 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=VCN dir=in}
T {VCN} 75 35 0 1 0.15 0.15 {}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
