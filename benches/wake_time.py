import sys

from residue_check import expected_residue, ideal_code
from waveform import WaveformError, crossings, report, sample

SETTLED_V = 0.3e-3
CORRECT_V = 0.030
CONFIRMING_EDGES = 3


def wake_time(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    released = crossings(time, wave["pd"], half, "fall")
    if len(released) == 0:
        raise WaveformError("pd never falls")
    released = released[0]
    ready = crossings(time, wave["ready"], half, "rise")
    ready = ready[ready > released]
    if len(ready) == 0:
        raise WaveformError("ready never rises")

    ends = crossings(time, wave["clk"], half, "rise")
    ends = ends[ends > released]
    if len(ends) < CONFIRMING_EDGES + 1:
        raise WaveformError("too few conversions after pd falls")
    residues = sample(time, wave["voutp"] - wave["voutn"], ends)
    final = residues[-1]

    vin = float(sample(time, wave["vinp"] - wave["vinn"], ends[-1]))
    vref = float(sample(time, wave["vrefp"] - wave["vrefn"], ends[-1]))
    expected = expected_residue(vin, vref, ideal_code(vin, vref))
    if abs(final - expected) > CORRECT_V:
        raise WaveformError(f"the final residue {1e3 * final:.1f} mV is not the expected {1e3 * expected:.1f} mV")

    settled = len(residues)
    while settled > 0 and abs(residues[settled - 1] - final) <= SETTLED_V:
        settled -= 1
    if settled > len(residues) - CONFIRMING_EDGES:
        raise WaveformError("the residue does not stay settled before the record ends")
    return {"wake_ns": 1e9 * (max(ready[0], ends[settled]) - released),
            "ready_ns": 1e9 * (ready[0] - released),
            "settled_ns": 1e9 * (ends[settled] - released)}


def main():
    columns = ["time", "clk", "pd", "ready", "voutp", "voutn", "vinp", "vinn", "vrefp", "vrefn"]
    return report("wake.txt", columns, wake_time, "wake-up measurement")


if __name__ == "__main__":
    sys.exit(main())
