* pair_pmos_min, written by crosstrip.build (make layout)
* match MA MB
.subckt pair_pmos_min DA DB GA GB S VDD
MA DA GA S VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
MB DB GB S VDD sg13_lv_pmos w=0.6u l=0.5u ng=2
.ends pair_pmos_min
