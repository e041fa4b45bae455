"""Sizes each generator draws"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Span:
    """A closed range of one size, with the reason for each end."""

    name: str
    low: float
    high: float
    unit: str
    why: str

    def check(self, value):
        if not self.low <= value <= self.high:
            unit = f" {self.unit}" if self.unit else ""
            raise ValueError(f"{self.name} {value:g}{unit} is outside {self.low:g} to {self.high:g}{unit} "
                             f"({self.why})")
        return value


LENGTH = Span("gate length", 0.5, 10.0, "um",
              "the gate contact fits between the diffusion straps from 0.5 um, and the lv models hold to 10 um")
FINGER_WIDTH = Span("finger width", 0.3, 10.0, "um",
                    "the long-gate style is for analog devices of 0.3 um a finger or more, and the lv models "
                    "hold to 10 um a finger")
FINGERS = Span("fingers a device", 2, 4, "",
               "two fingers make a common-centroid pair, and the plan's devices need no more than four")
RATIO = Span("device ratio", 1, 8, "",
             "a ratio of 1 is a plain pair, and past 8 each doubling of the ratioed device adds a third or less "
             "to the beta multiplier's n UT ln K")
SERIES = Span("devices in series", 1, 3, "", "three 10 um devices make the longest gate the plan may ask, 30 um")
CAP_SIDE = Span("cap_cmim unit side", 2.4, 10.0, "um",
                "under 2.4 um the kit's PCell draws a top plate of one via, 1.26 um wide, under TM1.a's 1.64 um; "
                "a larger capacitor takes more units of at most 10 um")
CAP_ROWS = Span("rows of units", 1, 3, "", "the bias decoupling and the ratioed pairs need up to three rows")
CAP_UNITS = Span("units in the two capacitors", 3, 30, "",
                 "three units are the fewest that two capacitors can share a centre with, and 30 units of 10 um "
                 "hold 4.5 pF, nine times the plan's 0.5 pF a bias line")
SHORT_LENGTH = Span("short gate length", 0.13, 0.5, "um",
                    "the kit's least gate length, up to the 0.5 um from which the long style contacts the gate "
                    "between the straps")
SHORT_WIDTH = Span("short-gate finger width", 0.15, 10.0, "um",
                   "the kit's least width, which its PCell draws with widened contact ends, to the lv models' "
                   "10 um a finger")
SHORT_FINGERS = Span("fingers a short-gate device", 1, 48, "",
                     "switches and logic need one finger, and 48 hold the gate driver's last stages, whose widest "
                     "device is 444 um")
SEGMENT_WIDTH = Span("rppd segment width", 0.5, 10.0, "um",
                      "the kit's least rppd width (Rppd.a), under which its PCell draws a wider body than asked, "
                      "up to ten times the bias resistor's 1 um")
SEGMENT_LENGTH = Span("rppd segment length", 0.5, 150.0, "um",
                      "the kit's least SalBlock length over the body (Rppd.e), up to the bias generator's R in one "
                      "segment; a longer resistor takes more segments")
SEGMENTS = Span("rppd segments", 1, 32, "",
                "one segment is a plain resistor between its dummies, and 32 of the longest segment hold 4.8 mm, "
                "eight times the bias generator's RH")
