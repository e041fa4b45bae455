* short_pmos_max, written by crosstrip.build (make layout)
.subckt short_pmos_max VDD D G S
M D G S VDD sg13_lv_pmos w=480u l=0.5u ng=48
.ends short_pmos_max
