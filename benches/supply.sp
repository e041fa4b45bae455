* Enabled supply current of each comparator and of the whole detector
* Each comparator has its own supply source, and takes its IB from the bias generator, on a supply of its own,
* through an ammeter whose current counts in the comparator's figure. EN1 and EN2 are the comparator outputs. The
* detector's CK is held low.
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 0
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59
Vfb vfb 0 0.6

Vddi vddi 0 {vdd}
XBIAS vddi 0 pd vref ia ib bias_ok bias
Vma ia iba 0
Vmb ib ibb 0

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
let en1_ua = (i(Vma) - i(Vdda)) * 1e6
let en2_ua = (i(Vmb) - i(Vddb)) * 1e6
echo "en1_ua = $&en1_ua"
echo "en2_ua = $&en2_ua"
let detector_ua = -i(Vddd) * 1e6
echo "detector_ua = $&detector_ua"
.endc
.end
