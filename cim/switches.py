"""Switches, boosters and dummies"""

import math
import os
import re
import resource
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from cim import spice

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"

# read-out levels and loads (plan, Operation and Budgets)
VBL = 0.9
FEEDBACK_CAPACITOR = 2.07e-12
SUMMING_CAPACITOR = 0.6e-12
BITLINE_CAPACITOR = 28e-15
STEP = 25e-3
CODE16_SWING = 0.4
RESET_ERROR = 0.05 * STEP

# the plan's switch bounds (plan, Budgets, Switches)
RESISTANCE_LIMIT = 3.5e3
RESET_BOUND = 7e-9

# conversion timing in s (plan, Operation)
PERIOD = 200e-9
RESET_END = 65e-9
SAMPLE_EDGE = 122e-9
DUMMY_PULSE = 20e-9
LOGIC_EDGE = 0.1e-9
GATE_EDGE = 1e-9

# The solver leaves the rails' own devices a few microvolts over VDD, so the
# stress check allows one millivolt before it calls a device over-stressed.
STRESS_TOLERANCE = 1e-3

# kit file with the wiring capacitance of met1 to substrate
TECH_FILE = "sky130A/libs.tech/magic/sky130A.tech"
MET1_WIDTH = 0.14

SIZES = {
    # Size both switches at 2/0.15, which keeps R_on x Cf under a quarter of
    # the plan's bound at every corner (python -m cim.switches). The dummy
    # width is where size_dummy() finds no bitline step at the edge at tt.
    "switch_length": 0.15,
    "reset_width": 2.0,
    "virtual_ground_width": 2.0,
    "dummy_width": 0.67,
    "gates_per_booster": 2,

    # Allow 100 um of minimum met1 from each booster to its two gates until
    # an extraction gives the real route. Each fF more lowers the level.
    "route_length": 100.0,

    # Size each boost capacitor so that its gates land about 0.1 V below
    # VBL + VDD with their route (python -m cim.switches). MIM sides in um.
    "boost_capacitor_side": 11.7,
    "dummy_boost_capacitor_side": 10.5,
    "pump_capacitor_side": 5.0,

    # booster devices, W and L in um
    "pass_width": 1.0,
    "discharge_width": 1.0,
    "precharge_width": 0.42,
    "driver_n_width": 2.0,
    "driver_p_width": 2.0,
    "pump_driver_n_width": 1.0,
    "pump_driver_p_width": 0.42,
    "inverter_n_width": 0.42,
    "inverter_p_width": 0.84,
    "logic_length": 0.15,

    # Hold the reference at VSS until the op-amp is ready. The two devices that pass VBL to it are
    # 2 um long, which keeps the current that they draw against the clear device to 10 to 40 uA,
    # and only until ready (python -m cim.switches). At 4 um the boosted level fell by 40 mV at
    # ff in a run of the booster alone.
    "reference_width": 0.42,
    "reference_length": 2.0,
    "clear_width": 1.0,
}

# switch groups: booster cell, width entry, on time within a conversion
GROUPS = {
    "reset": ("switch_booster", "reset_width", 0.0, RESET_END),
    "virtual_ground": ("switch_booster", "virtual_ground_width", 0.0, SAMPLE_EDGE),
    "dummy": ("dummy_booster", "dummy_width", SAMPLE_EDGE, SAMPLE_EDGE + DUMMY_PULSE),
}

# name of the copy of SW_VG's booster that runs with READY low
HOLD = "hold"

# booster runs: conversions, start of the first, the conversion measured
CONVERSIONS = 2
START = 5e-9
MEASURED = 1

# supply offset for the level's dependence on VDD
SUPPLY_OFFSET = 0.1

# kickback runs: sample edge, settling before each reading
KICK_EDGE = 10e-9
KICK_SETTLE = 4e-9

# dummy widths tried when sizing, in um
DUMMY_TRIALS = (0.42, 0.6, 0.8, 1.0)

# operating-point entries and model table entries
POINT_NAMES = ("vth", "vgsteff", "weff", "leff", "cgdo", "cgso", "id", "qg", "vgs")
MODEL_NAMES = ("u0", "ute", "ua", "ub", "uc", "ua1", "ub1", "uc1", "toxe", "epsrox", "tnom")

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def route_capacitance(length, root=None):
    """Return the capacitance of a minimum-width met1 route of length um to substrate, in F, from the kit."""
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / TECH_FILE
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    text = path.read_text()

    # cut out the nominal of the three capacitance tables
    section = re.search(r"(?s)#\s*Nominal capacitances(.*?)#\s*Parasitic capacitance values for minimum corner", text)
    if not section:
        raise spice.SimulationError(f"{path} has no table of nominal capacitances")

    # read area and perimeter capacitance, aF/um2 and aF/um
    values = {}
    for kind in ("defaultareacap", "defaultperimeter"):
        found = re.findall(rf"(?m)^\s*{kind}\s+allm1\s+metal1\s+(\S+)\s*$", section[1])
        if len(found) != 1 or not NUMBER.fullmatch(found[0]):
            raise spice.SimulationError(f"{path} gives {found} for {kind} of met1, not one number")
        values[kind] = float(found[0])
    return length * (MET1_WIDTH * values["defaultareacap"] + 2 * values["defaultperimeter"]) * 1e-18


def booster_cell(name, capacitor_side, sizes):
    """Return one booster subcircuit from spice/templates/booster.spice, ports ON READY GATE VBL VDD VSS.

    While ON is low the gate sits at VSS and the boost capacitor's top plate at the reference. When
    ON rises the bottom plate goes to VDD and the pass device shares the top plate with the gate,
    which lands a little below the reference plus VDD. The reference is VBL once READY is high."""
    template = spice.ROOT / "spice" / "templates" / "booster.spice"
    values = dict(sizes, name=name, capacitor_side=capacitor_side)
    try:
        text = template.read_text().format(**{key: f"{value:g}" if isinstance(value, float) else value
                                              for key, value in values.items()})
    except KeyError as error:
        raise spice.SimulationError(f"{template} names a size that is not given: {error}") from error
    return text[text.index(".subckt"):]


def booster_netlist(sizes=SIZES):
    """Return the SPICE text of the two boosters, switch_booster (reset and SW_VG) and dummy_booster."""
    return "\n\n".join([
        booster_cell("switch_booster", sizes["boost_capacitor_side"], sizes),
        booster_cell("dummy_booster", sizes["dummy_boost_capacitor_side"], sizes),
    ]) + "\n"


def cell_devices(text, name):
    """Return [(device, [nodes])] of the devices of one subcircuit, failing on an unreadable line."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b", text)
    if not match:
        raise spice.SimulationError(f"no subcircuit {name}")
    devices = []
    for line in match[2].split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        if not words[0].lower().startswith("x") or len(models) != 1 or models[0] < 3:
            raise spice.SimulationError(f"{name}: can't read the device line {line!r}")
        devices.append((words[0], words[1:models[0]]))
    return devices


def cell_ports(text, name):
    """Return the port names of one subcircuit."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*?)$", text)
    if not match:
        raise spice.SimulationError(f"no subcircuit {name}")
    return match[1].split()


def worst_stress(devices, voltages, above=None):
    """Return (volts, device, node, node) of the largest voltage between two terminals of any device.

    With above given, only pairs with a node higher than that count."""
    worst = None
    for device, terminals in devices:
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                pair = (terminals[first], terminals[second])
                try:
                    levels = (voltages[pair[0]], voltages[pair[1]])
                except KeyError as error:
                    raise spice.SimulationError(f"no voltage for node {error} of {device}") from error
                if not all(map(math.isfinite, levels)):
                    raise spice.SimulationError(f"{device} has a voltage that is not a number")
                if above is not None and max(levels) <= above:
                    continue
                volts = abs(levels[0] - levels[1])
                if worst is None or volts > worst[0]:
                    worst = (volts, device, *pair)
    if worst is None:
        raise spice.SimulationError("no device pair to check")
    return worst


def stress_passes(volts, vdd):
    """Return True when a device voltage stays within the corner's VDD."""
    return volts <= vdd + STRESS_TOLERANCE


def resistance_passes(resistance):
    """Return True when R_on is under the plan's 3.5 kOhm and R_on x Cf under its 7 ns."""
    return resistance < RESISTANCE_LIMIT and resistance * FEEDBACK_CAPACITOR < RESET_BOUND


def timed_run(text, folder):
    """Run a deck and return (output, CPU seconds of the ngspice process)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = spice.run(text, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return output, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


class Control:
    """Lines of a control block whose results print as 'name = value'."""

    def __init__(self):
        self.lines = []

    def measure(self, name, specification):
        # print under a second name, since some measurements add text after the value
        self.lines += [f"meas tran m_{name} {specification}", f"let {name} = m_{name}", f"print {name}"]


def conversion_start(index):
    """Return the start of conversion index in a booster run, in s."""
    return START + index * PERIOD


def booster_nets(text, cell, group, ready="vdd"):
    """Return {node of the booster: net of the booster run} for one group, "0" for ground."""
    ports = dict(zip(cell_ports(text, cell), [f"on_{group}", ready, f"gate_{group}", f"vbl_{group}", "vdd", "0"]))
    nets = {}
    for _, terminals in cell_devices(text, cell):
        for node in terminals:
            nets.setdefault(node, ports.get(node, f"x{group}.{node}"))
    return nets


def measure_nodes(control, text, cell, group, times, ready="vdd"):
    """Measure every node of one booster but ground at each (state, time)."""
    for node, net in booster_nets(text, cell, group, ready).items():
        for state, time in times:
            if net != "0":
                control.measure(f"node_{group}_{state}_{node}", f"find v({net}) at={time:.4e}")


def read_nodes(output, text, cell, group, state, ready="vdd"):
    """Return {node: volts} of one booster in one state, ground at 0 V, failing on a missing figure."""
    return {node: 0.0 if net == "0" else spice.figure(output, f"node_{group}_{state}_{node}")
            for node, net in booster_nets(text, cell, group, ready).items()}


def booster_deck(corner, sizes=SIZES):
    """Return the booster run: the three switch groups over two conversions, and two supply copies."""
    text = booster_netlist(sizes)
    vdd = corner["vdd"]
    length = sizes["switch_length"]
    route = route_capacitance(sizes["route_length"])
    lines = [spice.header(corner), text,
             "* ideal sources for the VDD and VBL pins",
             "vvdd vdd 0 {vdd}",
             f"vvbl vbl 0 {VBL}",
             "* ideal supplies below and above VDD for the supply copies",
             f"vlow low 0 {vdd - SUPPLY_OFFSET:.4f}",
             f"vhigh high 0 {vdd + SUPPLY_OFFSET:.4f}"]
    control = Control()
    start = conversion_start(MEASURED)

    for group, (cell, width_name, on, off) in GROUPS.items():
        width = sizes[width_name]
        lines += [f"* {group}: ideal enable standing for its clock, booster with its own vbl source",
                  f"von_{group} on_{group} 0 pulse(0 {{vdd}} {START + on:.4e} {LOGIC_EDGE:.1e} {LOGIC_EDGE:.1e} "
                  f"{off - on - LOGIC_EDGE:.4e} {PERIOD:.4e})",
                  f"vvbl_{group} vbl_{group} 0 {VBL}",
                  f"x{group} on_{group} vdd gate_{group} vbl_{group} vdd 0 {cell}",
                  "* ideal capacitor standing for the met1 route to the gates",
                  f"croute_{group} gate_{group} 0 {route:.4e}"]

        # place the switches at VBL, the last reset switch across Cf
        for index in range(1, sizes["gates_per_booster"] + 1):
            drain = "output" if group == "reset" and index == sizes["gates_per_booster"] else "vbl"
            lines.append(f"xswitch_{group}_{index} {drain} gate_{group} vbl 0 {NFET} W={width:g} L={length:g} nf=1")

        # read the level and the charge of one conversion
        control.measure(f"level_{group}", f"find v(gate_{group}) at={start + off - 2e-9:.4e}")
        control.measure(f"charge_{group}",
                        f"integ i(vvbl_{group}) from={start - 3e-9:.4e} to={start + PERIOD - 3e-9:.4e}")

        # read every node but ground in the steady on and off states
        measure_nodes(control, text, cell, group, (("on", start + off - 2e-9), ("off", start + PERIOD - 2e-9)))

    # hold a copy with READY low, its switches at 0 V as at power-up
    on, off = GROUPS["virtual_ground"][2:]
    lines += ["* hold copy: SW_VG's booster before READY, ideal enable, own vbl source",
              f"von_{HOLD} on_{HOLD} 0 pulse(0 {{vdd}} {START + on:.4e} {LOGIC_EDGE:.1e} {LOGIC_EDGE:.1e} "
              f"{off - on - LOGIC_EDGE:.4e} {PERIOD:.4e})",
              f"vvbl_{HOLD} vbl_{HOLD} 0 {VBL}",
              f"x{HOLD} on_{HOLD} 0 gate_{HOLD} vbl_{HOLD} vdd 0 switch_booster",
              f"croute_{HOLD} gate_{HOLD} 0 {route:.4e}"]
    for index in range(1, sizes["gates_per_booster"] + 1):
        lines.append(f"xswitch_{HOLD}_{index} 0 gate_{HOLD} 0 0 {NFET} "
                     f"W={sizes['virtual_ground_width']:g} L={length:g} nf=1")
    control.measure(f"level_{HOLD}", f"find v(gate_{HOLD}) at={start + off - 2e-9:.4e}")
    control.measure(f"current_{HOLD}", f"avg i(vvbl_{HOLD}) from={start:.4e} to={start + PERIOD:.4e}")
    measure_nodes(control, text, "switch_booster", HOLD,
                  (("on", start + off - 2e-9), ("off", start + PERIOD - 2e-9)), ready="0")

    # time the fall of the SW_VG gate at the sample edge, 90 % to 10 % of the planned level
    planned = VBL + vdd - 0.1
    edge = start + SAMPLE_EDGE - 1e-9
    control.measure("gate_fall_start", f"when v(gate_virtual_ground)={0.9 * planned:.4f} fall=1 td={edge:.4e}")
    control.measure("gate_fall_end", f"when v(gate_virtual_ground)={0.1 * planned:.4f} fall=1 td={edge:.4e}")

    # settle Cf from code 16 through the last reset switch
    lines += ["* ideal capacitor for Cf, X held at vbl by the source standing for the op-amp",
              f"cfeedback output vbl {FEEDBACK_CAPACITOR:.4e}",
              "* ideal switch and source standing for an op-amp output left at code 16, released before reset",
              f"vcode16 code16 0 {VBL + CODE16_SWING}",
              f"vrelease release 0 pulse(1 0 {START - 1e-9:.4e} {LOGIC_EDGE:.1e} {LOGIC_EDGE:.1e} "
              f"{RESET_END + 5e-9:.4e} {PERIOD:.4e})",
              "srelease code16 output release 0 hold",
              ".model hold sw vt=0.5 vh=0 ron=1 roff=1e15"]
    control.measure("reset_settle", f"when v(output)={VBL + RESET_ERROR:.6f} fall=1 td={start - 1e-9:.4e}")

    # copy the switch booster and its load onto the lower and higher supplies
    for supply, sign in (("low", "-"), ("high", "+")):
        lines += [f"* supply copy on {supply}, ideal enable",
                  f"von_{supply} on_{supply} 0 pulse(0 {{vdd {sign} {SUPPLY_OFFSET}}} "
                  f"{START:.4e} {LOGIC_EDGE:.1e} {LOGIC_EDGE:.1e} {SAMPLE_EDGE - LOGIC_EDGE:.4e} {PERIOD:.4e})",
                  f"x{supply} on_{supply} {supply} gate_{supply} vbl {supply} 0 switch_booster",
                  f"croute_{supply} gate_{supply} 0 {route:.4e}"]
        for index in range(1, sizes["gates_per_booster"] + 1):
            lines.append(f"xswitch_{supply}_{index} vbl gate_{supply} vbl 0 {NFET} "
                         f"W={sizes['virtual_ground_width']:g} L={length:g} nf=1")
        control.measure(f"level_{supply}", f"find v(gate_{supply}) at={start + SAMPLE_EDGE - 2e-9:.4e}")

    stop = conversion_start(CONVERSIONS)
    return "\n".join(lines + [f".tran 0.1n {stop:.4e}", ".control", "run", *control.lines, ".endc", ".end", ""])


def read_booster(output, corner, sizes=SIZES):
    """Return the figures of a booster run, failing on any missing or garbled one."""
    text = booster_netlist(sizes)
    found = {}
    for group, (cell, _, _, _) in GROUPS.items():
        found[f"boost_v_{group}"] = spice.figure(output, f"level_{group}")
        found[f"boost_charge_fc_{group}"] = -spice.figure(output, f"charge_{group}") * 1e15

        # check the booster's devices in both steady states
        devices = cell_devices(text, cell)
        for state in ("on", "off"):
            voltages = read_nodes(output, text, cell, group, state)
            volts, device, first, second = worst_stress(devices, voltages)
            found[f"stress_v_{group}_{state}"] = volts
            found[f"stress_at_{group}_{state}"] = f"{device} {first}-{second}"
            above = corner["vdd"] + STRESS_TOLERANCE
            found[f"boosted_stress_v_{group}_{state}"] = worst_stress(devices, voltages, above)[0]

    # read the hold copy, where the switch terminals sit at 0 V
    found["hold_v"] = spice.figure(output, f"level_{HOLD}")
    found["hold_vbl_ua"] = -spice.figure(output, f"current_{HOLD}") * 1e6
    devices = cell_devices(text, "switch_booster")
    devices += [(f"xswitch_{HOLD}", ["GATE", "VSS"])]
    found["hold_stress_v"] = 0.0
    for state in ("on", "off"):
        voltages = read_nodes(output, text, "switch_booster", HOLD, state, ready="0")
        found["hold_stress_v"] = max(found["hold_stress_v"], worst_stress(devices, voltages)[0])

    # take the settling time from the 50 % point of the enable edge
    start = conversion_start(MEASURED) + LOGIC_EDGE / 2
    found["reset_settle_ns"] = (spice.figure(output, "reset_settle") - start) * 1e9
    found["gate_fall_ns"] = (spice.figure(output, "gate_fall_end") - spice.figure(output, "gate_fall_start")) * 1e9
    low, high = spice.figure(output, "level_low"), spice.figure(output, "level_high")
    found["boost_per_vdd"] = (high - low) / (2 * SUPPLY_OFFSET)
    return found


def operating_point_deck(corner, switches, length=SIZES["switch_length"]):
    """Return operating points of switches {name: (width, gate)}, source and drain at VBL -/+ 0.5 mV, body at vss.

    The run also prints the model table of the first switch."""
    lines = [spice.header(corner),
             f"vdrain drain 0 {VBL + 0.5e-3}",
             f"vsource source 0 {VBL - 0.5e-3}"]
    control = ["op"]
    for name, (width, gate) in switches.items():
        lines += [f"vgate_{name} gate_{name} 0 {gate:.6f}",
                  f"x{name} drain gate_{name} source 0 {NFET} W={width:g} L={length:g} nf=1"]
        device = f"@m.x{name}.msky130_fd_pr__nfet_01v8"
        control += [f"let {parameter}_{name} = {device}[{parameter}]" for parameter in POINT_NAMES]
        control.append("print " + " ".join(f"{parameter}_{name}" for parameter in POINT_NAMES))
    first = next(iter(switches))
    control.append(f"showmod m.x{first}.msky130_fd_pr__nfet_01v8 : " + " ".join(MODEL_NAMES))
    return "\n".join(lines + [".control", *control, ".endc", ".end", ""])


def read_operating_point(output, names):
    """Return {name: {parameter: value}} and the model table under "model", failing on a missing or garbled entry."""
    points = {name: {parameter: spice.figure(output, f"{parameter}_{name}") for parameter in POINT_NAMES}
              for name in names}
    points["model"] = {}
    for parameter in MODEL_NAMES:
        found = re.findall(rf"(?m)^\s*{parameter}\s+(\S+)\s*$", output)
        if len(found) != 1 or not NUMBER.fullmatch(found[0]):
            raise spice.SimulationError(f"the model table gives {found} for {parameter}, not one number")
        points["model"][parameter] = float(found[0])
    return points


def on_resistance(point):
    """Return the resistance of a switch from its operating point at 1 mV, in Ohm."""
    if not point["id"] > 0:
        raise spice.SimulationError(f"the switch carries {point['id']} A, not a positive current")
    return 1e-3 / point["id"]


def kickback_deck(corner, sizes, levels, widths):
    """Return the kickback run: one copy of SW_VG per dummy width, 0 for none, gates from ideal 1 ns ramps."""
    switch_level, dummy_level = levels
    length = sizes["switch_length"]
    rise_end = KICK_EDGE + GATE_EDGE
    pulse_end = KICK_EDGE + DUMMY_PULSE
    lines = [spice.header(corner),
             "* ideal source standing for the op-amp output, which holds the far side of Cf",
             f"vout out 0 {VBL}",
             "* ideal gate sources standing for the boosters, at the booster run's levels",
             f"vgate gate 0 pwl(0 {switch_level:.4f} {KICK_EDGE:.4e} {switch_level:.4f} {rise_end:.4e} 0)",
             f"vdummy dummy 0 pwl(0 0 {KICK_EDGE:.4e} 0 {rise_end:.4e} {dummy_level:.4f} "
             f"{pulse_end:.4e} {dummy_level:.4f} {pulse_end + GATE_EDGE:.4e} 0)"]
    control = Control()
    for index, width in enumerate(widths):
        lines += [f"* copy {index}: dummy width {width:g} um",
                  "* ideal capacitors for the bitline, the summing node and Cf",
                  f"cbitline_{index} bitline_{index} 0 {BITLINE_CAPACITOR:.4e}",
                  f"csumming_{index} summing_{index} 0 {SUMMING_CAPACITOR:.4e}",
                  f"cfeedback_{index} summing_{index} out {FEEDBACK_CAPACITOR:.4e}",
                  "* ideal resistor that only sets the operating point, far slower than the run",
                  f"rsumming_{index} summing_{index} out 1e9",
                  f"xswitch_{index} bitline_{index} gate summing_{index} 0 {NFET} "
                  f"W={sizes['virtual_ground_width']:g} L={length:g} nf=1"]
        if width:
            lines.append(f"xdummy_{index} bitline_{index} dummy bitline_{index} 0 {NFET} W={width:g} L={length:g} nf=1")

        # read the bitline before the edge, after it and after the pulse
        for name, time in (("before", KICK_EDGE - 0.5e-9), ("edge", rise_end + KICK_SETTLE),
                           ("end", pulse_end + GATE_EDGE + KICK_SETTLE)):
            control.measure(f"bitline_{name}_{index}", f"find v(bitline_{index}) at={time:.4e}")
        control.measure(f"summing_before_{index}", f"find v(summing_{index}) at={KICK_EDGE - 0.5e-9:.4e}")
        control.measure(f"summing_edge_{index}", f"find v(summing_{index}) at={rise_end + KICK_SETTLE:.4e}")

    stop = pulse_end + GATE_EDGE + KICK_SETTLE + 2e-9
    return "\n".join(lines + [f".tran 0.01n {stop:.4e}", ".control", "run", *control.lines, ".endc", ".end", ""])


def read_kickback(output, widths):
    """Return [{width, edge_mv, pulse_end_mv, summing_mv}] of a kickback run, signed, failing on a missing figure."""
    steps = []
    for index, width in enumerate(widths):
        before = spice.figure(output, f"bitline_before_{index}")
        steps.append({
            "width": width,
            "edge_mv": (spice.figure(output, f"bitline_edge_{index}") - before) * 1e3,
            "pulse_end_mv": (spice.figure(output, f"bitline_end_{index}") - before) * 1e3,
            "summing_mv": (spice.figure(output, f"summing_edge_{index}")
                           - spice.figure(output, f"summing_before_{index}")) * 1e3,
        })
    return steps


def line_zero(first, second):
    """Return where the line through two (width, step) points crosses zero."""
    (first_width, first_step), (second_width, second_step) = first, second
    if first_step == second_step:
        raise spice.SimulationError(f"the steps at {first_width} and {second_width} um are equal, "
                                    "so no line crosses zero")
    return first_width + (second_width - first_width) * first_step / (first_step - second_step)


def zero_width(widths, steps):
    """Return the least width where the edge step crosses zero, interpolated between neighbouring trials."""
    pairs = sorted(zip(widths, steps))
    for (first, first_step), (second, second_step) in zip(pairs, pairs[1:]):
        if first_step == 0:
            return first
        if (first_step < 0) != (second_step < 0) or second_step == 0:
            return line_zero((first, first_step), (second, second_step))
    raise spice.SimulationError(f"the edge steps {steps} do not change sign over the widths {widths}")


def corner_study(corner, folder, sizes=SIZES):
    """Run the booster, operating-point and kickback runs of one corner and return its figures."""
    folder = Path(folder)
    print(f"{corner['name']}: booster run", flush=True)
    output, booster_seconds = timed_run(booster_deck(corner, sizes), folder / "booster")
    found = read_booster(output, corner, sizes)

    # take the resistance from operating points at the boosted levels
    print(f"{corner['name']}: operating points", flush=True)
    switches = {group: (sizes[GROUPS[group][1]], found[f"boost_v_{group}"]) for group in GROUPS}
    output, point_seconds = timed_run(operating_point_deck(corner, switches, sizes["switch_length"]), folder / "point")
    points = read_operating_point(output, switches)

    # kick the bitline without and with the dummy, at this corner's levels
    print(f"{corner['name']}: kickback run", flush=True)
    widths = [0, sizes["dummy_width"]]
    levels = (found["boost_v_virtual_ground"], found["boost_v_dummy"])
    output, kickback_seconds = timed_run(kickback_deck(corner, sizes, levels, widths), folder / "kickback")
    without, with_dummy = read_kickback(output, widths)

    states = [(group, state) for group in GROUPS for state in ("on", "off")]
    reset_resistance = on_resistance(points["reset"])
    return {
        "vdd": corner["vdd"],
        "r_on_reset_ohm": reset_resistance,
        "r_on_vg_ohm": on_resistance(points["virtual_ground"]),
        "reset_tau_ns": reset_resistance * FEEDBACK_CAPACITOR * 1e9,
        "reset_settle_ns": found["reset_settle_ns"],
        "boost_v": found["boost_v_virtual_ground"],
        "boost_v_reset": found["boost_v_reset"],
        "boost_v_dummy": found["boost_v_dummy"],
        "boost_margin_v": VBL + corner["vdd"] - found["boost_v_virtual_ground"],
        "boost_per_vdd": found["boost_per_vdd"],
        "hold_v": found["hold_v"],
        "hold_vbl_ua": found["hold_vbl_ua"],
        "hold_stress_v": found["hold_stress_v"],
        "boost_charge_fc": found["boost_charge_fc_virtual_ground"],
        "boost_charge_reset_fc": found["boost_charge_fc_reset"],
        "boost_charge_dummy_fc": found["boost_charge_fc_dummy"],
        "gate_fall_ns": found["gate_fall_ns"],
        "overdrive_v": points["virtual_ground"]["vgs"] - points["virtual_ground"]["vth"],
        "stress_v": max(found[f"stress_v_{group}_{state}"] for group, state in states),
        "boosted_stress_v": max(found[f"boosted_stress_v_{group}_{state}"] for group, state in states),
        "stress_at": {f"{group} {state}": found[f"stress_at_{group}_{state}"] for group, state in states},
        "kickback_edge_mv": with_dummy["edge_mv"],
        "kickback_pulse_end_mv": with_dummy["pulse_end_mv"],
        "kickback_edge_no_dummy_mv": without["edge_mv"],
        "kickback_pulse_end_no_dummy_mv": without["pulse_end_mv"],
        "summing_step_mv": with_dummy["summing_mv"],
        "dummy_w_um": sizes["dummy_width"],
        "dummy_w_corner_um": line_zero((0, without["edge_mv"]), (sizes["dummy_width"], with_dummy["edge_mv"])),
        "cpu_s_booster": booster_seconds,
        "cpu_s_point": point_seconds,
        "cpu_s_kickback": kickback_seconds,
        "points": points,
    }


def study(folder, corners=None, sizes=SIZES):
    """Return {corner name: figures} for the named corners (all five by default), two ngspice runs at a time."""
    folder = Path(folder)
    entries = spice.select(corners)

    # run one corner in this process and more in two workers, each counting its own ngspice's CPU time
    if len(entries) == 1:
        return {entries[0]["name"]: corner_study(entries[0], folder / entries[0]["name"], sizes)}
    with ProcessPoolExecutor(max_workers=2) as pool:
        jobs = {entry["name"]: pool.submit(corner_study, entry, folder / entry["name"], sizes) for entry in entries}
        return {name: job.result() for name, job in jobs.items()}


def size_dummy(folder, sizes=SIZES, widths=DUMMY_TRIALS):
    """Return (width in um, steps) where the bitline step at the sample edge crosses zero at tt."""
    folder = Path(folder)
    corner = spice.corner("tt")
    output, _ = timed_run(booster_deck(corner, sizes), folder / "booster")
    found = read_booster(output, corner, sizes)

    # kick one bitline per trial width
    levels = (found["boost_v_virtual_ground"], found["boost_v_dummy"])
    trials = [0, *widths]
    output, _ = timed_run(kickback_deck(corner, sizes, levels, trials), folder / "kickback")
    steps = read_kickback(output, trials)
    width = zero_width(trials[1:], [step["edge_mv"] for step in steps[1:]])
    return round(width, 2), steps


def table(results):
    """Return the study's figures as a text table, one column per corner."""
    rows = [
        ("VDD (V)", "vdd", "{:.2f}"),
        ("R_on reset (Ohm)", "r_on_reset_ohm", "{:.0f}"),
        ("R_on SW_VG (Ohm)", "r_on_vg_ohm", "{:.0f}"),
        ("R_on x Cf (ns)", "reset_tau_ns", "{:.2f}"),
        ("reset from code 16 to 0.05 step (ns)", "reset_settle_ns", "{:.2f}"),
        ("SW_VG and reset gate (V)", "boost_v", "{:.3f}"),
        ("below VBL + VDD (V)", "boost_margin_v", "{:.3f}"),
        ("SW_VG overdrive (V)", "overdrive_v", "{:.3f}"),
        ("dummy gate (V)", "boost_v_dummy", "{:.3f}"),
        ("gate level per V of VDD", "boost_per_vdd", "{:.3f}"),
        ("SW_VG gate fall, 90 to 10 % (ns)", "gate_fall_ns", "{:.2f}"),
        ("VBL charge per turn-on, SW_VG (fC)", "boost_charge_fc", "{:.1f}"),
        ("VBL charge per turn-on, reset (fC)", "boost_charge_reset_fc", "{:.1f}"),
        ("VBL charge per turn-on, dummy (fC)", "boost_charge_dummy_fc", "{:.1f}"),
        ("largest booster device voltage (V)", "stress_v", "{:.3f}"),
        ("largest across a node above VDD (V)", "boosted_stress_v", "{:.3f}"),
        ("SW_VG gate before READY (V)", "hold_v", "{:.3f}"),
        ("VBL current before READY (uA)", "hold_vbl_ua", "{:.1f}"),
        ("largest device voltage before READY (V)", "hold_stress_v", "{:.3f}"),
        ("bitline step at edge, no dummy (mV)", "kickback_edge_no_dummy_mv", "{:.2f}"),
        ("bitline step at pulse end, no dummy (mV)", "kickback_pulse_end_no_dummy_mv", "{:.2f}"),
        ("bitline step at edge (mV)", "kickback_edge_mv", "{:.2f}"),
        ("bitline step at pulse end (mV)", "kickback_pulse_end_mv", "{:.2f}"),
        ("summing-node step at edge (mV)", "summing_step_mv", "{:.3f}"),
        ("dummy W (um)", "dummy_w_um", "{:.2f}"),
        ("dummy W for no edge step here (um)", "dummy_w_corner_um", "{:.2f}"),
        ("CPU of the booster run (s)", "cpu_s_booster", "{:.1f}"),
        ("CPU of the kickback run (s)", "cpu_s_kickback", "{:.1f}"),
    ]
    names = list(results)
    width = max(len(label) for label, _, _ in rows)
    lines = [f"{'':{width}}" + "".join(f"{name:>9}" for name in names)]
    for label, key, form in rows:
        lines.append(f"{label:{width}}" + "".join(f"{form.format(results[name][key]):>9}" for name in names))

    # judge the plan's switch bounds and the stress
    checks = [("R_on and R_on x Cf within bounds", lambda figures: resistance_passes(figures["r_on_reset_ohm"])
               and resistance_passes(figures["r_on_vg_ohm"])),
              ("booster devices within VDD", lambda figures: stress_passes(figures["stress_v"], figures["vdd"])),
              ("within VDD before READY", lambda figures: stress_passes(figures["hold_stress_v"], figures["vdd"]))]
    for label, passes in checks:
        lines.append(f"{label:{width}}" + "".join(f"{'yes' if passes(results[name]) else 'NO':>9}" for name in names))
    return "\n".join(lines)


def main():
    folder = spice.ROOT / "build" / "switches" / "study"
    print(f"switch study in {folder}", flush=True)
    print(table(study(folder)))


if __name__ == "__main__":
    main()
