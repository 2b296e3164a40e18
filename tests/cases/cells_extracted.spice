* a cut of an extracted core: two reset devices among look-alikes
.subckt hawcs_core VDD VSS IN SHO VBL VBP VBN VCP VCN
X3 VSS xcsa_o csao csao sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X6 csao xrpz_vgf shi VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X41 IN xrpz_vfl csao VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X57 csao xrpz_vgf IN VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X58 csao csao xrpz_vgf VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=0.42 l=20
X59 csao xrpz_vgf IN VDD sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
.ends
