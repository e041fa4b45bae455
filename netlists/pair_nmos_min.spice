* pair_nmos_min, written by crosstrip.build (make layout)
* match MA MB
.subckt pair_nmos_min DA DB GA GB S VSS
MA DA GA S VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
MB DB GB S VSS sg13_lv_nmos w=0.6u l=0.5u ng=2
.ends pair_nmos_min
