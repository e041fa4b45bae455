* ratioed_nmos, written by crosstrip.build (make layout)
* match MN1 MN2
* match MN3 MN4
* ring ratioed_nmos_ring MN1 MN2 MN3 MN4
.subckt ratioed_nmos NG Y NC NP VSS NR
MN1 NG NG VSS VSS sg13_lv_nmos w=40u l=1u ng=4
MN2 Y NG NR VSS sg13_lv_nmos w=160u l=1u ng=16
MN3 NC NC NG VSS sg13_lv_nmos w=40u l=1u ng=4
MN4 NP NC Y VSS sg13_lv_nmos w=160u l=1u ng=16
.ends ratioed_nmos
