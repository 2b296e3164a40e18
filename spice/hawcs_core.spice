* hawcs_core: charge amplifier + reset and pole-zero pair + shaper, the core that is drawn later.
* Leaf cells come from xschem (build/xschem); this level only wires them. It carries no estimated wire
* loads: the core is drawn (layout/hawcs_core.tcl), and its wiring comes from the extraction.
* Parameters: win (input width, um) and tau (scale of both shaping resistors), at their design values;
* bench noise_opt sweeps them on its own copy of this level (benches/lib/afe_leaves.spice).
.subckt hawcs_core VDD VSS IN SHO VBL VBP VBN VCP VCN win=121.6 tau=1
xcsa VDD VSS IN IN CSAO VBP VCP hawcs_csa win=win
xrpz VDD VSS IN CSAO SHI VBN hawcs_rpz
xsh  VDD VSS CSAO SHI SHI SHO VBL VBP VBN VCP VCN hawcs_shaper win=win tau=tau
.ends hawcs_core
