* ratioed_nmos_min, written by crosstrip.build (make layout)
* match MN1 MN2
* match MN3 MN4
* ring ratioed_nmos_min_ring MN1 MN2 MN3 MN4
.subckt ratioed_nmos_min NG Y NC NP VSS NR
MN1 NG NG VSS VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MN2 Y NG NR VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MN3 NC NC NG VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MN4 NP NC Y VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
.ends ratioed_nmos_min
