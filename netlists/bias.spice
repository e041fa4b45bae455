* bias, written by crosstrip.cells.bias (make layout) from design/bias.toml
* match MN1 MN2
* match MN3 MN4
* match MPA MPB
* match MP1 MPA MPB MP2
* ring bias_lower_ring MN3 MN1 MN4 MN2 MS2 MS3 MSS MSP MND MNI MRL MCP MCN MCT MCS MCZ MHC MHN MHZ MSR
* ring bias_upper_ring MP1 MP2 MPA MPB MS11 MS12 MS13 MS14 MS15 MS16 MS17 MS18 MS19 MS110 MS111 MS112 MS113 MS5 MPU MPI MRD1 MRD2 MRS MRC MRH MCD MCM MCO MCU MHP1 MHP2 MHP3 MHP4
.subckt bias VDD VSS PD VREF IBA IBB BIAS_OK
MP1 NP NP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=2
MP2 NC NP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=2
MPA IBA NP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=2
MPB IBB NP VDD VDD sg13_lv_pmos w=2u l=2u ng=1 m=2
MN3 NC NC NG VSS sg13_lv_nmos w=40u l=1u ng=4
MN1 NG NG VSS VSS sg13_lv_nmos w=40u l=1u ng=4
MN4 NP NC Y VSS sg13_lv_nmos w=160u l=1u ng=16
MN2 Y NG NR VSS sg13_lv_nmos w=160u l=1u ng=16
XR1 NR NRB VSS rppd w=1u l=146.8u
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
MRL VCR IBA VSR VSS sg13_lv_nmos w=0.3u l=10u ng=1
MRD1 VCR VCR MRD_1 VDD sg13_lv_pmos w=0.45u l=10u ng=1
MRD2 MRD_1 VCR VDD VDD sg13_lv_pmos w=0.45u l=10u ng=1
MRS FR NP VDD VDD sg13_lv_pmos w=2.6u l=2u ng=1
MRC VSS VCR FR VDD sg13_lv_pmos w=2u l=1u ng=1
MRH FH NP VDD VDD sg13_lv_pmos w=0.7u l=2u ng=1
MRW FR SB FH VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MCP DA FR TL VSS sg13_lv_nmos w=10u l=2u ng=1
MCN OC VREF TL VSS sg13_lv_nmos w=10u l=2u ng=1
MCT TL NG VSR VSS sg13_lv_nmos w=10u l=1u ng=1
MCD DA DA VDD VDD sg13_lv_pmos w=1u l=2u ng=1
MCM OC DA VDD VDD sg13_lv_pmos w=1u l=2u ng=1
MCO SN OC VDD VDD sg13_lv_pmos w=1u l=2u ng=1
MCS SN NG VSS VSS sg13_lv_nmos w=5u l=1u ng=1
MCU OC PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MCZ SN PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MIP1 SG SN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MIN1 SG SN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MIP2 SB SG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MIN2 SB SG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MHP1 HZ NP MHP_1 VDD sg13_lv_pmos w=4u l=2u ng=1
MHP2 MHP_1 NP MHP_2 VDD sg13_lv_pmos w=4u l=2u ng=1
MHP3 MHP_2 NP MHP_3 VDD sg13_lv_pmos w=4u l=2u ng=1
MHP4 MHP_3 NP VDD VDD sg13_lv_pmos w=4u l=2u ng=1
MHC HZ NC HY VSS sg13_lv_nmos w=20u l=1u ng=2
MHN HY NG NH VSS sg13_lv_nmos w=20u l=1u ng=2
MHZ HZ PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MIP3 HB HZ VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MIN3 HB HZ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MOP1 OK1 HB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MOP2 OK2 SB OK1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MOP3 OK3 PD OK2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MOP4 BIAS_OK SX OK3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MON1 BIAS_OK HB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MON2 BIAS_OK SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MON3 BIAS_OK PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MON4 BIAS_OK SX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MSR VSR PDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRH1 NH NH_1 VSS rppd w=1u l=146.8u
XRH2 NH_1 NH_2 VSS rppd w=1u l=146.8u
XRH3 NH_2 NH_3 VSS rppd w=1u l=146.8u
XRH4 NH_3 VSS VSS rppd w=1u l=146.8u
XDECAP NG NP VSS bias_decap
.ends bias
.subckt bias_decap A B BOT
XCA A BOT cap_cmim w=10u l=10u m=4
XCB B BOT cap_cmim w=10u l=10u m=4
XCD BOT BOT cap_cmim w=10u l=10u m=22
.ends bias_decap
