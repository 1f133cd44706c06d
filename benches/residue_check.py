import os
import sys

import numpy as np

from waveform import WaveformError, crossings, load, sample

STAGE_GAIN = 4.0
CODE_ERROR_V = 0.030
CODES = 8
DECIDE_BEFORE_END_S = 0.5e-9
COLUMNS = ["time", "vinp", "vinn", "vrefp", "vrefn", "clk", "ready", "voutp", "voutn"] + [f"d{bit}" for bit in range(7)]


def ideal_code(vin, vref):
    thresholds = (np.arange(1, CODES) - CODES / 2) * vref / 4
    return int(np.sum(vin > thresholds))


def dac_level(code, vref):
    return (code - (CODES - 1) / 2) * vref / 4


def expected_residue(vin, vref, code):
    return STAGE_GAIN * (vin - dac_level(code, vref))


def conversions(wave, vdd, count, start=None, bits=None):
    """Conversions whose sampling edge follows start, by default the rise of ready; exactly `count`
    are expected. bits names the seven code outputs, comparator 1 first."""
    time = wave["time"]
    half = vdd / 2
    bits = bits or [f"d{bit}" for bit in range(7)]
    if start is None:
        ready_rise = crossings(time, wave["ready"], half, "rise")
        if len(ready_rise) == 0:
            raise WaveformError("ready never rises")
        start = ready_rise[0]
    samples = crossings(time, wave["clk"], half, "fall")
    ends = crossings(time, wave["clk"], half, "rise")

    rows = []
    for sampled in samples[samples > start]:
        later = ends[ends > sampled]
        if len(later) == 0:
            break
        end = later[0]
        vin = float(sample(time, wave["vinp"] - wave["vinn"], sampled))
        vref = float(sample(time, wave["vrefp"] - wave["vrefn"], sampled))
        decided = [float(sample(time, wave[name], end - DECIDE_BEFORE_END_S)) > half for name in bits]
        code = int(sum(decided))
        residue = float(sample(time, wave["voutp"] - wave["voutn"], end))
        ocm = float(sample(time, (wave["voutp"] + wave["voutn"]) / 2, end))
        rows.append({"sampled": sampled, "vin": vin, "vref": vref, "code": code, "thermometer": decided == sorted(decided, reverse=True),
                     "ideal": ideal_code(vin, vref), "residue": residue, "ocm": ocm,
                     "error": residue - expected_residue(vin, vref, code)})
    if len(rows) != count:
        raise WaveformError(f"{len(rows)} conversions after ready, {count} expected")
    return rows


def figures(rows):
    worst = max(abs(row["error"]) for row in rows)
    wrong = sum(1 for row in rows
                if row["code"] != row["ideal"] or not row["thermometer"] or abs(row["error"]) > CODE_ERROR_V)
    ocm = [row["ocm"] for row in rows]
    return {"residue_error_mv": 1e3 * worst, "code_errors": wrong,
            "ocm_min_v": min(ocm), "ocm_max_v": max(ocm)}


def table(rows):
    lines = ["   t_ns   vin_mV  code ideal  residue_mV  expected_mV  error_mV  ocm_V"]
    for row in rows:
        expected = row["residue"] - row["error"]
        lines.append(f"{row['sampled'] * 1e9:7.1f} {row['vin'] * 1e3:8.2f} {row['code']:5d} {row['ideal']:5d}"
                     f" {row['residue'] * 1e3:11.2f} {expected * 1e3:12.2f} {row['error'] * 1e3:9.3f}  {row['ocm']:.3f}")
    return "\n".join(lines)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    count = int(os.environ.get("FUNCTION_CONVERSIONS", "16"))
    try:
        rows = conversions(load(os.path.join(folder, "function.txt"), COLUMNS), vdd, count)
    except WaveformError as error:
        print(f"residue check failed: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    for name, value in figures(rows).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
