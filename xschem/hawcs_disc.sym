v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=SHO dir=in}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VTHL dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=VBN dir=in}
B 5 -62.5 47.5 -57.5 52.5 {name=VBP dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=HIT dir=out}
T {@symname} 0 -20 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}
T {VDD} 5 -65 0 0 0.15 0.15 {}
T {VSS} 5 55 0 0 0.15 0.15 {}
T {SHO} -55 -45 0 0 0.15 0.15 {}
T {VTHL} -55 -15 0 0 0.15 0.15 {}
T {VBN} -55 15 0 0 0.15 0.15 {}
T {VBP} -55 45 0 0 0.15 0.15 {}
T {HIT} 55 -5 0 1 0.15 0.15 {}
