* resistor_max, written by crosstrip.build (make layout)
.subckt resistor_max A B VSS
XR1 A R_1 VSS rppd w=10u l=150u
XR2 R_1 R_2 VSS rppd w=10u l=150u
XR3 R_2 R_3 VSS rppd w=10u l=150u
XR4 R_3 R_4 VSS rppd w=10u l=150u
XR5 R_4 R_5 VSS rppd w=10u l=150u
XR6 R_5 R_6 VSS rppd w=10u l=150u
XR7 R_6 R_7 VSS rppd w=10u l=150u
XR8 R_7 R_8 VSS rppd w=10u l=150u
XR9 R_8 R_9 VSS rppd w=10u l=150u
XR10 R_9 R_10 VSS rppd w=10u l=150u
XR11 R_10 R_11 VSS rppd w=10u l=150u
XR12 R_11 R_12 VSS rppd w=10u l=150u
XR13 R_12 R_13 VSS rppd w=10u l=150u
XR14 R_13 R_14 VSS rppd w=10u l=150u
XR15 R_14 R_15 VSS rppd w=10u l=150u
XR16 R_15 R_16 VSS rppd w=10u l=150u
XR17 R_16 R_17 VSS rppd w=10u l=150u
XR18 R_17 R_18 VSS rppd w=10u l=150u
XR19 R_18 R_19 VSS rppd w=10u l=150u
XR20 R_19 R_20 VSS rppd w=10u l=150u
XR21 R_20 R_21 VSS rppd w=10u l=150u
XR22 R_21 R_22 VSS rppd w=10u l=150u
XR23 R_22 R_23 VSS rppd w=10u l=150u
XR24 R_23 R_24 VSS rppd w=10u l=150u
XR25 R_24 R_25 VSS rppd w=10u l=150u
XR26 R_25 R_26 VSS rppd w=10u l=150u
XR27 R_26 R_27 VSS rppd w=10u l=150u
XR28 R_27 R_28 VSS rppd w=10u l=150u
XR29 R_28 R_29 VSS rppd w=10u l=150u
XR30 R_29 R_30 VSS rppd w=10u l=150u
XR31 R_30 R_31 VSS rppd w=10u l=150u
XR32 R_31 B VSS rppd w=10u l=150u
.ends resistor_max
