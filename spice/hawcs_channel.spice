* hawcs_channel: the whole photon-counting channel, ports as in the architecture: the analog front end
* (spice/hawcs_afe.spice) and the logic. The logic is the subcircuit hawcs_logic; a bench includes one
* of its two views:
*   benches/cosim/hawcs_logic_cosim.spice  the RTL in ngspice through d_cosim, kit buffers on its outputs
*   build/synth/hawcs_logic.spice          Yosys-mapped sky130_fd_sc_hd cells (make synth)
.subckt hawcs_channel VDD VSS IN ITHR VCAL CLK RST_N EN TRIM_START TRIM_LOAD TI4 TI3 TI2 TI1 TI0
+ C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY SHO VTHL
xafe VDD VSS IN ITHR VCAL TP T4 T3 T2 T1 T0 HIT SHO VTHL hawcs_afe
xlog VDD VSS CLK RST_N EN TRIM_START TRIM_LOAD TI4 TI3 TI2 TI1 TI0 HIT TP
+ C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY hawcs_logic
cw_tp TP VSS 10f
.ends hawcs_channel
