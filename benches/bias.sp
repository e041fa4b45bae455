* Reference currents of the bias generator, and its start-up from power-down
* The bias generator and both comparators wired as in the detector, on one supply, with an ammeter in each
* IB line. The operating point takes each source's DC value (PD low); the transient starts from its time-zero
* value (PD high, every line at its power-down rail) and releases PD at 100 ns.
Vdd vdd 0 {vdd}
Vpd pd 0 DC 0 PWL(0 {vdd} 100n {vdd} 101n 0)
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59
Vfb vfb 0 0.6

XBIAS vdd 0 pd vref iba ibb bias_ok bias
Vma iba ia 0
Vmb ibb ib 0
XA vdd 0 vh vref vref vfb ia pd en1 comparator
XB vdd 0 vfb vref vref vl ib pd en2 comparator
Cen1 en1 0 50f
Cen2 en2 0 50f

* Gear's method, not the trapezoidal rule: with BIAS_OK in the generator, the trapezoidal transient at typical
* stopped in the PD release edge with its time step too small at NP, at a reltol of 1e-3 on the schematic and of
* 5e-4 with the extracted comparator, while MS3 pulls NP down (signoff sim and signoff run at the commit that added
* BIAS_OK); with Gear every corner ran on both, and the wakeup figures moved by at most 0.4 % against the
* trapezoidal runs that finished
.option method=gear

.control
op
let iref_a_ua = i(Vma) * 1e6
let iref_b_ua = i(Vmb) * 1e6
echo "iref_a_ua = $&iref_a_ua"
echo "iref_b_ua = $&iref_b_ua"
* difference of the two lines over their mean, for the mismatch samples
let iref_diff_pct = 200 * (iref_a_ua - iref_b_ua) / (iref_a_ua + iref_b_ua)
echo "iref_diff_pct = $&iref_diff_pct"
set final_a = $&iref_a_ua
set final_b = $&iref_b_ua

* 1 us after PD release, over the operating point's current; the smaller of the two lines. The current is
* averaged over 100 ns about that time, because the trapezoidal rule leaves the ammeters' branch currents
* alternating between two values from one time step to the next (0.61 and 0.85 uA about 0.73 uA at
* ss_1v08_m40c with steps of 0.5 ns, while every node voltage stood still), and one sample picks either
tran 2n 1.2u
meas tran at_a avg i(Vma) from=1.05u to=1.15u
meas tran at_b avg i(Vmb) from=1.05u to=1.15u
let ratio_a = at_a * 1e6 / $final_a
let ratio_b = at_b * 1e6 / $final_b
let startup_ratio = ratio_a
if ratio_b < ratio_a
  let startup_ratio = ratio_b
end
echo "startup_ratio_a = $&ratio_a"
echo "startup_ratio_b = $&ratio_b"
echo "startup_ratio = $&startup_ratio"
.endc
.end
