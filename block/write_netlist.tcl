# Write the routed netlist with every placed cell, fills and taps included
read_db $::env(BLOCK_ODB)
write_verilog $::env(BLOCK_NETLIST)
