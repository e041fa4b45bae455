* comparator, written by crosstrip.cells.comparator (make layout) from design/comparator.toml
* switch MSW MO1 MPI
* off MPU MNT MNI MO4
* inverter MO2 MO3
* series XMIRROR.MA2 XMIRROR.MA3 XMIRROR.MB2 XMIRROR.MB3 MDC2 MDN2 MDN3
* match XQUAD.M1 XQUAD.M2
* match XQUAD.M3 XQUAD.M4
* match XQUAD.M1 XQUAD.M2 XQUAD.M3 XQUAD.M4
* match XTAILS.MA XTAILS.MB
* match XSOURCES.MA XSOURCES.MB
* match XSOURCES.MCA XSOURCES.MCB
* match XMIRROR.MA1 XMIRROR.MB1
* match XMIRROR.MA2 XMIRROR.MB2
* match XMIRROR.MA3 XMIRROR.MB3
* match XMIRROR.MA1 XMIRROR.MA2 XMIRROR.MA3 XMIRROR.MB1 XMIRROR.MB2 XMIRROR.MB3
* match XMIRROR.MCA XMIRROR.MCB
* ring comparator_upper_ring XSOURCES.MA XSOURCES.MB XSOURCES.MCA XSOURCES.MCB MDB MDC1 MDC2 MLN
* ring comparator_lower_ring XTAILS.MA XTAILS.MB XMIRROR.MA1 XMIRROR.MA2 XMIRROR.MA3 XMIRROR.MB1 XMIRROR.MB2 XMIRROR.MB3 XMIRROR.MCA XMIRROR.MCB MREF MLB MLC MDN1 MDN2 MDN3
.subckt comparator VDD VSS IN1 IN2 IN3 IN4 IB PD OUT
XQUAD FA FB IN1 IN2 IN3 IN4 S12 S34 VSS comparator_quad
XTAILS S12 S34 IB VSW VSS comparator_tails
XSOURCES FA FB OA OB VB VCP VDD comparator_sources
XMIRROR XA YA1 YA2 XB YB1 YB2 OA OB VCN VSW VSS comparator_mirror
MREF IB IB VSW VSS sg13_lv_nmos w=1u l=10u ng=2
MLB VB IB VSW VSS sg13_lv_nmos w=1u l=10u ng=2
MDB VB VB VDD VDD sg13_lv_pmos w=2u l=10u ng=1
MLC VCP IB VSW VSS sg13_lv_nmos w=0.3u l=10u ng=1
MDC1 VCP VCP MDC_1 VDD sg13_lv_pmos w=0.45u l=10u ng=1
MDC2 MDC_1 VCP VDD VDD sg13_lv_pmos w=0.45u l=10u ng=1
MLN VCN VB VDD VDD sg13_lv_pmos w=0.5u l=10u ng=1
MDN1 VCN VCN MDN_1 VSS sg13_lv_nmos w=0.3u l=10u ng=1
MDN2 MDN_1 VCN MDN_2 VSS sg13_lv_nmos w=0.3u l=10u ng=1
MDN3 MDN_2 VCN VSW VSS sg13_lv_nmos w=0.3u l=10u ng=1
MSW VSW PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
MPU VB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNT IB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPI PDB PD VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MNI PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MO1 OP PD VDD VDD sg13_lv_pmos w=1.9u l=0.13u ng=1
MO2 OUT OB OP VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MO3 OUT OB VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1
MO4 OUT PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends comparator
.subckt comparator_quad DA DB G1 G2 G3 G4 S12 S34 VSS
M1 DA G1 S12 VSS sg13_lv_nmos w=40u l=10u ng=4
M2 DB G2 S12 VSS sg13_lv_nmos w=40u l=10u ng=4
M3 DA G3 S34 VSS sg13_lv_nmos w=40u l=10u ng=4
M4 DB G4 S34 VSS sg13_lv_nmos w=40u l=10u ng=4
.ends comparator_quad
.subckt comparator_tails DA DB G S VSS
MA DA G S VSS sg13_lv_nmos w=1u l=10u ng=2
MB DB G S VSS sg13_lv_nmos w=1u l=10u ng=2
.ends comparator_tails
.subckt comparator_sources FA FB OA OB VB VC VDD
MA FA VB VDD VDD sg13_lv_pmos w=4u l=10u ng=2
MB FB VB VDD VDD sg13_lv_pmos w=4u l=10u ng=2
MCA OA VC FA VDD sg13_lv_pmos w=4u l=1u ng=2
MCB OB VC FB VDD sg13_lv_pmos w=4u l=1u ng=2
.ends comparator_sources
.subckt comparator_mirror XA YA1 YA2 XB YB1 YB2 IN OUT VC S VSS
MA1 XA IN YA1 VSS sg13_lv_nmos w=2.5u l=10u ng=2
MA2 YA1 IN YA2 VSS sg13_lv_nmos w=2.5u l=10u ng=2
MA3 YA2 IN S VSS sg13_lv_nmos w=2.5u l=10u ng=2
MB1 XB IN YB1 VSS sg13_lv_nmos w=2.5u l=10u ng=2
MB2 YB1 IN YB2 VSS sg13_lv_nmos w=2.5u l=10u ng=2
MB3 YB2 IN S VSS sg13_lv_nmos w=2.5u l=10u ng=2
MCA IN VC XA VSS sg13_lv_nmos w=8u l=1u ng=2
MCB OUT VC XB VSS sg13_lv_nmos w=8u l=1u ng=2
.ends comparator_mirror
