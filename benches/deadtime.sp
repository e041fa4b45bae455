* Dead time of the gate driver, IN at 1.5 MHz with 20 % and 80 % duty, 1 pF on GP and on GN
* Two periods from the first rising edge of IN, the first high for 20 % and the second for 80 % of 666.667 ns,
* with 1 ns edges. Each output crosses VDD/2 twice in each direction. rising_ns pairs each fall of GN with the
* nearest fall of GP and takes GP's time less GN's, and falling_ns pairs each rise of GP with the nearest rise of
* GN and takes GN's time less GP's; each is the least over both pairs, so an output that switches with the other
* side still on gives a negative figure. The delays run from IN at VDD/2 to each output at VDD/2 and are the
* greater over both edges, and supply_ua is the supply current averaged over the two whole periods.
Vdd vdd 0 {vdd}
Vin in 0 PWL(0 0 20n 0 21n {vdd} 153.333n {vdd} 154.333n 0 686.667n 0 687.667n {vdd} 1220n {vdd} 1221n 0)
XD vdd 0 in gp gn gate_driver
Cgp gp 0 1p
Cgn gn 0 1p
* Truncation error at trtol=1 keeps the steps around each edge short enough that the crossings stand within a few
* ps of a run with 10 ps steps, at a twentieth of its time
.option trtol=1
.control
tran 1n 1360n
let half = v(vdd)[0] / 2
set half = $&half

* Each output's crossings
meas tran gnf1 when v(gn)=$half fall=1
meas tran gnf2 when v(gn)=$half fall=2
meas tran gpf1 when v(gp)=$half fall=1
meas tran gpf2 when v(gp)=$half fall=2
meas tran gpr1 when v(gp)=$half rise=1
meas tran gpr2 when v(gp)=$half rise=2
meas tran gnr1 when v(gn)=$half rise=1
meas tran gnr2 when v(gn)=$half rise=2
meas tran iavg avg i(vdd) from=20.5n to=1353.833n

* Pair each edge with the nearest edge of the other output
let a11 = gpf1 - gnf1
let a12 = gpf2 - gnf1
let a21 = gpf1 - gnf2
let a22 = gpf2 - gnf2
let rise1 = (abs(a11) le abs(a12)) * a11 + (abs(a11) gt abs(a12)) * a12
let rise2 = (abs(a21) le abs(a22)) * a21 + (abs(a21) gt abs(a22)) * a22
let b11 = gnr1 - gpr1
let b12 = gnr2 - gpr1
let b21 = gnr1 - gpr2
let b22 = gnr2 - gpr2
let fall1 = (abs(b11) le abs(b12)) * b11 + (abs(b11) gt abs(b12)) * b12
let fall2 = (abs(b21) le abs(b22)) * b21 + (abs(b21) gt abs(b22)) * b22
let rising_ns = 1e9 * ((rise1 le rise2) * rise1 + (rise1 gt rise2) * rise2)
let falling_ns = 1e9 * ((fall1 le fall2) * fall1 + (fall1 gt fall2) * fall2)
echo "rising_ns = $&rising_ns"
echo "falling_ns = $&falling_ns"

* Delays from IN, the greater of each output's two edges
let d1 = gnf1 - 20.5e-9
let d2 = gnf2 - 687.167e-9
let gn_fall_ns = 1e9 * ((d1 gt d2) * d1 + (d1 le d2) * d2)
let d1 = gpf1 - 20.5e-9
let d2 = gpf2 - 687.167e-9
let gp_fall_ns = 1e9 * ((d1 gt d2) * d1 + (d1 le d2) * d2)
let d1 = gpr1 - 153.833e-9
let d2 = gpr2 - 1220.5e-9
let gp_rise_ns = 1e9 * ((d1 gt d2) * d1 + (d1 le d2) * d2)
let d1 = gnr1 - 153.833e-9
let d2 = gnr2 - 1220.5e-9
let gn_rise_ns = 1e9 * ((d1 gt d2) * d1 + (d1 le d2) * d2)
echo "gn_fall_ns = $&gn_fall_ns"
echo "gp_fall_ns = $&gp_fall_ns"
echo "gp_rise_ns = $&gp_rise_ns"
echo "gn_rise_ns = $&gn_rise_ns"
let supply_ua = -1e6 * iavg
echo "supply_ua = $&supply_ua"
.endc
.end
