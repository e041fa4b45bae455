* VOUT thresholds of the EN1 and EN2 comparators through an rppd divider at k = 0.6
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59
Vout vout 0 1.0

* Divider of five equal rppd segments, two from VOUT to VFB and three from VFB to ground, so k = 3/5
* whatever each segment's heads add
XRF1A vout f1 0 rppd w=1u l=20u
XRF1B f1 vfb 0 rppd w=1u l=20u
XRF2A vfb f2 0 rppd w=1u l=20u
XRF2B f2 f3 0 rppd w=1u l=20u
XRF2C f3 0 0 rppd w=1u l=20u

* Bench reference current, the bias generator's PTAT voltage over its 180-square rppd resistor
Bptat ptat 0 V = 0.047 * (temper + 273.15) / 300.15
Vsense ptat rtop 0
XRB rtop 0 0 rppd w=1u l=180u
Fa vdda iba Vsense 1
Fb vddb ibb Vsense 1

XA vdda 0 vh vref vref vfb iba pd en1 comparator
XB vddb 0 vfb vref vref vl ibb pd en2 comparator
Cen1 en1 0 50f
Cen2 en2 0 50f

.nodeset v(iba)=0.45 v(ibb)=0.45
.option rshunt=1e12 klu

.control
* coarse sweep of VOUT, wide enough that a divider drawn the other way round still trips both
dc Vout 0.5 1.55 0.001
meas dc coarse1 when v(en1)=v(half) cross=1
meas dc coarse2 when v(en2)=v(half) cross=1
let low1 = coarse1 - 0.0015
let top1 = coarse1 + 0.0015
let low2 = coarse2 - 0.0015
let top2 = coarse2 + 0.0015
set low1 = $&low1
set top1 = $&top1
set low2 = $&low2
set top2 = $&top2

* fine sweeps in 0.05 mV steps of VOUT around each coarse crossing
dc Vout $low1 $top1 0.00005
meas dc fine1 when v(en1)=v(half) cross=1
let en1_dvout_mv = (fine1 - 1.0) * 1000
echo "en1_dvout_mv = $&en1_dvout_mv"
dc Vout $low2 $top2 0.00005
meas dc fine2 when v(en2)=v(half) cross=1
let en2_dvout_mv = (1.0 - fine2) * 1000
echo "en2_dvout_mv = $&en2_dvout_mv"
.endc
.end
