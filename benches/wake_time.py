import sys

import numpy as np

from residue_check import expected_residue, ideal_code
from waveform import WaveformError, crossings, report, sample

SETTLED_V = 0.3e-3
CORRECT_V = 0.030
FINAL_RESIDUES = 3
STILL_V = 0.05e-3
RECORD = "wake.txt"
COLUMNS = ["time", "clk", "pd", "ready", "voutp", "voutn", "vinp", "vinn", "vrefp", "vrefn"]


def final_residue(time, residue, edges, vdd, wave):
    """The residue at the end of the record, where it no longer moves, checked against an ideal stage."""
    if len(edges) < FINAL_RESIDUES:
        raise WaveformError("too few conversions at the end of the record")
    last = residue[-FINAL_RESIDUES:]
    if np.ptp(last) > STILL_V:
        raise WaveformError(f"the residue still moves by {1e3 * np.ptp(last):.3f} mV at the end of the record")
    final = float(last[-1])

    vin = float(sample(time, wave["vinp"] - wave["vinn"], edges[-1]))
    vref = float(sample(time, wave["vrefp"] - wave["vrefn"], edges[-1]))
    expected = expected_residue(vin, vref, ideal_code(vin, vref))
    if abs(final - expected) > CORRECT_V:
        raise WaveformError(f"the final residue {1e3 * final:.1f} mV is not the expected {1e3 * expected:.1f} mV")
    return final


def wake_from(release, until, time, ready_rise, ready_fall, edges, residue, final):
    """Release of pd to the sampling edge of the first residue that ready marks, or of the first one
    after it from which every residue up to the next power-down stays within SETTLED_V of final."""
    ready = ready_rise[(ready_rise > release) & (ready_rise < until)]
    if len(ready) == 0:
        raise WaveformError(f"ready never rises after the release at {1e9 * release:.1f} ns")
    if np.any((ready_fall > ready[0]) & (ready_fall < until)):
        raise WaveformError(f"ready falls again after the release at {1e9 * release:.1f} ns")

    marked = (edges > ready[0]) & (edges < until)
    if not np.any(marked):
        raise WaveformError(f"no residue is sampled after ready for the release at {1e9 * release:.1f} ns")
    errors = np.abs(residue[marked] - final)
    settled = len(errors)
    while settled > 0 and errors[settled - 1] <= SETTLED_V:
        settled -= 1
    if settled > len(errors) - 2:
        raise WaveformError(f"the residue does not stay settled after the release at {1e9 * release:.1f} ns")
    return {"wake_ns": 1e9 * (edges[marked][settled] - release),
            "ready_ns": 1e9 * (ready[0] - release),
            "marked_error_mv": 1e3 * errors[0]}


def wake_time(wave, vdd):
    """Every release of pd in the record: the worst of each figure, and each release's own where there
    are several (wake_1_ns for the first)."""
    time = wave["time"]
    half = vdd / 2
    releases = crossings(time, wave["pd"], half, "fall")
    if len(releases) == 0:
        raise WaveformError("pd never falls")
    raises = crossings(time, wave["pd"], half, "rise")
    if np.any(raises > releases[-1]):
        raise WaveformError("pd rises after its last release")

    edges = crossings(time, wave["clk"], half, "rise")
    residue = sample(time, wave["voutp"] - wave["voutn"], edges)
    last = edges > releases[-1]
    final = final_residue(time, residue[last], edges[last], vdd, wave)

    ready_rise = crossings(time, wave["ready"], half, "rise")
    ready_fall = crossings(time, wave["ready"], half, "fall")
    results = []
    for release in releases:
        later = raises[raises > release]
        until = later[0] if len(later) else time[-1]
        results.append(wake_from(release, until, time, ready_rise, ready_fall, edges, residue, final))
    figures = {name: max(result[name] for result in results) for name in results[0]}
    if len(results) > 1:
        for number, result in enumerate(results, 1):
            for name, value in result.items():
                quantity, unit = name.rsplit("_", 1)
                figures[f"{quantity}_{number}_{unit}"] = value
    return figures


def main(record=RECORD):
    return report(record, COLUMNS, wake_time, "wake-up measurement")


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
