* A netlist written for the reader's tests: XP names a subcircuit the file does not hold
.subckt top A B
XP A B elsewhere
.ends top
