* Supply ramp: the lowest working VDD and the release levels of BIAS_OK
* The detector with its own bias generator on one supply, PD low, VFB at VREF for the DC sweeps of VDD.
* vmin_v is the least VDD at which both trip points lie within 7 mV to 13 mV and no point of the trip
* bench's VFB sweep is decided wrongly. rise_v and fall_v are the VDD at which BIAS_OK crosses VDD/2 going up
* and going down. The margin against vmin_v and 1.08 V is worked out by crosstrip.ramp after the run.
Vdd vdd 0 {vdd}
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

* BIAS_OK's hysteresis is a latch, so ngspice's gmin and source stepping failed at some operating points, which
* then converged only by its transient fallback (the wakeup bench at ss_1v32_m40c and the ramp bench at ss_1v08_m40c,
* in signoff sim runs made while BIAS_OK was designed); seeding the latch's node at its released state lets them
* converge directly
.nodeset v(xdet.xbias.sb)=0

.control
* search state, kept in the constant plot ahead of every analysis so that each sweep's new plot still sees it
let supply = 1.08
let lowest = 1.12
let phase = 1
let done = 0
let good = 0
let good_v = 1.08
let bad_v = 0.3

* release levels: VDD up from 0.6 V and down from 1.32 V in 10 mV steps, each point solved from the one before so
* that the sweep follows the hysteresis, then again in 1 mV steps from 80 mV outside the crossing's 10 mV cell to
* 12 mV past it. BIAS_OK has one state 80 mV out, since the hysteresis is at most 35 mV at the nine corners
* (signoff sim runs of this bench). rise_v is the last rise going up and fall_v the first fall going down
dc Vdd 0.6 1.32 0.01
let okv = v(xdet.bias_ok) - v(vdd) / 2
meas dc up when okv=0 rise=last
let from = floor(up * 100 + 1e-6) / 100 - 0.08
let to = from + 0.092
set from = $&from
set to = $&to
dc Vdd $from $to 0.001
let okv = v(xdet.bias_ok) - v(vdd) / 2
meas dc up when okv=0 rise=last
set rise_v = $&up
dc Vdd 1.32 0.6 -0.01
let okv = v(xdet.bias_ok) - v(vdd) / 2
meas dc down when okv=0 fall=1
let from = ceil(down * 100 - 1e-6) / 100 + 0.08
let to = from - 0.092
set from = $&from
set to = $&to
dc Vdd $from $to -0.001
let okv = v(xdet.bias_ok) - v(vdd) / 2
meas dc down when okv=0 fall=1
set fall_v = $&down

* lowest working VDD: a run at 1.08 V, then a bisection on a 5 mV grid between the passing 1.08 V and 0.3 V,
* which is taken as failing without a run, down to one grid step; vmin_v is the least VDD that passed, resolved
* to 5 mV. A run passes when the coarse sweep decides no point wrongly and both trip points lie within 7 mV to
* 13 mV. If 1.08 V fails, the search goes up from there in 5 mV steps and prints 1.12 V when nothing passes.
while done = 0
  set now = $&supply
  alter Vdd = $now
  dc Vfb 0.3 0.9 0.001
  let offset = v(vfb) - v(vref)
  let high1 = v(en1) gt v(vdd) / 2
  let high2 = v(en2) gt v(vdd) / 2
  let wrong1 = (offset gt 0.013) * (1 - high1) + (offset lt 0.007) * high1
  let wrong2 = (offset lt -0.013) * (1 - high2) + (offset gt -0.007) * high2
  let wrong = mean(wrong1 + wrong2) * length(wrong1)
  let good = 0
  if wrong < 0.5
    * no wrong point, so each output crosses once between 6 mV and 14 mV
    let cross1 = v(en1) - v(vdd) / 2
    let cross2 = v(en2) - v(vdd) / 2
    meas dc coarse1 when cross1=0 cross=1
    meas dc coarse2 when cross2=0 cross=1
    let en1_mv = (coarse1 - 0.6) * 1000
    let en2_mv = (0.6 - coarse2) * 1000
    let need1 = abs(en1_mv - 10) gt 2
    let need2 = abs(en2_mv - 10) gt 2
    let low1 = coarse1 - 0.002
    let top1 = coarse1 + 0.002
    let low2 = coarse2 - 0.002
    let top2 = coarse2 + 0.002
    set en1_mv = $&en1_mv
    set en2_mv = $&en2_mv
    set need1 = $&need1
    set need2 = $&need2
    set low1 = $&low1
    set top1 = $&top1
    set low2 = $&low2
    set top2 = $&top2

    * resolve a crossing in 0.05 mV steps only where its 1 mV cell can hold 7 mV or 13 mV; from 8 mV to 12 mV
    * the cell, and so the fine crossing, lies inside the window
    if $need1 > 0.5
      dc Vfb $low1 $top1 0.00005
      let cross1 = v(en1) - v(vdd) / 2
      meas dc fine1 when cross1=0 cross=1
      let en1_mv = (fine1 - 0.6) * 1000
      set en1_mv = $&en1_mv
    end
    if $need2 > 0.5
      dc Vfb $low2 $top2 0.00005
      let cross2 = v(en2) - v(vdd) / 2
      meas dc fine2 when cross2=0 cross=1
      let en2_mv = (0.6 - fine2) * 1000
      set en2_mv = $&en2_mv
    end
    echo "vdd $now: en1 $en1_mv mV, en2 $en2_mv mV"
    if $en1_mv >= 7
      if $en1_mv <= 13
        if $en2_mv >= 7
          if $en2_mv <= 13
            let good = 1
          end
        end
      end
    end
  else
    echo "vdd $now: $&wrong wrong decisions"
  end

  * next VDD
  if phase = 1
    if good = 1
      let lowest = supply
      let phase = 3
    else
      let phase = 2
    end
  else
    if phase = 2
      if good = 1
        let lowest = supply
        let done = 1
      end
    else
      if good = 1
        let lowest = supply
        let good_v = supply
      else
        let bad_v = supply
      end
    end
  end
  if phase = 2
    let supply = supply + 0.005
    if supply > lowest - 0.001
      let done = 1
    end
  end
  if phase = 3
    let steps = floor((good_v - bad_v) / 0.005 + 0.5)
    if steps < 2
      let done = 1
    else
      let supply = bad_v + 0.005 * floor(steps / 2)
    end
  end
end

echo "vmin_v = $&lowest"
echo "rise_v = $rise_v"
echo "fall_v = $fall_v"
let hysteresis_mv = ($rise_v - $fall_v) * 1000
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
