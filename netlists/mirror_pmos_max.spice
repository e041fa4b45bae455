* mirror_pmos_max, written by crosstrip.build (make layout)
* match MA MB
* match MCA MCB
* ring mirror_pmos_max_ring MA MB MCA MCB
.subckt mirror_pmos_max FA FB OA OB VB VC VDD
MA FA VB VDD VDD sg13_lv_pmos w=40u l=10u ng=4
MB FB VB VDD VDD sg13_lv_pmos w=40u l=10u ng=4
MCA OA VC FA VDD sg13_lv_pmos w=40u l=10u ng=4
MCB OB VC FB VDD sg13_lv_pmos w=40u l=10u ng=4
.ends mirror_pmos_max
