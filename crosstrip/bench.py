"""Two-comparator test set-up for the project's own ngspice runs"""

from . import spice

# PTAT voltage of the bias generator at 27 C over its 180-square rppd resistor, about 1 uA
PTAT_V = 0.047
PTAT_T0_K = 300.15


def setup(corner, netlist="comparator.spice", vfb=0.6, pd=0.0, mismatch=False):
    """Comparators A (EN1) and B (EN2) on supplies VDDA and VDDB, each fed its own bench reference current."""
    return f"""* two comparators at {corner['process']} {corner['vdd']:g} V {corner['temp']:g} C
{spice.header(corner, mismatch)}
.include {netlist}
Vdda vdda 0 {corner['vdd']:g}
Vddb vddb 0 {corner['vdd']:g}
Vpd pd 0 {pd:g}
Vhalf half 0 {corner['vdd'] / 2:g}
Vref vref 0 0.6
Vh vh 0 0.61
Vl vl 0 0.59
Vfb vfb 0 {vfb:g}
Bptat ptat 0 V = {PTAT_V:g} * (temper + 273.15) / {PTAT_T0_K:g}
Vsense ptat rtop 0
XRB rtop 0 0 rppd w=1u l=180u
Fa vdda iba Vsense 1
Fb vddb ibb Vsense 1
XA vdda 0 vh vref vref vfb iba pd en1 comparator
XB vddb 0 vfb vref vref vl ibb pd en2 comparator
Cen1 en1 0 50f
Cen2 en2 0 50f
"""


# Trip search as the trip bench makes it: 1 mV steps, then 0.05 mV steps within 2 mV of each crossing
TRIP_SEARCH = """dc Vfb 0.3 0.9 0.001
meas dc coarse1 when v(en1)=v(half) cross=1
meas dc coarse2 when v(en2)=v(half) cross=1
let low1 = coarse1 - 0.002
let top1 = coarse1 + 0.002
let low2 = coarse2 - 0.002
let top2 = coarse2 + 0.002
set low1 = $&low1
set top1 = $&top1
set low2 = $&low2
set top2 = $&top2
dc Vfb $low1 $top1 0.00005
meas dc fine1 when v(en1)=v(half) cross=1
set trip1 = $&fine1
dc Vfb $low2 $top2 0.00005
meas dc fine2 when v(en2)=v(half) cross=1
set trip2 = $&fine2
echo "trip1 = $trip1"
echo "trip2 = $trip2"
"""
