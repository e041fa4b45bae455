* resistor_bias, written by crosstrip.build (make layout)
.subckt resistor_bias NR NRB VSS
XR1 NR NRB VSS rppd w=1u l=146.8u
.ends resistor_bias
