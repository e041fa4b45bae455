* pair_nmos_max, written by crosstrip.build (make layout)
* match MA MB
.subckt pair_nmos_max DA DB GA GB S VSS
MA DA GA S VSS sg13_lv_nmos w=40u l=10u ng=4
MB DB GB S VSS sg13_lv_nmos w=40u l=10u ng=4
.ends pair_nmos_max
