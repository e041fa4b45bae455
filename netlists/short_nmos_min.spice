* short_nmos_min, written by crosstrip.build (make layout)
.subckt short_nmos_min VSS D G S
M D G S VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends short_nmos_min
