"""Sign-off set of the primitives."""

import sys

from .buffer import buffer
from .mim import common_centroid, mim_array
from .mirror import mirror
from .pair import pair
from .transistor import transistor

DEVICES = ("nfet_01v8", "pfet_01v8")

# Each transistor sits inside its guard ring. The sizes run from the smallest
# legal device over typical analog ones and the plan's 2/4 current source to
# a wide 80/1 device in 16 fingers, the widest and longest single finger, and
# the widest 40 fingers of l = 1 um that the ring's taps cover against latch-up.
TRANSISTORS = [
    {"device": device, **size}
    for size in (
        {"w": 0.42, "l": 0.15, "fingers": 1},
        {"w": 2, "l": 0.5, "fingers": 4},
        {"w": 2, "l": 0.5, "fingers": 4, "gate_contacts": "both"},
        {"w": 1, "l": 2, "fingers": 2},
        {"w": 2, "l": 4, "fingers": 1},
        {"w": 5, "l": 1, "fingers": 16, "gate_contacts": "both"},
        {"w": 50, "l": 20, "fingers": 1},
        {"w": 28.04, "l": 1, "fingers": 40},
    )
    for device in DEVICES
]

# Common-centroid pairs from the smallest legal one to the plan's 80/1 input
# pair in 8 fingers on one row and in 16 fingers on two rows, and the op-amp's
# CMFB sense pair with its VBL side split between two drains.
PAIRS = [
    {"device": device, **size}
    for size in (
        {"w": 0.42, "l": 0.15, "units": 2, "pattern": "ABBA"},
        {"w": 2, "l": 0.5, "units": 2, "pattern": "ABBA"},
        {"w": 1, "l": 0.5, "units": 4, "pattern": "ABBA/BAAB"},
        {"w": 10, "l": 1, "units": 4, "pattern": "ABBA"},
        {"w": 5, "l": 1, "units": 8, "pattern": "ABBA/BAAB"},
        {"w": 0.5, "l": 4, "units": 2, "pattern": "ABCA"},
    )
    for device in DEVICES
]

# The mirror bench's cell between the smallest legal mirror and a long 1:2 one.
MIRROR = {"device": "nfet_01v8", "w": 1, "l": 1, "cascode_l": 0.5, "units": (2, 2)}
MIRRORS = [
    {"device": device, **size}
    for size in (
        {"w": 0.42, "l": 0.15, "cascode_l": 0.15, "units": (1, 1)},
        {key: MIRROR[key] for key in ("w", "l", "cascode_l", "units")},
        {"w": 2, "l": 4, "cascode_l": 1, "units": (2, 4)},
    )
    for device in DEVICES
]

# MIM arrays from two capacitors on 2 um units to the block's six on 10 um
# units, with Cf, Cs and Cc of each side in one common-centroid map. The last
# two keep each capacitor's units in one column, whose short buses once broke
# the met3 area rule.
BLOCK_CAPACITORS = {"CFP": 10, "CFN": 10, "CSP": 6, "CSN": 6, "CCP": 2, "CCN": 2}
MIM_ARRAYS = [
    {"w": 2, "l": 2, "assignment": common_centroid({"A": 2, "B": 2}, 2)},
    {"w": 5, "l": 5, "assignment": common_centroid({"CFP": 4, "CFN": 4, "CSP": 2, "CSN": 2, "CCP": 2, "CCN": 2}, 4)},
    {"w": 10, "l": 10, "assignment": common_centroid(BLOCK_CAPACITORS, 6)},
    {"w": 16.145, "l": 11.49, "assignment": common_centroid({"CA": 6, "CB": 6, "CC": 6}, 3)},
    {"w": 2.71, "l": 10.355, "assignment": (("CA",),) * 4},
]

# Inverter chains composed of transistor cells, the block's wordline driver among them
BUFFERS = [
    {"stages": 1, "n_w": 1, "p_w": 2, "l": 0.5},
    {"stages": 2, "n_w": 0.42, "p_w": 0.84, "l": 0.15},
]

GENERATORS = [(transistor, TRANSISTORS), (pair, PAIRS), (mirror, MIRRORS), (mim_array, MIM_ARRAYS), (buffer, BUFFERS)]
MATCHED = (pair, mirror, mim_array)


def cells(backend=None):
    """Yield every cell of the sign-off set."""
    for generator, sizes in GENERATORS:
        for parameters in sizes:
            yield generator(**parameters, backend=backend)


def matched(backend=None):
    """Yield the cells that carry a matched group."""
    for generator, sizes in GENERATORS:
        if generator in MATCHED:
            for parameters in sizes:
                yield generator(**parameters, backend=backend)


def main(argv):
    """Print the GDS paths of the matched cells, for the matching checks."""
    if argv != ["matched"]:
        print("usage: python -m gunlay.library matched", file=sys.stderr)
        return 2
    from .backend import GdstkBackend

    for cell in matched(GdstkBackend()):
        print(f"build/gds/{cell.name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
