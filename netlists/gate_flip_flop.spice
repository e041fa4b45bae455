* gate_flip_flop, written by crosstrip.build (make layout)
.subckt gate_flip_flop VDD VSS F_A F_B F_S CLRB CK F_R D Q QB FA_N1 FS_N1 FS_N2 FR_N1 FR_N2 FB_N1 FB_N2 FQ_N1 FN_N1 FN_N2
MPFA1 F_A F_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFA2 F_A F_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFS1 F_S F_A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFS2 F_S CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFS3 F_S CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFR1 F_R F_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFR2 F_R CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFR3 F_R F_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFB1 F_B F_R VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFB2 F_B CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFB3 F_B D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFQ1 Q F_S VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFQ2 Q QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFN1 QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFN2 QB CLRB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MPFN3 QB F_R VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MNFA1 F_A F_B FA_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFA2 FA_N1 F_S VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFS1 F_S F_A FS_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFS2 FS_N1 CLRB FS_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFS3 FS_N2 CK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFR1 F_R F_S FR_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFR2 FR_N1 CK FR_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFR3 FR_N2 F_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFB1 F_B F_R FB_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFB2 FB_N1 CLRB FB_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFB3 FB_N2 D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFQ1 Q F_S FQ_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFQ2 FQ_N1 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFN1 QB Q FN_N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFN2 FN_N1 CLRB FN_N2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MNFN3 FN_N2 F_R VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends gate_flip_flop
