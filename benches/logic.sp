* Enable and blanking logic against its Verilog model
* Written by crosstrip.logicbench (make logic-bench); do not edit. The transistor logic runs first, then
* benches/logic_model.cir replaces it with logic/detector_logic.v, compiled by vlnggen into
* build/logic/detector_logic.so (make cosim) and run through d_cosim, on the same sequence of inputs.
* Every output of both is read 10 ns before each input change, that is after every edge, and
* errors counts the outputs that differ. BLANK's falls through half its swing are also counted over each
* whole run, and blank_extra_falls is the transistor logic's count less the model's, so a glitch between the
* checks (a dip of a hazardous count decode) is counted too.
Vdd vdd 0 {vdd}
VC_A c_a 0 PWL(0 0 1200n 0 1201n {vdd} 2600n {vdd} 2601n 0 3483.33n 0 3484.33n {vdd} 3625n {vdd} 3626n 0 4816.67n 0 4817.67n {vdd} 4958.33n {vdd} 4959.33n 0 6150n 0 6151n {vdd} 6291.67n {vdd} 6292.67n 0 7483.33n 0 7484.33n {vdd} 7625n {vdd} 7626n 0 8816.67n 0 8817.67n {vdd} 8958.33n {vdd} 8959.33n 0 10150n 0 10151n {vdd} 10291.7n {vdd} 10292.7n 0 11816.7n 0 11817.7n {vdd} 11875n {vdd} 11876n 0 12483.3n 0 12484.3n {vdd} 12541.7n {vdd} 12542.7n 0 13150n 0 13151n {vdd} 13208.3n {vdd} 13209.3n 0 13816.7n 0 13817.7n {vdd} 13875n {vdd} 13876n 0 14483.3n 0 14484.3n {vdd} 14541.7n {vdd} 14542.7n 0 15150n 0 15151n {vdd} 15208.3n {vdd} 15209.3n 0)
VC_B c_b 0 PWL(0 0 800n 0 801n {vdd} 1200n {vdd} 1201n 0 1600n 0 1601n {vdd} 2400n {vdd} 2401n 0 2600n 0 2601n {vdd} 2800n {vdd} 2801n 0 4150n 0 4151n {vdd} 4291.67n {vdd} 4292.67n 0 5483.33n 0 5484.33n {vdd} 5625n {vdd} 5626n 0 6816.67n 0 6817.67n {vdd} 6958.33n {vdd} 6959.33n 0 8150n 0 8151n {vdd} 8291.67n {vdd} 8292.67n 0 9483.33n 0 9484.33n {vdd} 9625n {vdd} 9626n 0 10816.7n 0 10817.7n {vdd} 10958.3n {vdd} 10959.3n 0 12150n 0 12151n {vdd} 12208.3n {vdd} 12209.3n 0 12816.7n 0 12817.7n {vdd} 12875n {vdd} 12876n 0 13483.3n 0 13484.3n {vdd} 13541.7n {vdd} 13542.7n 0 14150n 0 14151n {vdd} 14208.3n {vdd} 14209.3n 0 14816.7n 0 14817.7n {vdd} 14875n {vdd} 14876n 0 15483.3n 0 15484.3n {vdd} 15541.7n {vdd} 15542.7n 0)
VCK ck 0 PWL(0 0 600n 0 601n {vdd} 800n {vdd} 801n 0 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0 1800n 0 1801n {vdd} 2200n {vdd} 2201n 0 2400n 0 2401n {vdd} 2800n {vdd} 2801n 0 3100n 0 3101n {vdd} 3200n {vdd} 3201n 0 3766.67n 0 3767.67n {vdd} 3866.67n {vdd} 3867.67n 0 4433.33n 0 4434.33n {vdd} 4533.33n {vdd} 4534.33n 0 5100n 0 5101n {vdd} 5200n {vdd} 5201n 0 5766.67n 0 5767.67n {vdd} 5866.67n {vdd} 5867.67n 0 6433.33n 0 6434.33n {vdd} 6533.33n {vdd} 6534.33n 0 7100n 0 7101n {vdd} 7200n {vdd} 7201n 0 7766.67n 0 7767.67n {vdd} 7866.67n {vdd} 7867.67n 0 8433.33n 0 8434.33n {vdd} 8533.33n {vdd} 8534.33n 0 9100n 0 9101n {vdd} 9200n {vdd} 9201n 0 9766.67n 0 9767.67n {vdd} 9866.67n {vdd} 9867.67n 0 10433.3n 0 10434.3n {vdd} 10533.3n {vdd} 10534.3n 0 11600n 0 11601n {vdd} 11700n {vdd} 11701n 0 11933.3n 0 11934.3n {vdd} 12033.3n {vdd} 12034.3n 0 12266.7n 0 12267.7n {vdd} 12366.7n {vdd} 12367.7n 0 12600n 0 12601n {vdd} 12700n {vdd} 12701n 0 12933.3n 0 12934.3n {vdd} 13033.3n {vdd} 13034.3n 0 13266.7n 0 13267.7n {vdd} 13366.7n {vdd} 13367.7n 0 13600n 0 13601n {vdd} 13700n {vdd} 13701n 0 13933.3n 0 13934.3n {vdd} 14033.3n {vdd} 14034.3n 0 14266.7n 0 14267.7n {vdd} 14366.7n {vdd} 14367.7n 0 14600n 0 14601n {vdd} 14700n {vdd} 14701n 0 14933.3n 0 14934.3n {vdd} 15033.3n {vdd} 15034.3n 0 15266.7n 0 15267.7n {vdd} 15366.7n {vdd} 15367.7n 0)
VPD pd 0 PWL(0 {vdd} 200n {vdd} 201n 0 2000n 0 2001n {vdd} 3000n {vdd} 3001n 0 11300n 0 11301n {vdd} 11500n {vdd} 11501n 0 14316.7n 0 14317.7n {vdd} 14336.7n {vdd} 14337.7n 0 15800n 0 15801n {vdd})
VBIAS_OK bias_ok 0 PWL(0 0 3050n 0 3051n {vdd} 11100n {vdd} 11101n 0 11550n 0 11551n {vdd} 15600n {vdd} 15601n 0)

XLOGIC vdd 0 c_a c_b ck pd bias_ok en1 en2 en enb blank logic
CEN1 en1 0 50f
CEN2 en2 0 50f
CEN en 0 50f
CENB enb 0 50f
CBLANK blank 0 50f

* Gear's method with trtol at 1, reltol at 1e-4 and 1 Tohm from every node to ground (rshunt, 1.3 pA at
* 1.32 V). Without rshunt the time step fell too small at a CK edge at ff_1v08_m40c, as it did at a trtol of
* 2 at ff_1v32_m40c and at the default trtol at ff_1v08_m40c. Steps of up to 5 ns, not 2 ns, shorten the
* idle stretches; at 20 ns, and at a reltol of 5e-4, the time step fell too small at two corners of the
* logic or of the logic_ck_dropped fault's logic. These are ngspice runs of the six-NAND flip-flops at nine
* corners made while they were designed, and every run that ended gave the same counter state and BLANK at
* every check
.option method=gear trtol=1 reltol=1e-4 rshunt=1e12

.control
* check times and the levels read there, kept in the constant plot ahead of every analysis
compose checks values 590n 790n 990n 1190n 1390n 1590n 1790n 1990n 2190n 2390n 2590n 2790n 2990n 3040n 3090n 3190n 3473.33n 3615n 3756.67n 3856.67n 4140n 4281.67n 4423.33n 4523.33n 4806.67n 4948.33n 5090n 5190n 5473.33n 5615n 5756.67n 5856.67n 6140n 6281.67n 6423.33n 6523.33n 6806.67n 6948.33n 7090n 7190n 7473.33n 7615n 7756.67n 7856.67n 8140n 8281.67n 8423.33n 8523.33n 8806.67n 8948.33n 9090n 9190n 9473.33n 9615n 9756.67n 9856.67n 10140n 10281.7n 10423.3n 10523.3n 10806.7n 10948.3n 11090n 11290n 11490n 11540n 11590n 11690n 11806.7n 11865n 11923.3n 12023.3n 12140n 12198.3n 12256.7n 12356.7n 12473.3n 12531.7n 12590n 12690n 12806.7n 12865n 12923.3n 13023.3n 13140n 13198.3n 13256.7n 13356.7n 13473.3n 13531.7n 13590n 13690n 13806.7n 13865n 13923.3n 14023.3n 14140n 14198.3n 14256.7n 14306.7n 14326.7n 14356.7n 14473.3n 14531.7n 14590n 14690n 14806.7n 14865n 14923.3n 15023.3n 15140n 15198.3n 15256.7n 15356.7n 15473.3n 15531.7n 15590n 15790n 15990n
let count = length(checks)
let index = 0
let got_en1 = vector(count)
let got_en2 = vector(count)
let got_en = vector(count)
let got_enb = vector(count)
let got_blank = vector(count)
let want_en1 = vector(count)
let want_en2 = vector(count)
let want_en = vector(count)
let want_enb = vector(count)
let want_blank = vector(count)
let got_falls = vector(1) - 1
let want_falls = vector(1) - 1

* the transistor logic
tran 0.5n 16000n 0 5n
let index = 0
while index < count
  let at = checks[index]
  set at = $&at
  meas tran supply find v(vdd) at=$at
  meas tran level find v(en1) at=$at
  let got_en1[index] = level gt supply / 2
  meas tran level find v(en2) at=$at
  let got_en2[index] = level gt supply / 2
  meas tran level find v(en) at=$at
  let got_en[index] = level gt supply / 2
  meas tran level find v(enb) at=$at
  let got_enb[index] = level gt supply / 2
  meas tran level find v(blank) at=$at
  let got_blank[index] = level gt supply / 2
  let index = index + 1
end
let got_high = v(blank) gt v(vdd) / 2
let got_last = length(got_high) - 1
let got_falls[0] = floor(0.5 + mean(got_high[0,got_last - 1] gt got_high[1,got_last]) * got_last)

* the model alone, in a circuit of its own: with d_cosim in the same run as the transistor logic the time
* step fell too small at the logic's switching in several corners of the logic_ck_dropped fault's run
* (signoff run while the bench was written). It is loaded from the project's root, where make cosim writes
* the library
cd $ROOT
source benches/logic_model.cir
tran 0.5n 16000n 0 20n
let index = 0
while index < count
  let at = checks[index]
  set at = $&at
  meas tran level find v(r_en1) at=$at
  let want_en1[index] = level gt 1 / 2
  meas tran level find v(r_en2) at=$at
  let want_en2[index] = level gt 1 / 2
  meas tran level find v(r_en) at=$at
  let want_en[index] = level gt 1 / 2
  meas tran level find v(r_enb) at=$at
  let want_enb[index] = level gt 1 / 2
  meas tran level find v(r_blank) at=$at
  let want_blank[index] = level gt 1 / 2
  let index = index + 1
end
let want_high = v(r_blank) gt 1 / 2
let want_last = length(want_high) - 1
let want_falls[0] = floor(0.5 + mean(want_high[0,want_last - 1] gt want_high[1,want_last]) * want_last)

* outputs that differ, each named with its time
let errors = 0
let index = 0
while index < count
  let at = checks[index]
  set at = $&at
  if got_en1[index] ne want_en1[index]
    let errors = errors + 1
    echo "EN1 differs at $at s"
  end
  if got_en2[index] ne want_en2[index]
    let errors = errors + 1
    echo "EN2 differs at $at s"
  end
  if got_en[index] ne want_en[index]
    let errors = errors + 1
    echo "EN differs at $at s"
  end
  if got_enb[index] ne want_enb[index]
    let errors = errors + 1
    echo "ENB differs at $at s"
  end
  if got_blank[index] ne want_blank[index]
    let errors = errors + 1
    echo "BLANK differs at $at s"
  end
  let index = index + 1
end
echo "checks = $&count"
echo "errors = $&errors"
echo "blank_falls = $&got_falls"
if got_falls ge 0
  if want_falls ge 0
    let blank_extra_falls = got_falls - want_falls
    echo "blank_extra_falls = $&blank_extra_falls"
  end
end
.endc
.end
