# Every placed instance, fillers too, so that nothing drawn is lost on the way to SPICE
read_db $::env(RESULTS)/6_final.odb
write_verilog $::env(NETLIST)
