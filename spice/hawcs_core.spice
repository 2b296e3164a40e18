* hawcs_core: charge amplifier + reset and pole-zero pair + shaper, the core that is drawn later.
* Leaf cells come from xschem (build/xschem); this level only wires them. One estimated wire-load
* capacitor per inter-block net: IN and SHI to VDD (shielded by VDD lines, review R4), the others to VSS.
* Parameters: win (input width, um) and tau (scale of both shaping resistors) exist for the .noise
* sweeps of bench noise_opt; the design values are the defaults.
.subckt hawcs_core VDD VSS IN SHO VBL VBP VBN VCP VCN win=160 tau=1
xcsa VDD VSS IN IN CSAO VBP VCP hawcs_csa win=win
xrpz VDD VSS IN CSAO SHI VBN hawcs_rpz
xsh  VDD VSS CSAO SHI SHI SHO VBL VBP VBN VCP VCN hawcs_shaper win=win tau=tau
* estimated wire loads (dropped when the core is drawn and extracted)
cw_in   IN   VDD 30f
cw_csao CSAO VSS 15f
cw_shi  SHI  VDD 10f
cw_sho  SHO  VSS 10f
.ends hawcs_core
