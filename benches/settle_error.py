import sys

from waveform import WaveformError, crossings, report, sample

AMPLIFY_S = 8e-9
LONG_AMPLIFY_S = 30e-9
STEP_V = 0.25


def settling(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    sampled = crossings(time, wave["clk"], half, "fall")
    if len(sampled) == 0:
        raise WaveformError("the clock never falls")
    starts = crossings(time, wave["phi2_b"], half, "fall")
    starts = starts[starts > sampled[0]]
    ends = crossings(time, wave["clk"], half, "rise")
    ends = ends[ends > sampled[0]]
    if len(starts) == 0 or len(ends) == 0:
        raise WaveformError("no complete amplify phase")
    start, end = starts[0], ends[0]
    if end - start < LONG_AMPLIFY_S:
        raise WaveformError(f"the amplify phase lasts {1e9 * (end - start):.1f} ns, too short for a final value")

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
            "phi2_delay_ns": 1e9 * (start - sampled[0])}


def main():
    columns = ["time", "clk", "phi2_b", "voutp", "voutn", "vrefp", "vrefn"]
    return report("settle.txt", columns, settling, "settling measurement")


if __name__ == "__main__":
    sys.exit(main())
