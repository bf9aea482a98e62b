"""Mirror ratio against a hand calculation."""

import math
import os
import re
from pathlib import Path

import pytest

from gunlay.backend import GdstkBackend
from gunlay.library import MIRROR
from gunlay.mirror import mirror

from ngspice_run import printed, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "mirror.sp"

# typical corner of the specification
CORNER, VDD, TEMP = "tt", 1.8, 27

# The error at the bench's output voltage is a few 1e-4. OUT at the supply
# gives a second point with a larger error, where the cascode swings further.
POINTS = {"bench": VDD / 2, "far": VDD}

# bounds of simulated over predicted
LOW, HIGH = 0.7, 1.4

DEVICE = "msky130_fd_pr__nfet_01v8"
PARAMETERS = ("gm", "gmbs", "gds", "id")
NODES = ("ratio", "v(in)", "v(out)", "v(xdut.d1)", "v(xdut.d2)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def probe(device, parameter):
    """Return the name of an operating-point parameter of M1 to M4 inside the cell."""
    return f"@m.xdut.x{device}.{DEVICE}[{parameter}]"


PROBES = [*NODES, *(probe(device, parameter) for device in ("m1", "m2", "m3", "m4") for parameter in PARAMETERS)]


def bench_body(cell_name):
    """Return the bench less its title, control block and end, after checking that it places the cell."""
    text = BENCH.read_text()
    assert re.search(rf"(?im)^x\S*\s.*\s{re.escape(cell_name)}\s*$", text), f"{BENCH} does not place {cell_name}"
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", "\n".join(text.split("\n")[1:]))
    return "\n".join(line for line in body.split("\n") if line.strip().lower() != ".end")


def deck(models, netlist, body):
    """Return the bench at the typical corner, with an operating point at each output voltage."""
    control = []
    for out in POINTS.values():
        control += [f"alter vout dc = {out}", "op", "let ratio = -i(vout) / @iin[dc]", "print " + " ".join(PROBES)]

    # resolve an error of a few 1e-4
    tolerances = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"

    return "\n".join([
        "* mirror ratio against a hand calculation",
        f".lib {models} {CORNER}",
        f".temp {TEMP}",
        f".param vdd={VDD}",
        f'.include "{netlist}"',
        body,
        tolerances,
        ".control", *control, ".endc",
        ".end",
        "",
    ])


def read_values(output, names, count):
    """Return {name: [count numbers]} from the lines 'name = number', failing on any missing or garbled one."""
    values_printed = printed(output)

    values = {}
    for name in names:
        texts = values_printed.get(name.lower(), [])
        assert len(texts) == count, f"ngspice printed {len(texts)} values of {name}, not {count}"
        assert all(NUMBER.fullmatch(text) for text in texts), f"{name} = {texts} holds something other than numbers"
        values[name] = [float(text) for text in texts]
        assert all(map(math.isfinite, values[name])), f"{name} = {texts} is not finite"
    return values


def hand_calculation(point):
    """Return the predicted V(D2) - V(D1) and ratio - 1 from one operating point."""

    def get(device, parameter):
        return point[probe(device, parameter)]

    # M4's source follows its drain, divided by the cascode's intrinsic gain.
    # Average gds over the drain swing by the trapezoid rule, since it falls by
    # a fifth or more from IN's voltage to OUT's. M3 carries the same current
    # from the same gate and source, so its gds is M4's at IN's end.
    swing = point["v(out)"] - point["v(in)"]
    cascode = get("m4", "gm") + get("m4", "gmbs") + get("m4", "gds")
    drain_step = swing * (get("m3", "gds") + get("m4", "gds")) / 2 / cascode

    # convert M2's drain step to current
    error = drain_step * get("m2", "gds") / get("m2", "id")
    return drain_step, error


def compare(what, simulated, predicted):
    """Fail unless the simulated figure is LOW to HIGH times the predicted one, sign included."""
    assert math.isfinite(simulated) and math.isfinite(predicted) and predicted != 0, (
        f"{what}: simulated {simulated}, predicted {predicted} can't be compared"
    )
    quotient = simulated / predicted
    print(f"{what}: simulated {simulated:.4e}, predicted {predicted:.4e}, quotient {quotient:.3f}", flush=True)
    assert LOW <= quotient <= HIGH, (
        f"{what}: simulated {simulated:.4e} is {quotient:.3f} times the prediction {predicted:.4e}, outside {LOW} to {HIGH}"
    )


def test_ratio_error_matches_hand_calculation(tmp_path):
    # find the kit's models
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert models.is_file(), f"{models} is missing"

    # write the sign-off cell and the deck
    cell = mirror(**MIRROR, backend=GdstkBackend())
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(cell.netlist)
    text = deck(models, netlist, bench_body(cell.name))

    # simulate both points in one run
    print(f"running ngspice at {CORNER} on {cell.name} in {tmp_path}", flush=True)
    values = read_values(run_ngspice(text, tmp_path), PROBES, len(POINTS))

    for index, (label, out) in enumerate(POINTS.items()):
        point = {name: numbers[index] for name, numbers in values.items()}
        assert point["v(out)"] == pytest.approx(out, abs=1e-9), f"OUT is at {point['v(out)']} V, not {out} V"
        print(f"{label} point, OUT at {out:g} V, IN at {point['v(in)']:.4f} V, ratio {point['ratio']:.7f}", flush=True)

        # compare the drain step, then the ratio error
        drain_step, error = hand_calculation(point)
        compare(f"{label} V(D2) - V(D1) in V", point["v(xdut.d2)"] - point["v(xdut.d1)"], drain_step)
        compare(f"{label} ratio - 1", point["ratio"] - 1, error)


@pytest.mark.parametrize("factor", [2, 0.5])
def test_compare_catches_a_factor_of_two(factor):
    with pytest.raises(AssertionError, match="outside"):
        compare("scaled prediction", 4e-4, 4e-4 * factor)


def test_compare_catches_a_sign_flip():
    with pytest.raises(AssertionError, match="outside"):
        compare("flipped prediction", 4e-4, -4e-4)


def test_compare_accepts_a_close_prediction():
    compare("close prediction", 4.4e-4, 4e-4)


GOOD = "ratio = 1.0004154e+00\n"
GARBLED = [
    ("No. of Data Rows : 1\n", "printed 0 values"),
    (GOOD, "printed 1 values"),
    (GOOD + "ratio = \n", "other than numbers"),
    (GOOD + "ratio = 1.00O4e+00\n", "other than numbers"),
    (GOOD + "ratio = nan\n", "other than numbers"),
    (GOOD + "ratio = 1e999\n", "not finite"),
]


@pytest.mark.parametrize("output, reason", GARBLED)
def test_missing_or_garbled_output_fails(output, reason):
    print(f"reading {output!r} for two points", flush=True)
    with pytest.raises(AssertionError, match=reason):
        read_values(output, ["ratio"], 2)


def test_good_output_is_read():
    assert read_values(GOOD + GOOD, ["ratio"], 2) == {"ratio": [1.0004154, 1.0004154]}


def test_ngspice_error_fails(tmp_path):
    text = "* unknown model\nV1 a 0 1\nX1 a 0 no_such_cell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    print(f"running a broken deck in {tmp_path}", flush=True)
    with pytest.raises(AssertionError, match="ngspice"):
        run_ngspice(text, tmp_path)
