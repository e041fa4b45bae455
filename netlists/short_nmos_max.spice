* short_nmos_max, written by crosstrip.build (make layout)
.subckt short_nmos_max VSS D G S
M D G S VSS sg13_lv_nmos w=480u l=0.5u ng=48
.ends short_nmos_max
