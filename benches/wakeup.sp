* Wake-up of the detector from power-down
* The detector on one supply with its own bias generator. PD falls at 100 ns, with CK low, with VFB at VREF, then
* 10 mV past the EN1 trip point and 10 mV past the EN2 trip point, each trip point found first at the same corner
* and sample as in the trip bench. en1_us and en2_us are the times from PD release to the last change of EN1 or EN2
* after which it stays at its correct value, the latest of the three cases, each interpolated where the output
* crosses VDD/2 after its last wrong time point; a case whose output is wrong at the end of the run gives the
* whole run. bias_ok_us is the time from PD release to BIAS_OK crossing VDD/2 in the first case, and
* bias_ok_edges the number of its rising crossings there. Two more runs with VFB at VREF put CK's first rising
* edge 2 ns after BIAS_OK rises, the phase at which BLANK falls earliest, at 1.5 MHz and at 3 MHz with CK high
* for 100 ns. Each runs 7.5 periods past that edge, so that BLANK's fall is still seen should the clear end after
* it and the edge go uncounted. blank_margin_ns is the least time from the later of EN1 and EN2 being valid, over
* the three cases, to BLANK falling through VDD/2; EN1 and EN2 do not depend on CK.
Vdd vdd 0 {vdd}
Vpd pd 0 DC 0 PWL(0 {vdd} 100n {vdd} 101n 0)
Vck ck 0 DC 0 PULSE(0 0 0 1n 1n 99n 1)
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59
Vfb vfb 0 0.6

XDET vdd 0 vfb vref vh vl pd ck en1 en2 en enb blank detector
Cen1 en1 0 50f
Cen2 en2 0 50f
Cen en 0 50f
Cenb enb 0 50f
Cblank blank 0 50f

* BIAS_OK's hysteresis is a latch, so ngspice's gmin and source stepping failed at some operating points, which
* then converged only by its transient fallback (the wakeup bench at ss_1v32_m40c and the ramp bench at ss_1v08_m40c,
* in signoff sim runs made while BIAS_OK was designed); seeding the latch's node at its released state lets them
* converge directly
.nodeset v(xdet.xbias.sb)=0

* Gear's method, not the trapezoidal rule: with BIAS_OK in the generator, the trapezoidal transient at typical
* stopped in the PD release edge with its time step too small at NP, at a reltol of 1e-3 on the schematic and of
* 5e-4 with the extracted comparator, while MS3 pulls NP down (signoff sim and signoff run at the commit that added
* BIAS_OK); with Gear every corner ran on both, and the wakeup figures moved by at most 0.4 % against the
* trapezoidal runs that finished. trtol at 1, not 7: with the logic in the detector a 2 ns step took BIAS_OK's
* rise and the flip-flops' release in one, and the solution landed with the counter's first flip-flop set
* before any CK edge. reltol at 1e-4, as in the logic bench: at 5e-4 and at 2e-4 a BLANK run at one corner or
* another stopped with its time step too small at a CK edge once the bias generator was drawn in segments (ngspice
* runs while it was drawn). 1 Tohm from every node to ground: the operating point ahead of each transient is taken
* in power-down, where at ss_1v32_m40c gmin and source stepping and the transient fallback all failed (the CI run
* at the commit that wrote the mirror as parallel devices)
* gmin at 1e-13, a tenth of ngspice's default: with BLANK's flag flip-flop added to the logic, the release with VFB
* above the trip point at ss_1v08_m40c stopped with its time step too small at NP while BIAS_OK's latch switched,
* and with this gmin it ran on (signoff sim and ngspice runs of that deck made while the flag was added)
.option method=gear trtol=1 reltol=1e-4 gmin=1e-13
.option rshunt=1e12

.control
* trip points: a coarse sweep, then 0.05 mV steps within 1 mV of each crossing, which holds the 1 mV cell that
* the coarse crossing lies in
dc Vfb 0.3 0.9 0.001
meas dc coarse1 when v(en1)=v(vdd)/2 cross=1
meas dc coarse2 when v(en2)=v(vdd)/2 cross=1
let low1 = coarse1 - 0.001
let top1 = coarse1 + 0.001
let low2 = coarse2 - 0.001
let top2 = coarse2 + 0.001
set low1 = $&low1
set top1 = $&top1
set low2 = $&low2
set top2 = $&top2
dc Vfb $low1 $top1 0.00005
meas dc fine1 when v(en1)=v(vdd)/2 cross=1
let above = fine1 + 0.010
set above = $&above
dc Vfb $low2 $top2 0.00005
meas dc fine2 when v(en2)=v(vdd)/2 cross=1
let below = fine2 - 0.010
set below = $&below

* each case: VFB, then the value EN1 and EN2 must end at. Steps are limited to 4 ns, not 2 ns, to shorten the
* settled tail of each run. At 20 ns the time step fell too small during start-up at five corners, and at 10 ns
* at two (signoff sim runs while the bench was sped up); at 5 ns a BLANK run at ff_1v08_m40c stopped at a CK edge
* once the bias generator was drawn (ngspice runs while it was drawn)
set release = 100e-9
alter Vfb = 0.6
tran 2n 5.1u 0 4n
let index = vector(length(time))
let bad = abs((v(en1) gt v(vdd)/2) - 0)
let last = vecmax(index * bad)
set last = $&last
let cut = time[$last]
if vecmax(bad) = 0
  let cut = 0
end
if last < length(time) - 1
  if vecmax(bad) > 0
    let next = last + 1
    set next = $&next
    let here = v(en1)[$last] - v(vdd)[$last] / 2
    let there = v(en1)[$next] - v(vdd)[$next] / 2
    let cut = time[$last] + (time[$next] - time[$last]) * here / (here - there)
  end
end
let late = (cut - $release) * 1e6
set a1 = $&late
let bad = abs((v(en2) gt v(vdd)/2) - 0)
let last = vecmax(index * bad)
set last = $&last
let cut = time[$last]
if vecmax(bad) = 0
  let cut = 0
end
if last < length(time) - 1
  if vecmax(bad) > 0
    let next = last + 1
    set next = $&next
    let here = v(en2)[$last] - v(vdd)[$last] / 2
    let there = v(en2)[$next] - v(vdd)[$next] / 2
    let cut = time[$last] + (time[$next] - time[$last]) * here / (here - there)
  end
end
let late = (cut - $release) * 1e6
set a2 = $&late
let okv = v(xdet.bias_ok) - v(vdd) / 2
meas tran ok_at when okv=0 rise=1
let ok_us = (ok_at - $release) * 1e6
set ok_us = $&ok_us
set ok_at = $&ok_at
let high = okv gt 0
let count = length(high)
let after = high[1, count - 1]
let before = high[0, count - 2]
let edges = after gt before
let ok_edges = mean(edges) * length(edges)
set ok_edges = $&ok_edges
alter Vfb = $above
tran 2n 5.1u 0 4n
let index = vector(length(time))
let bad = abs((v(en1) gt v(vdd)/2) - 1)
let last = vecmax(index * bad)
set last = $&last
let cut = time[$last]
if vecmax(bad) = 0
  let cut = 0
end
if last < length(time) - 1
  if vecmax(bad) > 0
    let next = last + 1
    set next = $&next
    let here = v(en1)[$last] - v(vdd)[$last] / 2
    let there = v(en1)[$next] - v(vdd)[$next] / 2
    let cut = time[$last] + (time[$next] - time[$last]) * here / (here - there)
  end
end
let late = (cut - $release) * 1e6
set b1 = $&late
let bad = abs((v(en2) gt v(vdd)/2) - 0)
let last = vecmax(index * bad)
set last = $&last
let cut = time[$last]
if vecmax(bad) = 0
  let cut = 0
end
if last < length(time) - 1
  if vecmax(bad) > 0
    let next = last + 1
    set next = $&next
    let here = v(en2)[$last] - v(vdd)[$last] / 2
    let there = v(en2)[$next] - v(vdd)[$next] / 2
    let cut = time[$last] + (time[$next] - time[$last]) * here / (here - there)
  end
end
let late = (cut - $release) * 1e6
set b2 = $&late
alter Vfb = $below
tran 2n 5.1u 0 4n
let index = vector(length(time))
let bad = abs((v(en1) gt v(vdd)/2) - 0)
let last = vecmax(index * bad)
set last = $&last
let cut = time[$last]
if vecmax(bad) = 0
  let cut = 0
end
if last < length(time) - 1
  if vecmax(bad) > 0
    let next = last + 1
    set next = $&next
    let here = v(en1)[$last] - v(vdd)[$last] / 2
    let there = v(en1)[$next] - v(vdd)[$next] / 2
    let cut = time[$last] + (time[$next] - time[$last]) * here / (here - there)
  end
end
let late = (cut - $release) * 1e6
set c1 = $&late
let bad = abs((v(en2) gt v(vdd)/2) - 1)
let last = vecmax(index * bad)
set last = $&last
let cut = time[$last]
if vecmax(bad) = 0
  let cut = 0
end
if last < length(time) - 1
  if vecmax(bad) > 0
    let next = last + 1
    set next = $&next
    let here = v(en2)[$last] - v(vdd)[$last] / 2
    let there = v(en2)[$next] - v(vdd)[$next] / 2
    let cut = time[$last] + (time[$next] - time[$last]) * here / (here - there)
  end
end
let late = (cut - $release) * 1e6
set c2 = $&late

* the latest of the three cases, and never before the release
let cases1 = vector(3)
let cases2 = vector(3)
let cases1[0] = $a1
let cases1[1] = $b1
let cases1[2] = $c1
let cases2[0] = $a2
let cases2[1] = $b2
let cases2[2] = $c2
let en1_us = vecmax(cases1)
let en2_us = vecmax(cases2)
if en1_us < 0
  let en1_us = 0
end
if en2_us < 0
  let en2_us = 0
end
set en1_us = $&en1_us
set en2_us = $&en2_us
let valid_us = en1_us
if en2_us > en1_us
  let valid_us = en2_us
end
set valid_us = $&valid_us

* BLANK at each rate, CK's first rising edge 2 ns after BIAS_OK
alter Vfb = 0.6
let supply = vecmax(v(vdd))
set supply = $&supply
let first = $ok_at + 2e-9
set first = $&first
let period = 1 / 1.5e6
set period = $&period
let stop = $first + 7.5 * $period
set stop = $&stop
alter @Vck[pulse] = [ 0 $supply $first 1n 1n 99n $period ]
tran 2n $stop 0 4n
let blankv = v(blank) - v(vdd) / 2
meas tran slow_at when blankv=0 fall=1
let slow_us = (slow_at - $release) * 1e6
set slow_us = $&slow_us
let period = 1 / 3e6
set period = $&period
let stop = $first + 7.5 * $period
set stop = $&stop
alter @Vck[pulse] = [ 0 $supply $first 1n 1n 99n $period ]
tran 2n $stop 0 4n
let blankv = v(blank) - v(vdd) / 2
meas tran fast_at when blankv=0 fall=1
let fast_us = (fast_at - $release) * 1e6
set fast_us = $&fast_us
let margin_ns = ($slow_us - $valid_us) * 1000
if ($fast_us - $valid_us) * 1000 < margin_ns
  let margin_ns = ($fast_us - $valid_us) * 1000
end

echo "vref_en1_us = $a1"
echo "above_en1_us = $b1"
echo "below_en1_us = $c1"
echo "vref_en2_us = $a2"
echo "above_en2_us = $b2"
echo "below_en2_us = $c2"
echo "bias_ok_us = $ok_us"
echo "bias_ok_edges = $ok_edges"
echo "blank_1p5mhz_us = $slow_us"
echo "blank_3mhz_us = $fast_us"
echo "en1_us = $en1_us"
echo "en2_us = $en2_us"
echo "blank_margin_ns = $&margin_ns"
.endc
.end
