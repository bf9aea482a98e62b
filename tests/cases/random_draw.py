"""Primitives from a random draw that failed"""

from gunlay.mim import common_centroid

# Each capacitor's units sit in one column, so its met3 buses were only a via landing (met3.6).
MIM_ONE_COLUMN = [
    {"w": 16.145, "l": 11.49, "assignment": common_centroid({"CA": 6, "CB": 6, "CC": 6}, 3)},
    {"w": 2.71, "l": 10.355, "assignment": (("CA",),) * 4},
]

# Units at the capm.1 minimum with one capacitor to a column, which carries two trunks.
MIM_LEAST_UNIT = {"w": 1, "l": 1, "assignment": (("A", "A"),)}

# A pair and a mirror with diffusion past the latch-up reach of their rings' taps.
PAIR_PAST_REACH = {"device": "nfet_01v8", "w": 50, "l": 20, "units": 2, "pattern": "ABBA"}
MIRROR_PAST_REACH = {"device": "pfet_01v8", "w": 50, "l": 20, "cascode_l": 20, "units": (2, 2)}
