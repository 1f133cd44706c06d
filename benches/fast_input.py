import os
import sys

import numpy as np

import residue_check
from path_deck import path_deck
from session import run_batch
from waveform import WaveformError, command_environment, crossings, load, sample

CONVERSIONS = 32
CYCLES = 15
PERIOD_S = 20e-9
FREQUENCY_HZ = CYCLES / (CONVERSIONS * PERIOD_S)  # 23.4375 MHz
FULL_SCALE = 0.98  # of Vref
STAGE_GAIN = 4.0
GAIN_LOW = 3.0
GAIN_HIGH = 5.0
FIT_TERMS = 4  # input gain, stage gain, input gain x lag, offset
DECIDED = 0.1  # of vdd from either rail
PIN_ERROR_V = 0.001

# The pins settle for about 5 ns after the bottom plates reconnect, and the comparators kick them
# from the start of phi1e's fall, so the sine is fitted between the two and taken on to phi1e.
PIN_SETTLE_S = 6e-9

# The 32 conversions span 15 cycles, and 15 and 32 share no factor, so the sampled phases fall on a
# grid of 1/32 cycle. The source crosses zero rising 0.2 ns after the lead conversion's clock edge.
# With the pins' own lag and phi1e 0.4 to 0.6 ns after the edge, the pins are sampled 5 to 12 mV past
# comparator 4's threshold where the slope is steepest, rising in conversion 32 and falling in 16.
CROSSING_S = 10.2e-9

BITS = [f"dout{k}" for k in range(1, 8)]
COLUMNS = ["time", "clk", "phi1e", "vinp", "vinn", "vrefp", "vrefn", "voutp", "voutn"] + BITS
SAVED = "v(clk) v(phi1e) v(lat) v(vinp) v(vinn) v(vrefp) v(vrefn) v(voutp) v(voutn) " + " ".join(f"v({bit})" for bit in BITS)



# DECK

def source_phase_deg():
    """Phase of the ngspice sine that puts its rising zero crossing at CROSSING_S."""
    return (-360.0 * FREQUENCY_HZ * CROSSING_S) % 360.0


def deck(vref, record):
    amplitude = FULL_SCALE * vref
    stop = ((CONVERSIONS + 1) * PERIOD_S + 1e-9) * 1e9
    sine = "0 {:.9g} " + f"{FREQUENCY_HZ:.9g} 0 0 {source_phase_deg():.6f}"
    run = f"tran 20p {stop:.4g}n 0 50p\nwrdata {record} {SAVED}\n"
    return path_deck(f"hinres fast input, {FREQUENCY_HZ / 1e6:g} MHz full-scale sine", sine.format(amplitude / 2),
                     sine.format(-amplitude / 2), SAVED, shape="sin", run=run)


# PIN SINE

def track_windows(time, clk, vdd):
    """Stretches of track in which the pins carry the steady sine, from PIN_SETTLE_S after each rising
    clock edge to the falling edge."""
    half = vdd / 2
    falls = crossings(time, clk, half, "fall")
    windows = []
    for rise in crossings(time, clk, half, "rise"):
        later = falls[falls > rise + PIN_SETTLE_S]
        if len(later):
            windows.append((rise + PIN_SETTLE_S, later[0]))
    return windows


def pin_sine(time, vin, windows):
    """Least-squares sine at the known frequency through the pins inside the windows; returns the
    value and slope functions and the worst deviation of the pins from it."""
    inside = np.zeros(len(time), dtype=bool)
    for start, end in windows:
        inside |= (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 4:
        raise WaveformError("too few points of the pins inside the track phases")
    omega = 2 * np.pi * FREQUENCY_HZ
    phase = omega * time[inside]
    design = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(design, vin[inside], rcond=None)
    error = float(np.max(np.abs(design @ np.array([sine, cosine, offset]) - vin[inside])))

    def value(at):
        return sine * np.sin(omega * at) + cosine * np.cos(omega * at) + offset

    def slope(at):
        return omega * (sine * np.cos(omega * at) - cosine * np.sin(omega * at))

    return value, slope, error


# CONVERSIONS

def measure(wave, vdd):
    """Rows of the judged conversions at the sampling instant (phi1e falling), and the pins' worst
    deviation from their sine."""
    rows = residue_check.conversions(wave, vdd, CONVERSIONS, start=PERIOD_S, bits=BITS)
    time = wave["time"]
    half = vdd / 2
    ends = crossings(time, wave["clk"], half, "rise")
    falls = crossings(time, wave["phi1e"], half, "fall")

    for row in rows:
        end = ends[ends > row["sampled"]][0]
        if not row["thermometer"]:
            raise WaveformError(f"the code sampled at {1e9 * row['sampled']:.1f} ns is not a thermometer code")
        levels = [float(sample(time, wave[bit], end - residue_check.DECIDE_BEFORE_END_S)) for bit in BITS]
        if any(DECIDED * vdd < level < (1 - DECIDED) * vdd for level in levels):
            raise WaveformError(f"a comparator is undecided in the conversion sampled at {1e9 * row['sampled']:.1f} ns")
        instant = falls[(falls > row["sampled"]) & (falls < end)]
        if len(instant) == 0:
            raise WaveformError(f"phi1e does not fall in the conversion sampled at {1e9 * row['sampled']:.1f} ns")
        row["instant"] = float(instant[0])

    windows = track_windows(time, wave["clk"], vdd)
    value, slope, error = pin_sine(time, wave["vinp"] - wave["vinn"], windows)
    if error > PIN_ERROR_V:
        raise WaveformError(f"the pins leave their sine by {1e3 * error:.2f} mV while tracking")
    for row in rows:
        row["vin"] = float(value(row["instant"]))
        row["slope"] = float(slope(row["instant"]))
        row["ideal"] = residue_check.ideal_code(row["vin"], row["vref"])
    return rows, error


# FIT

def fit(rows):
    """residue = Gv vin - G Vdac - Gv tau vin' + c by linear least squares.

    The input keeps a gain of its own, because the CDAC's tracking filter and the first-order lag
    term both scale a fast input by a few tenths of a percent, and the stage gain G is the DAC's."""
    if len(rows) <= FIT_TERMS:
        raise WaveformError(f"{len(rows)} conversions for a fit of {FIT_TERMS} terms")
    # The slope is taken in V/ns so that the four columns are of one size
    design = np.array([[row["vin"], -residue_check.dac_level(row["code"], row["vref"]), -1e-9 * row["slope"], 1.0]
                       for row in rows])
    residues = np.array([row["residue"] for row in rows])
    solution, _, rank, _ = np.linalg.lstsq(design, residues, rcond=None)
    if rank < FIT_TERMS:
        raise WaveformError("the conversions do not separate gain, lag and offset")
    input_gain, gain, input_lag, offset = (float(value) for value in solution)
    if not GAIN_LOW <= gain <= GAIN_HIGH:
        raise WaveformError(f"stage gain {gain:.4g} is outside {GAIN_LOW:g} to {GAIN_HIGH:g}")
    errors = residues - design @ solution
    return {"gain": gain, "input_ratio": input_gain / gain, "lag": 1e-9 * input_lag / input_gain, "offset": offset,
            "errors": [float(error) for error in errors]}


def residue_max(rows, gain):
    """Largest |residue| at a stage gain of 4."""
    return max(abs(row["residue"]) for row in rows) * STAGE_GAIN / gain


def code_differences(rows):
    return sum(1 for row in rows if row["code"] != row["ideal"])


def table(rows, errors):
    lines = ["   t_ns   vin_mV  slope_mV_ns  code ideal  residue_mV  fit_error_mV"]
    for row, error in zip(rows, errors):
        lines.append(f"{1e9 * row['instant']:7.2f} {1e3 * row['vin']:8.2f} {1e-6 * row['slope']:12.2f} {row['code']:5d}"
                     f" {row['ideal']:5d} {1e3 * row['residue']:11.2f} {1e3 * error:13.3f}")
    return "\n".join(lines)


def main():
    try:
        folder, vdd = command_environment("fast_input")
    except WaveformError as error:
        print(f"fast input bench failed: {error}", file=sys.stderr)
        return 1
    vref = float(os.environ.get("SIGNOFF_VREFP", "1.05")) - float(os.environ.get("SIGNOFF_VREFN", "0.75"))
    record = os.path.join(folder, "fast_input.txt")

    try:
        if os.path.exists(record):
            os.remove(record)
        run_batch(deck(vref, record), folder, "fast_input")
        rows, pin_error = measure(load(record, COLUMNS), vdd)
        fitted = fit(rows)
    except WaveformError as error:
        print(f"fast input bench failed: {error}", file=sys.stderr)
        return 1

    delay = np.mean([row["instant"] - row["sampled"] for row in rows])
    print(table(rows, fitted["errors"]))
    print(f"stage_gain = {fitted['gain']:.6g}")
    print(f"input_gain_ratio = {fitted['input_ratio']:.6g}")
    print(f"lag_ns = {1e9 * fitted['lag']:.4g}")
    print(f"offset_mv = {1e3 * fitted['offset']:.4g}")
    print(f"fit_error_mv = {1e3 * max(abs(error) for error in fitted['errors']):.4g}")
    print(f"residue_max_mv = {1e3 * residue_max(rows, fitted['gain']):.6g}")
    print(f"code_differences = {code_differences(rows)}")
    print(f"phi1e_delay_ns = {1e9 * delay:.4g}")
    print(f"pin_sine_error_mv = {1e3 * pin_error:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
