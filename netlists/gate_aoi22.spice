* gate_aoi22, written by crosstrip.build (make layout)
.subckt gate_aoi22 VDD VSS O_P A1 A2 Y B1 B2 O_NA O_NB
MPO1 O_P A1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPO2 O_P A2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPO3 Y B1 O_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPO4 Y B2 O_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNO1 Y A1 O_NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNO2 O_NA A2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNO3 Y B1 O_NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNO4 O_NB B2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_aoi22
