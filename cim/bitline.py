"""Bitline capacitance and drain wiring of the column"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy

from cim import spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/cim_column.toml"
REPORT = ROOT / "doc" / "column_layout.rst"
ROWS = 16

# bias of the AC runs: both bitlines at VBL, every word line low, VCELL near its level at tt
VBL = 0.9
VCELL = 0.75
FREQUENCY = 1e6

# current of one cell, for the drop along RBL at code 16
CELL_CURRENT = 1e-6

# the plan's bitline, which the sizing study's benches place as one capacitor
PLAN_BITLINE = 28e-15

# The sum of parts repeats the AC run's own netlist piece by piece, so only the solver and the
# wiring that joins a node through a device can part them. Two percent catches a swapped bitline
# in the state where the weights are 1 and a factor of 2 anywhere.
SUM_TOLERANCE = 0.02

STATES = (("0", 0.0), ("1", None))
PORTS = (["RBL", "RBL_D"] + [f"RWL[{row}]" for row in range(ROWS)] + [f"WWL[{row}]" for row in range(ROWS)]
         + ["WBL", "WBLB", "VCELL", "VDD", "VSS"])
AREAS = ("ad", "pd", "as", "ps")


class BitlineError(RuntimeError):
    """An extraction, netlist or run that cannot be read."""


def extract(folder):
    """Extract the column with sign-off's extraction into a folder, and return the netlist's path."""
    folder = Path(folder)
    command = ["signoff", "extract", CONFIG, "column", "--out", str(folder / "signoff"), "--to",
               str(folder / "extracted")]
    print(f"bitline: {' '.join(command)}", flush=True)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BitlineError(f"signoff extract did not run: {error}") from error
    if done.returncode != 0:
        raise BitlineError(f"signoff extract exited with {done.returncode}: {(done.stdout + done.stderr)[-1000:]}")
    netlist = folder / "extracted" / "column.spice"
    if not netlist.is_file():
        raise BitlineError(f"signoff extract wrote no {netlist}")
    return netlist


def base(node):
    """Return the net of a node, whose pieces the resistance extraction names NET__piece."""
    return node.split("__")[0]


def wiring(text, nets, exclude=()):
    """Return the wiring capacitance in F from every piece of the nets to nets other than those excluded."""
    inside = set(nets)
    outside = set(exclude) | inside
    total = 0.0
    for first, second, value in spice.capacitors(text):
        for near, far in ((first, second), (second, first)):
            if base(near) in inside and base(far) not in outside:
                total += value
    return total


def devices(text):
    """Return [(nodes, parameters)] of the transistor lines of a netlist."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith("X") or not any("fet" in word for word in words):
            continue
        model = next(index for index, word in enumerate(words) if "fet" in word)
        parameters = {}
        for word in words[model + 1:]:
            name, _, value = word.partition("=")
            try:
                parameters[name.lower()] = float(value)
            except ValueError as error:
                raise BitlineError(f"can't read {word!r} in {line!r}") from error
        found.append((words[1:model], parameters))
    return found


def stack_devices(text):
    """Return {row: {"data": nodes, "access": ..., "source": ...}} of every cell's read stack, with their areas."""
    rows = {}
    for nodes, parameters in devices(text):
        drain, gate, source = (base(node) for node in nodes[:3])
        terminals = {drain, source}
        match = re.fullmatch(r"(?i)xcell(\d+)_q", gate)
        if match and any(re.fullmatch(rf"(?i)xcell{match[1]}_xstack_inner", net) for net in terminals):
            role, row = "data", int(match[1])
        elif re.fullmatch(r"(?i)RWL\[(\d+)\]", gate):
            role, row = "access", int(re.fullmatch(r"(?i)RWL\[(\d+)\]", gate)[1])
        elif gate.upper() == "VCELL" and any(re.fullmatch(r"(?i)xcell\d+_xstack_tail", net) for net in terminals):
            tail = next(net for net in terminals if re.fullmatch(r"(?i)xcell\d+_xstack_tail", net))
            role, row = "source", int(re.search(r"\d+", tail)[0])
        else:
            continue
        rows.setdefault(row, {})[role] = (nodes, parameters)
    missing = [row for row in range(ROWS) if set(rows.get(row, {})) != {"data", "access", "source"}]
    if missing:
        raise BitlineError(f"the netlist has no whole read stack in rows {missing}")
    return rows


def drain_network(text, net, drains):
    """Return the matrix of transfer resistances in Ohm between the drain nodes of a net, through its wiring.

    The net's resistors form a network whose pin node is the net's own name. Entry (i, j) is the
    voltage at drain i for 1 A into drain j, with the pin held at 0 V, so the diagonal holds each
    drain's resistance to the pin."""
    resistors = [(first, second, value) for first, second, value in spice.elements(text, "R")
                 if base(first) == net and base(second) == net]

    # number the nodes other than the pin
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} - {net})
    index = {node: number for number, node in enumerate(nodes)}
    for drain in drains:
        if drain != net and drain not in index:
            raise BitlineError(f"the drain node {drain} is not in the wiring of {net}")
    if not any(net in (first, second) for first, second, _ in resistors):
        raise BitlineError(f"no resistor of {net} reaches its pin node")

    # build the conductance matrix with the pin grounded
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for first, second, value in resistors:
        conductance = 1.0 / value
        for near, far in ((first, second), (second, first)):
            if near == net:
                continue
            matrix[index[near], index[near]] += conductance
            if far != net:
                matrix[index[near], index[far]] -= conductance
    try:
        inverse = numpy.linalg.inv(matrix)
    except numpy.linalg.LinAlgError as error:
        raise BitlineError(f"part of the wiring of {net} does not reach its pin") from error

    # keep the rows and columns of the drains, a drain on the pin itself at 0 Ohm
    picked = numpy.zeros((len(drains), len(drains)))
    for row, first in enumerate(drains):
        for column, second in enumerate(drains):
            if first != net and second != net:
                picked[row, column] = inverse[index[first], index[second]]
    if not numpy.all(numpy.isfinite(picked)) or numpy.any(picked < 0):
        raise BitlineError(f"part of the wiring of {net} does not reach its pin")
    return picked


def drain_resistances(text, net, drains):
    """Return the resistance in Ohm from the pin node of a net to each drain node."""
    return [float(value) for value in numpy.diag(drain_network(text, net, drains))]


def drain_drops(text, net, drains, current):
    """Return the voltage of each drain above the pin with every drain drawing the same current."""
    network = drain_network(text, net, drains)
    return [float(value) for value in network @ numpy.full(len(drains), current)]


def spread(values):
    """Return (least, greatest, greatest less least) of a list of numbers."""
    if not values:
        raise BitlineError("no value to spread")
    return min(values), max(values), max(values) - min(values)


def schematic():
    """Return the column's schematic as committed, with its bitcell and stack."""
    return "".join((ROOT / "spice" / f"{name}.spice").read_text() for name in ("column", "bitcell", "stack"))


def schematic_with_areas(areas):
    """Return the column's schematic, with the stack's devices given the drawn drain and source areas."""
    text = schematic()
    for role, name in (("data", "XDATA"), ("access", "XACCESS"), ("source", "XSOURCE")):
        line = re.search(rf"(?m)^{name} .*$", text)
        if not line:
            raise BitlineError(f"the stack's schematic has no device {name}")
        extra = " ".join(f"{key}={areas[role][key]:g}" for key in AREAS)
        text = text.replace(line[0], f"{line[0]} {extra}")
    return text


def deck(entry, netlist, state, quotes="extracted"):
    """Return an AC deck that drives RBL and then RBL_D and prints the capacitance of each.

    state "0" writes every latch with 0 and "1" with 1, through a nodeset on Q."""
    q = "xdut.xcell{row}_q" if quotes == "extracted" else "xdut.xcell{row}.q"
    level = 0 if state == "0" else entry["vdd"]
    nodesets = " ".join(f"v({q.format(row=row)})={level:g}" for row in range(ROWS))
    nets = ["rbl", "rbl_d"] + [f"rwl{row}" for row in range(ROWS)] + [f"wwl{row}" for row in range(ROWS)]
    nets += ["wbl", "wblb", "vcell", "vdd", "0"]
    lines = [
        "* Bitline capacitance of the column",
        spice.header(entry),
        netlist,
        f"xdut {' '.join(nets)} column",
        f"vrbl rbl 0 dc {VBL} ac 0",
        f"vrbl_d rbl_d 0 dc {VBL} ac 0",
        f"vcell vcell 0 dc {VCELL}",
        "vdd vdd 0 dc {vdd}",
        "vwbl wbl 0 dc 0",
        "vwblb wblb 0 dc {vdd}",
        *[f"vrwl{row} rwl{row} 0 dc 0" for row in range(ROWS)],
        *[f"vwwl{row} wwl{row} 0 dc 0" for row in range(ROWS)],
        f".nodeset {nodesets}",
        ".control",
    ]
    for name in ("rbl", "rbl_d"):
        lines += [f"alter @v{name}[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let c_{name} = abs(imag(i(v{name}))) / (2 * pi * {FREQUENCY:g})", f"print c_{name}",
                  f"alter @v{name}[acmag] = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_capacitances(output):
    """Return {"RBL": F, "RBL_D": F} printed by a run."""
    found = {}
    for net in ("RBL", "RBL_D"):
        try:
            value = spice.figure(output, f"c_{net.lower()}")
        except spice.SimulationError as error:
            raise BitlineError(str(error)) from error
        if not math.isfinite(value) or value <= 0:
            raise BitlineError(f"c_{net.lower()} = {value} is not a capacitance")
        found[net] = value
    return found


def row_wiring(text):
    """Return, for each row, the wiring capacitance of its stack's INNER and TAIL nodes and RBL's to its nets."""
    rows = []
    for row in range(ROWS):
        own = [f"xcell{row}_xstack_inner", f"xcell{row}_xstack_tail"]
        row_nets = {f"RWL[{row}]", f"WWL[{row}]", f"xcell{row}_q", f"xcell{row}_qb"} | set(own)
        coupling = 0.0
        for first, second, value in spice.capacitors(text):
            if {base(first), base(second)} & {"RBL"} and {base(first), base(second)} & row_nets:
                coupling += value
        rows.append({"inner": wiring(text, [own[0]]), "tail": wiring(text, [own[1]]), "rbl": coupling})
    return rows


def study(folder, corners=None):
    """Return the figures of the column's bitlines: AC capacitances, sums of parts and the spread of the rows."""
    folder = Path(folder)
    netlist = extract(folder)
    text = netlist.read_text()

    # read the drawn areas of each row's stack, which every row must share
    stacks = stack_devices(text)
    areas = {}
    for role in ("data", "access", "source"):
        values = {tuple(stacks[row][role][1].get(key) for key in AREAS) for row in range(ROWS)}
        if len(values) != 1 or None in next(iter(values)):
            raise BitlineError(f"the {role} devices differ in their drawn areas: {sorted(values)}")
        areas[role] = dict(zip(AREAS, values.pop()))
    figures = {"areas": areas, "corners": {}}

    # wiring of each bitline, and of the INNER nodes that join RBL when the weights are 1
    inner = [f"xcell{row}_xstack_inner" for row in range(ROWS)]
    figures["wiring"] = {"RBL": wiring(text, ["RBL"]), "RBL_D": wiring(text, ["RBL_D"]),
                         "inner": wiring(text, inner, exclude=["RBL"])}

    # drain resistance of every cell, and of every dummy by its place along RBL_D
    drains = [next(node for node in stacks[row]["data"][0][:3:2] if base(node) == "RBL") for row in range(ROWS)]
    dummy_drains = [node for nodes, parameters in devices(text) if base(nodes[1]) == "VSS"
                    for node in nodes[:3:2] if base(node) == "RBL_D"]
    if len(dummy_drains) != ROWS:
        raise BitlineError(f"found {len(dummy_drains)} dummy drains on RBL_D, not {ROWS}")
    figures["resistance"] = {"RBL": drain_resistances(text, "RBL", drains),
                             "RBL_D": drain_resistances(text, "RBL_D", dummy_drains)}
    figures["drops"] = drain_drops(text, "RBL", drains, CELL_CURRENT)
    figures["rows"] = row_wiring(text)

    # AC runs on the extraction, the schematic, and the schematic with the drawn areas
    sources = {"extracted": f'.include "{netlist}"', "schematic": schematic(),
               "areas": schematic_with_areas(areas)}
    for entry in spice.select(corners):
        found = {}
        for state, _ in STATES:
            for label, source in sources.items():
                print(f"bitline: {entry['name']}, weights {state}, {label}", flush=True)
                quotes = "extracted" if label == "extracted" else "schematic"
                output = spice.run(deck(entry, source, state, quotes), folder / entry["name"] / f"{label}_{state}")
                found[(label, state)] = read_capacitances(output)
        figures["corners"][entry["name"]] = found
    return figures


def sum_of_parts(figures, corner):
    """Return {(net, state): (AC figure, sum of parts, ratio)} at one corner."""
    found = figures["corners"][corner]
    wire = figures["wiring"]
    parts = {}
    for state, _ in STATES:
        for net in ("RBL", "RBL_D"):
            total = found[("areas", state)][net] + wire[net]
            if net == "RBL" and state == "1":
                total += wire["inner"]
            measured = found[("extracted", state)][net]
            parts[(net, state)] = (measured, total, total / measured)
    return parts


def check_sums(parts, tolerance=SUM_TOLERANCE):
    """Raise BitlineError when a sum of parts lies outside the tolerance of its AC figure."""
    failures = [f"{net} with weights {state} at {ratio:.4f}" for (net, state), (_, _, ratio) in sorted(parts.items())
                if not (math.isfinite(ratio) and abs(ratio - 1) <= tolerance)]
    if failures:
        raise BitlineError(f"sum of parts outside 1 +- {tolerance}: {'; '.join(failures)}")


def table(header, rows):
    """Return the lines of an RST list table."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def write_report(figures, path):
    """Write the study's figures into an RST page."""
    fF = 1e15
    wire = figures["wiring"]
    lines = [
        "Column after extraction",
        "=======================",
        "",
        ".. generated by python -m cim.bitline; do not edit",
        "",
        "The figures on this page come from the run of ``python -m cim.bitline`` that wrote it. The run",
        "extracts the column with ``signoff extract signoff/cim_column.toml column``, with wire",
        "resistance, and drives RBL and then RBL_D at 1 MHz with both bitlines at VBL (0.9 V), every",
        "word line low and VCELL at 0.75 V. The latches hold every weight at 0, or every weight at 1.",
        "",
        "Bitline capacitance",
        "-------------------",
        "",
        "Each bitline's capacitance from the AC run, in fF, on the extracted column and on the",
        "column's schematic, which has neither drain areas nor wiring. The sizing study's benches place",
        f"the plan's {PLAN_BITLINE * fF:.0f} fF on each bitline instead.",
        "",
    ]
    rows = []
    for corner, found in figures["corners"].items():
        for state, _ in STATES:
            rows.append([corner, state, f"{found[('extracted', state)]['RBL'] * fF:.2f}",
                         f"{found[('extracted', state)]['RBL_D'] * fF:.2f}",
                         f"{found[('schematic', state)]['RBL'] * fF:.2f}",
                         f"{found[('schematic', state)]['RBL_D'] * fF:.2f}"])
    lines += table(["Corner", "Weights", "RBL, extracted", "RBL_D, extracted", "RBL, schematic", "RBL_D, schematic"],
                   rows)
    lines += [
        f"The wiring alone puts {wire['RBL'] * fF:.2f} fF on RBL and {wire['RBL_D'] * fF:.2f} fF on RBL_D. The dummy",
        "column carries a met2 line on VSS where the bitcell has each write bitline, so that RBL_D has the",
        "neighbours of RBL. When a weight is 1, its data device joins the stack's INNER node to RBL,",
        f"which adds the node's junctions and {wire['inner'] * fF:.2f} fF of wiring over the 16 rows.",
        "",
        "Sum of parts",
        "------------",
        "",
        "The AC figure of the extraction is compared with the sum of its parts: the AC figure of the",
        "schematic with the drawn drain and source areas of every stack device, and the wiring",
        "capacitors of the extracted netlist that touch the bitline (and, with the weights at 1, the",
        f"INNER nodes). The study fails outside {SUM_TOLERANCE:.0%} of one.",
        "",
    ]
    rows = []
    for corner in figures["corners"]:
        for (net, state), (measured, total, ratio) in sorted(sum_of_parts(figures, corner).items()):
            rows.append([corner, net, state, f"{measured * fF:.2f}", f"{total * fF:.2f}", f"{ratio:.4f}"])
    lines += table(["Corner", "Bitline", "Weights", "AC run (fF)", "Sum of parts (fF)", "Ratio"], rows)

    # spread of the rows
    areas = figures["areas"]
    lines += [
        "Drain wiring of the 16 cells",
        "----------------------------",
        "",
        "Every row is the same drawing, moved by one row pitch. The drawn areas of the stack's devices",
        "are the same in every row.",
        "",
    ]
    lines += table(["Device", "AD (um2)", "PD (um)", "AS (um2)", "PS (um)"],
                   [[role] + [f"{areas[role][key]:g}" for key in AREAS] for role in ("data", "access", "source")])
    resistance = figures["resistance"]
    rows_found = figures["rows"]
    entries = [
        ("Resistance from the RBL pin to a cell's drain (Ohm)", resistance["RBL"], 1, 1),
        ("Resistance from the RBL_D pin to a dummy's drain (Ohm)", resistance["RBL_D"], 1, 1),
        ("Drain above the RBL pin at code 16 (mV)", figures["drops"], 1e3, 3),
        ("Wiring of a stack's INNER node (fF)", [row["inner"] for row in rows_found], fF, 4),
        ("Wiring of a stack's TAIL node (fF)", [row["tail"] for row in rows_found], fF, 4),
        ("Wiring from RBL to a row's own nets (fF)", [row["rbl"] for row in rows_found], fF, 4),
    ]
    rows = []
    for name, values, scale, places in entries:
        least, greatest, width = spread([value * scale for value in values])
        rows.append([name, f"{least:.{places}f}", f"{greatest:.{places}f}", f"{width:.{places}f}"])
    lines += table(["Figure over the 16 rows", "Least", "Greatest", "Spread"], rows)
    lines += [
        "The drain resistance grows along the bitline from its pin at the bottom of the column, and most",
        "of it lies in each drain's contacts. The drops at code 16 have every cell drawing",
        f"{CELL_CURRENT * 1e6:g} uA. The schematic assumes none of this wiring.",
        "",
    ]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    parser.add_argument("--report", default=str(REPORT), help="RST page to write")
    parser.add_argument("--folder", default=str(ROOT / "build" / "bitline"), help="run folder")
    arguments = parser.parse_args(argv)
    try:
        figures = study(arguments.folder, arguments.corner)
        for corner in figures["corners"]:
            parts = sum_of_parts(figures, corner)
            for (net, state), (measured, total, ratio) in sorted(parts.items()):
                print(f"bitline: {corner} {net} weights {state}: AC {measured * 1e15:.2f} fF, "
                      f"sum of parts {total * 1e15:.2f} fF, ratio {ratio:.4f}", flush=True)
            check_sums(parts)
    except (BitlineError, spice.SimulationError) as error:
        print(f"bitline: {error}", file=sys.stderr)
        return 1
    write_report(figures, arguments.report)
    print(f"bitline: wrote {arguments.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
