* Flip-flop timing of the enable and blanking logic
* The counter's first flip-flop (Q0) inside the whole logic, PD low, C_A and C_B low, and 50 fF on each output.
* BIAS_OK rises at 10 ns and ends the clear. CK rises at 40 ns, so Q0 rises: ff_clk_q_ns is CK to Q0, both at
* VDD/2. BIAS_OK falls at 120 ns, while CK is still high, so CLRB falls and clears Q0: ff_clear_q_ns is CLRB to
* Q0. Then a bisection on CK's high time with the clear held off: two CK pulses of that high time, 150 ns apart,
* must leave the counter at 2 (Q0 low, Q1 high, Q2 low) 50 ns after the second rising edge, and
* ff_ck_high_min_ns is the least high time that does, to 1 % between 0.1 ns and 100 ns. It is printed only when
* 100 ns counts right.
Vdd vdd 0 {vdd}
Vca c_a 0 0
Vcb c_b 0 0
Vpd pd 0 0
.param high=100n clear=120n
Vok bias_ok 0 PWL(0 0 10n 0 10.05n {vdd} {clear} {vdd} {clear + 50p} 0)
Vck ck 0 PULSE(0 {vdd} 40n 50p 50p {high} 150n)
XL vdd 0 c_a c_b ck pd bias_ok en1 en2 en enb blank logic
Cen1 en1 0 50f
Cen2 en2 0 50f
Cen en 0 50f
Cenb enb 0 50f
Cblank blank 0 50f

* Gear's method, reltol 1e-4 and 1 Tohm from every node to ground, as the logic bench runs
.option method=gear trtol=1 reltol=1e-4 rshunt=1e12

.control
* The search's vectors are made before the first analysis, so that every later plot reads and sets the same ones
let lo = 0.1e-9
let hi = 100e-9
let mid = hi
let tries = 0
let top_right = 0
let right = 0
let half = 0
let last = 0
tran 0.1n 160n 0 1n
let level = v(vdd)[0] / 2
set level = $&level
meas tran ckq trig v(ck) val=$level rise=1 targ v(xl.q0) val=$level rise=1
meas tran clrq trig v(xl.clrb) val=$level fall=1 targ v(xl.q0) val=$level fall=1
let ff_clk_q_ns = ckq * 1e9
let ff_clear_q_ns = clrq * 1e9
echo "ff_clk_q_ns = $&ff_clk_q_ns"
echo "ff_clear_q_ns = $&ff_clear_q_ns"

* Bisection on a log scale: 10 halvings of the ratio take 1e3 to under 1 %
while tries < 11
  if tries eq 0
    let mid = hi
  else
    let mid = sqrt(lo * hi)
  end
  alterparam high = $&mid
  alterparam clear = 10u
  reset
  tran 0.1n 240n 0 1n
  let last = length(v(xl.q0)) - 1
  let half = v(vdd)[last] / 2
  let right = (v(xl.q0)[last] lt half) * (v(xl.q1)[last] gt half) * (v(xl.q2)[last] lt half)
  if tries eq 0
    let top_right = right
  else
    if right
      let hi = mid
    else
      let lo = mid
    end
  end
  let tries = tries + 1
end
if top_right
  let ff_ck_high_min_ns = hi * 1e9
  echo "ff_ck_high_min_ns = $&ff_ck_high_min_ns"
else
  echo "a CK high time of 100 ns did not count two edges"
end
.endc
.end
