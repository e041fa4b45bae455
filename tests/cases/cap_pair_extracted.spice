* cap_pair as Magic writes it, units one a line and no wiring; the tests add wiring lines before .ends
.subckt cap_pair A B BOT
X0 A BOT cap_cmim l=10u w=10u
X1 B BOT cap_cmim l=10u w=10u
X2 B BOT cap_cmim l=10u w=10u
X3 A BOT cap_cmim l=10u w=10u
X4 BOT BOT cap_cmim l=10u w=10u
X5 BOT BOT cap_cmim l=10u w=10u
X6 BOT BOT cap_cmim l=10u w=10u
X7 BOT BOT cap_cmim l=10u w=10u
.ends cap_pair
