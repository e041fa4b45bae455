* Enabled supply current of each comparator and of the whole detector
* Each comparator has its own supply source, and its bench reference current is drawn from that source.
* EN1 and EN2 are the comparator outputs. The detector's CK is held low.
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 0
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59
Vfb vfb 0 0.6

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

* The whole detector, its bias generator and both comparators, on a supply of its own (review T4)
Vddd vddd 0 {vdd}
Vck ck 0 0
XDET vddd 0 vfb vref vh vl pd ck den1 den2 den denb dblank detector
Cden1 den1 0 50f
Cden2 den2 0 50f
Cden den 0 50f
Cdenb denb 0 50f
Cdblank dblank 0 50f

.control
op
let en1_ua = -i(Vdda) * 1e6
let en2_ua = -i(Vddb) * 1e6
echo "en1_ua = $&en1_ua"
echo "en2_ua = $&en2_ua"
let detector_ua = -i(Vddd) * 1e6
echo "detector_ua = $&detector_ua"
.endc
.end
