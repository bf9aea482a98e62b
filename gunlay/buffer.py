"""Inverter chain composed of transistors"""

from .compose import Composition
from .drawing import LayoutError, Port
from .transistor import transistor

# clearance between the nfet's and the pfet's rings, and from a ring to the gate route, in nm
RING_GAP = 2500
GATE_SIDE = 1200
STAGE_GAP = 1000


def buffer(stages, n_w, p_w, l, name=None, backend=None):
    """Draw a chain of inverters, each an nfet and a pfet in their own guard rings.

    n_w and p_w are the finger widths and l the gate length in um. The pfet sits above the nfet,
    turned half a turn so that the two drains face each other, and stage k + 1 takes the output
    of stage k. The ports are IN, OUT, VDD and VSS.
    """
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 1:
        raise LayoutError(f"stages: {stages!r} is not a stage count of 1 or more")
    nfet = transistor("nfet_01v8", n_w, l, backend=backend)
    pfet = transistor("pfet_01v8", p_w, l, backend=backend)
    size = f"n{n_w:g}_p{p_w:g}_l{l:g}".replace(".", "p")
    name = f"buffer_{stages}_{size}" if name is None else name
    composition = Composition(name, ["IN", "OUT", "VDD", "VSS"], backend=backend)

    # stack the pfet above the nfet with their drains and gates on one vertical line
    n_box = nfet.drawing.extent(["tap"])
    p_box = pfet.drawing.extent(["tap", "nwell"])
    n_port, p_port = nfet.drawing.port_records, pfet.drawing.port_records
    if n_port["D"].x != n_port["G"].x or p_port["D"].x != p_port["G"].x:
        raise LayoutError("n_w: the transistors' drain and gate ports do not share a column")
    rise = n_box[3] + RING_GAP + p_box[3]
    shift = n_port["D"].x + p_port["D"].x
    left = min(n_box[0], shift - p_box[2])
    right = max(n_box[2], shift - p_box[0])
    pitch = right - left + GATE_SIDE + STAGE_GAP

    inputs = "IN"
    previous = None
    for stage in range(stages):
        output = "OUT" if stage == stages - 1 else f"N{stage + 1}"
        x = stage * pitch
        low = composition.place(nfet, f"MN{stage}", {"D": output, "G": inputs, "S": "VSS", "B": "VSS"}, x, 0)
        high = composition.place(pfet, f"MP{stage}", {"D": output, "G": inputs, "S": "VDD", "B": "VDD"},
                                 x + shift, rise, rotation=180)

        # join the drains straight up, and the gates around the left side on met2
        composition.route(low.port("D"), high.port("D"), "met2", output)
        side = x + left - GATE_SIDE
        corner = Port(f"{inputs}_corner", side, high.port("G").y, "met2", 0, "north")
        composition.route(low.port("G"), corner, "met2", inputs)
        composition.route(corner, high.port("G"), "met2", inputs)

        # tie each source to its ring, and each ring to the last stage's
        composition.route(low.port("S"), low.port("B"), "met1", "VSS", bend="vertical")
        composition.route(high.port("S"), high.port("B"), "met1", "VDD", bend="vertical")
        if previous is not None:
            composition.route(previous[0].port("B"), low.port("B"), "met1", "VSS")
            composition.route(previous[1].port("B"), high.port("B"), "met1", "VDD")

            # feed this gate from the last stage's drains, across the gap at mid-height
            middle = (previous[0].port("D").y + previous[1].port("D").y) // 2
            middle -= middle % 10
            tap = Port(f"{inputs}_tap", previous[0].port("D").x, middle, "met2", 0, "north")
            joint = Port(f"{inputs}_joint", side, middle, "met2", 0, "north")
            composition.route(tap, joint, "met2", inputs)
        else:
            composition.expose("IN", corner)
        previous = (low, high)
        inputs = output

    # label the ends and the rails
    composition.expose("OUT", previous[0].port("D"))
    composition.expose("VSS", previous[0].port("B"))
    composition.expose("VDD", previous[1].port("B"))
    title = f"{stages} inverters of nfet W={n_w} and pfet W={p_w}, L={l}, written by gunlay"
    return composition.cell(title)
