* HAWCS test case: the logic's XSPICE view (build/logic/hawcs_logic_xspice.spice, make logic) counts every
* HIT. 64 HIT pulses of 1.8 us, 10.003125 us apart, so that their rising edges step by 3.125 ns through a
* whole period of the view's 5 MHz clock, edges within 1.6 ns of a clock edge included; EN high from
* 10 us. COUNT must read 64. @ROOT@ and @PDK_ROOT@ are filled in by tests/xspice_test.tcl.
.lib @PDK_ROOT@/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/build/logic/hawcs_logic_xspice.spice
.param vdd=1.8 fclk=5e6
vdd VDD 0 {vdd}
xlog VDD 0 CLK RST_N EN TS TL 0 0 0 0 0 HITB TP C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY hawcs_logic
vrst RST_N 0 pwl(0 0 1u 0 1.001u 1.8)
ven EN 0 pwl(0 0 10u 0 10.001u 1.8)
vts TS 0 0
vtl TL 0 0
vhit HIT 0 pulse(0 1.8 20.045u 1n 1n 1.8u 10.003125u 64)
rh HIT HITB 100
ch HITB 0 10f
.control
tran 20n 670u 0 250n
let n = length(v(c0)) - 1
let bits = vector(8)
let bits[0] = v(c7)[n]
let bits[1] = v(c6)[n]
let bits[2] = v(c5)[n]
let bits[3] = v(c4)[n]
let bits[4] = v(c3)[n]
let bits[5] = v(c2)[n]
let bits[6] = v(c1)[n]
let bits[7] = v(c0)[n]
setplot new
let bits = tran1.bits
wrdata xspice_bits.txt bits
.endc
.end
