"""Rows of matched devices."""

from dataclasses import dataclass

from . import rules
from .contacts import SPACE, fit, grid
from .drawing import LayoutError
from .guard_ring import CLEARANCES, WIDTH, clear_box, guard_ring, tap_reach
from .transistor import PAD_HEIGHT, POLY_CONTACT_GAP

SIDES = ("bottom", "top")
CONTACT = rules.LICON_1_SIZE
VIA = rules.VIA_1A_SIZE
VIA2 = rules.VIA2_1A_SIZE

# metal around contacts and vias
STRAP_HALF_WIDTH = CONTACT // 2 + rules.MET1_4_MCON_ENCLOSURE
LANDING_HALF_WIDTH = VIA // 2 + rules.VIA_4A_MET1_ENCLOSURE
LANDING_HALF_HEIGHT = VIA // 2 + rules.VIA_5A_MET1_ENCLOSURE_ONE_WAY
BUS_HALF_HEIGHT = VIA2 // 2 + rules.VIA2_4_MET2_ENCLOSURE
BUS_PITCH = 2 * BUS_HALF_HEIGHT + rules.MET2_2_SPACE
BUS_END = VIA // 2 + rules.MET2_5_VIA_ENCLOSURE_ONE_WAY

# The ring takes the body net's via on its met1 band, which must enclose it by via.4a across.
RING_WIDTH = max(WIDTH, VIA + 2 * rules.VIA_4A_MET1_ENCLOSURE)
BUS_END_AT_VIA2 = VIA2 // 2 + rules.VIA2_5_MET2_ENCLOSURE_ONE_WAY
VERTICAL_HALF_WIDTH = VIA2 // 2 + rules.MET3_4_VIA2_ENCLOSURE
VERTICAL_PITCH = 2 * VERTICAL_HALF_WIDTH + rules.MET3_2_SPACE
VERTICAL_CLEARANCE = 400

# poly heads and gate spacing
HEAD = CONTACT + 2 * rules.LICON_8A_POLY_ENCLOSURE_ONE_WAY
BETWEEN = max(rules.POLY_2_SPACE, 2 * rules.LICON_11_GATE_SPACE + CONTACT)
EDGE = rules.snap(max(
    rules.POLY_7_DIFF_OVERHANG,
    rules.LICON_11_GATE_SPACE + CONTACT + rules.LICON_5C_DIFF_ENCLOSURE_ONE_WAY,
))
LI_OVER = rules.LI_5_LICON_ENCLOSURE_ONE_WAY + 2 * rules.GRID

# the pad and its contact row sit GAP off the diffusion, as in the transistor
PAD_MIDDLE = POLY_CONTACT_GAP + CONTACT // 2


@dataclass
class Gate:
    """One finger: its gate net, length in nm and the side of its poly contact."""

    net: str
    length: int
    side: str = "bottom"
    dummy: bool = False


@dataclass
class Row:
    """Fingers on one diffusion strip, with the net of each diffusion column."""

    width: int
    gates: list
    columns: list


def head_extension(length):
    """Return how far a one-gate poly head reaches past each side of its gate."""
    return rules.snap(max(0, HEAD - length) / 2)


def bars(gates):
    """Group neighbouring gates of one net and side into poly bars.

    Return (first, last) gate indices. A dummy always has a bar of its own.
    """
    found = []
    for index, gate in enumerate(gates):
        if found and not gate.dummy:
            first, last = found[-1]
            previous = gates[last]
            if not previous.dummy and previous.net == gate.net and previous.side == gate.side and last == index - 1:
                found[-1] = (first, index)
                continue
        found.append((index, index))
    return found


class MatchedBlock:
    """Rows of matched fingers with their straps, buses and side joins.

    Column nets are routed in met1 straps to met2 buses, down or up by net.
    Gate nets run in li1 along their poly contact row to a met1 pad and a met2
    stub. Nets with buses in several places are joined by met3 verticals at
    the sides. Nothing in met2 or above crosses the diffusion.
    """

    def __init__(self, drawing, down, up, body):
        self.drawing = drawing
        self.down = list(down)
        self.up = list(up)
        self.body = body
        self.buses = {}
        self.dummy_contacts = []
        self.rows = 0

    def bus(self, net, box):
        self.drawing.rect("met2", box)
        self.buses.setdefault(net, []).append(box)

    def height(self, row):
        """Return how far the row reaches below and above the bottom of its diffusion."""
        below = PAD_MIDDLE + len(self.down) * BUS_PITCH + LANDING_HALF_HEIGHT
        above = PAD_MIDDLE + len(self.up) * BUS_PITCH + LANDING_HALF_HEIGHT
        return below, row.width + above

    def add(self, row, y):
        """Draw one row with the bottom of its diffusion at y."""
        drawing = self.drawing
        width = row.width
        gates = row.gates
        if len(row.columns) != len(gates) + 1:
            raise LayoutError(f"row: {len(gates)} gates need {len(gates) + 1} columns, not {len(row.columns)}")
        for net in row.columns:
            if net not in self.down and net not in self.up:
                raise LayoutError(f"row: column net {net!r} has no bus")
        for gate in gates:
            if gate.side not in SIDES:
                raise LayoutError(f"row: gate side {gate.side!r} is not one of {', '.join(SIDES)}")

        # space the gates for the widest one-gate head
        groups = bars(gates)
        single = [gates[first].length for first, last in groups if first == last]
        reach = max((head_extension(length) for length in single), default=0)
        gap = max(BETWEEN, rules.POLY_2_SPACE + 2 * reach)
        gap += -gap % (2 * rules.GRID)
        lefts = []
        x = EDGE
        for gate in gates:
            lefts.append(x)
            x += gate.length + gap
        right = lefts[-1] + gates[-1].length
        columns = [lefts[0] - rules.LICON_11_GATE_SPACE - CONTACT // 2]
        columns += [lefts[i] + gates[i].length + gap // 2 for i in range(len(gates) - 1)]
        columns += [right + rules.LICON_11_GATE_SPACE + CONTACT // 2]
        drawing.rect("diff", (0, y, right + EDGE, y + width))

        # contact every diffusion column
        ys = [y + value for value in fit(0, width, CONTACT, SPACE, rules.LICON_5C_DIFF_ENCLOSURE_ONE_WAY)]
        low, high = ys[0], ys[-1] + CONTACT
        for x in columns:
            grid(drawing, "licon", [x - CONTACT // 2], ys, CONTACT)
            grid(drawing, "mcon", [x - CONTACT // 2], ys, CONTACT)
            drawing.rect("li1", (x - CONTACT // 2, low - LI_OVER, x + CONTACT // 2, high + LI_OVER))

        # place the contact rows and the bus levels
        contact_row = {"bottom": y - POLY_CONTACT_GAP - CONTACT, "top": y + width + POLY_CONTACT_GAP}
        middle = {side: contact_row[side] + CONTACT // 2 for side in SIDES}
        levels = {net: middle["bottom"] - (k + 1) * BUS_PITCH for k, net in enumerate(self.down)}
        levels.update({net: middle["top"] + (k + 1) * BUS_PITCH for k, net in enumerate(self.up)})

        # draw poly bars with their contacts
        bar_contacts = {side: [] for side in SIDES}
        foreign = {side: [] for side in SIDES}
        strips = {}
        poly_low = [y - rules.POLY_8_GATE_EXTENSION] * len(gates)
        poly_high = [y + width + rules.POLY_8_GATE_EXTENSION] * len(gates)
        for first, last in groups:
            gate = gates[first]
            side = gate.side
            row_y = contact_row[side]
            if first == last:
                reach = head_extension(gate.length)
                bar = (lefts[first] - reach, lefts[first] + gate.length + reach)
            else:
                bar = (lefts[first], lefts[last] + gates[last].length)
            enclosure = rules.LICON_8_POLY_ENCLOSURE
            drawing.rect("poly", (bar[0], row_y - enclosure, bar[1], row_y + CONTACT + enclosure))
            xs = fit(bar[0], bar[1], CONTACT, SPACE, rules.LICON_8A_POLY_ENCLOSURE_ONE_WAY)
            grid(drawing, "licon", xs, [row_y], CONTACT)
            bar_contacts[side].extend(xs)
            foreign[side].append((None if gate.dummy else gate.net, xs[0] - LI_OVER, xs[-1] + CONTACT + LI_OVER))
            for index in range(first, last + 1):
                if side == "bottom":
                    poly_low[index] = row_y - enclosure
                else:
                    poly_high[index] = row_y + CONTACT + enclosure
            if gate.dummy:
                box = (xs[0] - LI_OVER, row_y, xs[-1] + CONTACT + LI_OVER, row_y + CONTACT)
                drawing.rect("li1", box)
                toward = "left" if first == 0 else "right"
                self.dummy_contacts.append((toward, box))
            else:
                key = (gate.net, side)
                if key in strips and strips[key][2] != row_y:
                    raise LayoutError("row: a gate net has two contact rows on one side")
                start, stop = strips.get(key, (xs[0], xs[-1], row_y))[:2]
                strips[key] = (min(start, xs[0]), max(stop, xs[-1]), row_y)
        for index, left in enumerate(lefts):
            drawing.rect("poly", (left, poly_low[index], left + gates[index].length, poly_high[index]))

        # cover each contact row with one npc strip
        npc = rules.LICON_15_NPC_ENCLOSURE
        for side, xs in bar_contacts.items():
            if xs:
                row_y = contact_row[side]
                drawing.rect("npc", (min(xs) - npc, row_y - npc, max(xs) + CONTACT + npc, row_y + CONTACT + npc))

        # strap each gate net in li1 to a pad and a met2 stub
        nets_on_side = {}
        for (net, side), (start, stop, row_y) in strips.items():
            if nets_on_side.setdefault(side, net) != net:
                raise LayoutError(f"row: two gate nets share the {side} contact row")
            pad_x, strip = self.pad_place(row, columns, net, side, (start, stop), foreign[side])
            drawing.rect("li1", (strip[0], row_y, strip[1], row_y + CONTACT))
            grid(drawing, "mcon", [pad_x - CONTACT // 2], [row_y], CONTACT)
            mid = middle[side]
            drawing.rect("met1", (pad_x - LANDING_HALF_WIDTH, mid - PAD_HEIGHT // 2, pad_x + LANDING_HALF_WIDTH, mid + PAD_HEIGHT // 2))
            drawing.rect("via", (pad_x - VIA // 2, mid - VIA // 2, pad_x + VIA // 2, mid + VIA // 2))
            self.bus(net, (pad_x - BUS_END, mid - BUS_HALF_HEIGHT, pad_x + BUS_END, mid + BUS_HALF_HEIGHT))

        # run every column to its bus
        spans = {}
        for x, net in zip(columns, row.columns):
            level = levels[net]
            if net in self.down:
                strap = (x - STRAP_HALF_WIDTH, level, x + STRAP_HALF_WIDTH, high + rules.MET1_5_MCON_ENCLOSURE_ONE_WAY)
            else:
                strap = (x - STRAP_HALF_WIDTH, low - rules.MET1_5_MCON_ENCLOSURE_ONE_WAY, x + STRAP_HALF_WIDTH, level)
            drawing.rect("met1", strap)
            drawing.rect("met1", (x - LANDING_HALF_WIDTH, level - LANDING_HALF_HEIGHT, x + LANDING_HALF_WIDTH, level + LANDING_HALF_HEIGHT))
            drawing.rect("via", (x - VIA // 2, level - VIA // 2, x + VIA // 2, level + VIA // 2))
            start, stop = spans.get(net, (x, x))
            spans[net] = (min(start, x), max(stop, x))
        for net, (start, stop) in spans.items():
            level = levels[net]
            self.bus(net, (start - BUS_END, level - BUS_HALF_HEIGHT, stop + BUS_END, level + BUS_HALF_HEIGHT))
        self.rows += 1

    def pad_place(self, row, columns, net, side, span, contacts):
        """Pick the pad column of a gate strip and return it with the strip's li1 span.

        The pad goes on the free column nearest the strip's middle, where no
        strap leaves toward this side. The strip may reach past its own bars to
        that column but must keep clear of other nets' poly contacts.
        """
        away = self.down if side == "bottom" else self.up
        start, stop = span[0] - LI_OVER, span[1] + CONTACT + LI_OVER
        centre = (span[0] + span[1] + CONTACT) // 2
        others = [(left, right) for owner, left, right in contacts if owner != net]
        candidates = []
        for x, column in zip(columns, row.columns):
            if column in away:
                continue
            left = min(start, x - CONTACT // 2 - LI_OVER)
            right = max(stop, x + CONTACT // 2 + LI_OVER)
            if any(left - rules.LI_3_SPACE < other_right and other_left < right + rules.LI_3_SPACE for other_left, other_right in others):
                continue
            candidates.append((abs(x - centre), x, (left, right)))
        if not candidates:
            raise LayoutError(f"row: no free column for the pad of the {side} strip of {net}")
        _, x, strip = min(candidates)
        return x, strip

    def join(self, left=(), right=()):
        """Join the buses of each net with a met3 vertical at the left or right side."""
        drawing = self.drawing
        extent = drawing.extent(["diff", "poly", "li1", "met1", "met2"])
        for side, nets in (("left", left), ("right", right)):
            for k, net in enumerate(nets):
                boxes = self.buses.get(net, [])
                if len(boxes) < 2:
                    raise LayoutError(f"join: net {net} has {len(boxes)} bus, nothing to join")
                offset = VERTICAL_CLEARANCE + VERTICAL_HALF_WIDTH + k * VERTICAL_PITCH
                x = extent[0] - offset if side == "left" else extent[2] + offset
                levels = []
                for box in boxes:
                    level = (box[1] + box[3]) // 2
                    levels.append(level)
                    if side == "left":
                        drawing.rect("met2", (x - BUS_END_AT_VIA2, box[1], box[0], box[3]))
                    else:
                        drawing.rect("met2", (box[2], box[1], x + BUS_END_AT_VIA2, box[3]))
                    drawing.rect("via2", (x - VIA2 // 2, level - VIA2 // 2, x + VIA2 // 2, level + VIA2 // 2))
                half = VERTICAL_HALF_WIDTH
                drawing.rect("met3", (x - half, min(levels) - half, x + half, max(levels) + half))

    def finish(self, kind, group, pins, body_pin):
        """Mark the group, ring it, tie the body and the dummies, and label the pins."""
        drawing = self.drawing

        # mark the matched group over its devices
        drawing.marker(group, drawing.extent(["diff", "poly"]))

        # ring the block clear of each of its layers, with its buses inside
        inner = clear_box(drawing, {**CLEARANCES, "met2": 0, "met3": 0})
        reach = tap_reach(drawing.shapes["diff"], inner, RING_WIDTH)
        if reach >= rules.LU_2_TAP_REACH:
            raise LayoutError(
                f"w: the diffusion lies {reach / 1000:.3f} um from the guard ring's tap contacts, past the "
                f"{rules.LU_2_TAP_REACH / 1000} um latch-up reach of LU.2 and LU.3; draw a narrower finger or fewer units")
        implant_box = guard_ring(drawing, inner, kind, width=RING_WIDTH, pin=body_pin)
        drawing.rect("nsdm" if kind == "ptap" else "psdm", implant_box)

        # tie the body net's buses to the ring's left band
        band = inner[0] - RING_WIDTH // 2
        for box in self.buses.get(self.body, []):
            level = (box[1] + box[3]) // 2
            drawing.rect("met2", (band - BUS_END, box[1], box[0], box[3]))
            drawing.rect("via", (band - VIA // 2, level - VIA // 2, band + VIA // 2, level + VIA // 2))

        # run each dummy's gate strap out to the ring
        for toward, box in self.dummy_contacts:
            if toward == "left":
                drawing.rect("li1", (inner[0], box[1], box[2], box[3]))
            else:
                drawing.rect("li1", (box[0], box[1], inner[2], box[3]))

        # label each pin on its first bus, and keep the others as ports NET_1, NET_2 and so on
        for net in pins:
            drawing.pin(net, "met2", self.buses[net][0])
            for index, box in enumerate(self.buses[net][1:], 1):
                drawing.add_port(f"{net}_{index}", "met2", box, "north")
        return inner
