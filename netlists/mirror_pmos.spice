* mirror_pmos, written by crosstrip.build (make layout)
* match MA MB
* match MCA MCB
* ring mirror_pmos_ring MA MB MCA MCB
.subckt mirror_pmos FA FB OA OB VB VC VDD
MA FA VB VDD VDD sg13_lv_pmos w=5.6u l=10u ng=2
MB FB VB VDD VDD sg13_lv_pmos w=5.6u l=10u ng=2
MCA OA VC FA VDD sg13_lv_pmos w=4u l=1u ng=2
MCB OB VC FB VDD sg13_lv_pmos w=4u l=1u ng=2
.ends mirror_pmos
