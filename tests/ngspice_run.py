"""ngspice runs for the tests."""

import os
import re
import subprocess
from pathlib import Path

# lines that void a run
ERRORS = re.compile(
    r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|singular matrix|"
    r"unable to open|cannot open|could not find|unknown subckt|is not a valid .* line"
)


def run_ngspice(text, folder, timeout=900):
    """Run a deck in batch mode on one thread and return its output, failing on any error."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10\n")
    (folder / "deck.sp").write_text(text)
    log = folder / "deck.log"

    # run with the start-up file of this folder
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    log.write_text(output)

    # fail on an exit code or an error line
    assert done.returncode == 0, f"ngspice exited with {done.returncode}, see {log}"
    errors = [line.strip() for line in output.split("\n") if ERRORS.search(line)]
    assert not errors, f"ngspice reported {errors[:3]}, see {log}"
    return output


def printed(output):
    """Return {name: [texts]} of the lines 'name = value' of a run, names in lower case."""
    found = {}
    for line in output.split("\n"):
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S*)\s*", line)
        if match:
            found.setdefault(match[1].lower(), []).append(match[2])
    return found
