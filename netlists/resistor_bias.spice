* resistor_bias, written by crosstrip.build (make layout)
.subckt resistor_bias NR NRB VSS
XR1 NR R_1 VSS rppd w=1u l=21u
XR2 R_1 R_2 VSS rppd w=1u l=21u
XR3 R_2 R_3 VSS rppd w=1u l=21u
XR4 R_3 R_4 VSS rppd w=1u l=21u
XR5 R_4 R_5 VSS rppd w=1u l=21u
XR6 R_5 R_6 VSS rppd w=1u l=21u
XR7 R_6 NRB VSS rppd w=1u l=21u
.ends resistor_bias
