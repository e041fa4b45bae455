* gate_inverter, written by crosstrip.build (make layout)
.subckt gate_inverter VDD VSS Y A
MPI Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNI Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_inverter
