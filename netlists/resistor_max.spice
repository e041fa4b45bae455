* resistor_max, written by crosstrip.build (make layout)
.subckt resistor_max A B VSS
XR1 A R_1 VSS rppd w=10u l=50u
XR2 R_1 R_2 VSS rppd w=10u l=50u
XR3 R_2 R_3 VSS rppd w=10u l=50u
XR4 R_3 R_4 VSS rppd w=10u l=50u
XR5 R_4 R_5 VSS rppd w=10u l=50u
XR6 R_5 R_6 VSS rppd w=10u l=50u
XR7 R_6 R_7 VSS rppd w=10u l=50u
XR8 R_7 R_8 VSS rppd w=10u l=50u
XR9 R_8 R_9 VSS rppd w=10u l=50u
XR10 R_9 R_10 VSS rppd w=10u l=50u
XR11 R_10 R_11 VSS rppd w=10u l=50u
XR12 R_11 R_12 VSS rppd w=10u l=50u
XR13 R_12 R_13 VSS rppd w=10u l=50u
XR14 R_13 R_14 VSS rppd w=10u l=50u
XR15 R_14 R_15 VSS rppd w=10u l=50u
XR16 R_15 B VSS rppd w=10u l=50u
.ends resistor_max
