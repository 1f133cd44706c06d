import numpy as np
import pytest

import settle_error
from waveform import WaveformError

VDD = 1.8


def step_record(final=0.3, tau=1e-9, amplify=40e-9, phi2_delay=1.5e-9, ocm=0.9, sign=1.0):
    time = np.arange(0, 10e-9 + amplify + 2e-9, 5e-12)
    clk = np.where((time < 10e-9) | (time > 10e-9 + amplify), VDD, 0.0)
    start = 10e-9 + phi2_delay
    phi2 = np.where((time > start) & (time < 10e-9 + amplify), VDD, 0.0)
    difference = np.where(time > start, sign * final * (1 - np.exp(-(time - start) / tau)), 0.0)
    return {"time": time, "clk": clk, "phi2_b": VDD - phi2, "voutp": ocm + difference / 2, "voutn": ocm - difference / 2,
            "vrefp": np.full_like(time, 1.05), "vrefn": np.full_like(time, 0.75)}


def test_known_exponential():
    # 300 mV with a 1 ns time constant is exp(-8) x 300 mV = 0.1006 mV short at 8 ns
    result = settle_error.settling(step_record(tau=1e-9), VDD)
    assert result["error_mv"] == pytest.approx(300 * np.exp(-8), rel=0.02)
    assert result["residue_mv"] == pytest.approx(300, rel=1e-3)
    assert result["phi2_delay_ns"] == pytest.approx(1.5, abs=0.01)


def test_twice_the_time_constant_is_caught():
    slow = settle_error.settling(step_record(tau=2e-9), VDD)["error_mv"]
    assert slow == pytest.approx(300 * np.exp(-4), rel=0.02)


def test_error_is_taken_from_the_phi2_edge():
    early = settle_error.settling(step_record(tau=1.2e-9, phi2_delay=1.0e-9), VDD)["error_mv"]
    late = settle_error.settling(step_record(tau=1.2e-9, phi2_delay=1.9e-9), VDD)["error_mv"]
    assert early == pytest.approx(late, rel=0.02)


def test_negative_step_and_common_mode():
    result = settle_error.settling(step_record(sign=-1.0, ocm=1.02), VDD)
    assert result["residue_mv"] == pytest.approx(-300, rel=1e-3)
    assert result["ocm_error_mv"] == pytest.approx(120, abs=0.01)


def test_dead_amplifier_gives_no_value():
    with pytest.raises(WaveformError):
        settle_error.settling(step_record(final=0.0), VDD)


def test_short_amplify_phase_gives_no_value():
    with pytest.raises(WaveformError):
        settle_error.settling(step_record(amplify=10e-9), VDD)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle_error.main() == 1
