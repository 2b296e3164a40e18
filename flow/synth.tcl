# Yosys synthesis of the channel logic to sky130_fd_sc_hd (typical Liberty), for the transistor-level
# power bench: yosys -c flow/synth.tcl   (run from the project root; writes build/synth/)
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
if {![file exists $lib]} { error "synth.tcl: Liberty not found: $lib" }
file mkdir build/synth
read_liberty -lib $lib
read_slang rtl/hawcs_logic.sv
hierarchy -check -top hawcs_logic
synth -top hawcs_logic -flatten
dfflibmap -liberty $lib
# the low-power isolation cells are for power domains; keep them out of plain logic
set dont {}
foreach c {lpflow_inputiso0n_1 lpflow_inputiso0p_1 lpflow_inputiso1n_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_2 lpflow_isobufsrc_4 lpflow_isobufsrc_8 lpflow_isobufsrc_16 lpflow_isobufsrckapwr_16 lpflow_inputisolatch_1 lpflow_clkinvkapwr_1 lpflow_clkbufkapwr_1} { lappend dont -dont_use sky130_fd_sc_hd__$c }
abc -liberty $lib {*}$dont
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
stat -liberty $lib
write_json build/synth/hawcs_logic.json
write_verilog -noattr build/synth/hawcs_logic.v
