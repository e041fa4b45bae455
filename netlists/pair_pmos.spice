* pair_pmos, written by crosstrip.build (make layout)
* match MA MB
.subckt pair_pmos DA DB GA GB S VDD
MA DA GA S VDD sg13_lv_pmos w=10u l=5u ng=2
MB DB GB S VDD sg13_lv_pmos w=10u l=5u ng=2
.ends pair_pmos
