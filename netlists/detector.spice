* detector, written by crosstrip.cells.detector (make layout)
.subckt detector VDD VSS VFB VREF VH VL PD CK EN1 EN2 EN ENB BLANK
XBIAS VDD VSS PD VREF IBA IBB BIAS_OK bias
XA VDD VSS VH VREF VREF VFB IBA PD C_A comparator
XB VDD VSS VFB VREF VREF VL IBB PD C_B comparator
XLOGIC VDD VSS C_A C_B CK PD BIAS_OK EN1 EN2 EN ENB BLANK logic
.ends detector
