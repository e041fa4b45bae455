# a kit file cut short in the middle of a table header
[fit]
width_um = 10.0

[nmos.tt_1v20_27c.l1
n = 1.101
