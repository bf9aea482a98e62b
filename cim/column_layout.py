"""Bitcell and column layout"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from gunlay import rules
from gunlay.compose import Composition
from gunlay.contacts import fit
from gunlay.drawing import Drawing, LayoutError
from gunlay.netlist import mosfet, subcircuit
from gunlay.transistor import Cell

ROOT = Path(__file__).resolve().parent.parent
STACK_SCHEMATIC = ROOT / "spice" / "stack.spice"
BITCELL_SCHEMATIC = ROOT / "spice" / "bitcell.spice"

ROWS = 16
BITCELL_PORTS = ["RBL", "RWL", "WWL", "WBL", "WBLB", "VCELL", "VDD", "VSS"]
COLUMN_PORTS = (["RBL", "RBL_D"] + [f"RWL[{row}]" for row in range(ROWS)] + [f"WWL[{row}]" for row in range(ROWS)]
                + ["WBL", "WBLB", "VCELL", "VDD", "VSS"])

# contacts and their enclosures, in nm
CONTACT = rules.LICON_1_SIZE
HALF = CONTACT // 2
CONTACT_SPACE = rules.MCON_2_SPACE
LI_OVER = rules.LI_5_LICON_ENCLOSURE_ONE_WAY
# Make a contact's li1 pad 350 nm long, so that its area clears li.6 at the least width.
LI_PAD = 350
MCON_OVER = rules.MET1_4_MCON_ENCLOSURE
VIA = rules.VIA_1A_SIZE
BITLINE_WIDTH = VIA + 2 * rules.MET2_4_VIA_ENCLOSURE
PAD_HALF_WIDTH = BITLINE_WIDTH // 2
PAD_HALF_HEIGHT = VIA // 2 + rules.VIA_5A_MET1_ENCLOSURE_ONE_WAY
NPC_OVER = rules.LICON_15_NPC_ENCLOSURE
IMPLANT_OVER = rules.NSDM_5A_DIFF_ENCLOSURE

# Space the latch's gates 340 nm from its contact columns, the least that keeps the li1 that
# crosses from one storage node to the other node's gate contact li.3 clear of the first node's strap.
LATCH_GATE_OFFSET = 340

# Leave 300 nm of uncontacted diffusion between the stack's gates, so that the access gate's
# contact pad keeps poly.2 from the source gate beside it and from the data gate's end above it.
SERIES_GAP = 300

# heights of the bands and rows, in nm from the bottom of a row
TAP_HEIGHT = CONTACT + 2 * 30
TRACK_OVER = MCON_OVER
RAIL_HEIGHT = 310
LEFT_MARGIN = 150

# Start the p-tap band 150 nm up, so that its implant stays inside the row and the row
# below's n-well keeps difftap.11 from it.
PTAP_LOW = 150

# Leave 600 nm between the stack and the latch's nfets for the Q gate's contact, which keeps
# licon.14 from both strips and its npc more than 0.1 um from both rows of gates.
STACK_TO_LATCH = 600

# Leave 660 nm between the latch's nfets and pfets for the QB gate's contact and the n-well's
# edge, which keeps difftap.9 from the nfets and difftap.8 around the pfets.
LATCH_GAP = 660

# Keep the VCELL contacts 200 nm inside the source gate, so that their li1 keeps li.3 from the
# li1 that runs down from the stack's VSS contact.
VCELL_CONTACT_INSET = 200

# widths of the column's supply straps, in nm
STRAP_WIDTHS = {"VCELL": 300, "VSS": 800, "VDD": 600}


@dataclass(frozen=True)
class Sizes:
    """Widths and lengths in nm that the drawing takes from the schematics."""

    stack_width: int
    data_length: int
    access_length: int
    source_length: int
    n_width: int
    p_width: int
    latch_length: int


def nm(value):
    """Return a length in um as nm on the grid, refusing one off it."""
    nanometres = round(value * 1000)
    if abs(value * 1000 - nanometres) > 1e-6 or nanometres % rules.GRID:
        raise LayoutError(f"schematic: {value} um is off the {rules.GRID} nm grid")
    return nanometres


def device_lines(text):
    """Return {instance: (model, nodes, W, L)} of the kit devices of a netlist, skipping subcircuit instances."""
    found = {}
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        values = dict(re.findall(r"(\w+)=([\d.]+)", line))
        if "W" not in values or "L" not in values:
            raise LayoutError(f"schematic: can't read W and L in {line!r}")
        found[words[0].upper()] = (model, words[1:words.index(model)], float(values["W"]), float(values["L"]))
    return found


def read_sizes(stack_text, bitcell_text):
    """Return the Sizes of the stack and the latch, refusing any the drawing cannot take."""
    stack = device_lines(stack_text)
    latch = device_lines(bitcell_text)
    for name in ("XDATA", "XACCESS", "XSOURCE"):
        if name not in stack:
            raise LayoutError(f"schematic: the stack has no device {name}")
    for name in ("XPULLDOWNQ", "XPULLDOWNQB", "XPULLUPQ", "XPULLUPQB", "XWRITEQ", "XWRITEQB"):
        if name not in latch:
            raise LayoutError(f"schematic: the bitcell has no device {name}")

    # the three stack devices share one strip, and the inverters share their gate lines with the data gate
    widths = {stack[name][2] for name in ("XDATA", "XACCESS", "XSOURCE")}
    if len(widths) != 1:
        raise LayoutError(f"schematic: the stack's devices differ in width ({sorted(widths)}), but share one strip")
    n_widths = {latch[name][2] for name in ("XPULLDOWNQ", "XPULLDOWNQB", "XWRITEQ", "XWRITEQB")}
    p_widths = {latch[name][2] for name in ("XPULLUPQ", "XPULLUPQB")}
    lengths = {latch[name][3] for name in latch} | {stack["XDATA"][3]}
    if len(n_widths) != 1 or len(p_widths) != 1:
        raise LayoutError("schematic: the latch's nfets or pfets differ in width, but each kind shares one strip")
    if len(lengths) != 1:
        raise LayoutError(f"schematic: the latch and data devices differ in length ({sorted(lengths)}), "
                          "but the inverters' gate lines are the data gate")
    return Sizes(nm(widths.pop()), nm(stack["XDATA"][3]), nm(stack["XACCESS"][3]), nm(stack["XSOURCE"][3]),
                 nm(n_widths.pop()), nm(p_widths.pop()), nm(lengths.pop()))


class Plan:
    """Positions in nm of every part of a row, from the sizes.

    x is 0 at the stack's VSS contact, where the dummy stack meets the bitcell, and grows toward RBL.
    y is 0 at the bottom of the row."""

    def __init__(self, sizes):
        self.sizes = sizes

        # stack, from its VSS contact to RBL
        self.source = (HALF + rules.LICON_11_GATE_SPACE, HALF + rules.LICON_11_GATE_SPACE + sizes.source_length)
        self.access = (self.source[1] + SERIES_GAP, self.source[1] + SERIES_GAP + sizes.access_length)
        self.data = (self.access[1] + SERIES_GAP, self.access[1] + SERIES_GAP + sizes.data_length)
        self.bitline = self.data[1] + rules.LICON_11_GATE_SPACE + HALF
        diffusion_over = HALF + rules.LICON_5C_DIFF_ENCLOSURE_ONE_WAY
        self.stack_x = (-diffusion_over, self.bitline + diffusion_over)
        self.access_x = (self.access[0] + self.access[1]) // 2

        # latch columns, with the data gate as the gate line of the QB inverter
        offset = max(LATCH_GATE_OFFSET, HALF + rules.LICON_11_GATE_SPACE + sizes.latch_length // 2)
        data_centre = (self.data[0] + self.data[1]) // 2
        self.middle = data_centre - offset
        self.columns = {name: self.middle + step * offset
                        for name, step in (("WBL", -4), ("Q", -2), ("VSS", 0), ("QB", 2), ("WBLB", 4))}
        self.gates = {name: self.middle + step * offset for name, step in
                      (("WWL_LEFT", -3), ("QB_GATE", -1), ("Q_GATE", 1), ("WWL_RIGHT", 3))}
        self.n_x = (self.columns["WBL"] - diffusion_over, self.columns["WBLB"] + diffusion_over)
        self.p_x = (self.columns["Q"] - diffusion_over, self.columns["QB"] + diffusion_over)

        # rows below the stack: VSS rail, VCELL track, RWL track, each clear of the last by met1.2
        self.ptap = (PTAP_LOW, PTAP_LOW + TAP_HEIGHT)
        track_half = self.track((0, CONTACT))[1] - CONTACT // 2
        vcell = max(rules.snap(self.ptap[1] + IMPLANT_OVER + rules.LICON_9_POLY_CONTACT_TO_PSDM),
                    self.rail(self.ptap)[1] + rules.MET1_2_SPACE + track_half - CONTACT // 2)
        self.vcell_contact = (vcell, vcell + CONTACT)
        rwl = self.track(self.vcell_contact)[1] + rules.MET1_2_SPACE + track_half - CONTACT // 2
        self.rwl_contact = (rwl, rwl + CONTACT)

        # Keep the stack licon.14 above the RWL contact, and its drain's met1 pad clear of the RWL track.
        low = max(self.rwl_contact[1] + rules.LICON_14_POLY_CONTACT_TO_DIFF,
                  self.track(self.rwl_contact)[1] + rules.MET1_2_SPACE + PAD_HALF_HEIGHT - sizes.stack_width // 2)
        low = rules.snap(low)
        self.stack = (low, low + sizes.stack_width)
        self.n_strip = (self.stack[1] + STACK_TO_LATCH, self.stack[1] + STACK_TO_LATCH + sizes.n_width)
        self.p_strip = (self.n_strip[1] + LATCH_GAP, self.n_strip[1] + LATCH_GAP + sizes.p_width)
        self.nwell_low = self.n_strip[1] + (LATCH_GAP + rules.DIFFTAP_9_NDIFF_NWELL_SPACE
                                           - rules.DIFFTAP_8_NWELL_PDIFF_ENCLOSURE) // 2
        self.nwell_low -= self.nwell_low % rules.GRID
        self.q_contact = self.middle_contact(self.stack[1], self.n_strip[0])
        self.qb_contact = self.middle_contact(self.n_strip[1], self.p_strip[0])

        # word line row above the pfets, clear of their implant by licon.9, then the n-tap band
        wwl = rules.snap(self.p_strip[1] + IMPLANT_OVER + rules.LICON_9_POLY_CONTACT_TO_PSDM)
        self.wwl_contact = (wwl, wwl + CONTACT)
        ntap = max(self.wwl_contact[1] + NPC_OVER + rules.LICON_13_TAP_CONTACT_TO_NPC - (TAP_HEIGHT - CONTACT) // 2,
                   self.track(self.wwl_contact)[1] + rules.MET1_2_SPACE + (RAIL_HEIGHT - TAP_HEIGHT) // 2)
        ntap = rules.snap(ntap)
        self.ntap = (ntap, ntap + TAP_HEIGHT)
        self.nwell_high = self.ntap[1] + rules.DIFFTAP_10_NWELL_NTAP_ENCLOSURE

        # Make the row tall enough for the next row's p-tap, implant and rail to clear this row's top.
        self.height = rules.snap(max(
            self.nwell_high + rules.DIFFTAP_11_PTAP_NWELL_SPACE - self.ptap[0],
            self.ntap[1] + rules.DIFFTAP_3_SPACE - self.ptap[0],
            self.ntap[1] + IMPLANT_OVER - (self.ptap[0] - IMPLANT_OVER),
            self.rail(self.ntap)[1] + rules.MET1_2_SPACE - self.rail(self.ptap)[0],
        ))
        self.bitcell_width = rules.snap(self.n_x[1] + rules.DIFFTAP_3_SPACE)

    @staticmethod
    def middle_contact(low, high):
        """Return the bottom and top of a contact centred between two strips."""
        bottom = (low + high - CONTACT) // 2
        bottom -= bottom % rules.GRID
        return bottom, bottom + CONTACT

    def rail(self, band):
        """Return the bottom and top of the met1 rail over a tap band."""
        middle = (band[0] + band[1]) // 2
        return middle - RAIL_HEIGHT // 2, middle + RAIL_HEIGHT // 2

    def track(self, contact):
        """Return the bottom and top of a met1 track over a contact row, tall enough for a via."""
        half = max(CONTACT // 2 + TRACK_OVER, BITLINE_WIDTH // 2 + 5)
        middle = (contact[0] + contact[1]) // 2
        return middle - half, middle + half


def contact_stack(drawing, x, y, layers):
    """Draw licon, mcon or via squares centred on a point, one for each layer named."""
    sizes = {"licon": CONTACT, "mcon": CONTACT, "via": VIA}
    for layer in layers:
        half = sizes[layer] // 2
        drawing.rect(layer, (x - half, y - half, x + half, y + half))


def li_pad(drawing, x, y, across=False):
    """Draw an li1 pad over a contact at a point, long in y unless across is set."""
    long = LI_PAD // 2
    if across:
        drawing.rect("li1", (x - long, y - HALF, x + long, y + HALF))
    else:
        drawing.rect("li1", (x - HALF, y - long, x + HALF, y + long))


def poly_contact(drawing, x, contact, across=False):
    """Draw a poly pad with a licon, its li1 pad and its npc, at x over a contact row."""
    y = (contact[0] + contact[1]) // 2
    wide = CONTACT // 2 + rules.LICON_8A_POLY_ENCLOSURE_ONE_WAY
    narrow = CONTACT // 2 + rules.LICON_8_POLY_ENCLOSURE
    half_x, half_y = (wide, narrow) if across else (narrow, wide)
    drawing.rect("poly", (x - half_x, y - half_y, x + half_x, y + half_y))
    contact_stack(drawing, x, y, ["licon"])
    li_pad(drawing, x, y, across)
    npc = HALF + NPC_OVER
    drawing.rect("npc", (x - npc, y - npc, x + npc, y + npc))


def diffusion_contacts(drawing, xs, strip):
    """Draw a licon and an li1 pad at each column of a diffusion strip, and return their centre y."""
    ys = fit(strip[0], strip[1], CONTACT, CONTACT_SPACE, rules.LICON_5A_DIFF_ENCLOSURE)
    low, high = ys[0], ys[-1] + CONTACT
    for x in xs:
        for y in ys:
            drawing.rect("licon", (x - HALF, y, x + HALF, y + CONTACT))
        pad = max(high - low + 2 * LI_OVER, LI_PAD)
        middle = (low + high) // 2
        drawing.rect("li1", (x - HALF, middle - pad // 2, x + HALF, middle + pad // 2))
    return (low + high) // 2


def bitline_contact(drawing, plan, net):
    """Draw the mcon, met1 pad, via and the full-height met2 line of a bitline over the stack's drain."""
    y = (plan.stack[0] + plan.stack[1]) // 2
    x = plan.bitline
    contact_stack(drawing, x, y, ["mcon", "via"])
    drawing.rect("met1", (x - PAD_HALF_WIDTH, y - PAD_HALF_HEIGHT, x + PAD_HALF_WIDTH, y + PAD_HALF_HEIGHT))
    line = (x - BITLINE_WIDTH // 2, 0, x + BITLINE_WIDTH // 2, plan.height)
    drawing.rect("met2", line)
    return line


def stack(plan, backend=None):
    """Draw the read stack: data, access and current-source devices on one strip, and return the cell.

    The data gate is drawn over the strip only. The bitcell continues it as the latch's gate line,
    and the dummy stack ties it to the access gate below the strip."""
    sizes = plan.sizes
    drawing = Drawing("stack", backend=backend)

    # strip and its implant
    low, high = plan.stack
    drawing.rect("diff", (plan.stack_x[0], low, plan.stack_x[1], high))
    drawing.rect("nsdm", (plan.stack_x[0] - IMPLANT_OVER, low - IMPLANT_OVER,
                          plan.stack_x[1] + IMPLANT_OVER, high + IMPLANT_OVER))

    # Run the source gate down over the VCELL row and contact it there, away from the access gate.
    end = rules.POLY_8_GATE_EXTENSION
    drawing.rect("poly", (plan.source[0], plan.vcell_contact[0] - rules.LICON_8_POLY_ENCLOSURE,
                          plan.source[1], high + end))
    drawing.rect("poly", (plan.access[0], plan.rwl_contact[0], plan.access[1], high + end))
    drawing.rect("poly", (plan.data[0], low - end, plan.data[1], high + end))

    # VCELL contacts along the source gate, strapped in li1 and met1
    xs = fit(plan.source[0], plan.source[1], CONTACT, CONTACT_SPACE, VCELL_CONTACT_INSET)
    middle = (plan.vcell_contact[0] + plan.vcell_contact[1]) // 2
    for x in xs:
        contact_stack(drawing, x + HALF, middle, ["licon", "mcon"])
    drawing.rect("li1", (xs[0] - LI_OVER, plan.vcell_contact[0], xs[-1] + CONTACT + LI_OVER, plan.vcell_contact[1]))
    track = plan.track(plan.vcell_contact)
    drawing.rect("met1", (-LEFT_MARGIN, track[0], plan.source[1], track[1]))

    # access gate contact, which the bitcell takes to RWL and the dummy to VSS
    poly_contact(drawing, plan.access_x, plan.rwl_contact)
    npc = HALF + NPC_OVER
    drawing.rect("npc", (xs[0] - npc + HALF, plan.vcell_contact[0] - NPC_OVER,
                         plan.access_x + npc, plan.rwl_contact[1] + NPC_OVER))

    # drain and source contacts, and the source's li1 down to the p-tap band
    y = diffusion_contacts(drawing, [0, plan.bitline], plan.stack)
    drawing.rect("li1", (-HALF, plan.ptap[0], HALF, y))

    # netlist from the sizes
    lines = [
        mosfet("DATA", "RBL", "Q", "INNER", "VSS", "nfet_01v8", sizes.stack_width, sizes.data_length, 1),
        mosfet("ACCESS", "INNER", "RWL", "TAIL", "VSS", "nfet_01v8", sizes.stack_width, sizes.access_length, 1),
        mosfet("SOURCE", "TAIL", "VCELL", "VSS", "VSS", "nfet_01v8", sizes.stack_width, sizes.source_length, 1),
    ]
    netlist = subcircuit("stack", ["RBL", "RWL", "Q", "VCELL", "VSS"], lines, "Read stack, written by cim.column_layout")
    return Cell("stack", drawing, netlist)


def bands(drawing, plan, left, right, parts=("ptap", "ntap"), shift=0):
    """Draw the p-tap band with the VSS rail and the n-tap band in its n-well with the VDD rail.

    The bands run from left to right, moved up by shift. Their contacts keep LEFT_MARGIN from both
    ends, so that two cells that meet at an end never put contacts closer than their spacing."""
    xs = fit(left, right, CONTACT, CONTACT_SPACE, LEFT_MARGIN)
    for part in parts:
        band = plan.ptap if part == "ptap" else plan.ntap
        low, high = band[0] + shift, band[1] + shift
        drawing.rect("tap", (left, low, right, high))
        drawing.rect("li1", (left, low, right, high))
        rail = plan.rail(band)
        drawing.rect("met1", (left, rail[0] + shift, right, rail[1] + shift))
        y = (low + high) // 2
        for x in xs:
            contact_stack(drawing, x + HALF, y, ["licon", "mcon"])
        implant = "psdm" if part == "ptap" else "nsdm"
        drawing.rect(implant, (left - IMPLANT_OVER, low - IMPLANT_OVER, right + IMPLANT_OVER, high + IMPLANT_OVER))
        if part == "ntap":
            well = rules.DIFFTAP_10_NWELL_NTAP_ENCLOSURE
            drawing.rect("nwell", (left - well, plan.nwell_low + shift, right + well, plan.nwell_high + shift))


def latch(drawing, plan):
    """Draw the 6T latch over the stack, with its gate lines, cross-coupling and write contacts."""
    sizes = plan.sizes
    columns, gates = plan.columns, plan.gates

    # strips, implants and the n-well of the pfets
    n_low, n_high = plan.n_strip
    p_low, p_high = plan.p_strip
    drawing.rect("diff", (plan.n_x[0], n_low, plan.n_x[1], n_high))
    drawing.rect("diff", (plan.p_x[0], p_low, plan.p_x[1], p_high))
    drawing.rect("nsdm", (plan.stack_x[0] - IMPLANT_OVER, plan.stack[0] - IMPLANT_OVER,
                          plan.n_x[1] + IMPLANT_OVER, n_high + IMPLANT_OVER))
    drawing.rect("psdm", (plan.p_x[0] - IMPLANT_OVER, p_low - IMPLANT_OVER, plan.p_x[1] + IMPLANT_OVER,
                          p_high + IMPLANT_OVER))

    # gate lines, Q_GATE running on down as the data gate
    half = sizes.latch_length // 2
    end = rules.POLY_8_GATE_EXTENSION
    drawing.rect("poly", (gates["Q_GATE"] - half, plan.stack[0] - end, gates["Q_GATE"] + half, p_high + end))
    drawing.rect("poly", (gates["QB_GATE"] - half, n_low - end, gates["QB_GATE"] + half, p_high + end))
    for name in ("WWL_LEFT", "WWL_RIGHT"):
        drawing.rect("poly", (gates[name] - half, n_low - end, gates[name] + half, plan.wwl_contact[1]))

    # diffusion contacts
    n_middle = diffusion_contacts(drawing, list(columns.values()), plan.n_strip)
    p_middle = diffusion_contacts(drawing, [columns["Q"], columns["VSS"], columns["QB"]], plan.p_strip)

    # Q: strap the two drains, and cross over to the Q gate below the nfets
    q_low, q_high = plan.q_contact
    poly_contact(drawing, gates["Q_GATE"], plan.q_contact, across=True)
    drawing.rect("li1", (columns["Q"] - HALF, q_low, columns["Q"] + HALF, p_middle + LI_PAD // 2))
    drawing.rect("li1", (columns["Q"] - HALF, q_low, gates["Q_GATE"], q_high))

    # QB: strap the two drains, and cross over to the QB gate between the strips
    qb_low, qb_high = plan.qb_contact
    poly_contact(drawing, gates["QB_GATE"], plan.qb_contact)
    drawing.rect("li1", (columns["QB"] - HALF, n_middle - LI_PAD // 2, columns["QB"] + HALF, p_middle + LI_PAD // 2))
    drawing.rect("li1", (gates["QB_GATE"], qb_low, columns["QB"] + HALF, qb_high))

    # VDD up to the n-tap band
    drawing.rect("li1", (columns["VSS"] - HALF, p_middle, columns["VSS"] + HALF, plan.ntap[0]))

    # VSS down on met1 and across below the nfets to the stack's source contact
    rail = plan.track(plan.q_contact)
    contact_stack(drawing, columns["VSS"], n_middle, ["mcon"])
    drawing.rect("met1", (columns["VSS"] - PAD_HALF_WIDTH, rail[0], columns["VSS"] + PAD_HALF_WIDTH,
                          n_middle + HALF + rules.MET1_5_MCON_ENCLOSURE_ONE_WAY))
    drawing.rect("met1", (-PAD_HALF_WIDTH, rail[0], columns["VSS"] + PAD_HALF_WIDTH, rail[1]))
    stack_middle = (plan.stack[0] + plan.stack[1]) // 2
    contact_stack(drawing, 0, stack_middle, ["mcon"])
    drawing.rect("met1", (-PAD_HALF_WIDTH, stack_middle - HALF - rules.MET1_5_MCON_ENCLOSURE_ONE_WAY,
                          PAD_HALF_WIDTH, rail[1]))

    # write bitlines on met2
    lines = {}
    for name in ("WBL", "WBLB"):
        x = columns[name]
        contact_stack(drawing, x, n_middle, ["mcon", "via"])
        drawing.rect("met1", (x - PAD_HALF_WIDTH, n_middle - PAD_HALF_HEIGHT, x + PAD_HALF_WIDTH,
                              n_middle + PAD_HALF_HEIGHT))
        lines[name] = (x - BITLINE_WIDTH // 2, 0, x + BITLINE_WIDTH // 2, plan.height)
        drawing.rect("met2", lines[name])

    # write word line contacts and track
    wwl_middle = (plan.wwl_contact[0] + plan.wwl_contact[1]) // 2
    for name in ("WWL_LEFT", "WWL_RIGHT"):
        poly_contact(drawing, gates[name], plan.wwl_contact, across=True)
        contact_stack(drawing, gates[name], wwl_middle, ["mcon"])
    track = plan.track(plan.wwl_contact)
    wwl = (gates["WWL_LEFT"] - HALF - rules.MET1_5_MCON_ENCLOSURE_ONE_WAY, track[0], plan.bitcell_width, track[1])
    drawing.rect("met1", wwl)
    return lines, wwl


def supply_pins(drawing, plan):
    """Pin VCELL at the left end of its track, and VSS and VDD on their rails."""
    vcell = plan.track(plan.vcell_contact)
    drawing.pin("VCELL", "met1", (-LEFT_MARGIN, vcell[0], -LEFT_MARGIN + 2 * PAD_HALF_WIDTH, vcell[1]), "west")
    for name, band in (("VSS", plan.ptap), ("VDD", plan.ntap)):
        rail = plan.rail(band)
        drawing.pin(name, "met1", (LEFT_MARGIN, rail[0], LEFT_MARGIN + 2 * PAD_HALF_WIDTH, rail[1]), "east")


def bitcell(plan, stack_cell, backend=None):
    """Compose the bitcell from the read stack, the latch, the two tap bands and their rails."""
    composition = Composition("bitcell", BITCELL_PORTS, backend=backend)
    composition.place(stack_cell, "STACK", {"RBL": "RBL", "RWL": "RWL", "Q": "Q", "VCELL": "VCELL", "VSS": "VSS"})
    drawing = composition.drawing
    bands(drawing, plan, 0, plan.bitcell_width)
    write_lines, wwl = latch(drawing, plan)
    rbl = bitline_contact(drawing, plan, "RBL")

    # read word line from the access gate's contact to the right edge
    track = plan.track(plan.rwl_contact)
    y = (plan.rwl_contact[0] + plan.rwl_contact[1]) // 2
    contact_stack(drawing, plan.access_x, y, ["mcon"])
    rwl = (plan.access_x - HALF - rules.MET1_5_MCON_ENCLOSURE_ONE_WAY, track[0], plan.bitcell_width, track[1])
    drawing.rect("met1", rwl)

    # pins: bitlines at the bottom, word lines at the right, VCELL at the left
    for name, line in (("RBL", rbl), ("WBL", write_lines["WBL"]), ("WBLB", write_lines["WBLB"])):
        drawing.pin(name, "met2", (line[0], 0, line[2], BITLINE_WIDTH), "south")
    for name, box in (("RWL", rwl), ("WWL", wwl)):
        drawing.pin(name, "met1", (box[2] - 2 * PAD_HALF_WIDTH, box[1], box[2], box[3]), "east")
    supply_pins(drawing, plan)
    title = "Compute-in-memory bitcell, a 6T latch over its read stack, written by cim.column_layout"
    return composition.cell(title)


def dummy_stack(plan, stack_cell, backend=None):
    """Compose the dummy column's cell: the read stack with its data and access gates tied to VSS."""
    composition = Composition("dummy_stack", ["RBL_D", "VCELL", "VDD", "VSS"], backend=backend)
    composition.place(stack_cell, "STACK", {"RBL": "RBL_D", "RWL": "VSS", "Q": "VSS", "VCELL": "VCELL", "VSS": "VSS"})
    drawing = composition.drawing
    bands(drawing, plan, 0, plan.bitcell_width)
    line = bitline_contact(drawing, plan, "RBL_D")

    # Draw a met2 line on VSS where the bitcell has each write bitline, so that RBL_D has RBL's neighbours.
    rail = plan.rail(plan.ptap)
    for name in ("WBL", "WBLB"):
        x = plan.columns[name]
        drawing.rect("met2", (x - BITLINE_WIDTH // 2, 0, x + BITLINE_WIDTH // 2, plan.height))
        contact_stack(drawing, x, (rail[0] + rail[1]) // 2, ["via"])

    # tie the data gate to the access gate's contact below the strip, and that contact to the p-tap band
    bridge = plan.rwl_contact
    drawing.rect("poly", (plan.data[0], bridge[0], plan.data[1], plan.stack[0]))
    drawing.rect("poly", (plan.access_x, bridge[0], plan.data[1], bridge[1]))
    drawing.rect("li1", (plan.access_x - HALF, plan.ptap[0], plan.access_x + HALF, bridge[1]))

    # pins
    drawing.pin("RBL_D", "met2", (line[0], 0, line[2], BITLINE_WIDTH), "south")
    supply_pins(drawing, plan)
    title = "Dummy read stack with its data and access gates at VSS, written by cim.column_layout"
    return composition.cell(title)


def column(plan, cell, dummy, backend=None):
    """Tile 16 bitcells and the dummy column, with an edge band at both ends and the supply straps."""
    composition = Composition("column", COLUMN_PORTS, backend=backend)
    drawing = composition.drawing
    height = plan.height

    # Mirror each dummy stack about the shared VSS contact, so that RBL_D mirrors RBL.
    for row in range(ROWS):
        nets = {"RBL": "RBL", "RWL": f"RWL[{row}]", "WWL": f"WWL[{row}]", "WBL": "WBL", "WBLB": "WBLB",
                "VCELL": "VCELL", "VDD": "VDD", "VSS": "VSS"}
        composition.place(cell, f"CELL{row}", nets, 0, row * height)
        composition.place(dummy, f"DUMMY{row}", {"RBL_D": "RBL_D", "VCELL": "VCELL", "VDD": "VDD", "VSS": "VSS"},
                          0, row * height, rotation=180, mirror=True)

    # Give the first row the n-tap band of a row below it, and the last row the p-tap band of a row above.
    left, right = -plan.bitcell_width, plan.bitcell_width
    bands(drawing, plan, left, right, ("ntap",), -height)
    bands(drawing, plan, left, right, ("ptap",), ROWS * height)
    bottom = plan.nwell_low - height
    top = ROWS * height + plan.rail(plan.ptap)[1]

    # run the bitlines through the edge bands to the pins at the bottom
    for name, x in (("RBL", plan.bitline), ("RBL_D", -plan.bitline), ("WBL", plan.columns["WBL"]),
                    ("WBLB", plan.columns["WBLB"])):
        half = BITLINE_WIDTH // 2
        drawing.rect("met2", (x - half, bottom, x + half, 0))
        drawing.rect("met2", (x - half, ROWS * height, x + half, top))
        drawing.pin(name, "met2", (x - half, bottom, x + half, bottom + BITLINE_WIDTH), "south")

    # strap VCELL, VSS and VDD on met2 across the dummy column, with a via on every track and rail
    straps = (("VCELL", 0, STRAP_WIDTHS["VCELL"], plan.track(plan.vcell_contact), range(ROWS)),
              ("VSS", -plan.bitcell_width // 3, STRAP_WIDTHS["VSS"], plan.rail(plan.ptap), range(ROWS + 1)),
              ("VDD", -2 * plan.bitcell_width // 3, STRAP_WIDTHS["VDD"], plan.rail(plan.ntap), range(-1, ROWS)))
    for name, x, width, level, rows in straps:
        x -= x % rules.GRID
        half = width // 2
        drawing.rect("met2", (x - half, bottom, x + half, top))
        vias = fit(x - half, x + half, VIA, rules.VIA_2_SPACE, rules.MET2_4_VIA_ENCLOSURE)
        for row in rows:
            y = row * height + (level[0] + level[1]) // 2
            for via in vias:
                contact_stack(drawing, via + VIA // 2, y, ["via"])
        drawing.pin(name, "met2", (x - half, bottom, x + half, bottom + BITLINE_WIDTH), "south")

    # word line pins at the right end of every row
    for row in range(ROWS):
        for name, contact in (("RWL", plan.rwl_contact), ("WWL", plan.wwl_contact)):
            track = plan.track(contact)
            drawing.pin(f"{name}[{row}]", "met1", (right - 2 * PAD_HALF_WIDTH, row * height + track[0], right,
                                                   row * height + track[1]), "east")
    title = "Sixteen bitcells on RBL and the dummy column of read stacks on RBL_D, written by cim.column_layout"
    return composition.cell(title)


def build(backend=None):
    """Return the stack, bitcell, dummy stack and column cells, drawn from the committed schematics."""
    sizes = read_sizes(STACK_SCHEMATIC.read_text(), BITCELL_SCHEMATIC.read_text())
    plan = Plan(sizes)
    stack_cell = stack(plan, backend)
    cell = bitcell(plan, stack_cell, backend)
    dummy = dummy_stack(plan, stack_cell, backend)
    return {"stack": stack_cell, "bitcell": cell, "dummy_stack": dummy, "column": column(plan, cell, dummy, backend)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=str(ROOT / "build"), help="output folder")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    cells = build()
    for name, cell in cells.items():
        cell.drawing.write(out / "gds" / f"{name}.gds")
        box = cell.drawing.extent(["tap", "diff", "nwell", "met1", "met2"])
        print(f"column layout: wrote {name}.gds, {(box[2] - box[0]) / 1000:.2f} x {(box[3] - box[1]) / 1000:.2f} um",
              flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
