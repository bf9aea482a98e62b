"""Switch study against hand calculations"""

import math
import re
from pathlib import Path

import pytest

from cim import spice, switches

# the corner that binds R_on (plan, Budgets, Switches)
CORNER = "fs"
EPSILON_0 = 8.854e-12

# kit's nominal cap_mim_m3_1: 2 fF/um2 over the drawn side plus 0.15 um
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15

# Feed the second measurement of the VBL charge from a reservoir large enough
# that the first conversion, which starts the pump from rest and draws several
# times the steady charge, leaves VBL within a few millivolts.
RESERVOIR = 20e-12


def compare(what, simulated, predicted, low, high):
    """Fail unless the simulated figure is low to high times the predicted one, sign included."""
    assert math.isfinite(simulated) and math.isfinite(predicted) and predicted != 0, (
        f"{what}: simulated {simulated}, predicted {predicted} can't be compared"
    )
    quotient = simulated / predicted
    print(f"{what}: simulated {simulated:.4g}, predicted {predicted:.4g}, quotient {quotient:.3f}", flush=True)
    assert low <= quotient <= high, f"{what}: simulated {simulated:.4g} is {quotient:.3f} times {predicted:.4g}"


@pytest.fixture(scope="module")
def corner_run(tmp_path_factory):
    """Return (figures, folder) of the study at the binding corner."""
    folder = tmp_path_factory.mktemp("switches")
    print(f"running the switch study at {CORNER} in {folder}", flush=True)
    return switches.study(folder, [CORNER])[CORNER], folder


def oxide_capacitance(model):
    """Return Cox in F/m2 from the model table."""
    return model["epsrox"] * EPSILON_0 / model["toxe"]


def channel_capacitance(point, model):
    """Return Cox W L of one switch, in F."""
    return oxide_capacitance(model) * point["weff"] * point["leff"]


def test_on_resistance_matches_hand_calculation(corner_run):
    figures, _ = corner_run
    point, model = figures["points"]["virtual_ground"], figures["points"]["model"]

    # scale the model's mobility to temperature, then degrade it with the vertical field (mobility model 0)
    ratio = (spice.corner(CORNER)["temp"] + 273.15) / model["tnom"]
    low_field = model["u0"] * ratio ** model["ute"]
    ua = model["ua"] + model["ua1"] * (ratio - 1)
    ub = model["ub"] + model["ub1"] * (ratio - 1)
    uc = model["uc"] + model["uc1"] * (ratio - 1)
    field = (point["vgsteff"] + 2 * point["vth"]) / model["toxe"]
    body = -(switches.VBL - 0.5e-3)
    mobility = low_field / (1 + (ua + uc * body) * field + ub * field ** 2)

    # take R_on = 1 / (mu Cox W/L (Vgs - Vth)) with the model's own threshold
    overdrive = point["vgs"] - point["vth"]
    predicted = 1 / (mobility * oxide_capacitance(model) * point["weff"] / point["leff"] * overdrive)
    compare("R_on of SW_VG", figures["r_on_vg_ohm"], predicted, 1 / 1.5, 1.5)
    compare("R_on of the reset switch", figures["r_on_reset_ohm"], predicted, 1 / 1.5, 1.5)
    assert switches.resistance_passes(figures["r_on_reset_ohm"]), "the reset switch misses the plan's bounds"


def gate_load(figures):
    """Return (route plus gate capacitance, channel term) of one switch booster's load, in F and C."""
    point, model = figures["points"]["virtual_ground"], figures["points"]["model"]
    count = switches.SIZES["gates_per_booster"]
    channel = channel_capacitance(point, model)
    load = switches.route_capacitance(switches.SIZES["route_length"]) + count * (channel + 2 * point["cgdo"])

    # The channel forms only above VBL + Vth, so it takes that much less charge.
    return load, count * channel * (switches.VBL + point["vth"])


def test_boosted_level_matches_capacitive_divider(corner_run):
    figures, _ = corner_run
    vdd = spice.corner(CORNER)["vdd"]
    boost = MIM_DENSITY * (switches.SIZES["boost_capacitor_side"] + MIM_GROWTH) ** 2
    load, channel_charge = gate_load(figures)

    # share the top plate's charge with the gate load
    drop = (load * (switches.VBL + vdd) - channel_charge) / (boost + load)
    compare("drop below VBL + VDD", figures["boost_margin_v"], drop, 0.75, 1.33)
    compare("level per V of VDD", figures["boost_per_vdd"], boost / (boost + load), 0.9, 1.1)


def test_reset_settling_matches_rc(corner_run):
    figures, _ = corner_run
    point = figures["points"]["reset"]

    # discharge Cf through a triode resistance that starts higher by the half swing
    overdrive = point["vgs"] - point["vth"]
    logarithm = math.log(switches.CODE16_SWING / switches.RESET_ERROR)
    large_signal = math.log(overdrive / (overdrive - switches.CODE16_SWING / 2))
    predicted = figures["reset_tau_ns"] * (logarithm + large_signal)
    compare("reset settling", figures["reset_settle_ns"], predicted, 0.8, 1.25)


def test_kickback_without_dummy_lies_within_hand_bounds(corner_run):
    figures, _ = corner_run
    point, model = figures["points"]["virtual_ground"], figures["points"]["model"]

    # couple the gate fall below VBL + Vth through the overlap, then add up to half the channel charge
    overlap = point["cgdo"] * (switches.VBL + point["vth"]) / switches.BITLINE_CAPACITOR * 1e3
    channel = channel_capacitance(point, model) * (point["vgs"] - point["vth"]) / switches.BITLINE_CAPACITOR * 1e3
    step = figures["kickback_edge_no_dummy_mv"]
    print(f"bitline step without dummy {step:.2f} mV, hand bounds {-overlap:.2f} to {-overlap - channel / 2:.2f} mV",
          flush=True)
    assert -overlap - channel / 2 <= step <= -overlap, "the bitline step lies outside the hand bounds"


def dummy_charge(figures):
    """Return the charge that the dummy takes from the bitline when it turns on, overlap and channel, in C."""
    point, model = figures["points"]["dummy"], figures["points"]["model"]
    level = figures["boost_v_dummy"]
    channel = channel_capacitance(point, model) * (level - switches.VBL - point["vth"])
    return 2 * point["cgdo"] * level + channel


def test_dummy_turn_off_step_matches_hand_calculation(corner_run):
    figures, _ = corner_run

    # The bitline is cut off when the pulse ends, so the dummy's whole charge lands on it.
    simulated = figures["kickback_pulse_end_mv"] - figures["kickback_edge_mv"]
    predicted = -dummy_charge(figures) / switches.BITLINE_CAPACITOR * 1e3
    compare("dummy turn-off step", simulated, predicted, 0.8, 1.25)


def test_dummy_width_matches_hand_calculation(corner_run):
    figures, _ = corner_run

    # match the dummy's charge per um to the switch's kick
    kick = -figures["kickback_edge_no_dummy_mv"] * 1e-3 * switches.BITLINE_CAPACITOR
    predicted = kick / (dummy_charge(figures) / figures["dummy_w_um"])
    compare("dummy width for no edge step", figures["dummy_w_corner_um"], predicted, 1 / 1.5, 1.5)


def test_booster_charge_matches_reservoir(corner_run, tmp_path):
    figures, _ = corner_run
    corner = spice.corner(CORNER)
    text = switches.booster_deck(corner)

    # feed the SW_VG booster from a capacitor instead of its source
    source = f"vvbl_virtual_ground vbl_virtual_ground 0 {switches.VBL}"
    assert source in text, "the booster run has no vbl source for SW_VG"
    reservoir = [f"creservoir vbl_virtual_ground 0 {RESERVOIR}",
                 "* resistor that sets the operating point only, far slower than the run",
                 "rreservoir vbl_virtual_ground vbl 1e9"]
    text = text.replace(source, "\n".join(reservoir))
    text = "\n".join(line for line in text.split("\n") if "charge_virtual_ground" not in line)

    # read the reservoir over the measured conversion
    start = switches.conversion_start(switches.MEASURED)
    readings = [f"meas tran first find v(vbl_virtual_ground) at={start - 3e-9:.4e}",
                f"meas tran last find v(vbl_virtual_ground) at={start + switches.PERIOD - 3e-9:.4e}",
                "let sag = first - last", "print sag"]
    text = text.replace("\n.endc\n", "\n" + "\n".join(readings) + "\n.endc\n")
    print(f"running the reservoir copy at {CORNER}", flush=True)
    output = spice.run(text, tmp_path)
    charge = spice.figure(output, "sag") * RESERVOIR * 1e15
    compare("VBL charge per turn-on", figures["boost_charge_fc"], charge, 0.9, 1.1)


def test_booster_devices_stay_within_vdd(corner_run):
    figures, _ = corner_run
    print(f"largest booster device voltage {figures['stress_v']:.4f} V, "
          f"across a node above VDD {figures['boosted_stress_v']:.4f} V", flush=True)
    assert switches.stress_passes(figures["stress_v"], figures["vdd"]), f"over-stress at {figures['stress_at']}"


def test_booster_uses_only_the_allowed_devices():
    text = switches.booster_netlist()
    for cell in ("switch_booster", "dummy_booster"):
        body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)[0]
        models = {word for line in body.split("\n") if not line.startswith("*")
                  for word in line.split() if word.startswith("sky130_fd_pr__")}
        print(f"{cell}: {sorted(models)}, {len(switches.cell_devices(text, cell))} devices", flush=True)
        assert models == {switches.NFET, switches.PFET, switches.MIM}, f"{cell} uses {models}"
        assert len(switches.cell_devices(text, cell)) == 17


def drop_line(name):
    """Return a change that removes the printed line of one figure."""
    return lambda output: re.sub(rf"(?m)^{name} = .*$\n", "", output)


def garble_line(name, text):
    """Return a change that replaces the value of one figure."""
    return lambda output: re.sub(rf"(?m)^({name} = ).*$", rf"\g<1>{text}", output)


def repeat_line(name):
    """Return a change that prints one entry twice."""
    return lambda output: re.sub(rf"(?m)^(\s*{name}[ =].*)$", r"\1\n\1", output, count=1)


FAULTS = {
    "empty booster output": ("booster", lambda output: ""),
    "missing level": ("booster", drop_line("level_virtual_ground")),
    "garbled charge": ("booster", garble_line("charge_reset", "abc")),
    "missing node": ("booster", drop_line("node_dummy_on_boost_top")),
    "settling not a number": ("booster", garble_line("reset_settle", "nan")),
    "missing current": ("point", drop_line("id_reset")),
    "repeated model entry": ("point", repeat_line("u0")),
    "garbled model entry": ("point", lambda output: re.sub(r"(?m)^(\s*toxe\s+)\S+", r"\1x", output)),
    "missing bitline step": ("kickback", drop_line("bitline_edge_1")),
    "empty kickback output": ("kickback", lambda output: ""),
}


@pytest.mark.parametrize("fault", list(FAULTS))
def test_study_fails_on_missing_or_garbled_output(corner_run, tmp_path, monkeypatch, fault):
    _, source = corner_run
    kind, change = FAULTS[fault]

    # replay the saved runs, one of them changed
    def replay(text, folder):
        output = (source / CORNER / Path(folder).name / "deck.log").read_text()
        return change(output) if Path(folder).name == kind else output

    monkeypatch.setattr(spice, "run", replay)
    print(f"replaying the {CORNER} runs with {fault}", flush=True)
    with pytest.raises(spice.SimulationError):
        switches.study(tmp_path, [CORNER])


def test_replay_of_unchanged_output_passes(corner_run, tmp_path, monkeypatch):
    figures, source = corner_run

    # replay the saved runs as they are
    def replay(text, folder):
        return (source / CORNER / Path(folder).name / "deck.log").read_text()

    monkeypatch.setattr(spice, "run", replay)
    print(f"replaying the {CORNER} runs unchanged", flush=True)
    replayed = switches.study(tmp_path, [CORNER])[CORNER]
    assert replayed["boost_v"] == figures["boost_v"]


def test_stress_picks_the_worst_pair_in_either_order():
    voltages = {"a": 0.0, "b": 1.5, "c": 0.2, "d": 1.9}
    devices = [("xlow", ["a", "b"]), ("xhigh", ["c", "d", "a"])]
    for order in (devices, devices[::-1]):
        volts, device, first, second = switches.worst_stress(order, voltages)
        print(f"worst of {[name for name, _ in order]}: {device} {first}-{second} {volts:.2f} V", flush=True)
        assert (device, round(volts, 6)) == ("xhigh", 1.9)

    # count only pairs with a node above 1.6 V
    for order in (devices, devices[::-1]):
        volts, device, _, _ = switches.worst_stress(order, voltages, above=1.6)
        assert (device, round(volts, 6)) == ("xhigh", 1.9)
    volts, device, _, _ = switches.worst_stress([("xlow", ["a", "b"]), ("xmid", ["b", "d"])], voltages, above=1.6)
    assert (device, round(volts, 6)) == ("xmid", 0.4)


def test_stress_limit():
    vdd = 1.62
    assert switches.stress_passes(vdd, vdd)
    assert switches.stress_passes(vdd + switches.STRESS_TOLERANCE, vdd)
    assert not switches.stress_passes(vdd + switches.STRESS_TOLERANCE + 1e-4, vdd)


@pytest.mark.parametrize("voltages", [{"a": 0.0}, {"a": 0.0, "b": float("nan")}])
def test_stress_fails_on_missing_or_garbled_voltage(voltages):
    with pytest.raises(spice.SimulationError):
        switches.worst_stress([("xa", ["a", "b"])], voltages)


def test_stress_fails_with_nothing_to_check():
    with pytest.raises(spice.SimulationError):
        switches.worst_stress([("xa", ["a", "b"])], {"a": 0.0, "b": 1.0}, above=2.0)


def test_resistance_bounds():
    bound = switches.RESET_BOUND / switches.FEEDBACK_CAPACITOR
    assert switches.resistance_passes(bound * 0.999)
    assert not switches.resistance_passes(bound * 1.001)
    assert not switches.resistance_passes(switches.RESISTANCE_LIMIT * 1.001)


@pytest.mark.parametrize("widths, steps, expected", [
    ((0.4, 0.6, 0.8), (-10.0, -2.0, 6.0), 0.65),
    ((0.8, 0.6, 0.4), (6.0, -2.0, -10.0), 0.65),
    ((0.4, 0.6, 0.8), (10.0, 2.0, -6.0), 0.65),
    ((0.4, 0.6, 0.8), (-10.0, 0.0, 6.0), 0.6),
])
def test_zero_width_in_either_order(widths, steps, expected):
    assert switches.zero_width(widths, steps) == pytest.approx(expected)


def test_zero_width_fails_without_a_sign_change():
    with pytest.raises(spice.SimulationError):
        switches.zero_width((0.4, 0.6), (-3.0, -1.0))
    with pytest.raises(spice.SimulationError):
        switches.line_zero((0.0, -1.0), (0.6, -1.0))


def test_route_capacitance_reads_the_kit(tmp_path):
    capacitance = switches.route_capacitance(100)
    print(f"100 um of met1: {capacitance * 1e15:.2f} fF", flush=True)
    assert switches.route_capacitance(200) == pytest.approx(2 * capacitance)

    # fail on a missing file, a missing table and a repeated entry
    tech = tmp_path / switches.TECH_FILE
    with pytest.raises(spice.SimulationError):
        switches.route_capacitance(100, tmp_path)
    tech.parent.mkdir(parents=True)
    tech.write_text(" defaultareacap allm1 metal1 25.78\n defaultperimeter allm1 metal1 40.57\n")
    with pytest.raises(spice.SimulationError):
        switches.route_capacitance(100, tmp_path)
    tech.write_text("# Nominal capacitances\n defaultareacap allm1 metal1 25.78\n defaultareacap allm1 metal1 20.2\n"
                    " defaultperimeter allm1 metal1 40.57\n# Parasitic capacitance values for minimum corner\n")
    with pytest.raises(spice.SimulationError):
        switches.route_capacitance(100, tmp_path)


def test_cell_devices_fails_on_an_unreadable_line():
    text = ".subckt cell a b\nxone a b sky130_fd_pr__cap_mim_m3_1 W=1 L=1\nrtwo a b 1k\n.ends cell\n"
    with pytest.raises(spice.SimulationError):
        switches.cell_devices(text, "cell")
    with pytest.raises(spice.SimulationError):
        switches.cell_devices(text, "other")
