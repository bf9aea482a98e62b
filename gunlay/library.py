"""Sign-off set of the primitives."""

import sys

from .mirror import mirror
from .pair import pair
from .transistor import transistor

# Each transistor sits inside its guard ring. The sizes span the smallest
# legal device, a typical analog one and a long-channel one.
TRANSISTORS = [
    {"device": device, **size}
    for size in (
        {"w": 0.42, "l": 0.15, "fingers": 1},
        {"w": 2, "l": 0.5, "fingers": 4},
        {"w": 2, "l": 0.5, "fingers": 4, "gate_contacts": "both"},
        {"w": 1, "l": 2, "fingers": 2},
    )
    for device in ("nfet_01v8", "pfet_01v8")
]

# common-centroid pairs in one row and in two rows
PAIRS = [
    {"device": device, **size}
    for size in (
        {"w": 2, "l": 0.5, "units": 2, "pattern": "ABBA"},
        {"w": 1, "l": 0.5, "units": 4, "pattern": "ABBA/BAAB"},
    )
    for device in ("nfet_01v8", "pfet_01v8")
]

# the mirror bench's cell, and its pfet twin
MIRROR = {"device": "nfet_01v8", "w": 1, "l": 1, "cascode_l": 0.5, "units": (2, 2)}
MIRRORS = [MIRROR, {**MIRROR, "device": "pfet_01v8"}]

GENERATORS = [(transistor, TRANSISTORS), (pair, PAIRS), (mirror, MIRRORS)]
MATCHED = (pair, mirror)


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
