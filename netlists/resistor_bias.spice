* resistor_bias, written by crosstrip.build (make layout)
.subckt resistor_bias NR NRB VSS
XR1 NR R_1 VSS rppd w=1u l=24.2u
XR2 R_1 R_2 VSS rppd w=1u l=24.2u
XR3 R_2 R_3 VSS rppd w=1u l=24.2u
XR4 R_3 R_4 VSS rppd w=1u l=24.2u
XR5 R_4 R_5 VSS rppd w=1u l=24.2u
XR6 R_5 NRB VSS rppd w=1u l=24.2u
.ends resistor_bias
