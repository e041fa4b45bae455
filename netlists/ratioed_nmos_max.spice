* ratioed_nmos_max, written by crosstrip.build (make layout)
* match MN1 MN2
* match MN3 MN4
* ring ratioed_nmos_max_ring MN1 MN2 MN3 MN4
.subckt ratioed_nmos_max NG Y NC NP VSS NR
MN1 NG NG VSS VSS sg13_lv_nmos w=40u l=10u ng=4
MN2 Y NG NR VSS sg13_lv_nmos w=320u l=10u ng=32
MN3 NC NC NG VSS sg13_lv_nmos w=40u l=10u ng=4
MN4 NP NC Y VSS sg13_lv_nmos w=320u l=10u ng=32
.ends ratioed_nmos_max
