* quad_nmos_min, written by crosstrip.build (make layout)
* match M1 M2
* match M3 M4
* match M1 M2 M3 M4
.subckt quad_nmos_min DA DB G1 G2 G3 G4 S12 S34 VSS
M1 DA G1 S12 VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
M2 DB G2 S12 VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
M3 DA G3 S34 VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
M4 DB G4 S34 VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
.ends quad_nmos_min
