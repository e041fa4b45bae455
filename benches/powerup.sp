* Power-up: BIAS_OK on a 1 ms supply ramp
* The detector with its own bias generator, VDD ramped from 0 V to 1.2 V in 1 ms and held, PD low and VFB at
* VREF. bias_ok_edges counts the rising crossings of BIAS_OK through VDD/2, and bias_ok_v is the VDD at the
* last of them.
Vdd vdd 0 PWL(0 0 1m 1.2)
Vpd pd 0 0
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59
Vfb vfb 0 0.6

Vck ck 0 0
XDET vdd 0 vfb vref vh vl pd ck en1 en2 en enb blank detector
Cen1 en1 0 50f
Cen2 en2 0 50f
Cen en 0 50f
Cenb enb 0 50f
Cblank blank 0 50f

* 1 Tohm from every node to ground (rshunt): with the counter on VDDC behind the header, the time step fell too small
* at the BIAS_OK latch's node SX, 0.79 ms into the ramp, with the default options, with Gear's method, and with Gear
* and rshunt together; with rshunt alone the ramp ran through (ngspice runs of the signoff run's deck at typical made
* while the header was added). reltol at 1e-4, as in the wakeup and logic benches: with BLANK's flag in the logic
* the time step fell too small at NP, 0.79 ms in, with rshunt alone, with gmin at 1e-13, and with Gear's method and
* trtol at 1 beside either chgtol at 1e-16 or reltol at 1e-4 and gmin at 1e-13; rshunt at 1e11 or reltol at 1e-4
* ran through (ngspice runs of the signoff sim deck at typical made while the flag was added)
.option rshunt=1e12 reltol=1e-4

.control
tran 0.2u 1.1m 0 0.2u
let okv = v(xdet.bias_ok) - v(vdd) / 2
let high = okv gt 0
let count = length(high)
let after = high[1, count - 1]
let before = high[0, count - 2]
let edges = after gt before
let bias_ok_edges = mean(edges) * length(edges)
meas tran rises when okv=0 rise=last
meas tran bias_ok_v find v(vdd) when okv=0 rise=last
let rise_us = rises * 1e6
echo "bias_ok_edges = $&bias_ok_edges"
echo "bias_ok_us = $&rise_us"
echo "bias_ok_v = $&bias_ok_v"
.endc
.end
