import numpy as np
import pytest

import stage_gain
from waveform import WaveformError

VDD = 1.8


def gain_curve(at_zero, at_end):
    """A trim that divides the gain, G(k) = G0 / (1 + x k)."""
    x = (at_zero / at_end - 1) / 127
    return lambda code: at_zero / (1 + x * code)


def straight_curve(at_zero, at_end):
    """A gain that falls linearly with the code, which the 1/G guess does not fit."""
    return lambda code: at_zero + (at_end - at_zero) * code / 127


def rounds(curve):
    """A measure that counts its calls, each call one round of runs side by side."""
    calls = []

    def measure(codes):
        calls.append(list(codes))
        return {code: curve(code) for code in codes}
    return measure, calls


def nearest(curve):
    return min(range(128), key=lambda code: abs(curve(code) / 4 - 1))


def test_search_finds_the_nearest_code():
    curve = gain_curve(5.0, 3.3)
    measure, calls = rounds(curve)
    code, gains = stage_gain.search(measure)
    assert code == nearest(curve)
    assert len(calls) <= 3
    assert len(gains) <= 4


def test_search_off_the_guess():
    for curve in (straight_curve(5.0, 3.3), straight_curve(4.9, 3.95), straight_curve(6.2, 3.1)):
        code, gains = stage_gain.search(rounds(curve)[0])
        assert code == nearest(curve)


def test_search_takes_either_neighbour():
    sides = set()
    for step in range(40):
        curve = gain_curve(4.6 + 0.01 * step, 3.1)
        code = stage_gain.search(rounds(curve)[0])[0]
        assert code == nearest(curve)
        sides.add(curve(code) > 4)
    assert sides == {True, False}


def test_search_at_either_end():
    assert stage_gain.search(rounds(gain_curve(3.9, 3.0))[0])[0] == 0
    assert stage_gain.search(rounds(gain_curve(6.0, 4.2))[0])[0] == 127


def test_search_refuses_missing_codes():
    with pytest.raises(WaveformError):
        stage_gain.search(lambda codes: {code: 4.5 for code in codes[:-1]})


def test_error_pct():
    assert stage_gain.error_pct(4.0156) == pytest.approx(0.39)
    assert stage_gain.error_pct(3.9844) == pytest.approx(0.39)
    assert stage_gain.error_pct(8.0) == pytest.approx(100.0)


def two_conversions(gain, sign=1.0, vins=(0.0125, 0.0625)):
    time = np.arange(0, 41e-9, 10e-12)
    clk = np.where((time % 20e-9) < 10e-9, VDD, 0.0)
    phi2 = np.where(((time % 20e-9) > 11.5e-9) & ((time % 20e-9) < 19.9e-9), VDD, 0.0)
    vin = np.where(time < 20.5e-9, vins[0], vins[1])
    held = np.where(time < 20e-9, vins[0], vins[1])
    residue = sign * gain * (held - 0.0375) * (phi2 > 0)
    return {"time": time, "clk": clk, "phi2_b": VDD - phi2, "voutp": 0.9 + residue / 2, "voutn": 0.9 - residue / 2,
            "vinp": 0.9 + vin / 2, "vinn": 0.9 - vin / 2}


def test_secant_gain_known():
    assert stage_gain.secant_gain(two_conversions(4.0), VDD) == pytest.approx(4.0, rel=1e-4)
    assert stage_gain.secant_gain(two_conversions(4.02), VDD) == pytest.approx(4.02, rel=1e-4)
    assert stage_gain.secant_gain(two_conversions(4.0, sign=-1.0), VDD) == pytest.approx(-4.0, rel=1e-4)
    assert stage_gain.secant_gain(two_conversions(4.0, vins=(0.0625, 0.0125)), VDD) == pytest.approx(4.0, rel=1e-4)


def test_equal_inputs_give_no_value():
    with pytest.raises(WaveformError):
        stage_gain.secant_gain(two_conversions(4.0, vins=(0.05, 0.05)), VDD)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert stage_gain.main() == 1


def test_trim_pins_set_each_bit():
    commands = stage_gain.trim_pins(39, 1.8)
    assert commands == ["alter vtrim0 = 1.8", "alter vtrim1 = 1.8", "alter vtrim2 = 1.8", "alter vtrim3 = 0",
                        "alter vtrim4 = 0", "alter vtrim5 = 1.8", "alter vtrim6 = 0"]
    assert stage_gain.trim_pins(64, 1.7)[6] == "alter vtrim6 = 1.7"
    assert stage_gain.trim_pins(64, 1.7)[0] == "alter vtrim0 = 0"


@pytest.mark.parametrize("code", [-1, 128])
def test_trim_pins_refuse_a_code_outside_the_array(code):
    with pytest.raises(WaveformError):
        stage_gain.trim_pins(code, 1.8)
