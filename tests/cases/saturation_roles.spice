* small comparator-shaped netlist for the saturation check's tests
* switch MSW
* off MPU
* series XPAIR.MB2
.subckt pairs D G S VSS
MA D G S VSS sg13_lv_nmos w=1u l=10u ng=2
MB2 D G S VSS sg13_lv_nmos w=1u l=10u ng=2
.ends pairs
.subckt comparator VDD VSS IN1 IN2 IN3 IN4 IB PD OUT
XPAIR OUT IN1 VSW VSS pairs
MSW VSW PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
MPU OUT PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends comparator
