"""Op-amp layout from gunlay's primitives"""

import argparse
import re
import sys
from pathlib import Path

from gunlay import mim_array, pair, transistor
from gunlay.compose import Composition
from gunlay.drawing import LayoutError, Port
from gunlay.transistor import METAL_HALF_WIDTH

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "opamp.spice"
PORTS = ["XP", "XN", "OUTP", "OUTN", "VBL", "IBIAS", "READY", "VDD", "VSS"]

# devices drawn by the pairs and the capacitor array rather than one transistor cell each
PAIR = ("XM1A", "XM1B")
SENSE = {"SENSE1": ("XMC1", "XMC2", "XMC3"), "SENSE2": ("XMC4", "XMC5", "XMC6")}
COMPENSATION = ("XCCA", "XCCB")
GROUPED = (PAIR + COMPENSATION + ("XM1D", "XMCD1", "XMCD2")
           + tuple(name for group in SENSE.values() for name in group))

# left to right along each row, with the CMFB's nfets under its pfets
NMOS_ROW = ["XMB1", "XMB2", "XMB4", "XMB6", "XM8A", "XM2A", "PAIR", "XMT", "XM2B", "XM8B", "XMCT1", "SENSE1",
            "SENSE2", "XMCT2", "XMD2", "XMD3", "XMD4", "XMD5", "XMR1"]
PMOS_ROW = ["XMB3", "XMB3C", "XMB5", "XMB7", "XM6A", "XM5A", "XM7A", "XM7B", "XM5B", "XM6B", "XM9A", "XM9B",
            "XMCE", "XMCD", "XMD1", "XMR2"]

# distances in nm
CELL_GAP = 2000
TRACK_PITCH = 700
CHANNEL_MARGIN = 1500
LINK_PITCH = 1100
RING_CLEARANCE = 800


def devices(text):
    """Return {instance: (model, nodes, W, L, m)} of the op-amp schematic."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise LayoutError(f"schematic: can't read the device line {line!r}")
        nodes = words[1:words.index(model)]
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        found[words[0].upper()] = (model, nodes, float(values["W"]), float(values["L"]), int(values.get("m", 1)))
    return found


def cells(schematic, backend=None):
    """Return {instance: (cell, nets)} for every cell that the layout places."""
    drawn = {}
    made = {}
    for name, (model, nodes, width, length, count) in schematic.items():
        if name in GROUPED:
            continue

        # draw each size once, since a backend keeps one cell of a name
        device = model.replace("sky130_fd_pr__", "")
        key = (device, width, length, count)
        if key not in made:
            made[key] = transistor(device, width, length, count, backend=backend)
        drawn[name] = (made[key], dict(zip(("D", "G", "S", "B"), nodes)))

    # the input pair as one common-centroid pair
    first, second = (schematic[name] for name in PAIR)
    if first[2:] != second[2:] or first[1][2:] != second[1][2:]:
        raise LayoutError("schematic: the two input devices differ in size, source or body")
    units = first[4] // 2
    cell = pair("nfet_01v8", first[2], first[3], units, "ABBA/BAAB", name="opamp_input_pair", backend=backend,
                group="input_pair")
    drawn["PAIR"] = (cell, {"DA": first[1][0], "GA": first[1][1], "DB": second[1][0], "GB": second[1][1],
                            "S": first[1][2], "B": first[1][3]})

    # each CMFB sense pair as one row, its VBL half split into the two drains
    for group, names in SENSE.items():
        side, first, second = (schematic[name] for name in names)
        if first[1][1:] != second[1][1:] or first[2:] != second[2:] or side[2:4] != first[2:4]:
            raise LayoutError(f"schematic: the VBL halves of {group} differ in gate, source, body or size")
        if side[4] != first[4] + second[4] or side[1][2:] != first[1][2:]:
            raise LayoutError(f"schematic: the two sides of {group} differ in units, source or body")
        # draw a cell of its own for each, since a marker's name must differ between groups
        number = group[-1]
        cell = pair("nfet_01v8", side[2], side[3], side[4] // 2, "ABCA", name=f"opamp_sense_pair_{number}",
                    backend=backend, group=f"sense_pair_{number}")
        drawn[group] = (cell, {"DA": side[1][0], "GA": side[1][1], "DB": first[1][0], "DC": second[1][0],
                               "GB": first[1][1], "S": side[1][2], "B": side[1][3]})

    # both compensation capacitors interleaved in one array
    first, second = (schematic[name] for name in COMPENSATION)
    units = first[4]
    if second[4] != units or first[2:4] != second[2:4]:
        raise LayoutError("schematic: the two compensation capacitors differ")
    rows = (tuple("AB"[(column + row) % 2] for column in range(units)) for row in range(2))
    assignment = tuple(tuple("CCA" if unit == "A" else "CCB" for unit in row) for row in rows)
    cell = mim_array(first[2], first[3], assignment, backend=backend)
    drawn["CC"] = (cell, {"CCA_T": first[1][0], "CCA_B": first[1][1], "CCB_T": second[1][0],
                          "CCB_B": second[1][1], "VSS": "VSS"})
    return drawn


# ports of each matched group that leave for the channels, and where along its bus each leaves
MATCHED = {
    "PAIR": (("S", 0.9), ("GA", None), ("DA_1", 0.2), ("DB_1", 0.05), ("GB_1", None)),
    "SENSE1": (("S", 0.9), ("GA", None), ("DA", 0.15), ("DB", None), ("DC", None), ("GB", None)),
    "SENSE2": (("S", 0.9), ("GA", None), ("DA", 0.15), ("DB", None), ("DC", None), ("GB", None)),
}


class Channel:
    """A band of horizontal met3 tracks beside a row, one track per net, filled away from the row."""

    def __init__(self, name, edge, sign):
        self.name = name
        self.edge = edge
        self.sign = sign
        self.nets = []

    def track(self, net):
        """Return the y of a net's track, adding the track on first use."""
        if net not in self.nets:
            self.nets.append(net)
        return self.edge + self.sign * (CHANNEL_MARGIN + self.nets.index(net) * TRACK_PITCH)

    def far(self):
        """Return the y of the farthest track's outer edge."""
        return self.edge + self.sign * (CHANNEL_MARGIN + len(self.nets) * TRACK_PITCH)


def place_row(composition, drawn, names, edge, turned):
    """Place a row of cells left to right, and return {name: instance} and the row's box.

    An upright row sits on edge. A turned row is turned half a turn and hangs from edge, so that
    the rings' outer bands, where the cells' bodies are strapped together, line up."""
    placed = {}
    x = 0
    low, high = edge, edge
    for name in names:
        cell, nets = drawn[name]
        box = cell.drawing.extent(["tap", "nwell"])
        if turned:
            instance = composition.place(cell, name, nets, x + box[2], edge + box[1], rotation=180)
            low = min(low, edge - (box[3] - box[1]))
        else:
            instance = composition.place(cell, name, nets, x - box[0], edge - box[1])
            high = max(high, edge + box[3] - box[1])
        placed[name] = instance
        x += box[2] - box[0] + CELL_GAP
    return placed, (0, low, x - CELL_GAP, high)


def facing(instance, port):
    """Return "below" or "above": the side of its cell on which a port lies."""
    box = instance.transform_box(instance.cell.drawing.extent(["diff"]))
    return "below" if port.y < (box[1] + box[3]) // 2 else "above"


def stubs_of(name, instance, nets):
    """Return [(port, net)] of the ports that leave a cell for its channels."""
    found = []
    if name in MATCHED:
        bus = instance.cell.drawing.port_records

        # take the top row's buses at points apart from each other
        for port_name, fraction in MATCHED[name]:
            record = bus[port_name]
            x = record.x if fraction is None else record.x - record.width // 2 + int(record.width * fraction)
            x -= x % 10
            local = Port(port_name, x, record.y, record.layer, record.width, record.direction)
            found.append((transform_port(instance, local), nets[port_name.split("_")[0]]))
        return found
    if name == "CC":
        return found
    # leave the source bus at its last column, clear of the gate pad at the first drain
    records = instance.cell.drawing.port_records
    source = records["S"]
    x = source.x + source.width // 2 - METAL_HALF_WIDTH
    found.append((transform_port(instance, Port("S", x, source.y, "met1", source.width, "south")), nets["S"]))
    for port_name in ("D", "G"):
        found.append((instance.port(port_name), nets[port_name]))
    return found


def transform_port(instance, port):
    """Return a port given in a placed cell's coordinates, moved with the cell."""
    x, y = instance.transform(port.x, port.y)
    return Port(f"{instance.name}.{port.name}", x, y, port.layer, port.width, port.direction)


def build(backend=None, schematic_file=SCHEMATIC):
    """Return the op-amp cell, placed and routed."""
    schematic = devices(Path(schematic_file).read_text())
    drawn = cells(schematic, backend)
    composition = Composition("opamp", PORTS, backend=backend)

    # place the nfet row, then find the height of the two channels between the rows
    nmos, nmos_box = place_row(composition, drawn, NMOS_ROW, 0, False)
    below = Channel("below", nmos_box[1], -1)
    middle_low = Channel("nfet drains", nmos_box[3], 1)
    stubs = []
    for name, instance in nmos.items():
        for port, net in stubs_of(name, instance, drawn[name][1]):
            stubs.append((port, net, below if facing(instance, port) == "below" else middle_low))
    for port, net, channel in stubs:
        channel.track(net)

    # place the pfet row above, hanging from its rings' top edge
    pmos_cells = [drawn[name][0].drawing.extent(["tap", "nwell"]) for name in PMOS_ROW]
    height = max(box[3] - box[1] for box in pmos_cells)
    pmos_nets = {net for name in PMOS_ROW for key, net in drawn[name][1].items() if key == "D"}
    middle_top = middle_low.far() + 2 * CHANNEL_MARGIN + (len(pmos_nets) + 1) * TRACK_PITCH
    pmos, pmos_box = place_row(composition, drawn, PMOS_ROW, middle_top + height, True)
    middle_high = Channel("pfet drains", pmos_box[1], -1)
    above = Channel("above", pmos_box[3], 1)
    for name, instance in pmos.items():
        for port, net in stubs_of(name, instance, drawn[name][1]):
            channel = middle_high if facing(instance, port) == "below" else above
            stubs.append((port, net, channel))
            channel.track(net)
    if middle_high.far() < middle_low.far() + CHANNEL_MARGIN:
        raise LayoutError("rows: the drain channels of the two rows overlap")

    # Run each stub straight to its track on met2. A matched group's stubs start on met3 until
    # they leave its ring, because its own buses are met2.
    extents = {}
    for port, net, channel in stubs:
        y = channel.track(net)
        group = port.name.split(".")[0]
        if group in MATCHED:
            box = nmos[group].transform_box(nmos[group].cell.drawing.extent(["tap"]))
            edge = box[1] - RING_CLEARANCE if y < port.y else box[3] + RING_CLEARANCE
            waypoint = Port(f"{net}_waypoint", port.x, edge, "met2", 0, "north")
            composition.route(port, waypoint, "met3", net)
            port = waypoint
        composition.route(port, Port(f"{net}_track", port.x, y, "met3", 0, "north"), "met2", net)
        low, high = extents.get((channel.name, net), (port.x, port.x))
        extents[(channel.name, net)] = (min(low, port.x), max(high, port.x))

    # tie each source that sits on its body to the ring, and strap each row's rings together
    for row, body in ((nmos, "VSS"), (pmos, "VDD")):
        previous = None
        for name, instance in row.items():
            nets = drawn[name][1]
            if "S" in nets and nets["S"] == body and name not in MATCHED and name != "CC":
                composition.route(instance.port("S"), instance.port("B"), "met1", body, bend="vertical")
            if previous is not None:
                composition.route(previous.port("B"), instance.port("B"), "met1", body, bend="vertical")
            previous = instance

    # Link each net's tracks in different channels with a met4 vertical near the middle of its
    # own stubs, so that its tracks stay short. The links keep off every matched group, whose
    # diffusion no met2 or higher may cross, and the capacitor array's nets link right of the rows.
    channels = {channel.name: channel for channel in (below, middle_low, middle_high, above)}
    groups = [nmos[group].transform_box(nmos[group].cell.drawing.extent(["tap"])) for group in MATCHED]
    right = max(nmos_box[2], pmos_box[2]) + 2 * CHANNEL_MARGIN
    array_nets = list(dict.fromkeys(drawn["CC"][1].values()))
    positions = {}
    for port, net, _ in stubs:
        positions.setdefault(net, []).append(port.x)
    links = {}
    for net in array_nets:
        links[net] = right + len(links) * LINK_PITCH
    for net, xs in positions.items():
        names = [name for name, channel in channels.items() if net in channel.nets]
        if net in links or len(names) < 2:
            continue
        xs = sorted(xs)
        target = xs[len(xs) // 2]
        for step in range(400):
            x = target + (step + 1) // 2 * LINK_PITCH * (1 if step % 2 else -1)
            x -= x % 10
            clear = not any(box[0] - LINK_PITCH < x < box[2] + LINK_PITCH for box in groups)
            if clear and x > 0 and all(abs(x - other) >= LINK_PITCH for other in links.values()):
                links[net] = x
                break
        else:
            raise LayoutError(f"rows: no place for the link of {net}")
    for (name, net), (low, high) in extents.items():
        link = links.get(net, low)
        y = channels[name].track(net)
        composition.route(Port(f"{net}_start", min(low, link), y, "met3", 0, "north"),
                          Port(f"{net}_end", max(high, link), y, "met3", 0, "north"), "met3", net, width=300)
    for net, x in links.items():
        levels = [channels[name].track(net) for name, channel in channels.items() if net in channel.nets]
        top, bottom = max(levels), min(levels)
        for y in levels:
            composition.stack(x, y, "met3", "met4", net)
        if top > bottom:
            composition.route(Port(f"{net}_low", x, bottom, "met4", 0, "east"),
                              Port(f"{net}_high", x, top, "met4", 0, "east"), "met4", net, width=300)

    # place the capacitor array right of the links, and join each bus to its net's link on met3
    array, nets = drawn["CC"]
    box = array.drawing.extent(["met3", "met4", "capm"])
    origin = (max(links.values()) + 2 * CHANNEL_MARGIN - box[0], -box[1])
    capacitors = composition.place(array, "CC", nets, *origin)
    for port_name, net in nets.items():
        port = capacitors.port(port_name)
        left = port.x - port.width // 2 + 500
        left -= left % 10
        link = links[net]
        composition.stack(link, port.y, "met3", "met4", net)
        composition.route(Port(f"{net}_link", link, port.y, "met3", 0, "north"),
                          Port(f"{net}_bus", left, port.y, "met3", 0, "north"), "met3", net, width=300)
        levels = [channels[name].track(net) for name, channel in channels.items() if net in channel.nets]
        top, bottom = max(levels + [port.y]), min(levels + [port.y])
        composition.route(Port(f"{net}_low", link, bottom, "met4", 0, "east"),
                          Port(f"{net}_high", link, top, "met4", 0, "east"), "met4", net, width=300)

    # pin each port of the op-amp on the left end of one of its tracks
    for net in PORTS:
        name = next(name for name, channel in channels.items() if net in channel.nets)
        low, _ = extents[(name, net)]
        composition.expose(net, Port(net, low, channels[name].track(net), "met3", 300, "north"))
    title = "Fully differential two-stage op-amp of spice/opamp.spice, placed and routed by cim.opamp_layout"
    return composition.cell(title)


def net_capacitance(path, nets):
    """Return {net: F} of the extracted capacitors that touch each net, failing on an unread line."""
    from cim import spice

    try:
        found = spice.capacitors(Path(path).read_text())
    except spice.SimulationError as error:
        raise LayoutError(f"extraction: {error} in {path}") from error
    totals = {net: 0.0 for net in nets}
    for first, second, value in found:
        for net in (first, second):
            if net in totals:
                totals[net] += value
    return totals


LOOPS = {(1, 1): "reset, common", (1, -1): "reset, differential", (2, 1): "integrate, common",
         (2, -1): "integrate, differential", (3, 1): "hold, common", (3, -1): "hold, differential"}


def figures(netlist, corner, folder):
    """Return gain, unity-gain frequency, least margin and its loop, and noise of one netlist at a corner."""
    from cim import sizing, spice

    entry = spice.corner(corner)
    folder = Path(folder)
    output = spice.run(sizing.bench_deck("openloop", entry, netlist, replace={
        "meas ac gain_db find gain at = 10": "meas ac gain_db find gain at = 10\nmeas ac gain_1mhz find gain at = 1meg"}),
        folder / "openloop")
    found = {"gain_db": spice.figure(output, "gain_db"),
             "unity_mhz": 10 ** (spice.figure(output, "gain_1mhz") / 20)}
    output = spice.run(sizing.bench_deck("loop", entry, netlist), folder / "loop")
    margins = sizing.margins_printed(output)
    loop = min(margins, key=margins.get)
    found.update(pm_deg=spice.figure(output, "pm_deg"), loop=LOOPS[loop])
    output = spice.run(sizing.bench_deck("noise", entry, netlist), folder / "noise")
    found["noise_nv"] = spice.figure(output, "vn_1mhz_nv")
    return found


def compare(extracted, report, folder):
    """Write the schematic and extracted figures at every corner into an RST report."""
    from cim import spice

    rows = []
    for entry in spice.corners():
        corner = entry["name"]
        for label, netlist in (("schematic", SCHEMATIC), ("extracted", Path(extracted))):
            print(f"opamp: {corner} {label}", flush=True)
            found = figures(netlist, corner, Path(folder) / corner / label)
            rows.append((corner, label, found))
    wiring = net_capacitance(extracted, ["XP", "XN", "sn", "sp", "vcm", "tc1", "tc2", "tail"])
    lines = [
        "Op-amp after extraction",
        "=======================",
        "",
        ".. generated by python -m cim.opamp_layout --compare; do not edit",
        "",
        "The op-amp of spice/opamp.spice is laid out by cim/opamp_layout.py and extracted by",
        "``signoff extract signoff/cim_column.toml opamp``. The same openloop, loop and noise benches run",
        "on the schematic and on the extracted netlist at every corner. The unity-gain frequency is the",
        "open-loop gain at 1 MHz times 1 MHz.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Netlist",
        "     - Gain (dB)",
        "     - Unity-gain frequency (MHz)",
        "     - Least margin (deg)",
        "     - Loop",
        "     - Noise at 1 MHz (nV/sqrt(Hz))",
    ]
    for corner, label, found in rows:
        lines += [f"   * - {corner}", f"     - {label}", f"     - {found['gain_db']:.2f}",
                  f"     - {found['unity_mhz']:.1f}", f"     - {found['pm_deg']:.2f}", f"     - {found['loop']}",
                  f"     - {found['noise_nv']:.2f}"]
    lines += ["", "The common-mode loop loses most, through the wiring on VCM, the CMFB tails, TAIL and the bias",
              "lines. The extracted capacitance from each node to all others, in fF:", "", ".. list-table::",
              "   :header-rows: 1", "", "   * - Node", "     - Capacitance (fF)"]
    for net, name in (("XP", "XP"), ("XN", "XN"), ("sn", "SN, cascode source of side A"),
                      ("sp", "SP, cascode source of side B"), ("vcm", "VCM, the CMFB's control line"),
                      ("tc1", "TC1, a CMFB tail"), ("tc2", "TC2, a CMFB tail"), ("tail", "TAIL")):
        lines += [f"   * - {name}", f"     - {wiring[net] * 1e15:.1f}"]
    Path(report).write_text("\n".join(lines) + "\n")
    return rows, wiring


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=str(ROOT / "build"), help="output folder")
    parser.add_argument("--compare", action="store_true",
                        help="run the benches on the schematic and build/extracted/opamp.spice and write doc/opamp_layout.rst")
    arguments = parser.parse_args(argv)
    if arguments.compare:
        compare(ROOT / "build" / "extracted" / "opamp.spice", ROOT / "doc" / "opamp_layout.rst",
                ROOT / "build" / "opamp_compare")
        return 0
    out = Path(arguments.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    cell = build()
    cell.drawing.write(out / "gds" / "opamp.gds")
    box = cell.drawing.extent(["tap", "nwell", "met1", "met2", "met3", "met4", "capm"])
    print(f"opamp: wrote {out / 'gds' / 'opamp.gds'}, {(box[2] - box[0]) / 1000:.1f} x "
          f"{(box[3] - box[1]) / 1000:.1f} um", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
