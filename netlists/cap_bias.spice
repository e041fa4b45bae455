* cap_bias, written by crosstrip.build (make layout)
* match CA CB
.subckt cap_bias A B BOT
XCA A BOT cap_cmim w=10u l=10u m=4
XCB B BOT cap_cmim w=10u l=10u m=4
XCD BOT BOT cap_cmim w=10u l=10u m=22
.ends cap_bias
