* mirror_pmos_min, written by crosstrip.build (make layout)
* match MA MB
* match MCA MCB
* ring mirror_pmos_min_ring MA MB MCA MCB
.subckt mirror_pmos_min FA FB OA OB VB VC VDD
MA FA VB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
MB FB VB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
MCA OA VC FA VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
MCB OB VC FB VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
.ends mirror_pmos_min
