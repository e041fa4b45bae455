* comparator_switches, written by crosstrip.build (make layout)
.subckt comparator_switches VDD VSS VB PDB PD VSW IB
MPU VB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MPI PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MSW VSW PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
MNT IB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends comparator_switches
