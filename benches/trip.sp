* Trip points of the EN1 and EN2 comparators
* Comparators A (EN1) and B (EN2) on their own supplies, each fed by its own bench reference current.
* EN1 and EN2 are read at the comparator outputs until the rows move to the drawn detector.
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59
Vfb vfb 0 0.6

* Comparator B reads VFB plus Vshift, which the delay bench steps on its own
Vshift shift 0 0
Efbb vfbb 0 poly(2) vfb 0 shift 0 0 1 1

* Bench reference current, the bias generator's PTAT voltage over its 180-square rppd resistor
Bptat ptat 0 V = 0.047 * (temper + 273.15) / 300.15
Vsense ptat rtop 0
XRB rtop 0 0 rppd w=1u l=180u
Fa vdda iba Vsense 1
Fb vddb ibb Vsense 1

XA vdda 0 vh vref vref vfb iba pd en1 comparator
XB vddb 0 vfbb vref vref vl ibb pd en2 comparator
Cen1 en1 0 50f
Cen2 en2 0 50f

* Every operating point starts with IB near its typical 0.45 V. From 0 V the operating point at the start of
* EN2's fine sweep failed to converge in 2 of 200 mismatch samples at typical on the schematic (seeds 123 and
* 184, signoff sim with 200 samples); a nodeset only seeds the solution and is released once it is found
.nodeset v(iba)=0.45 v(ibb)=0.45

* 1 Tohm from every node to ground (rshunt), which also sets ngspice's gshunt: each flip of the sweeps needs dynamic
* gmin stepping, whose last step drops the diagonal conductance from its 1e-12 S target to gshunt, 0 without
* rshunt. A clean-clone CI run lost one run of a fault's trip bench at ss_1v32_m40c to an operating point that failed
* after that stepping, and no run here reproduced it; the trip points at nine corners and the 40 samples at typical
* stayed the same to 0.001 mV with rshunt (signoff sim runs of the bench while it was added)
.option rshunt=1e12

.control
* coarse sweep over the decision range
dc Vfb 0.3 0.9 0.001
let offset = v(vfb) - v(vref)
let high1 = v(en1) gt v(half)
let high2 = v(en2) gt v(half)
let wrong1 = (offset gt 0.013) * (1 - high1) + (offset lt 0.007) * high1
let wrong2 = (offset lt -0.013) * (1 - high2) + (offset gt -0.007) * high2
let wrong = mean(wrong1 + wrong2) * length(wrong1)
meas dc coarse1 when v(en1)=v(half) cross=1
meas dc coarse2 when v(en2)=v(half) cross=1

* keep the fine windows, since each sweep starts a new plot
let low1 = coarse1 - 0.001
let top1 = coarse1 + 0.001
let low2 = coarse2 - 0.001
let top2 = coarse2 + 0.001
set low1 = $&low1
set top1 = $&top1
set low2 = $&low2
set top2 = $&top2
set wrong = $&wrong

* Sweep in 0.05 mV steps within 1 mV of each coarse crossing. The crossing lies in the same 1 mV step of the
* coarse sweep as its interpolated point, so the window holds it. The fine point lay at most 0.45 mV from the
* coarse one at the nine corners and 40 samples at typical, in runs of both benches made while they were sped up.
dc Vfb $low1 $top1 0.00005
meas dc fine1 when v(en1)=v(half) cross=1
set trip1 = $&fine1
let en1_mv = (fine1 - 0.6) * 1000
echo "en1_mv = $&en1_mv"
dc Vfb $low2 $top2 0.00005
meas dc fine2 when v(en2)=v(half) cross=1
set trip2 = $&fine2
let en2_mv = (0.6 - fine2) * 1000
echo "en2_mv = $&en2_mv"
echo "wrong_decisions = $wrong"
.endc
.end
