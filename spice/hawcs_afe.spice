* hawcs_afe: the channel's analog front end, every analog block on transistors: bias, core (charge
* amplifier, reset and pole-zero pair, shaper), test charge, discriminator and threshold DAC.
* Its digital inputs (TP, T4..T0) come from the logic's kit cells; HIT goes to the logic.
* One estimated wire-load capacitor per net between blocks: IN's route from the bump to the core and the
* test capacitor (shielded, to VDD) and SHO's from the core to the discriminator.
* The core is the drawn one (extracted) in the benches; bench noise_opt sweeps the input width and tau on
* the leaf schematics instead (benches/lib/afe_leaves.spice).
.subckt hawcs_afe VDD VSS IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL
xbias VDD VSS VBP VBN VCP VCN VBL hawcs_bias
xcore VDD VSS IN SHO VBL VBP VBN VCP VCN hawcs_core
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
.ends hawcs_afe
