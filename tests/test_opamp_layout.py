"""Op-amp layout"""

import re
import subprocess
import sys

import pytest

from cim import opamp_layout
from gunlay.backend import GdsfactoryBackend, GdstkBackend
from gunlay.drawing import LayoutError

from layout_compare import hierarchy, labels, xor_differences

ROOT = opamp_layout.ROOT


def report(text):
    print(f"opamp layout: {text}", flush=True)


@pytest.fixture(scope="module")
def built():
    report("placing and routing the op-amp with gdstk")
    return opamp_layout.build(GdstkBackend())


def subcircuit_lines(netlist, name):
    """Return the device or instance lines of one subcircuit."""
    match = re.search(rf"(?ms)^\.subckt {name} .*?\n(.*?)^\.ends", netlist)
    return [line for line in match[1].split("\n") if line.strip()]


def test_every_schematic_device_is_drawn_at_its_size(built):
    schematic = opamp_layout.devices(opamp_layout.SCHEMATIC.read_text())
    top = {line.split()[0][1:]: line.split() for line in subcircuit_lines(built.netlist, "opamp")}
    checked = 0
    for name, (model, nodes, width, length, count) in schematic.items():
        if name in opamp_layout.GROUPED:
            continue
        words = top[name]
        cell = words[-1]
        device = subcircuit_lines(built.netlist, cell)[0]
        assert words[1:5] == nodes, f"{name} is tied to {words[1:5]}, not {nodes}"
        assert f"W={width * count:g} " in device and f"L={length:g} " in device and f"nf={count}" in device, device
        checked += 1
    report(f"{checked} transistors drawn at the schematic's W, L and m, on its nets")
    assert checked == len(schematic) - len(opamp_layout.GROUPED)


def test_pair_and_capacitors_follow_the_schematic(built):
    schematic = opamp_layout.devices(opamp_layout.SCHEMATIC.read_text())
    top = {line.split()[0][1:]: line.split() for line in subcircuit_lines(built.netlist, "opamp")}
    pair = top["PAIR"]
    assert pair[1:7] == ["YN", "YP", "XP", "XN", "TAIL", "VSS"]
    assert top["SENSE1"][1:8] == ["VCM", "YP", "YN", "XP", "VBL", "TC1", "VSS"]
    assert top["SENSE2"][1:8] == ["VCM", "YP", "YN", "XN", "VBL", "TC2", "VSS"]
    array = top["CC"]
    units = sum(1 for line in subcircuit_lines(built.netlist, array[-1]) if line.split()[1:3] == ["CCA_T", "CCA_B"])
    report(f"pair on YN YP XP XN TAIL, sense pairs on TC1 and TC2, {units} units of CCA in the array")
    assert units == schematic["XCCA"][4]
    assert array[1:6] == ["SN", "OUTN", "SP", "OUTP", "VSS"]


def test_matching_checks_pass_on_the_written_layout(built, tmp_path):
    path = tmp_path / "opamp.gds"
    built.drawing.write(path)
    finished = subprocess.run([sys.executable, "-m", "gunlay.checks", str(path)], cwd=ROOT,
                              capture_output=True, text=True, timeout=300)
    report(finished.stdout.strip().split("\n")[-1])
    assert finished.returncode == 0, finished.stdout + finished.stderr
    for group in ("input_pair", "sense_pair_1", "sense_pair_2", "caps"):
        assert f"PASS dummies: {path} {group}" in finished.stdout, group


def test_backends_draw_the_same_op_amp(tmp_path):
    paths = []
    for backend in (GdsfactoryBackend(), GdstkBackend()):
        cell = opamp_layout.build(backend)
        path = tmp_path / f"{backend.name}.gds"
        cell.drawing.write(path)
        paths.append(path)
    report(f"{len(hierarchy(paths[0]))} instances compared between gdsfactory and gdstk")
    assert hierarchy(paths[0]) == hierarchy(paths[1])
    assert xor_differences(*paths) == {}
    assert labels(paths[0]) == labels(paths[1])


def test_capacitor_units_follow_a_changed_schematic(tmp_path):
    text = opamp_layout.SCHEMATIC.read_text()
    changed = re.sub(r"(XCC[AB] .* W=)10 L=10", r"\g<1>5 L=5", text)
    assert changed != text
    path = tmp_path / "opamp.spice"
    path.write_text(changed)
    cell = opamp_layout.build(GdstkBackend(), path)
    report(f"a schematic with 5 um units gives {[line.split()[-1] for line in cell.netlist.split(chr(10)) if line.startswith('XCC')]}")
    assert "mim_w5_l5" in cell.netlist


def test_garbled_schematic_line_fails():
    report("a device line with no model")
    with pytest.raises(LayoutError, match="^schematic: "):
        opamp_layout.devices("XM1 a b c d W=1 L=1\n")


def test_net_capacitance_sums_each_net(tmp_path):
    path = tmp_path / "extracted.spice"
    path.write_text("* x\nX1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\nC1 XP VSS 1e-15\nC2 XP sn 2e-15\nC3 sn VSS 4e-15\n")
    found = opamp_layout.net_capacitance(path, ["XP", "sn", "XN"])
    report(f"sums {found}")
    assert found == pytest.approx({"XP": 3e-15, "sn": 6e-15, "XN": 0.0})


@pytest.mark.parametrize("text", ["* x\n", "* x\nC1 XP VSS\n", "* x\nC1 XP VSS big\n"])
def test_net_capacitance_fails_on_a_missing_or_garbled_capacitor(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    with pytest.raises(LayoutError, match="^extraction: "):
        opamp_layout.net_capacitance(path, ["XP"])


def test_layout_does_not_depend_on_the_hash_seed(tmp_path):
    paths = []
    for seed in ("1", "2"):
        out = tmp_path / seed
        environment = {"PYTHONHASHSEED": seed, "PATH": "/usr/bin:/bin"}
        finished = subprocess.run([sys.executable, "-m", "cim.opamp_layout", str(out)], cwd=ROOT, env=environment,
                                  capture_output=True, text=True, timeout=300)
        assert finished.returncode == 0, finished.stderr
        paths.append(out / "gds" / "opamp.gds")
    report("two processes with different hash seeds draw the same op-amp")
    assert xor_differences(*paths) == {}
