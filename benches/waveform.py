import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


def column_name(name):
    """v(node) is read as node, every other name as written, in lower case."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def load(path, required):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    if not header:
        raise WaveformError(f"{path} has no header")
    if any(len(row) != len(header) for row in rows):
        raise WaveformError(f"{path} has rows that do not match its header")
    try:
        data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    except ValueError as error:
        raise WaveformError(f"{path} holds a value that is not a number") from error
    if len(data) < 2:
        raise WaveformError(f"{path} holds fewer than two points")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path} holds a value that is not finite")

    columns = {column_name(name): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in required if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path} lacks {', '.join(missing)}")
    if "time" in columns and np.any(np.diff(columns["time"]) < 0):
        raise WaveformError(f"{path} has time running backwards")
    return columns


def crossings(time, value, level, direction):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction must be rise or fall, not {direction}")
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    at = np.asarray(at, dtype=float)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise WaveformError("a sample time lies outside the waveform")
    return np.interp(at, time, value)


def command_environment(bench):
    """The run folder and supply of a command bench, from the variables that signoff sets."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        raise WaveformError(f"{bench} needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST")
    return folder, float(os.environ.get("SIGNOFF_VDD", "1.8"))


def report(record, columns, measure, what):
    """Run a measurement on a record in $SIGNOFF_DIR and print its figures; 1 when it gives no value."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = measure(load(os.path.join(folder, record), columns), vdd)
    except WaveformError as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
