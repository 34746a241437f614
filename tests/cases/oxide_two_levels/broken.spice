* Netlist with an instance of a missing subcircuit

.subckt outer vdd in out vss
xi1 out in vss missing_block
.ends outer
