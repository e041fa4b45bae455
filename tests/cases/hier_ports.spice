* A netlist written for the reader's tests: XP wires three nets to the four ports of part
.subckt top VDD VSS IN OUT
XP OUT IN VSS part
.ends top
.subckt part D1 D2 G S
MA D1 G S S sg13_lv_nmos w=1u l=1u ng=1
.ends part
