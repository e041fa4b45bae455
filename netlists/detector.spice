* detector, written by crosstrip.cells.detector (make layout)
.subckt detector VDD VSS VFB VREF VH VL PD EN1 EN2
XBIAS VDD VSS PD VREF IBA IBB BIAS_OK bias
XA VDD VSS VH VREF VREF VFB IBA PD EN1 comparator
XB VDD VSS VFB VREF VREF VL IBB PD EN2 comparator
.ends detector
