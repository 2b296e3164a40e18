# Yosys synthesis of the channel logic to generic gates (AND, OR, XOR, NOT) and flip-flops with an
# asynchronous reset or set, for its XSPICE view (scripts/json2xspice.tcl):
#   yosys -c flow/xspice.tcl   (run from the project root; writes build/logic/hawcs_logic_gates.json)
yosys -import
file mkdir build/logic
read_slang rtl/hawcs_logic.sv
hierarchy -check -top hawcs_logic
synth -top hawcs_logic -flatten
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01
abc -g AND,OR,XOR
opt_clean -purge
check -assert
stat
write_json build/logic/hawcs_logic_gates.json
