* a netlist without the section
.subckt other_cell A B
R1 A B 1k
.ends
