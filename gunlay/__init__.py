"""gunlay, a layout library for SKY130."""

from .drawing import Drawing, LayoutError
from .guard_ring import guard_ring
from .layers import UnknownKitError, layer_map
from .mim import mim_array
from .mirror import mirror
from .pair import pair
from .transistor import transistor

__all__ = ["Drawing", "LayoutError", "UnknownKitError", "guard_ring", "layer_map", "mim_array", "mirror", "pair", "transistor"]
