"""Build every layout and netlist."""

import argparse
import sys
from pathlib import Path

from .backend import get_backend
from .library import cells


def build(out, backend=None):
    """Write build/gds/CELL.gds and build/spice/CELL.spice for every cell."""
    out = Path(out)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    (out / "spice").mkdir(parents=True, exist_ok=True)
    names = []
    for cell in cells(backend):
        cell.write(out / "gds" / f"{cell.name}.gds", out / "spice" / f"{cell.name}.spice")
        names.append(cell.name)
        print(f"built {cell.name}", flush=True)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build the gunlay cells.")
    parser.add_argument("out", nargs="?", default="build", help="output folder")
    parser.add_argument("--backend", choices=("gdsfactory", "gdstk"), help="drawing backend")
    options = parser.parse_args(argv)
    backend = get_backend(options.backend)
    print(f"drawing with {backend.name}", flush=True)
    names = build(options.out, backend)
    print(f"{len(names)} cells in {options.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
