"""Cascoded current mirror."""

from . import rules
from .drawing import Drawing, LayoutError
from .netlist import mosfet, subcircuit
from .rows import Gate, MatchedBlock, Row
from .transistor import MAX_LENGTH, MAX_WIDTH, Cell, check_parameters, to_nm

RAILS = {"nfet_01v8": "VSS", "pfet_01v8": "VDD"}


def check_units(units):
    """Stop on a unit count pair that is not two counts of 1 or more."""
    try:
        counts = tuple(units)
    except TypeError:
        counts = ()
    if len(counts) != 2 or any(not isinstance(n, int) or isinstance(n, bool) or n < 1 for n in counts):
        raise LayoutError(f"units: {units!r} is not a pair of unit counts (input, output) of 1 or more")
    return counts


def interleave(first, second):
    """Spread two unit counts evenly along a line, A for the first and B for the second."""
    order = ""
    for _ in range(first + second):
        taken_a, taken_b = order.count("A"), order.count("B")
        if taken_b == second or (taken_a < first and (taken_a + 0.5) * second <= (taken_b + 0.5) * first):
            order += "A"
        else:
            order += "B"
    return order


def unit_order(inputs, outputs):
    """Return the unit order, mirrored about the middle where the counts allow it."""
    if inputs % 2 == 0 and outputs % 2 == 0:
        half = interleave(inputs // 2, outputs // 2)
        return half + half[::-1]
    return interleave(inputs, outputs)


def mirror_row(order, width, length, cascode_length, rail):
    """Return the row: each unit stacks its mirror and cascode fingers around its drain.

    A unit reads rail, mirror gate, middle node, cascode gate, drain, cascode
    gate, middle node, mirror gate, rail, so neighbouring units share the rail.
    """
    gates = [Gate(rail, length, "bottom", dummy=True)]
    columns = [rail, rail]
    for unit in order:
        middle, drain = ("D1", "IN") if unit == "A" else ("D2", "OUT")
        gates += [Gate("IN", length, "bottom"), Gate("VC", cascode_length, "top"), Gate("VC", cascode_length, "top"), Gate("IN", length, "bottom")]
        columns += [middle, drain, middle, rail]
    gates.append(Gate(rail, length, "bottom", dummy=True))
    columns.append(rail)
    return Row(width, gates, columns)


def cell_name(device, width, length, cascode_length, counts):
    size = f"w{width / 1000:g}_l{length / 1000:g}_c{cascode_length / 1000:g}".replace(".", "p")
    return f"mirror_{device}_{size}_u{counts[0]}x{counts[1]}"


def mirror(device, w, l, cascode_l, units=(1, 1), name=None, backend=None):
    """Draw a wide-swing cascoded current mirror with end dummies in its guard ring.

    w is the finger width of all four devices, l the mirror length and
    cascode_l the cascode length, in um. units gives the input and output unit
    counts, so the ratio is units[1] / units[0]. Each unit is two mirror and two
    cascode fingers. The input IN is the gate of both mirror devices, VC the
    gate of both cascodes, and the rail is the sources and the ring.
    """
    width = to_nm("w", w, MAX_WIDTH)
    length = to_nm("l", l, MAX_LENGTH)
    cascode_length = to_nm("cascode_l", cascode_l, MAX_LENGTH)
    check_parameters(device, width, length, 1, "bottom")
    if cascode_length < rules.MIN_LENGTH[device]:
        raise LayoutError(f"cascode_l: {cascode_length / 1000} um is under the {rules.MIN_LENGTH[device] / 1000} um rule for {device}")
    counts = check_units(units)
    rail = RAILS[device]
    name = cell_name(device, width, length, cascode_length, counts) if name is None else name
    drawing = Drawing(name, backend=backend)

    # draw the row and tie its input to the mirror gates
    block = MatchedBlock(drawing, down=[rail], up=["D1", "D2", "IN", "OUT"], body=rail)
    block.add(mirror_row(unit_order(*counts), width, length, cascode_length, rail), 0)
    block.join(left=["IN"])
    block.finish("ptap" if device == "nfet_01v8" else "ntap", "mirror", ["IN", "OUT", "VC"], rail)

    # write the netlist from the same parameters
    inputs, outputs = (2 * count for count in counts)
    lines = [
        mosfet("M1", "D1", "IN", rail, rail, device, width * inputs, length, inputs),
        mosfet("M2", "D2", "IN", rail, rail, device, width * outputs, length, outputs),
        mosfet("M3", "IN", "VC", "D1", rail, device, width * inputs, cascode_length, inputs),
        mosfet("M4", "OUT", "VC", "D2", rail, device, width * outputs, cascode_length, outputs),
        mosfet("MD1", rail, rail, rail, rail, device, width, length, 1),
        mosfet("MD2", rail, rail, rail, rail, device, width, length, 1),
    ]
    title = (
        f"{device} cascoded mirror W={width / 1000:g} L={length / 1000:g} cascode L={cascode_length / 1000:g} "
        f"units {counts[0]}:{counts[1]}, written by gunlay"
    )
    return Cell(name, drawing, subcircuit(name, ("IN", "OUT", "VC", rail), lines, title))
