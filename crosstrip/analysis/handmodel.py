"""Hand equations on the fitted kit file, shared by the sizing of the comparator and of the bias generator"""

import math
import re
from dataclasses import dataclass

from . import kitfit
from ..sim import spice

SLOW = "ss_1v08_m40c"
FAST = "ff_1v32_85c"
TYPICAL = "tt_1v20_27c"
VDSAT_SCALE = 0.57
VDSAT_OFFSET = 3.5
NARROW_LENGTH = 10.0
NARROW_WIDTHS_FITTED = ((0.3, "l10w0p3"), (0.5, "l10w0p5"), (10.0, "l10"))
# Switches: candidate widths, and the share of the VDS limit the hand model aims at
SWITCH_WIDTHS = tuple(round(0.3 + 0.1 * step, 1) for step in range(38))
SWITCH_AIM = 0.8


@dataclass
class Device:
    """One device or a stack of equal devices in series, sized in um."""

    kind: str
    width: float
    length: float
    fingers: int = 1
    series: int = 1

    @property
    def ratio(self):
        return self.width / (self.length * self.series)

    def gate_area(self):
        return self.width * self.length * self.series


# Mismatch coefficients of the kit, read from its own mismatch library
def mismatch(kit_root=None):
    path = (kit_root or spice.kit_root()) / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read the kit's mismatch library ({error})") from None
    values = {}
    for kind in ("nmos", "pmos"):
        for key, name in (("vt_mv_um", "delvto_mm"), ("beta_pct_um", "factuo_mm")):
            found = re.search(rf"sg13g2_lv_{kind}_{name}\s*=\s*([0-9.eE+-]+)", text)
            if not found:
                raise ValueError(f"{path}: no sg13g2_lv_{kind}_{name}")
            values[(kind, key)] = float(found.group(1)) * (1000 if key == "vt_mv_um" else 100)
    return values


class Model:
    """Hand equations on the fitted kit parameters at one corner."""

    def __init__(self, kit, corner):
        self.kit = kit
        self.corner = corner
        self.vdd = kit["corner"][corner]["vdd_v"]
        self.ut = kitfit.thermal_voltage(kit["corner"][corner]["temp_c"])

    def params(self, device):
        """The fitted table of the device's length, or at L = 10 um the narrow-width tables blended in 1/W."""
        tables = self.kit[device.kind][self.corner]
        finger = device.width / device.fingers
        if device.length != NARROW_LENGTH or finger <= NARROW_WIDTHS_FITTED[0][0]:
            return tables[kitfit.table_key(device.length, finger)]
        for (narrow, upper), (wide, lower) in zip(NARROW_WIDTHS_FITTED, NARROW_WIDTHS_FITTED[1:]):
            if finger <= wide:
                share = (1 / narrow - 1 / finger) / (1 / narrow - 1 / wide)
                low, high = tables[upper], tables[lower]
                return {key: low[key] + share * (high[key] - low[key]) if key != "temp_c" else low[key]
                        for key in low if isinstance(low[key], (int, float))}
        return tables[kitfit.table_key(device.length, finger)]

    def vgs(self, device, current, vsb=0.0):
        """|VGS| for a current, with the fitted body effect of a source above its bulk."""
        params = self.params(device)
        return float(kitfit.ekv_vgs(params, device.ratio, current)) + kitfit.vgs_shift(params, vsb)

    def inversion(self, device, current):
        return current / (self.params(device)["ispec_na"] * 1e-9 * device.ratio)

    def gm(self, device, current):
        return float(kitfit.gm_over_id(self.params(device), self.inversion(device, current))) * current

    def vdsat(self, device, current):
        """Saturation voltage in the form a 2 UT sqrt(IC + 1/4) + b UT.

        The EKV form has a = 1 and b = 3, which lies 100 mV above PSP's own vdss for the folding sources,
        so a and b are fitted to three vdss values that the saturation check printed at ss_1v08_m40c for an
        earlier draft of these sizes (a folding source, a mirror's top device and an NMOS cascode), the
        figure that check judges.
        """
        root = math.sqrt(self.inversion(device, current) + 0.25)
        return VDSAT_SCALE * 2 * self.ut * root + VDSAT_OFFSET * self.ut

    def early(self, device):
        return self.params(device)["va_v_um"] * device.length * device.series

    def cgg(self, device):
        return self.params(device)["cgg_ff_um2"] * 1e-15 * device.gate_area()

    def cdrain(self, device):
        return self.params(device)["cdrain_ff_um"] * 1e-15 * device.width

    def ron(self, device):
        return kitfit.switch(self.params(device), device.width)[0]


def log(report, text):
    if report:
        report(text)


def number(value):
    return f"{value:.4g}" if not float(value).is_integer() else f"{float(value):.1f}"
