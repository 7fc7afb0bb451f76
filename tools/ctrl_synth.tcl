yosys -import

set library $::env(SC_LIB)

read_liberty -lib $library
read_verilog -sv rtl/atitherm_ctrl.sv
hierarchy -check -top atitherm_ctrl
synth -top atitherm_ctrl -flatten

# kit flops and gates, leaving out the probe and low-power cells as the stock flow does
dfflibmap -liberty $library
abc -liberty $library -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# en is busy, and two ports on one node would short in SPICE
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert
tee -o $::env(SYNTH_OUT)/atitherm_ctrl.stat stat -liberty $library

write_verilog -noattr $::env(SYNTH_OUT)/atitherm_ctrl.v
write_json $::env(SYNTH_OUT)/atitherm_ctrl.json
