* Power-down supply current of each comparator, of the logic and of the whole detector
* Each comparator has its own supply source, and takes its IB from the bias generator, on a supply of its own,
* through an ammeter whose current counts in the comparator's figure; in power-down only the generator's leakage
* flows there, and the comparator's own pull-down holds IB. EN1 and EN2 are the comparator outputs. The detector's
* CK is held low.
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 {vdd}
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

* The logic alone on a supply of its own (review U1), with C_A, C_B and BIAS_OK low as the comparators and the
* bias generator hold them in power-down
Vddl vddl 0 {vdd}
Vlow low 0 0
XLOGIC vddl 0 low low ck pd low len1 len2 len lenb lblank logic
Clen1 len1 0 50f
Clen2 len2 0 50f
Clen len 0 50f
Clenb lenb 0 50f
Clblank lblank 0 50f

* 1 Tohm from every node to ground (rshunt): in power-down, with the drawn bias generator's leakage on IB, the
* operating point at a -40 C corner failed gmin and source stepping and the transient fallback ended unsettled, with
* supply currents hundreds of nA negative (signoff sim while the generator was drawn); it adds about 1.2 pA for each
* node at VDD to the figures
.option rshunt=1e12

.control
op
let en1_na = (i(Vma) - i(Vdda)) * 1e9
let en2_na = (i(Vmb) - i(Vddb)) * 1e9
echo "en1_na = $&en1_na"
echo "en2_na = $&en2_na"
let detector_na = -i(Vddd) * 1e9
echo "detector_na = $&detector_na"
let logic_na = -i(Vddl) * 1e9
echo "logic_na = $&logic_na"
.endc
.end
