* pair_pmos_max, written by crosstrip.build (make layout)
* match MA MB
.subckt pair_pmos_max DA DB GA GB S VDD
MA DA GA S VDD sg13_lv_pmos w=40u l=10u ng=4
MB DB GB S VDD sg13_lv_pmos w=40u l=10u ng=4
.ends pair_pmos_max
