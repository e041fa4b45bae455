* the built pair without its matched group
.subckt pair_nmos DA DB GA GB S VSS
MA DA GA S VSS sg13_lv_nmos w=10u l=5u ng=2
MB DB GB S VSS sg13_lv_nmos w=10u l=5u ng=2
.ends pair_nmos
