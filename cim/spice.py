"""Corners and ngspice runs"""

import math
import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cim_column.limits.toml"

# solver tolerance of every run
OPTIONS = ".option reltol=1e-4"

# lines that void a run
ERRORS = re.compile(
    r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|singular matrix|"
    r"source stepping failed|unable to open|cannot open|could not find|unknown subckt|is not a valid .* line|measure .* failed"
)


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


def corners(limits=LIMITS):
    """Return the corners of the specification as a list of dicts, in the order given."""
    table = tomllib.loads(Path(limits).read_text())
    found = table.get("corner")
    if not found:
        raise SimulationError(f"{limits} names no corner")
    return [dict(corner) for corner in found]


def select(names=None, limits=LIMITS):
    """Return the specification's corners, or those named, in the specification's order."""
    chosen = corners(limits)
    if names is None:
        return chosen
    found = [entry for entry in chosen if entry["name"] in names]
    missing = set(names) - {entry["name"] for entry in found}
    if missing:
        raise SimulationError(f"no corner named {sorted(missing)}")
    if not found:
        raise SimulationError("no corner is named")
    return found


def corner(name, limits=LIMITS):
    """Return one corner of the specification by name."""
    for entry in corners(limits):
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner named {name!r} in {limits}")


def header(entry, seed=None):
    """Return the model and condition lines for a corner, with device mismatch when a seed is given."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not models.is_dir():
        raise SimulationError(f"no combined sky130A models under {models}")
    resistor = {"high": "high", "low": "low"}.get(entry.get("res"), "nom")
    capacitor = {"high": "high", "low": "low"}.get(entry.get("cap"), "nom")
    rescap = f"res_{entry.get('res', 'typical')}__cap_{entry.get('cap', 'typical')}"
    process = entry["process"]

    # pick the corner files
    lines = [
        f"* {entry['name']}, {entry['vdd']} V, {entry['temp']} C",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {models}/continuous/parameters_fet_{process}.spice",
        f".include {models}/continuous/parameters_res_{resistor}.spice",
        f".include {models}/continuous/parameters_cap_{capacitor}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {models}/continuous/models_{part}.spice")
    lines += [
        f".include {models}/corners/{process}.spice",
        f".include {models}/corners/{process}/specialized_cells.spice",
        f".include {models}/rescap/{rescap}.spice",
        f".include {models}/rescap/{rescap}__lin.spice",
        OPTIONS,
        f".option seed={1 if seed is None else seed}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def run(text, folder, timeout=1800, times=None):
    """Run a deck in batch mode on one thread, return its output, and raise on any error.

    When times is a dict, the run's CPU seconds are stored in it under the folder's path.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    (folder / "deck.sp").write_text(text)
    log = folder / "deck.log"

    # run with the start-up file of this folder, and reap the process to read its own CPU time
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=stream, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    returncode = os.waitstatus_to_exitcode(status)
    process.returncode = returncode
    output = log.read_text(errors="replace")
    if times is not None:
        times[str(folder)] = usage.ru_utime + usage.ru_stime

    # fail on a time-out, an exit code or an error line
    if returncode == -9:
        raise SimulationError(f"ngspice ran past {timeout} s in {folder}")
    if returncode != 0:
        raise SimulationError(f"ngspice exited with {returncode}, see {log}")
    errors = [line.strip() for line in output.split("\n") if ERRORS.search(line)]
    if errors:
        raise SimulationError(f"ngspice reported {errors[:3]}, see {log}")
    return output


def printed(output):
    """Return {name: [texts]} of the lines 'name = value' of a run, names in lower case."""
    found = {}
    for line in output.split("\n"):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S*)\s*", line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    return found


def figure(output, name):
    """Return the one number printed as 'name = value', and raise when it is missing, repeated or garbled."""
    texts = printed(output).get(name.lower())
    if not texts:
        raise SimulationError(f"the run printed no {name}")
    if len(texts) > 1:
        raise SimulationError(f"the run printed {name} {len(texts)} times")
    try:
        value = float(texts[0])
    except ValueError as error:
        raise SimulationError(f"{name} = {texts[0]!r} is not a number") from error
    if value != value:
        raise SimulationError(f"{name} is not a number")
    return value


def elements(text, kind):
    """Return [(node, node, value)] of a netlist's lines of one kind, "C" or "R", failing on one that cannot be read."""
    what = {"C": ("capacitor", "capacitance"), "R": ("resistor", "resistance")}[kind]
    found = []
    for line in text.split("\n"):
        if line[:1].upper() != kind:
            continue
        words = line.split()
        try:
            value = float(words[3])
        except (IndexError, ValueError) as error:
            raise SimulationError(f"can't read the {what[0]} line {line!r}") from error
        if not math.isfinite(value) or value < 0 or (kind == "R" and value == 0):
            raise SimulationError(f"the {what[0]} line {line!r} holds no {what[1]}")
        found.append((words[1], words[2], value))
    return found


def capacitors(text):
    """Return [(node, node, F)] of the capacitor lines of a netlist, failing when there is none."""
    found = elements(text, "C")
    if not found:
        raise SimulationError("the netlist holds no capacitor")
    return found
