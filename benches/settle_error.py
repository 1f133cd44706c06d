import sys

import numpy as np

from waveform import WaveformError, crossings, report, sample

AMPLIFY_S = 8e-9
LONG_AMPLIFY_S = 30e-9
STEP_V = 0.25
LAT_ONSET = 0.1  # of vdd, where the comparators' dummies begin to give back their charge


def first_after(edges, time):
    later = edges[edges > time]
    if len(later) == 0:
        raise WaveformError(f"no edge after {1e9 * time:.2f} ns")
    return later[0]


def opened_at(wave, source, after):
    """First time after `after` that phi1e falls through a switch's source voltage."""
    return first_after(crossings(wave["time"], wave["phi1e"] - source, 0.0, "fall"), after)


def phase(wave, half, sampled, end):
    """Figures of one stretched amplify phase that starts at the sampling edge."""
    time = wave["time"]
    start = first_after(crossings(time, wave["phi2_b"], half, "fall"), sampled)
    decisions = np.concatenate([crossings(time, wave[side], half, "rise") for side in ("up", "down")])
    decided = first_after(np.sort(decisions), sampled)

    # Each switch is taken as open once phi1e falls through its source voltage
    before = sampled - 2e-9
    plates = opened_at(wave, wave["vcmi"], before)
    inputs = [opened_at(wave, wave[side], before) for side in ("subp", "subn")]
    lowest = np.minimum(np.minimum(wave["subp"], wave["subn"]), wave["tap1"])
    latched = first_after(crossings(time, wave["lat"], LAT_ONSET * 2 * half, "rise"), before)

    difference = wave["voutp"] - wave["voutn"]
    final = float(sample(time, difference, end))
    if abs(final) < STEP_V:
        raise WaveformError(f"the residue step is {1e3 * final:.1f} mV, not a full 300 mV step")
    at = start + AMPLIFY_S
    common = float(sample(time, (wave["voutp"] + wave["voutn"]) / 2, at))
    target = float(sample(time, (wave["vrefp"] + wave["vrefn"]) / 2, at))
    return {"error_mv": 1e3 * abs(float(sample(time, difference, at)) - final),
            "residue_mv": 1e3 * final,
            "ocm_error_mv": 1e3 * abs(common - target),
            "phi2_delay_ns": 1e9 * (start - sampled),
            "decision_ns": 1e9 * (decided - sampled),
            "aperture_skew_ns": 1e9 * max(abs(opened - plates) for opened in inputs),
            "lat_margin_ns": 1e9 * (latched - opened_at(wave, lowest, before))}


def settling(wave, vdd):
    """Worst figures over every amplify phase stretched for a final value."""
    time = wave["time"]
    half = vdd / 2
    sampled = crossings(time, wave["clk"], half, "fall")
    ends = crossings(time, wave["clk"], half, "rise")
    phases = []
    for edge in sampled:
        later = ends[ends > edge]
        if len(later) and later[0] - edge >= LONG_AMPLIFY_S:
            phases.append(phase(wave, half, edge, later[0]))
    if not phases:
        raise WaveformError("no amplify phase long enough for a final value")
    worst = max(phases, key=lambda figures: figures["error_mv"])
    result = {name: max(figures[name] for figures in phases)
              for name in ("error_mv", "ocm_error_mv", "phi2_delay_ns", "decision_ns", "aperture_skew_ns")}
    result["lat_margin_ns"] = min(figures["lat_margin_ns"] for figures in phases)
    result["residue_mv"] = worst["residue_mv"]
    result["phases"] = len(phases)
    return result


def main():
    columns = ["time", "clk", "phi1e", "lat", "phi2_b", "up", "down", "voutp", "voutn", "vrefp", "vrefn",
               "vcmi", "subp", "subn", "tap1"]
    return report("settle.txt", columns, settling, "settling measurement")


if __name__ == "__main__":
    sys.exit(main())
