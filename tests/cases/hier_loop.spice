* A netlist written for the reader's tests: part instantiates itself
.subckt top A B
XP A B part
.ends top
.subckt part A B
XQ A B part
.ends part
