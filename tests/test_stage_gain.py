import numpy as np
import pytest

import stage_gain
from waveform import WaveformError

VDD = 1.8


def gain_curve(at_zero, at_end):
    """A trim that divides the gain, G(k) = G0 / (1 + x k)."""
    x = (at_zero / at_end - 1) / 127
    return lambda code: at_zero / (1 + x * code)


def test_search_finds_the_nearest_code():
    curve = gain_curve(5.0, 3.3)
    code, gains = stage_gain.search(curve)
    best = min(range(128), key=lambda k: abs(curve(k) - 4))
    assert code == best
    assert len(gains) <= 10


def test_search_at_either_end():
    assert stage_gain.search(gain_curve(3.9, 3.0))[0] == 0
    assert stage_gain.search(gain_curve(6.0, 4.2))[0] == 127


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
