* mirror_nmos, written by crosstrip.build (make layout)
* match MA1 MB1
* match MA2 MB2
* match MA1 MA2 MB1 MB2
* match MCA MCB
* ring mirror_nmos_ring MA1 MA2 MB1 MB2 MCA MCB
.subckt mirror_nmos XA YA1 XB YB1 IN OUT VC VSS
MA1 XA IN YA1 VSS sg13_lv_nmos w=2.1u l=10u ng=2
MA2 YA1 IN VSS VSS sg13_lv_nmos w=2.1u l=10u ng=2
MB1 XB IN YB1 VSS sg13_lv_nmos w=2.1u l=10u ng=2
MB2 YB1 IN VSS VSS sg13_lv_nmos w=2.1u l=10u ng=2
MCA IN VC XA VSS sg13_lv_nmos w=2u l=1u ng=2
MCB OUT VC XB VSS sg13_lv_nmos w=2u l=1u ng=2
.ends mirror_nmos
