* A netlist written for the reader's tests: part is defined twice
.subckt top A B
XP A B part
.ends top
.subckt part A B
MA A B B B sg13_lv_nmos w=1u l=1u ng=1
.ends part
.subckt part A B
MA A B B B sg13_lv_nmos w=1u l=1u ng=1
.ends part
