* Recovery of the counter's supply VDDC after a long power-down
* The logic alone, its inputs low but PD, with VDDC at 0 V at the start (uic), as a power-down long enough for
* the counter's leakage to have drained it would leave it. PD falls at 10 ns and the header MHD recharges VDDC;
* vddc_ns is the time from PD falling to VDDC at 90 % of VDD. Inside the detector the counter's clear holds
* until BIAS_OK rises, which the wakeup bench finds 17.7 ns to 79.8 ns after PD falls.
Vdd vdd 0 {vdd}
Vca c_a 0 0
Vcb c_b 0 0
Vpd pd 0 PWL(0 {vdd} 10n {vdd} 10.05n 0)
Vok bias_ok 0 0
Vck ck 0 0
XL vdd 0 c_a c_b ck pd bias_ok en1 en2 en enb blank logic
.ic v(xl.vddc)=0
.option method=gear trtol=1 reltol=1e-4 rshunt=1e12
.control
tran 0.05n 200n 0 0.5n uic
let level = v(vdd)[0] * 0.9
set level = $&level
meas tran up when v(xl.vddc)=$level rise=1
let vddc_ns = (up - 10.05e-9) * 1e9
echo "vddc_ns = $&vddc_ns"
.endc
.end
