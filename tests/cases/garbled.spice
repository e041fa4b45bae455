* a netlist whose device line names no model the check knows
* match MA MB
.subckt pair_nmos DA DB GA GB S VSS
MA DA GA S VSS
MB DB GB S VSS sg13_lv_nmos w=10u l=5u ng=2
.ends pair_nmos
