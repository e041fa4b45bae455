* cap_min, written by crosstrip.build (make layout)
* match CA CB
.subckt cap_min A B BOT
XCA A BOT cap_cmim w=2.4u l=2.4u m=1
XCB B BOT cap_cmim w=2.4u l=2.4u m=2
XCD BOT BOT cap_cmim w=2.4u l=2.4u m=12
.ends cap_min
