import numpy as np
import pytest

import residue_check
from waveform import WaveformError, crossings, load

VDD = 1.8
VREF = 0.3


def test_expected_residue_known_points():
    assert residue_check.expected_residue(0.0625, VREF, 4) == pytest.approx(0.100)
    assert residue_check.expected_residue(0.0125, VREF, 4) == pytest.approx(-0.100)
    assert residue_check.expected_residue(-0.2875, VREF, 0) == pytest.approx(-0.100)
    assert residue_check.expected_residue(0.2875, VREF, 7) == pytest.approx(0.100)


def test_expected_residue_uses_pin_reference():
    # A reference that reads 296.7 mV at the pins moves the code-7 residue by 3.5 x 3.3 mV
    assert residue_check.expected_residue(0.28, 0.2967, 7) == pytest.approx(4 * 0.28 - 3.5 * 0.2967)


def test_ideal_code_thresholds():
    assert residue_check.ideal_code(-0.2875, VREF) == 0
    assert residue_check.ideal_code(-0.0125, VREF) == 3
    assert residue_check.ideal_code(0.0125, VREF) == 4
    assert residue_check.ideal_code(0.2875, VREF) == 7
    assert residue_check.ideal_code(0.076, VREF) == 5
    assert residue_check.ideal_code(0.074, VREF) == 4


def stage_waveform(vins, gain=4.0, sign=1.0, code_shift=0, step=20e-9, ready_edge=2):
    """A clean two-phase record: clk high tracks, the residue is valid at the rising edge."""
    time = np.arange(0, step * (len(vins) + ready_edge + 1), 10e-12)
    phase = (time % step) < step / 2
    clk = np.where(phase, VDD, 0.0)
    ready = np.where(time > ready_edge * step + 0.5e-9, VDD, 0.0)
    index = np.clip(((time - ready_edge * step) // step).astype(int), 0, len(vins) - 1)
    held = np.clip(((time - ready_edge * step - 1e-9) // step).astype(int), 0, len(vins) - 1)
    vin = np.asarray(vins)[index]
    codes = np.array([residue_check.ideal_code(v, VREF) for v in vins]) + code_shift
    residue = sign * gain * (np.asarray(vins)[held] - residue_check.dac_level(codes[held], VREF))
    codes = codes[held]
    wave = {"time": time, "clk": clk, "ready": ready, "vinp": 0.9 + vin / 2, "vinn": 0.9 - vin / 2,
            "vrefp": np.full_like(time, 1.05), "vrefn": np.full_like(time, 0.75),
            "voutp": 0.9 + residue / 2, "voutn": 0.9 - residue / 2}
    for bit in range(7):
        wave[f"d{bit}"] = np.where(codes > bit, VDD, 0.0)
    return wave


VINS = [-0.2875, 0.2875, -0.1625, 0.1625, 0.0125, -0.0125]


def test_exact_stage_gives_zero_error():
    rows = residue_check.conversions(stage_waveform(VINS), VDD, len(VINS))
    result = residue_check.figures(rows)
    assert result["residue_error_mv"] == pytest.approx(0, abs=1e-6)
    assert result["code_errors"] == 0
    assert [row["code"] for row in rows] == [0, 7, 1, 6, 4, 3]


def test_gain_error_and_factor_of_two():
    rows = residue_check.conversions(stage_waveform(VINS, gain=4.04), VDD, len(VINS))
    assert residue_check.figures(rows)["residue_error_mv"] == pytest.approx(1.0, rel=1e-3)
    rows = residue_check.conversions(stage_waveform(VINS, gain=8.0), VDD, len(VINS))
    assert residue_check.figures(rows)["residue_error_mv"] == pytest.approx(100.0, rel=1e-3)


def test_swapped_residue_sign_is_caught():
    rows = residue_check.conversions(stage_waveform(VINS, sign=-1.0), VDD, len(VINS))
    result = residue_check.figures(rows)
    assert result["residue_error_mv"] == pytest.approx(200.0, rel=1e-3)
    assert result["code_errors"] == len(VINS)


def test_wrong_code_is_counted():
    wave = stage_waveform([0.0125, 0.1625])
    wave["d4"] = np.full_like(wave["time"], VDD)  # code 5 in the first conversion
    rows = residue_check.conversions(wave, VDD, 2)
    assert [row["code"] for row in rows] == [5, 6]
    assert residue_check.figures(rows)["code_errors"] == 1


def test_worst_error_is_found_in_either_order():
    forward = stage_waveform([0.0125, 0.1625])
    forward["voutp"] = forward["voutp"] + np.where(forward["time"] < 61e-9, 1e-3, 3e-3)
    backward = stage_waveform([0.1625, 0.0125])
    backward["voutp"] = backward["voutp"] + np.where(backward["time"] < 61e-9, 3e-3, 1e-3)
    for wave in (forward, backward):
        rows = residue_check.conversions(wave, VDD, 2)
        assert residue_check.figures(rows)["residue_error_mv"] == pytest.approx(3.0, rel=1e-3)


def test_sampling_edge_is_the_falling_one():
    # The input changes while clk is high and is steady at the falling edge: a rising-edge sample would read 0
    rows = residue_check.conversions(stage_waveform([0.0125, 0.1625]), VDD, 2)
    assert [row["vin"] for row in rows] == pytest.approx([0.0125, 0.1625])


def test_conversion_count_must_match():
    with pytest.raises(WaveformError):
        residue_check.conversions(stage_waveform(VINS), VDD, len(VINS) + 1)
    wave = stage_waveform(VINS)
    wave["ready"] = np.zeros_like(wave["time"])
    with pytest.raises(WaveformError):
        residue_check.conversions(wave, VDD, len(VINS))


def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError):
        load(tmp_path / "absent.txt", ["time"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(clk)\n 0 0\n 1e-9 nonsense\n")
    with pytest.raises(WaveformError):
        load(garbled, ["time", "clk"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(clk)\n 0 0\n 1e-9\n")
    with pytest.raises(WaveformError):
        load(short, ["time", "clk"])
    good = tmp_path / "good.txt"
    good.write_text(" time v(clk)\n 0 0\n 1e-9 1\n")
    with pytest.raises(WaveformError):
        load(good, ["time", "clk", "ready"])
    assert load(good, ["time", "clk"])["clk"][1] == 1.0


def test_main_fails_without_a_record(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert residue_check.main() == 1
