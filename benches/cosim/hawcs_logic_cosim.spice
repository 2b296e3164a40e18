* hawcs_logic, simulation view: rtl/hawcs_logic.sv runs in Icarus through ngspice's d_cosim
* (adapter benches/cosim/hawcs_logic_cosim.sv, compiled by make logic to build/logic/hawcs_logic_cosim.vvp).
* Inputs reach it through adc_bridges with one threshold at mid-supply (vdd/2) and no unknown band: with
* two thresholds, a slow edge passed through the bridge's unknown state, the RTL saw X, a clock edge through
* X made two rising edges, and the HIT synchroniser could hold X and lose a count (doc/design-notes.md).
* Every output leaves through a dac_bridge with 1 ns edges, at the corner's supply (the deck's vdd
* parameter), into a kit buffer, so analog nets are driven by kit cells only.
* d_cosim maps the first node of each list to the vector's top bit.
* The including deck defines the model hawcs_lg, because only the deck knows the vvp file's place:
*   .model hawcs_lg d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/hawcs_logic_cosim.vvp"]
.subckt hawcs_logic VDD VSS CLK RST_N EN TRIM_START TRIM_LOAD TI4 TI3 TI2 TI1 TI0 HIT TP
+ C7 C6 C5 C4 C3 C2 C1 C0 T4 T3 T2 T1 T0 BUSY
.model hawcs_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model hawcs_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
aadc [HIT TI4 TI3 TI2 TI1 TI0 TRIM_LOAD TRIM_START EN RST_N CLK]
+ [dhit dti4 dti3 dti2 dti1 dti0 dld dst den drst dclk] hawcs_adc
alog [dhit dti4 dti3 dti2 dti1 dti0 dld dst den drst dclk]
+ [dbusy dt4 dt3 dt2 dt1 dt0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dtp] hawcs_lg
adac [dbusy dt4 dt3 dt2 dt1 dt0 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dtp]
+ [qbusy qt4 qt3 qt2 qt1 qt0 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0 qtp] hawcs_dac
xbtp qtp VSS VSS VDD VDD TP sky130_fd_sc_hd__buf_1
xbbz qbusy VSS VSS VDD VDD BUSY sky130_fd_sc_hd__buf_1
xbt4 qt4 VSS VSS VDD VDD T4 sky130_fd_sc_hd__buf_1
xbt3 qt3 VSS VSS VDD VDD T3 sky130_fd_sc_hd__buf_1
xbt2 qt2 VSS VSS VDD VDD T2 sky130_fd_sc_hd__buf_1
xbt1 qt1 VSS VSS VDD VDD T1 sky130_fd_sc_hd__buf_1
xbt0 qt0 VSS VSS VDD VDD T0 sky130_fd_sc_hd__buf_1
xbc7 qc7 VSS VSS VDD VDD C7 sky130_fd_sc_hd__buf_1
xbc6 qc6 VSS VSS VDD VDD C6 sky130_fd_sc_hd__buf_1
xbc5 qc5 VSS VSS VDD VDD C5 sky130_fd_sc_hd__buf_1
xbc4 qc4 VSS VSS VDD VDD C4 sky130_fd_sc_hd__buf_1
xbc3 qc3 VSS VSS VDD VDD C3 sky130_fd_sc_hd__buf_1
xbc2 qc2 VSS VSS VDD VDD C2 sky130_fd_sc_hd__buf_1
xbc1 qc1 VSS VSS VDD VDD C1 sky130_fd_sc_hd__buf_1
xbc0 qc0 VSS VSS VDD VDD C0 sky130_fd_sc_hd__buf_1
.ends hawcs_logic
