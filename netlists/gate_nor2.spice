* gate_nor2, written by crosstrip.build (make layout)
.subckt gate_nor2 VDD VSS R_P1 A Y B
MPR1 R_P1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPR2 Y B R_P1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNR1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNR2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_nor2
