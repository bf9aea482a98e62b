"""Reading of ngspice wrdata files"""

import argparse
import math
import os
import sys
from bisect import bisect_left
from pathlib import Path


def read_columns(path, vectors, error):
    """Read a wrdata file of time and value pairs into columns, with times in ns.

    Any file that is missing, empty or garbled raises error, an exception class of the caller's."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} was not written")
    columns = {name: [] for name in ("time",) + tuple(vectors)}
    times = columns["time"]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue

        # parse one line of time and value pairs
        if len(fields) != 2 * len(vectors):
            raise error(f"{path}:{number} holds {len(fields)} fields, not {2 * len(vectors)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as problem:
            raise error(f"{path}:{number} is not all numbers") from problem
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number} holds a value that is not finite")
        if any(values[index] != values[0] for index in range(2, len(fields), 2)):
            raise error(f"{path}:{number} has time columns that disagree")

        # keep the time in ns
        time = values[0] * 1e9
        if times and time <= times[-1]:
            raise error(f"{path}:{number} is at {time:.4f} ns, not after {times[-1]:.4f} ns")
        times.append(time)
        for index, name in enumerate(vectors):
            columns[name].append(values[2 * index + 1])
    if not times:
        raise error(f"{path} is empty")
    return columns


def value_at(times, values, time, error):
    """Return a column's value at a time in ns, interpolated linearly, raising error outside the run."""
    if not times[0] <= time <= times[-1]:
        raise error(f"{time:.3f} ns lies outside the transient")
    index = bisect_left(times, time)
    if times[index] == time:
        return values[index]
    fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def source(argument, file, error):
    """Return the waveform file named on the command line, or the one in $SIGNOFF_DIR."""
    if argument:
        return Path(argument)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("no file given and SIGNOFF_DIR is not set")
    return Path(folder) / file


def post(argv, name, bench, file, read, analyse, error):
    """Run the post script cim.NAME of a bench: judge a waveform, print its notes and figures, return the exit code.

    Nothing is printed as a figure unless the whole waveform could be judged."""
    parser = argparse.ArgumentParser(prog=f"python3 -m cim.{name}", description=f"Judge a {bench} bench run.")
    parser.add_argument("file", nargs="?", help=f"wrdata file, by default $SIGNOFF_DIR/{file}")
    arguments = parser.parse_args(argv)

    # analyse everything before printing any figure
    try:
        figures, notes = analyse(read(source(arguments.file, file, error)))
    except (error, ValueError, OSError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        return 1

    # print the diagnostics, then the figures
    for note in notes:
        print(note)
    for key, value in figures.items():
        print(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    return 0
