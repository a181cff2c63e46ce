* stand-in of the whole netlist that the record case's report names
.subckt bandgap VDD VSS VREF
.ends bandgap
