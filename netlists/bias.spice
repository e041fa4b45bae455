* bias, written by crosstrip.cells.bias (make layout) from design/bias.toml
.subckt bias VDD VSS PD IBA IBB
MP1 NP NP VDD VDD sg13_lv_pmos w=4u l=2u ng=1
MP2 NC NP VDD VDD sg13_lv_pmos w=4u l=2u ng=1
MPA IBA NP VDD VDD sg13_lv_pmos w=4u l=2u ng=1
MPB IBB NP VDD VDD sg13_lv_pmos w=4u l=2u ng=1
MN3 NC NC NG VSS sg13_lv_nmos w=40u l=1u ng=4
MN1 NG NG VSS VSS sg13_lv_nmos w=40u l=1u ng=4
MN4 NP NC Y VSS sg13_lv_nmos w=160u l=1u ng=16
MN2 Y NG NR VSS sg13_lv_nmos w=160u l=1u ng=16
XR NR NRB VSS rppd w=1u l=147u
MS11 SX PD MS1_1 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS12 MS1_1 PD MS1_2 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS13 MS1_2 PD MS1_3 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS14 MS1_3 PD MS1_4 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS15 MS1_4 PD MS1_5 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS16 MS1_5 PD MS1_6 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS17 MS1_6 PD MS1_7 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS18 MS1_7 PD MS1_8 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS19 MS1_8 PD MS1_9 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS110 MS1_9 PD MS1_10 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS111 MS1_10 PD MS1_11 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS112 MS1_11 PD MS1_12 VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS113 MS1_12 PD VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
MS2 SX NG VST VSS sg13_lv_nmos w=20u l=1u ng=2
MS3 NP SX VST VSS sg13_lv_nmos w=1u l=0.13u ng=1
MSS VST PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
MS5 SX PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MSP NRB PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPU NP PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MND NG PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPI PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XDECAP NG NP VSS bias_decap
.ends bias
.subckt bias_decap A B BOT
XCA A BOT cap_cmim w=10u l=10u m=4
XCB B BOT cap_cmim w=10u l=10u m=4
XCD BOT BOT cap_cmim w=10u l=10u m=22
.ends bias_decap
