# Converter of the papers' load-release example, for the threshold and delay script.
# Ripple and step: "Single-event hardening design method for DC-DC converters using load transient detection"
# (title translated), Section 3 (1 mV of output ripple at 55 mA) and Section 3.1 (a VOUT rise of 21.34 mV when the
# load falls from 55 mA to 1 mA in 5 us). The papers give no figure for the opposite step, so the fall after a
# load step up is taken equal to the rise here.
# VREF and the tap: this detector's (VREF = 0.6 V, VH - VREF = VREF - VL = 10 mV).
# Compensation: the papers give no value of C_C, Vt, delta I_C, t_EA or t_RHBD. The values below are chosen for
# this example only: a 20 pF compensation capacitor, an RHBD threshold of 20 mV (Section 3.3 of the same paper says
# only that V_C and V_CS stayed within 5 mV, under Vt), 1 uA of EA output current change, 200 ns for the EA and
# 100 ns for the RHBD circuit.
ripple_mv = 1.0
step_up_mv = 21.34
step_down_mv = 21.34
vref_v = 0.6
tap_mv = 10.0
cc_pf = 20.0
vt_mv = 20.0
delta_ic_ua = 1.0
t_ea_ns = 200.0
t_rhbd_ns = 100.0
k_from = 0.3
k_to = 1.0
k_step = 0.01
