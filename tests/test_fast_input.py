import math

import numpy as np
import pytest

import fast_input
import residue_check
from waveform import WaveformError, load

VDD = 1.8
VREF = 0.3
AMPLITUDE = 0.294
OMEGA = 2 * math.pi * fast_input.FREQUENCY_HZ
PHASE = 0.3  # rad at t = 0
STEP_S = 50e-12
STOP_S = 661e-9


def pins(at):
    return AMPLITUDE * np.sin(OMEGA * at + PHASE)


def pins_slope(at):
    return AMPLITUDE * OMEGA * np.cos(OMEGA * at + PHASE)


def clock(time, delay):
    """High for track, falling at 10 ns + delay and rising at 20 ns + delay each period, 0.2 ns edges."""
    points = [(0.0, VDD)]
    for period in range(34):
        start = period * 20e-9 + delay
        points += [(start + 9.9e-9, VDD), (start + 10.1e-9, 0.0), (start + 19.9e-9, 0.0), (start + 20.1e-9, VDD)]
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def synthetic(gain=4.2, lag=0.41e-9, offset=-0.006, codes=None, bits=None):
    """A record of the stage: a pure sine on the pins, phi1e 0.5 ns after the clock, codes from the
    pins at phi1e, and residues that follow the fitted form exactly. codes and bits override single
    conversions, counted from the lead conversion."""
    time = np.arange(0, STOP_S + STEP_S / 2, STEP_S)
    wave = {"time": time, "clk": clock(time, 0.0), "phi1e": clock(time, 0.5e-9),
            "vinp": 0.9 + pins(time) / 2, "vinn": 0.9 - pins(time) / 2,
            "vrefp": np.full_like(time, 1.05), "vrefn": np.full_like(time, 0.75),
            "voutp": np.full_like(time, 0.9), "voutn": np.full_like(time, 0.9)}
    for bit in fast_input.BITS:
        wave[bit] = np.zeros_like(time)
    for index in range(33):
        instant = index * 20e-9 + 10.5e-9
        code = residue_check.ideal_code(pins(instant), VREF)
        code = (codes or {}).get(index, code)
        held = (time >= instant + 1e-9) & (time < instant + 10e-9)
        levels = (bits or {}).get(index, [VDD if k < code else 0.0 for k in range(7)])
        for bit, level in zip(fast_input.BITS, levels):
            wave[bit][held] = level
        residue = gain * (pins(instant) - residue_check.dac_level(code, VREF)) - gain * lag * pins_slope(instant) + offset
        amplify = (time >= instant + 1e-9) & (time < instant + 20e-9)
        wave["voutp"][amplify] = 0.9 + residue / 2
        wave["voutn"][amplify] = 0.9 - residue / 2
    return wave


def write(path, wave):
    names = fast_input.COLUMNS
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for values in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


# DECK

def test_source_crosses_zero_rising_after_the_lead_edge():
    phase = math.radians(fast_input.source_phase_deg())
    at = 2 * math.pi * fast_input.FREQUENCY_HZ * fast_input.CROSSING_S + phase
    assert math.sin(at) == pytest.approx(0, abs=1e-9)
    assert math.cos(at) > 0
    assert fast_input.FREQUENCY_HZ == pytest.approx(23.4375e6)


# FIT

def rows_from(gain, lag, offset, input_ratio=1.0):
    rows = []
    for index in range(12):
        vin = -0.28 + 0.05 * index
        slope = 4e7 * math.cos(1.3 * index)
        code = residue_check.ideal_code(vin, VREF)
        input_gain = gain * input_ratio
        residue = input_gain * vin - gain * residue_check.dac_level(code, VREF) - input_gain * lag * slope + offset
        rows.append({"vin": vin, "slope": slope, "code": code, "vref": VREF, "residue": residue})
    return rows


@pytest.mark.parametrize("gain, lag, offset", [(4.21, 0.43e-9, -0.0062), (3.62, -0.17e-9, 0.011)])
def test_fit_recovers_gain_lag_and_offset(gain, lag, offset):
    fitted = fast_input.fit(rows_from(gain, lag, offset))
    assert fitted["gain"] == pytest.approx(gain, rel=1e-7)
    assert fitted["input_ratio"] == pytest.approx(1.0, rel=1e-7)
    assert fitted["lag"] == pytest.approx(lag, rel=1e-6)
    assert fitted["offset"] == pytest.approx(offset, abs=1e-9)
    assert max(abs(error) for error in fitted["errors"]) < 1e-9


@pytest.mark.parametrize("ratio", [0.994, 1.007])
def test_fit_keeps_the_input_gain_apart_from_the_stage_gain(ratio):
    fitted = fast_input.fit(rows_from(3.9, 0.52e-9, 0.002, input_ratio=ratio))
    assert fitted["gain"] == pytest.approx(3.9, rel=1e-7)
    assert fitted["input_ratio"] == pytest.approx(ratio, rel=1e-7)
    assert fitted["lag"] == pytest.approx(0.52e-9, rel=1e-6)


def test_fit_needs_more_conversions_than_terms():
    with pytest.raises(WaveformError, match="conversions"):
        fast_input.fit(rows_from(4.1, 0.4e-9, 0.0)[:3])
    same_slope = rows_from(4.1, 0.4e-9, 0.0)
    for row in same_slope:
        row["slope"] = 0.0
    with pytest.raises(WaveformError, match="separate"):
        fast_input.fit(same_slope)


@pytest.mark.parametrize("gain", [2.6, 5.4])
def test_gain_outside_its_range_fails(gain):
    with pytest.raises(WaveformError, match="outside"):
        fast_input.fit(rows_from(gain, 0.4e-9, 0.0))


# WORST RESIDUE

@pytest.mark.parametrize("residues", [[0.12, -0.26, 0.2], [0.2, -0.26, 0.12], [-0.12, 0.26, -0.2], [0.26, 0.12, -0.2]])
def test_residue_max_takes_the_largest_magnitude(residues):
    rows = [{"residue": value} for value in residues]
    assert fast_input.residue_max(rows, 5.0) == pytest.approx(0.208)


def test_code_differences_are_counted():
    rows = [{"code": 3, "ideal": 3}, {"code": 4, "ideal": 3}, {"code": 2, "ideal": 3}, {"code": 7, "ideal": 7}]
    assert fast_input.code_differences(rows) == 2


# RECORD

def test_synthetic_record_gives_its_terms_back(tmp_path):
    path = tmp_path / "fast_input.txt"
    write(path, synthetic(gain=4.3, lag=0.44e-9, offset=0.007))
    rows, error = fast_input.measure(load(str(path), fast_input.COLUMNS), VDD)
    assert len(rows) == 32
    assert error < 1e-6
    assert rows[0]["instant"] == pytest.approx(30.5e-9, abs=1e-12)
    assert rows[5]["vin"] == pytest.approx(pins(130.5e-9), abs=1e-7)
    assert rows[5]["slope"] == pytest.approx(pins_slope(130.5e-9), rel=1e-5)
    assert fast_input.code_differences(rows) == 0
    fitted = fast_input.fit(rows)
    assert fitted["gain"] == pytest.approx(4.3, rel=1e-5)
    assert fitted["lag"] == pytest.approx(0.44e-9, rel=1e-3)
    assert fitted["offset"] == pytest.approx(0.007, abs=1e-6)


def test_a_wrong_code_is_counted_and_fitted_around():
    code = residue_check.ideal_code(pins(7 * 20e-9 + 10.5e-9), VREF)
    rows, _ = fast_input.measure(synthetic(codes={7: code + 1 if code < 7 else code - 1}), VDD)
    assert fast_input.code_differences(rows) == 1
    assert fast_input.fit(rows)["gain"] == pytest.approx(4.2, rel=1e-5)


def test_short_record_fails():
    wave = synthetic()
    kept = wave["time"] < 400e-9
    with pytest.raises(WaveformError, match="expected"):
        fast_input.measure({name: values[kept] for name, values in wave.items()}, VDD)


def test_garbled_or_missing_record_fails(tmp_path):
    path = tmp_path / "fast_input.txt"
    write(path, synthetic())
    lines = path.read_text().splitlines()
    lines[200] = lines[200].replace(lines[200].split()[3], "0.9x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        load(str(path), fast_input.COLUMNS)
    with pytest.raises(WaveformError):
        load(str(tmp_path / "none.txt"), fast_input.COLUMNS)


def test_non_thermometer_code_fails():
    levels = [VDD, 0.0, VDD, 0.0, 0.0, 0.0, 0.0]
    with pytest.raises(WaveformError, match="thermometer"):
        fast_input.measure(synthetic(bits={9: levels}), VDD)


def test_undecided_comparator_fails():
    levels = [VDD, VDD, VDD / 2, 0.0, 0.0, 0.0, 0.0]
    with pytest.raises(WaveformError, match="undecided"):
        fast_input.measure(synthetic(bits={9: levels}), VDD)


def test_pins_off_their_sine_fail():
    wave = synthetic()
    step = (wave["time"] > 246e-9) & (wave["time"] < 247e-9)
    wave["vinp"][step] += 0.005
    with pytest.raises(WaveformError, match="sine"):
        fast_input.measure(wave, VDD)
