"""Sign-off set of the primitives."""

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


def cells(backend=None):
    """Yield every cell of the sign-off set."""
    for parameters in TRANSISTORS:
        yield transistor(**parameters, backend=backend)
