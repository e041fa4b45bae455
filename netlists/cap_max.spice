* cap_max, written by crosstrip.build (make layout)
* match CA CB
.subckt cap_max A B BOT
XCA A BOT cap_cmim w=10u l=10u m=10
XCB B BOT cap_cmim w=10u l=10u m=20
XCD BOT BOT cap_cmim w=10u l=10u m=30
.ends cap_max
