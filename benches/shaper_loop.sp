* HAWCS shaper loop gain: A2's summing node is split between A2's input gate (Y, hawcs_shaper's SHG)
* and the rest of SHI (X: Cpz, Csh, Rsh, Mpz, holder, wire); a double-injection probe (voltage, then
* current) sits between them. T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -v(X)/v(Y), Ti = i(into X)/i(into Y).
* Every block of the front end is present and loads its neighbour.
.include benches/lib/sensor.spice
* the probe breaks a loop inside the core, so this deck wires the core's leaf schematics itself (xschem
* netlists, with the wire loads below) in place of the drawn core
.include build/xschem/hawcs_csa.spice
.include build/xschem/hawcs_rpz.spice
.include build/xschem/hawcs_shaper.spice
.param ithr=220n
vdd VDD 0 {vdd}
xbias VDD 0 VBP VBN VCP VCN VBL hawcs_bias
xcsa  VDD 0 IN IN CSAO VBP VCP hawcs_csa
xrpz  VDD 0 IN CSAO X VBN hawcs_rpz
xsh   VDD 0 CSAO X Y SHO VBL VBP VBN VCP VCN hawcs_shaper
xinj  VDD 0 IN VCAL TP hawcs_inj
xdisc VDD 0 SHO VTHL VBN VBP HIT hawcs_disc
xtdac VDD 0 ITHR VBL VBN VBP T4 T3 T2 T1 T0 VTHL hawcs_tdac
xlog  VDD 0 TP T4 T3 T2 T1 T0 hawcs_static_logic
xsen  IN VDD 0 hawcs_sensor
* the front end's estimated wire loads (as spice/hawcs_afe.spice), and the drawn core's extraction at
* IN, CSAO, SHI and SHO, summed by far node as benches/lib/afe_leaves.spice gives them; the leaves'
* inner nodes carry none (A2's O and F about 70 and 150 fF extracted)
cw_in   IN    VDD 30f
cw_inc  IN    VDD 38f
cw_incs IN    0   8f
cw_csao CSAO VDD 430f
cw_csaos CSAO 0  100f
cw_shi  X  VDD 390f
cw_shis X  0   25f
cw_pz   X  CSAO 130f
cw_sho  SHO  VDD 50f
cw_shoa SHO  0   10f
cw_vbp  VBP  VDD 40f
cw_vbn  VBN  0   40f
cw_vcp  VCP  VDD 20f
cw_vcn  VCN  0   20f
cw_vbl  VBL  VDD 20f
ithr VDD ITHR {ithr}
rthr VDD ITHR 100meg
vcal VCAL 0 {vdd}
vx   M X dc 0
vinj M Y dc 0 ac 0
iinj 0 M dc 0 ac 0
* the discriminator is SHO's load here: its output HIT is held at its idle state (0), so that the operating
* point need not solve the hysteresis latch, which Newton and its stepping cannot pass at ff_hot
vhold HIT 0 0
* the bias's levels as Newton's first guess (a guess, not a constraint), as in bench op: without it the
* operating point of the crossing ss_rc_low failed gmin and source stepping, and ngspice's transient
* fallback left the bias half on
.nodeset v(vbn)=0.62 v(vbp)={vdd-1.13} v(vcn)=0.86 v(vcp)={vdd-0.85}
+ v(xbias.nc)=0.75 v(xbias.ng)=0.62 v(xbias.pg)={vdd-1.13}
.control
op
alter vinj ac = 1
ac dec 100 100 1g
alter vinj ac = 0
alter iinj ac = 1
ac dec 100 100 1g
let tv = -ac1.v(x)/ac1.v(y)
let ti = ac2.i(vx)/ac2.i(vinj)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_t.txt tdb tph
.endc
.end
