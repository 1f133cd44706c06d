import numpy as np
import pytest

import supply_current
from waveform import WaveformError

VDD = 1.8
STEP = 20e-9


def record(vdd_ua, vrefp_ua, vrefn_ua, periods=6, ripple_ua=0.0):
    time = np.arange(0, STEP * periods + 1e-12, 10e-12)
    clk = np.where((time % STEP) < STEP / 2, VDD, 0.0)
    ripple = ripple_ua * 1e-6 * np.where(clk > 0, 1.0, -1.0)  # averages to zero over a whole period
    return {"time": time, "clk": clk, "vdd": np.full_like(time, VDD),
            "vrefp": np.full_like(time, 1.05), "vrefn": np.full_like(time, 0.75),
            "iin_vdd": vdd_ua * 1e-6 + ripple, "iin_vrefp": np.full_like(time, vrefp_ua * 1e-6),
            "iin_vrefn": np.full_like(time, vrefn_ua * 1e-6)}


def sleep_total(wave, periods=4):
    start, end = supply_current.period_window(wave["time"], wave["clk"], VDD, periods)
    return supply_current.inflow_total(supply_current.pin_currents(wave, start, end)) * 1e6


def test_plain_leakage_is_summed():
    assert sleep_total(record(0.75, 0.0, 0.0)) == pytest.approx(0.75, rel=1e-6)
    assert sleep_total(record(0.5, 0.25, 0.0)) == pytest.approx(0.75, rel=1e-6)


def test_reference_leak_is_not_cancelled_by_its_return():
    # A ladder left closed: 20 uA in at vrefp and out at vrefn
    assert sleep_total(record(0.75, 20.0, -20.0)) == pytest.approx(20.75, rel=1e-6)
    assert sleep_total(record(0.75, -20.0, 20.0)) == pytest.approx(20.75, rel=1e-6)


def test_ripple_over_whole_periods_averages_out():
    assert sleep_total(record(1.0, 0.0, 0.0, ripple_ua=50.0)) == pytest.approx(1.0, abs=0.05)


def test_power_counts_each_pin_at_its_own_voltage():
    wave = record(1000.0, 20.0, -20.0)
    start, end = supply_current.period_window(wave["time"], wave["clk"], VDD, 4)
    per_pin = supply_current.pin_powers(wave, start, end)
    assert per_pin["vdd"] == pytest.approx(1.8e-3, rel=1e-6)
    assert per_pin["vrefp"] == pytest.approx(21e-6, rel=1e-6)
    assert per_pin["vrefn"] == pytest.approx(-15e-6, rel=1e-6)
    assert supply_current.inflow_total(per_pin) == pytest.approx(1.821e-3, rel=1e-6)


def test_too_few_periods_fail():
    wave = record(1.0, 0.0, 0.0, periods=3)
    with pytest.raises(WaveformError):
        supply_current.period_window(wave["time"], wave["clk"], VDD, 5)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert supply_current.main(["sleep", "--periods", "4"]) == 1
    (tmp_path / "sleep.txt").write_text(" time v(clk)\n 0 0\n 1e-9 1.8\n")
    assert supply_current.main(["sleep", "--periods", "4"]) == 1
