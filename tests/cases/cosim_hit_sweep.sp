* HAWCS test case: the logic's simulation view (d_cosim) counts every HIT whose edge falls near a clock
* edge. 64 HIT pulses of 1.8 us, 10 us apart, whose rising edges step by 0.156 ns from 5 ns before a
* clock edge to 5 ns after it; CLK 5 MHz through 100 Ohm with 1 ns edges; EN high from 10 us. COUNT must
* read 64. @ROOT@ and @PDK_ROOT@ are filled in by tests/cosim_test.tcl.
.lib @PDK_ROOT@/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include @ROOT@/benches/cosim/hawcs_logic_cosim.spice
.model hawcs_lg d_cosim simulation="ivlng" sim_args=["@ROOT@/build/logic/hawcs_logic_cosim.vvp"]
.param vdd=1.8
vdd VDD 0 {vdd}
xlog VDD 0 CLK RST_N EN TS TL 0 0 0 0 0 HITB TP C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY hawcs_logic
vclk CLKS 0 pulse(0 1.8 50n 1n 1n 99n 200n)
rclk CLKS CLK 100
vrst RST_N 0 pwl(0 0 1u 0 1.001u 1.8)
ven EN 0 pwl(0 0 10u 0 10.001u 1.8)
vts TS 0 0
vtl TL 0 0
vhit HIT 0 pulse(0 1.8 20.045u 1n 1n 1.8u 10.00015625u 64)
rh HIT HITB 100
ch HITB 0 10f
.control
tran 20n 670u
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
wrdata cosim_bits.txt bits
.endc
.end
