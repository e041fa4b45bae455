* mirror_nmos_max, written by crosstrip.build (make layout)
* match MA1 MB1
* match MA2 MB2
* match MA3 MB3
* match MA1 MA2 MA3 MB1 MB2 MB3
* match MCA MCB
* ring mirror_nmos_max_ring MA1 MA2 MA3 MB1 MB2 MB3 MCA MCB
.subckt mirror_nmos_max XA YA1 YA2 XB YB1 YB2 IN OUT VC VSS
MA1 XA IN YA1 VSS sg13_lv_nmos w=40u l=10u ng=4
MA2 YA1 IN YA2 VSS sg13_lv_nmos w=40u l=10u ng=4
MA3 YA2 IN VSS VSS sg13_lv_nmos w=40u l=10u ng=4
MB1 XB IN YB1 VSS sg13_lv_nmos w=40u l=10u ng=4
MB2 YB1 IN YB2 VSS sg13_lv_nmos w=40u l=10u ng=4
MB3 YB2 IN VSS VSS sg13_lv_nmos w=40u l=10u ng=4
MCA IN VC XA VSS sg13_lv_nmos w=40u l=10u ng=4
MCB OUT VC XB VSS sg13_lv_nmos w=40u l=10u ng=4
.ends mirror_nmos_max
