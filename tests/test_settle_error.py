import numpy as np
import pytest

import settle_error
from waveform import WaveformError

VDD = 1.8
STEP = 5e-12
VCMI = 1.17
TAP1 = 0.79


def instant(level, fall):
    """When the linear phi1e of `conversion` falls through level, after the clock edge."""
    return (VDD - level) / VDD * fall


def conversion(time, start, amplify, final, tau, phi2_delay, decision, fall, lat_delay, ocm, wave):
    """One conversion sampled at start: clock low for amplify, phases and residue after it. phi1e falls
    linearly from VDD to 0 in `fall`, and lat steps up lat_delay after the clock edge."""
    end = start + amplify
    inside = (time >= start) & (time < end)
    wave["clk"][inside] = 0.0
    wave["phi1e"][inside] = np.clip(VDD * (1 - (time[inside] - start) / fall), 0.0, VDD)
    wave["lat"][(time >= start + lat_delay) & (time < end)] = VDD
    wave["phi2_b"][(time >= start + phi2_delay) & (time < end)] = 0.0
    side = "up" if final < 0 else "down"
    wave[side][(time >= start + decision) & (time < end)] = VDD
    begin = start + phi2_delay
    rising = (time >= begin) & (time < end + 1e-9)
    difference = np.where(rising, final * (1 - np.exp(-(time - begin) / tau)), 0.0)
    wave["voutp"] += np.where(rising, difference / 2 + ocm - 0.9, 0.0)
    wave["voutn"] += np.where(rising, -difference / 2 + ocm - 0.9, 0.0)


def record(phases, stop=130e-9):
    time = np.arange(0, stop, STEP)
    wave = {name: np.full_like(time, VDD) for name in ("clk", "phi1e", "phi2_b")}
    for name in ("lat", "up", "down"):
        wave[name] = np.zeros_like(time)
    wave.update(time=time, voutp=np.full_like(time, 0.9), voutn=np.full_like(time, 0.9),
                vrefp=np.full_like(time, 1.05), vrefn=np.full_like(time, 0.75), vcmi=np.full_like(time, VCMI),
                subp=np.full_like(time, 0.95), subn=np.full_like(time, 0.85), tap1=np.full_like(time, TAP1))
    for figures in phases:
        settings = dict(amplify=40e-9, final=0.3, tau=1e-9, phi2_delay=1.5e-9, decision=1.2e-9, fall=0.5e-9,
                        lat_delay=0.6e-9, ocm=0.9)
        settings.update(figures)
        conversion(time, wave=wave, **settings)
    return wave


def test_known_exponential():
    # 300 mV with a 1 ns time constant is exp(-8) x 300 mV = 0.1006 mV short at 8 ns
    result = settle_error.settling(record([dict(start=10e-9)]), VDD)
    assert result["error_mv"] == pytest.approx(300 * np.exp(-8), rel=0.02)
    assert result["residue_mv"] == pytest.approx(300, rel=1e-3)
    assert result["phi2_delay_ns"] == pytest.approx(1.5, abs=0.01)
    assert result["decision_ns"] == pytest.approx(1.2, abs=0.01)
    # subn at 0.85 V opens last of the inputs, 0.089 ns after the top plates at 1.17 V
    assert result["aperture_skew_ns"] == pytest.approx(1e9 * (instant(0.85, 0.5e-9) - instant(VCMI, 0.5e-9)), abs=0.005)
    # the lowest tap, 0.79 V, opens last of all
    assert result["lat_margin_ns"] == pytest.approx(0.6 - 1e9 * instant(TAP1, 0.5e-9), abs=0.005)


def test_sampler_input_above_vcmi_counts_as_skew():
    wave = record([dict(start=10e-9)])
    wave["subp"][:] = 1.40
    wave["subn"][:] = 1.00
    result = settle_error.settling(wave, VDD)
    assert result["aperture_skew_ns"] == pytest.approx(1e9 * (instant(VCMI, 0.5e-9) - instant(1.40, 0.5e-9)), abs=0.005)


def test_lat_before_the_last_sampler_opens_is_negative():
    result = settle_error.settling(record([dict(start=10e-9, lat_delay=0.1e-9)]), VDD)
    assert result["lat_margin_ns"] == pytest.approx(0.1 - 1e9 * instant(TAP1, 0.5e-9), abs=0.005)
    assert result["lat_margin_ns"] < 0


def test_twice_the_time_constant_is_caught():
    slow = settle_error.settling(record([dict(start=10e-9, tau=2e-9)]), VDD)["error_mv"]
    assert slow == pytest.approx(300 * np.exp(-4), rel=0.02)


def test_error_is_taken_from_the_phi2_edge():
    early = settle_error.settling(record([dict(start=10e-9, tau=1.2e-9, phi2_delay=1.0e-9)]), VDD)["error_mv"]
    late = settle_error.settling(record([dict(start=10e-9, tau=1.2e-9, phi2_delay=1.9e-9)]), VDD)["error_mv"]
    assert early == pytest.approx(late, rel=0.02)


@pytest.mark.parametrize("order", [(1e-9, 2e-9), (2e-9, 1e-9)])
def test_worst_of_two_phases_in_either_order(order):
    phases = [dict(start=10e-9, tau=order[0], final=-0.3, phi2_delay=1.4e-9, decision=1.1e-9, fall=0.2e-9, lat_delay=0.9e-9),
              dict(start=60e-9, tau=order[1], final=0.3, phi2_delay=1.8e-9, decision=1.6e-9, fall=0.6e-9, lat_delay=0.5e-9)]
    result = settle_error.settling(record(phases), VDD)
    assert result["error_mv"] == pytest.approx(300 * np.exp(-4), rel=0.02)
    assert result["residue_mv"] == pytest.approx(300 if order[1] > order[0] else -300, rel=1e-3)
    assert result["phi2_delay_ns"] == pytest.approx(1.8, abs=0.01)
    assert result["decision_ns"] == pytest.approx(1.6, abs=0.01)
    assert result["aperture_skew_ns"] == pytest.approx(1e9 * (instant(0.85, 0.6e-9) - instant(VCMI, 0.6e-9)), abs=0.005)
    assert result["lat_margin_ns"] == pytest.approx(0.5 - 1e9 * instant(TAP1, 0.6e-9), abs=0.005)
    assert result["phases"] == 2


def test_short_conversions_are_not_judged():
    phases = [dict(start=10e-9, amplify=10e-9, tau=5e-9), dict(start=40e-9)]
    result = settle_error.settling(record(phases), VDD)
    assert result["phases"] == 1
    assert result["error_mv"] == pytest.approx(300 * np.exp(-8), rel=0.02)


def test_negative_step_and_common_mode():
    result = settle_error.settling(record([dict(start=10e-9, final=-0.3, ocm=1.02)]), VDD)
    assert result["residue_mv"] == pytest.approx(-300, rel=1e-3)
    assert result["ocm_error_mv"] == pytest.approx(120, abs=0.1)


def test_dead_amplifier_gives_no_value():
    with pytest.raises(WaveformError):
        settle_error.settling(record([dict(start=10e-9, final=0.0)]), VDD)


def test_undecided_comparator_gives_no_value():
    wave = record([dict(start=10e-9)])
    wave["down"][:] = 0.0
    with pytest.raises(WaveformError):
        settle_error.settling(wave, VDD)


def test_short_amplify_phase_gives_no_value():
    with pytest.raises(WaveformError):
        settle_error.settling(record([dict(start=10e-9, amplify=10e-9)]), VDD)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle_error.main() == 1
