* logic, written by crosstrip.cells.logic (make layout)
.subckt logic VDD VSS C_A C_B CK PD BIAS_OK EN1 EN2 EN ENB BLANK
MPPDB PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNPDB PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCLR1 CLR PDB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPCLR2 CLR BIAS_OK VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNCLR1 CLR PDB CLR_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNCLR2 CLR_N1 BIAS_OK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCLRB CLRB CLR VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNCLRB CLRB CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCAB CAB C_A VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNCAB CAB C_A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPEN11 EN1_P1 CAB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPEN12 EN1 PD EN1_P1 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNEN11 EN1 CAB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNEN12 EN1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPCBB CBB C_B VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNCBB CBB C_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPEN21 EN2_P1 CBB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPEN22 EN2 PD EN2_P1 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNEN21 EN2 CBB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNEN22 EN2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPENB1 ENB_P1 EN1 VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPENB2 ENB_P2 EN2 ENB_P1 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPENB3 ENB CK ENB_P2 VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNENB1 ENB EN1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNENB2 ENB EN2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNENB3 ENB CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPEN EN ENB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNEN EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFFDONEA1 FFDONE_A FFDONE_B VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONEA2 FFDONE_A FFDONE_S VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNFFDONEA1 FFDONE_A FFDONE_B FFDONEA_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONEA2 FFDONEA_N1 FFDONE_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFFDONES1 FFDONE_S FFDONE_A VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONES2 FFDONE_S CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONES3 FFDONE_S CK VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNFFDONES1 FFDONE_S FFDONE_A FFDONES_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONES2 FFDONES_N1 CLRB FFDONES_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONES3 FFDONES_N2 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFFDONER1 FFDONE_R FFDONE_S VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONER2 FFDONE_R CK VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONER3 FFDONE_R FFDONE_B VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNFFDONER1 FFDONE_R FFDONE_S FFDONER_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONER2 FFDONER_N1 CK FFDONER_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONER3 FFDONER_N2 FFDONE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFFDONEB1 FFDONE_B FFDONE_R VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONEB2 FFDONE_B CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONEB3 FFDONE_B SIX VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNFFDONEB1 FFDONE_B FFDONE_R FFDONEB_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONEB2 FFDONEB_N1 CLRB FFDONEB_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONEB3 FFDONEB_N2 SIX VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFFDONEQ1 DONE FFDONE_S VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONEQ2 DONE DONEB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNFFDONEQ1 DONE FFDONE_S FFDONEQ_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONEQ2 FFDONEQ_N1 DONEB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFFDONEN1 DONEB DONE VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONEN2 DONEB CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPFFDONEN3 DONEB FFDONE_R VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNFFDONEN1 DONEB DONE FFDONEN_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONEN2 FFDONEN_N1 CLRB FFDONEN_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFFDONEN3 FFDONEN_N2 FFDONE_R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPBLANK1 BLANK CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MPBLANK2 BLANK DONE VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1
MNBLANK1 BLANK CLRB BLANK_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNBLANK2 BLANK_N1 DONE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPSATB1 SATB Q0 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPSATB2 SATB Q1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPSATB3 SATB Q2 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNSATB1 SATB Q0 SATB_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNSATB2 SATB_N1 Q1 SATB_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNSATB3 SATB_N2 Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPD01 D0 Q0 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD02 D0 SATB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MND01 D0 Q0 D0_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MND02 D0_N1 SATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX11 X1 Q1 X1_NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX12 X1_NA Q0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX13 X1 Q1B X1_NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX14 X1_NB Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPX11 X1_P Q1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX12 X1_P Q0B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX13 X1 Q1B X1_P VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX14 X1 Q0 X1_P VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD11 D1 X1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD12 D1 SATB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MND11 D1 X1 D1_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MND12 D1_N1 SATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPC01B1 C01B Q0 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPC01B2 C01B Q1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNC01B1 C01B Q0 C01B_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNC01B2 C01B_N1 Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPC01 C01 C01B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNC01 C01 C01B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX21 X2 Q2 X2_NA VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX22 X2_NA C01B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX23 X2 Q2B X2_NB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNX24 X2_NB C01 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPX21 X2_P Q2 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX22 X2_P C01B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX23 X2 Q2B X2_P VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPX24 X2 C01 X2_P VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD21 D2 X2 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPD22 D2 SATB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MND21 D2 X2 D2_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MND22 D2_N1 SATB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPSIX1 SIX_P1 Q1B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPSIX2 SIX Q2B SIX_P1 VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNSIX1 SIX Q1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNSIX2 SIX Q2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0A1 FF0_A FF0_B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0A2 FF0_A FF0_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0A1 FF0_A FF0_B FF0A_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0A2 FF0A_N1 FF0_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0S1 FF0_S FF0_A VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0S2 FF0_S CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0S3 FF0_S CK VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0S1 FF0_S FF0_A FF0S_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0S2 FF0S_N1 CLRB FF0S_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0S3 FF0S_N2 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0R1 FF0_R FF0_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0R2 FF0_R CK VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0R3 FF0_R FF0_B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0R1 FF0_R FF0_S FF0R_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0R2 FF0R_N1 CK FF0R_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0R3 FF0R_N2 FF0_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0B1 FF0_B FF0_R VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0B2 FF0_B CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0B3 FF0_B D0 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0B1 FF0_B FF0_R FF0B_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0B2 FF0B_N1 CLRB FF0B_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0B3 FF0B_N2 D0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0Q1 Q0 FF0_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0Q2 Q0 Q0B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0Q1 Q0 FF0_S FF0Q_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0Q2 FF0Q_N1 Q0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF0N1 Q0B Q0 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0N2 Q0B CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF0N3 Q0B FF0_R VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF0N1 Q0B Q0 FF0N_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0N2 FF0N_N1 CLRB FF0N_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF0N3 FF0N_N2 FF0_R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1A1 FF1_A FF1_B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1A2 FF1_A FF1_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1A1 FF1_A FF1_B FF1A_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1A2 FF1A_N1 FF1_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1S1 FF1_S FF1_A VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1S2 FF1_S CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1S3 FF1_S CK VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1S1 FF1_S FF1_A FF1S_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1S2 FF1S_N1 CLRB FF1S_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1S3 FF1S_N2 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1R1 FF1_R FF1_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1R2 FF1_R CK VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1R3 FF1_R FF1_B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1R1 FF1_R FF1_S FF1R_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1R2 FF1R_N1 CK FF1R_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1R3 FF1R_N2 FF1_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1B1 FF1_B FF1_R VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1B2 FF1_B CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1B3 FF1_B D1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1B1 FF1_B FF1_R FF1B_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1B2 FF1B_N1 CLRB FF1B_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1B3 FF1B_N2 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1Q1 Q1 FF1_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1Q2 Q1 Q1B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1Q1 Q1 FF1_S FF1Q_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1Q2 FF1Q_N1 Q1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF1N1 Q1B Q1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1N2 Q1B CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF1N3 Q1B FF1_R VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF1N1 Q1B Q1 FF1N_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1N2 FF1N_N1 CLRB FF1N_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF1N3 FF1N_N2 FF1_R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2A1 FF2_A FF2_B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2A2 FF2_A FF2_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2A1 FF2_A FF2_B FF2A_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2A2 FF2A_N1 FF2_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2S1 FF2_S FF2_A VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2S2 FF2_S CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2S3 FF2_S CK VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2S1 FF2_S FF2_A FF2S_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2S2 FF2S_N1 CLRB FF2S_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2S3 FF2S_N2 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2R1 FF2_R FF2_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2R2 FF2_R CK VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2R3 FF2_R FF2_B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2R1 FF2_R FF2_S FF2R_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2R2 FF2R_N1 CK FF2R_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2R3 FF2R_N2 FF2_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2B1 FF2_B FF2_R VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2B2 FF2_B CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2B3 FF2_B D2 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2B1 FF2_B FF2_R FF2B_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2B2 FF2B_N1 CLRB FF2B_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2B3 FF2B_N2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2Q1 Q2 FF2_S VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2Q2 Q2 Q2B VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2Q1 Q2 FF2_S FF2Q_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2Q2 FF2Q_N1 Q2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPFF2N1 Q2B Q2 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2N2 Q2B CLRB VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFF2N3 Q2B FF2_R VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFF2N1 Q2B Q2 FF2N_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2N2 FF2N_N1 CLRB FF2N_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFF2N3 FF2N_N2 FF2_R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MHD VDDC PD VDD VDD sg13_lv_pmos w=4u l=1u ng=1
.ends logic
