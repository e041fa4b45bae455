* Delay of the EN1 and EN2 comparators against overdrive
* The circuit is the trip bench's apart from Vfb and Vshift, which the control section steps past each trip point.
* EN1 and EN2 are read at the comparator outputs until the rows move to the drawn detector.
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}
Vpd pd 0 0
Vhalf half 0 {vdd/2}
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59

* VFB sits at VREF for the sweeps and operating points, and alter moves the level of its step
Vfb vfb 0 dc 0.6 pwl(0 0.6 500n 0.6 501n 0.6)

* Comparator B reads VFB plus Vshift, so the sweeps move both inputs. In a transient Vshift's step, on the same
* edge as Vfb's, carries B from VREF to its own level. Efbb is a poly source because with KLU a source in series
* with Vfb, a floating E source or a B source each left a 1 us transient at typical unfinished after 100 s of CPU,
* in ngspice runs made while the bench was sped up.
Vshift shift 0 dc 0 pwl(0 0 500n 0 501n 0)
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

* 1 Tohm from every node to ground (rshunt), as the trip bench takes it: the two benches share their circuit lines
* (tests/test_delay.py), and this bench's trip sweeps need dynamic gmin stepping at each flip as the trip bench's do;
* every delay at nine corners moved by 0.02 ns or less with it (signoff sim runs of the bench while it was added)
.option rshunt=1e12

.control
* find both trip points with the trip bench's sweeps
dc Vfb 0.3 0.9 0.001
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

* Sweep in 0.05 mV steps within 1 mV of each coarse crossing. The crossing lies in the same 1 mV step of the
* coarse sweep as its interpolated point, so the window holds it. The fine point lay at most 0.45 mV from the
* coarse one at the nine corners and 40 samples at typical, in runs of both benches made while they were sped up.
dc Vfb $low1 $top1 0.00005
meas dc fine1 when v(en1)=v(half) cross=1
set trip1 = $&fine1
let en1_trip_mv = (fine1 - 0.6) * 1000
echo "en1_trip_mv = $&en1_trip_mv"
dc Vfb $low2 $top2 0.00005
meas dc fine2 when v(en2)=v(half) cross=1
set trip2 = $&fine2
let en2_trip_mv = (0.6 - fine2) * 1000
echo "en2_trip_mv = $&en2_trip_mv"

* Each run steps both inputs from VREF at 500 ns with a 1 ns edge, EN1's above its trip point and EN2's below
* its own by the same overdrive, and times each EN from the middle of the edge to VDD/2.
* The runs at 0.5 mV and 1 mV last 10 us, 9.5 us after the step being 2.5 times the slowest 0.5 mV delay of
* the nine corners on the extracted comparator, 3.87 us for EN2 at ss_1v32_m40c in the signoff run at the
* commit that drew the comparator; the others last 5 us, 4.5 us after the step being three times the slowest
* 2 mV delay there, 1.45 us. Steps of up to 20 ns gave every delay within 0.04 % of steps of up to 5 ns at the
* nine corners on the extracted comparator, in half the time (signoff sim runs while the bench was sped up), and
* 5 ns had agreed with a 1 ns limit within 0.3 ns at ss_1v08_m40c and ff_1v32_85c on the schematic.

* step both inputs 0.5 mV past their trip points
let level1 = $trip1 + 0.0005
let shift = $trip2 - 0.0005 - level1
alter @vfb[pwl] = [ 0 0.6 500n 0.6 501n $&level1 ]
alter @vshift[pwl] = [ 0 0 500n 0 501n $&shift ]
tran 10n 10u 0 20n
meas tran en1_od0p5_cross when v(en1)=v(half) rise=1
meas tran en2_od0p5_cross when v(en2)=v(half) rise=1
let en1_od0p5_ns = (en1_od0p5_cross - 500.5e-9) * 1e9
let en2_od0p5_ns = (en2_od0p5_cross - 500.5e-9) * 1e9
echo "en1_od0p5_ns = $&en1_od0p5_ns"
echo "en2_od0p5_ns = $&en2_od0p5_ns"

* step both inputs 1 mV past their trip points
let level1 = $trip1 + 0.001
let shift = $trip2 - 0.001 - level1
alter @vfb[pwl] = [ 0 0.6 500n 0.6 501n $&level1 ]
alter @vshift[pwl] = [ 0 0 500n 0 501n $&shift ]
tran 10n 10u 0 20n
meas tran en1_od1_cross when v(en1)=v(half) rise=1
meas tran en2_od1_cross when v(en2)=v(half) rise=1
let en1_od1_ns = (en1_od1_cross - 500.5e-9) * 1e9
let en2_od1_ns = (en2_od1_cross - 500.5e-9) * 1e9
echo "en1_od1_ns = $&en1_od1_ns"
echo "en2_od1_ns = $&en2_od1_ns"

* step both inputs 2 mV past their trip points
let level1 = $trip1 + 0.002
let shift = $trip2 - 0.002 - level1
alter @vfb[pwl] = [ 0 0.6 500n 0.6 501n $&level1 ]
alter @vshift[pwl] = [ 0 0 500n 0 501n $&shift ]
tran 10n 5u 0 20n
meas tran en1_od2_cross when v(en1)=v(half) rise=1
meas tran en2_od2_cross when v(en2)=v(half) rise=1
let en1_od2_ns = (en1_od2_cross - 500.5e-9) * 1e9
let en2_od2_ns = (en2_od2_cross - 500.5e-9) * 1e9
echo "en1_od2_ns = $&en1_od2_ns"
echo "en2_od2_ns = $&en2_od2_ns"

* step both inputs 4 mV past their trip points
let level1 = $trip1 + 0.004
let shift = $trip2 - 0.004 - level1
alter @vfb[pwl] = [ 0 0.6 500n 0.6 501n $&level1 ]
alter @vshift[pwl] = [ 0 0 500n 0 501n $&shift ]
tran 10n 5u 0 20n
meas tran en1_od4_cross when v(en1)=v(half) rise=1
meas tran en2_od4_cross when v(en2)=v(half) rise=1
let en1_od4_ns = (en1_od4_cross - 500.5e-9) * 1e9
let en2_od4_ns = (en2_od4_cross - 500.5e-9) * 1e9
echo "en1_od4_ns = $&en1_od4_ns"
echo "en2_od4_ns = $&en2_od4_ns"

* step both inputs 10 mV past their trip points
let level1 = $trip1 + 0.01
let shift = $trip2 - 0.01 - level1
alter @vfb[pwl] = [ 0 0.6 500n 0.6 501n $&level1 ]
alter @vshift[pwl] = [ 0 0 500n 0 501n $&shift ]
tran 10n 5u 0 20n
meas tran en1_cross when v(en1)=v(half) rise=1
meas tran en2_cross when v(en2)=v(half) rise=1
let en1_ns = (en1_cross - 500.5e-9) * 1e9
let en2_ns = (en2_cross - 500.5e-9) * 1e9
echo "en1_ns = $&en1_ns"
echo "en2_ns = $&en2_ns"

* step both inputs 20 mV past their trip points
let level1 = $trip1 + 0.02
let shift = $trip2 - 0.02 - level1
alter @vfb[pwl] = [ 0 0.6 500n 0.6 501n $&level1 ]
alter @vshift[pwl] = [ 0 0 500n 0 501n $&shift ]
tran 10n 5u 0 20n
meas tran en1_od20_cross when v(en1)=v(half) rise=1
meas tran en2_od20_cross when v(en2)=v(half) rise=1
let en1_od20_ns = (en1_od20_cross - 500.5e-9) * 1e9
let en2_od20_ns = (en2_od20_cross - 500.5e-9) * 1e9
echo "en1_od20_ns = $&en1_od20_ns"
echo "en2_od20_ns = $&en2_od20_ns"
.endc
.end
