* gate_nor3, written by crosstrip.build (make layout)
.subckt gate_nor3 VDD VSS R_P1 A R_P2 B Y C
MPR1 R_P1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPR2 R_P2 B R_P1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPR3 Y C R_P2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNR1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNR2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNR3 Y C VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_nor3
