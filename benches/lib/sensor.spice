* Bench model of the p-on-n silicon strip: 1.3 pF to its bias return, 0.35 nA of leakage into IN with
* its shot noise 2qIL. The return is the board's bias line: 1 MOhm from the bias supply and 10 nF to VDD,
* a 10 ms filter (a board requirement of the datasheet), so the strip rides VDD's ripple.
* The shot noise comes from a true resistor R = 2kT/(q IL) whose far end is driven to IN's own voltage
* (no signal current), so only its noise current 4kT/R = 2qIL reaches IN. R follows the absolute
* temperature through its first-order coefficient, tc1 = 1/300.15 K at ngspice's TNOM of 27 C, so
* 4kT/R stays 2qIL at every corner. (Written with temper in its value, ngspice turns it into a
* B-source, which is silent in .noise.) The noise bench checks that rn is in the noise summary.
.subckt hawcs_sensor IN VDD VSS il=0.35n cdet=1.3p rtie=1e15
cdet IN RET {cdet}
cdec RET VDD 10n
rhv  RET HV 1meg
* rtie: the return tied to VDD (1 Ohm) for the chip-alone figures of bench supply; open (1e15) otherwise
rtie RET VDD {rtie}
vhv  HV VSS dc {vdd}
il   RET IN {il}
rn   IN NX {2*1.380649e-23*300.15/(1.602176634e-19*max(il,1e-15))} tc1={1/300.15}
enx  NX VSS IN VSS 1
.ends hawcs_sensor
* Kit-cell drivers for a front end without the logic: the test plate at VDD (TP low, from a tie cell) and
* the trim code T4..T0 from the levels on B4..B0, each through a kit buffer as in the channel.
.subckt hawcs_code_logic VDD VSS B4 B3 B2 B1 B0 TP T4 T3 T2 T1 T0
xtie VSS VSS VDD VDD HI LO sky130_fd_sc_hd__conb_1
xbtp LO VSS VSS VDD VDD TP sky130_fd_sc_hd__buf_1
xbt4 B4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_1
xbt3 B3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xbt2 B2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xbt1 B1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xbt0 B0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_1
.ends hawcs_code_logic
* The same with the mid code 16 (10000) from tie cells.
.subckt hawcs_static_logic VDD VSS TP T4 T3 T2 T1 T0
xtie VSS VSS VDD VDD HI LO sky130_fd_sc_hd__conb_1
xcode VDD VSS HI LO LO LO LO TP T4 T3 T2 T1 T0 hawcs_code_logic
.ends hawcs_static_logic
