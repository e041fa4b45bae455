* A two-level netlist written for the reader's flattening tests: the top comes first, its parts after it
* match XP.MA XP.MB
.subckt top VDD VSS IN OUT
XP OUT N1 IN VSS part
MT N1 IN VDD VDD sg13_lv_pmos w=2u l=1u ng=2
.ends top
.subckt part D1 D2 G S
MA D1 G MID S sg13_lv_nmos w=1u l=1u ng=1
MB D2 G MID S sg13_lv_nmos w=1u l=1u ng=1
MC MID G S S sg13_lv_nmos w=0.5u l=1u ng=1
.ends part
