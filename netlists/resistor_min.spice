* resistor_min, written by crosstrip.build (make layout)
.subckt resistor_min A B VSS
XR1 A B VSS rppd w=0.5u l=0.5u
.ends resistor_min
