* gate_nand2, written by crosstrip.build (make layout)
.subckt gate_nand2 VDD VSS Y A B N_N1
MPN1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPN2 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNN1 Y A N_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNN2 N_N1 B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_nand2
