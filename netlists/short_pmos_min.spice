* short_pmos_min, written by crosstrip.build (make layout)
.subckt short_pmos_min VDD D G S
M D G S VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends short_pmos_min
