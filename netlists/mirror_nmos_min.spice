* mirror_nmos_min, written by crosstrip.build (make layout)
* match MA MB
* match MCA MCB
* ring mirror_nmos_min_ring MA MB MCA MCB
.subckt mirror_nmos_min XA XB IN OUT VC VSS
MA XA IN VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MB XB IN VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MCA IN VC XA VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MCB OUT VC XB VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
.ends mirror_nmos_min
