* comparator_inv1, written by crosstrip.build (make layout)
.subckt comparator_inv1 VDD VSS OP PD OUT OB
MO1 OP PD VDD VDD sg13_lv_pmos w=1.9u l=0.13u ng=1
MO2 OUT OB OP VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MO3 OUT OB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
MO4 OUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends comparator_inv1
