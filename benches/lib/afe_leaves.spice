* The analog front end wired from the core's leaf schematics (hawcs_csa, hawcs_rpz, hawcs_shaper as xschem
* netlists) instead of the drawn core, with the core's estimated wire loads: for the benches whose figures
* need the core's devices by name or its parameters (op: device currents and headroom; noise_opt: the
* input width and tau swept), which the extraction renumbers and fixes. Every other bench simulates
* spice/hawcs_afe.spice, whose core is the drawn, extracted one. The including deck also includes
* build/xschem/hawcs_csa.spice, hawcs_rpz.spice and hawcs_shaper.spice.
.subckt hawcs_afe_sch VDD VSS IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL win=121.6 tau=1
xbias VDD VSS VBP VBN VCP VCN VBL hawcs_bias
xcore VDD VSS IN SHO VBL VBP VBN VCP VCN hawcs_core_sch win=win tau=tau
xinj  VDD VSS IN VCAL TP hawcs_inj
xdisc VDD VSS SHO VTHL VBN VBP HIT hawcs_disc
xtdac VDD VSS ITHR VBL VBN VBP T4 T3 T2 T1 T0 VTHL hawcs_tdac
cw_in   IN   VDD 30f
cw_sho  SHO  VSS 10f
cw_vbp  VBP  VDD 40f
cw_vbn  VBN  VSS 40f
cw_vcp  VCP  VDD 20f
cw_vcn  VCN  VSS 20f
cw_vbl  VBL  VDD 20f
cw_vthl VTHL VSS 20f
cw_hit  HIT  VSS 10f
.ends hawcs_afe_sch
* the core as spice/hawcs_core.spice wires it, with its wiring as estimated loads: the drawn core's
* extraction (make extract: build/extracted/hawcs_core.merged.spice) summed by far node, rounded; the bias
* lines and the VGF loop's nets count as VDD, CSA's X1 as VSS. The leaves' inner nodes carry none here
* (A2's O and F about 70 and 150 fF extracted), so pulse shape and noise follow the drawn core at IN,
* CSAO, SHI and SHO only
.subckt hawcs_core_sch VDD VSS IN SHO VBL VBP VBN VCP VCN win=121.6 tau=1
xcsa VDD VSS IN IN CSAO VBP VCP hawcs_csa win=win
xrpz VDD VSS IN CSAO SHI VBN hawcs_rpz
xsh  VDD VSS CSAO SHI SHI SHO VBL VBP VBN VCP VCN hawcs_shaper win=win tau=tau
cw_in     IN   VDD  38f
cw_ins    IN   VSS  8f
cw_csao   CSAO VDD  430f
cw_csaos  CSAO VSS  100f
cw_shi    SHI  VDD  390f
cw_shis   SHI  VSS  25f
cw_pz     SHI  CSAO 130f
cw_sho    SHO  VDD  50f
.ends hawcs_core_sch
