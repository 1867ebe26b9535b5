# Liberty leakage of the synthesised controller (the netlist that the power benches simulate), at one Liberty corner
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design ample_ctrl
report_power -digits 6
