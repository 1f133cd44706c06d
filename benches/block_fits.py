import os
import re

import numpy as np

import amp_fit
import trim_steps
from session import run_batch
from waveform import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
AMP_DECK = os.path.join(ROOT, "benches", "amp_dc.sp")
AMP_RECORD = "amp_dc.txt"
TRIM_DECK = os.path.join(ROOT, "benches", "trim.sp")
TRIM_BITS = 7
CLOSURE_LIMIT_PPM = 100

INCLUDE = re.compile(r"^(\s*\.(?:include|inc|lib)\s+)(\"[^\"]*\"|\S+)(.*)$", re.IGNORECASE)


# RUN DECK FROM A PROJECT DECK

def run_deck(source, header, netlist):
    """The project deck SOURCE behind the corner's header and netlist, with its own includes made absolute.

    The deck is run in a folder of its own, where ngspice would look for a relative include first in
    that folder and then beside the deck, and find neither."""
    try:
        with open(source) as handle:
            title, *body = handle.read().splitlines()
    except (OSError, ValueError) as error:
        raise WaveformError(f"cannot read {source}: {error}") from error
    if not any(line.split() == ["set", "num_threads=1"] for line in body):
        raise WaveformError(f"{source} does not set num_threads=1")

    lines = [title, f".include {os.path.abspath(header)}", f".include {os.path.abspath(netlist)}"]
    for line in body:
        match = INCLUDE.match(line)
        if match:
            start, path, rest = match.groups()
            path = path.strip('"')
            if not os.path.isabs(path):
                line = f"{start}{os.path.join(ROOT, path)}{rest}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def fresh_run(source, folder, header, netlist, name, record):
    """Run the deck in FOLDER and return the path of the record it writes, never one left by an earlier run."""
    folder = os.path.abspath(folder)
    path = os.path.join(folder, record)
    if os.path.exists(path):
        os.remove(path)
    run_batch(run_deck(source, header, netlist), folder, name)
    if not os.path.exists(path):
        raise WaveformError(f"{name} ran but wrote no {record}, see {name}.log")
    return path


# AMPLIFIER

def about_offset(coefficients):
    """The cubic c3 x^3 + c2 x^2 + c1 x + c0 as alpha (x - x0) + square (x - x0)^2 + beta (x - x0)^3 about its root x0."""
    c3, c2, c1, _ = (float(value) for value in coefficients)
    x0 = amp_fit.input_offset(coefficients)
    return {
        "alpha": 3 * c3 * x0 ** 2 + 2 * c2 * x0 + c1,
        "square": 3 * c3 * x0 + c2,
        "beta": c3,
        "offset": x0,
    }


def amplifier_parameters(path):
    try:
        vid, vod, voc = amp_fit.load(path)
        parameters = about_offset(amp_fit.cubic_fit(vid, vod))
        parameters["ocm"] = amp_fit.output_common_mode(vid, voc)
    except (OSError, ValueError) as error:
        raise WaveformError(f"amplifier fit: {error}") from error
    return parameters


def amplifier(folder, header, netlist):
    """ALPHA, BETA, OFFSET (V), the square term and OCM (V) of the amplifier and bias generator in amp_dc.sp."""
    return amplifier_parameters(fresh_run(AMP_DECK, folder, header, netlist, "amp_dc", AMP_RECORD))


# TRIM

def code_bits(codes):
    return (np.asarray(codes)[:, None] >> np.arange(TRIM_BITS)) & 1


def trim_parameters(att):
    """RATIO0 and WEIGHT0..6 of att(k) = 1 / (RATIO0 + sum of the set bits' weights), from the 128-code table.

    The weights come from code 0 and the one-bit codes alone, so the closure over every other code
    checks that the bits add and sit where the table puts them."""
    att = np.asarray(att, dtype=float)
    codes = 2 ** TRIM_BITS
    if att.shape != (codes,):
        raise WaveformError(f"trim table holds {att.size} values, expected {codes}")
    if not np.all(np.isfinite(att)) or np.any(att <= 0):
        raise WaveformError("trim table holds a value that is not a positive number")

    ratio = 1 / att
    ratio0 = ratio[0]
    weights = ratio[2 ** np.arange(TRIM_BITS)] - ratio0
    built = 1 / (ratio0 + code_bits(np.arange(codes)) @ weights)
    difference = 1e6 * (built / att - 1)
    worst = int(np.argmax(np.abs(difference)))
    if abs(difference[worst]) > CLOSURE_LIMIT_PPM:
        raise WaveformError(f"trim weights miss code {worst} by {difference[worst]:.1f} ppm, "
                            f"more than {CLOSURE_LIMIT_PPM} ppm")
    return {
        "ratio0": float(ratio0),
        "weights": [float(weight) for weight in weights],
        "att": att,
        "closure_ppm": float(difference[worst]),
    }


def read_trim_table(path):
    try:
        return trim_steps.read_table(path)
    except (OSError, ValueError) as error:
        raise WaveformError(f"trim table: {error}") from error


def trim_ratios(folder, header, netlist):
    """RATIO0, WEIGHT0..6, the 128-code attenuation and the worst closure (ppm, signed) from trim.sp."""
    path = fresh_run(TRIM_DECK, folder, header, netlist, "trim", trim_steps.TABLE)
    return trim_parameters(read_trim_table(path))
