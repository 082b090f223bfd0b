yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# the lpflow cells are isolation and power-gating cells, which abc would otherwise take for plain gates
set avoid {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*}

read_liberty -lib $liberty
read_verilog rtl/counter.v
synth -top counter -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge

tee -o build/counter.stat stat -liberty $liberty
write_json build/counter.json
