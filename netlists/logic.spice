* logic, written by crosstrip.cells.logic (make layout)
.subckt logic VDD VSS C_A C_B CK PD BIAS_OK EN1 EN2 EN ENB BLANK
MPPDB PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNPDB PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCLR1 CLR PDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPCLR2 CLR BIAS_OK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNCLR1 CLR PDB CLR_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNCLR2 CLR_N1 BIAS_OK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCLRB CLRB CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNCLRB CLRB CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCKB CKB CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNCKB CKB CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCKI CKI CKB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNCKI CKI CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCAB CAB C_A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNCAB CAB C_A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPEN11 EN1_P1 CAB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPEN12 EN1 PD EN1_P1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNEN11 EN1 CAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNEN12 EN1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCBB CBB C_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNCBB CBB C_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPEN21 EN2_P1 CBB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPEN22 EN2 PD EN2_P1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNEN21 EN2 CBB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNEN22 EN2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPENB1 ENB_P1 EN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPENB2 ENB_P2 EN2 ENB_P1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPENB3 ENB CK ENB_P2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNENB1 ENB EN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNENB2 ENB EN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNENB3 ENB CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPEN EN ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNEN EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPSATB1 SATB Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPSATB2 SATB Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPSATB3 SATB Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNSATB1 SATB Q0 SATB_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNSATB2 SATB_N1 Q1 SATB_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNSATB3 SATB_N2 Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPSAT SAT SATB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNSAT SAT SATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPQ0B Q0B Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNQ0B Q0B Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPQ1B Q1B Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNQ1B Q1B Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPQ2B Q2B Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNQ2B Q2B Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPD01 D0 Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD02 D0 SATB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MND01 D0 Q0 D0_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MND02 D0_N1 SATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX11 X1 Q1 X1_NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX12 X1_NA Q0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX13 X1 Q1B X1_NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX14 X1_NB Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPX11 X1_P Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX12 X1_P Q0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX13 X1 Q1B X1_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX14 X1 Q0 X1_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD11 D1 X1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD12 D1 SATB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MND11 D1 X1 D1_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MND12 D1_N1 SATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPC01B1 C01B Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPC01B2 C01B Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNC01B1 C01B Q0 C01B_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNC01B2 C01B_N1 Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPC01 C01 C01B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNC01 C01 C01B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX21 X2 Q2 X2_NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX22 X2_NA C01B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX23 X2 Q2B X2_NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX24 X2_NB C01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPX21 X2_P Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX22 X2_P C01B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX23 X2 Q2B X2_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX24 X2 C01 X2_P VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD21 D2 X2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD22 D2 SATB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MND21 D2 X2 D2_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MND22 D2_N1 SATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0A D0 CKB FF0_X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0A D0 CKI FF0_X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0Y1 FF0_Y FF0_X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0Y2 FF0_Y CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0Y1 FF0_Y FF0_X FF0Y_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0Y2 FF0Y_N1 CLRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0F FF0_XF FF0_Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0F FF0_XF FF0_Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0B FF0_XF CKI FF0_X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0B FF0_XF CKB FF0_X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0C FF0_Y CKI FF0_Z VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0C FF0_Y CKB FF0_Z VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0Q1 FF0Q_P1 FF0_Z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0Q2 Q0 CLR FF0Q_P1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0Q1 Q0 FF0_Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0Q2 Q0 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0G FF0_ZF Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0G FF0_ZF Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0D FF0_ZF CKB FF0_Z VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0D FF0_ZF CKI FF0_Z VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1A D1 CKB FF1_X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1A D1 CKI FF1_X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1Y1 FF1_Y FF1_X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1Y2 FF1_Y CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1Y1 FF1_Y FF1_X FF1Y_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1Y2 FF1Y_N1 CLRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1F FF1_XF FF1_Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1F FF1_XF FF1_Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1B FF1_XF CKI FF1_X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1B FF1_XF CKB FF1_X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1C FF1_Y CKI FF1_Z VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1C FF1_Y CKB FF1_Z VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1Q1 FF1Q_P1 FF1_Z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1Q2 Q1 CLR FF1Q_P1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1Q1 Q1 FF1_Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1Q2 Q1 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1G FF1_ZF Q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1G FF1_ZF Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1D FF1_ZF CKB FF1_Z VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1D FF1_ZF CKI FF1_Z VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2A D2 CKB FF2_X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2A D2 CKI FF2_X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2Y1 FF2_Y FF2_X VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2Y2 FF2_Y CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2Y1 FF2_Y FF2_X FF2Y_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2Y2 FF2Y_N1 CLRB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2F FF2_XF FF2_Y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2F FF2_XF FF2_Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2B FF2_XF CKI FF2_X VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2B FF2_XF CKB FF2_X VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2C FF2_Y CKI FF2_Z VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2C FF2_Y CKB FF2_Z VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2Q1 FF2Q_P1 FF2_Z VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2Q2 Q2 CLR FF2Q_P1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2Q1 Q2 FF2_Z VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2Q2 Q2 CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2G FF2_ZF Q2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2G FF2_ZF Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2D FF2_ZF CKB FF2_Z VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2D FF2_ZF CKI FF2_Z VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPBLANK1 BLANK CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPBLANK2 BLANK SAT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNBLANK1 BLANK CLRB BLANK_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNBLANK2 BLANK_N1 SAT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends logic
