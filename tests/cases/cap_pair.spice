* cap_pair, a two-capacitor array written for the capacitance check's tests
* match CA CB
.subckt cap_pair A B BOT
XCA A BOT cap_cmim w=10u l=10u m=2
XCB B BOT cap_cmim w=10u l=10u m=2
XCD BOT BOT cap_cmim w=10u l=10u m=4
.ends cap_pair
