import numpy as np
import pytest

import thresholds
from waveform import WaveformError

VDD = 1.8
VREF = 0.3


def stand_in(errors, stuck=()):
    """A run whose comparators trip at nominal plus a known error, by direction."""
    def run(step, points):
        found = {}
        for test, value in points.items():
            side, k = test
            if k in stuck:
                found[test] = False
            else:
                found[test] = value > thresholds.nominal(k, VREF) + errors.get(test, 0.0)
        return found, VREF
    return run


def test_known_errors_are_found_within_a_step():
    errors = {("rise", 5): 0.0046, ("fall", 2): -0.0071, ("rise", 7): -0.0023}
    found, measured, vref = thresholds.search(stand_in(errors))
    step = 2 * thresholds.BRACKET_V / 2 ** thresholds.STEPS
    for test, error in errors.items():
        assert measured[test] == pytest.approx(error, abs=step)
    assert found[("rise", 5)] == pytest.approx(0.075 + 0.0046, abs=step)
    assert max(abs(value) for value in measured.values()) == pytest.approx(0.0071, abs=step)


@pytest.mark.parametrize("first, second", [(0.004, -0.009), (-0.009, 0.004)])
def test_worst_error_in_either_order(first, second):
    errors = {("rise", 3): first, ("fall", 6): second}
    _, measured, _ = thresholds.search(stand_in(errors))
    worst = max(measured.values(), key=abs)
    assert worst == pytest.approx(-0.009, abs=0.001)


def test_sign_of_the_error_follows_the_input():
    _, measured, _ = thresholds.search(stand_in({("rise", 6): 0.006}))
    assert measured[("rise", 6)] > 0.004


def test_stuck_comparator_gives_no_value():
    with pytest.raises(WaveformError, match="comparator 3"):
        thresholds.search(stand_in({}, stuck=(3,)))


def test_threshold_beyond_the_bracket_gives_no_value():
    with pytest.raises(WaveformError, match="comparator 1"):
        thresholds.search(stand_in({("fall", 1): 0.03}))


@pytest.mark.parametrize("side", ["rise", "fall"])
def test_sequence_sets_the_previous_decision(side):
    points = {(kind, k): thresholds.nominal(k, VREF) for kind in ("rise", "fall") for k in range(1, 8)}
    inputs, tests = thresholds.sequence(points, side)
    assert len(inputs) == len(tests) == 8
    assert tests[0] is None
    for index, test in enumerate(tests[1:], start=1):
        assert test[0] == side
        assert (inputs[index - 1] < inputs[index]) == (side == "rise")


def record(levels, vref=VREF, periods=16):
    """Clock and code outputs; levels maps conversion index to the d levels held through amplify."""
    time = np.arange(0, periods * 20e-9 + 1e-9, 10e-12)
    phase = np.mod(time, 20e-9)
    wave = {"time": time, "clk": np.where((phase >= 10e-9), 0.0, VDD),
            "vrefp": np.full_like(time, 0.9 + vref / 2), "vrefn": np.full_like(time, 0.9 - vref / 2)}
    for k in range(1, 8):
        wave[f"d{k}"] = np.zeros_like(time)
    for index, values in levels.items():
        inside = (time >= index * 20e-9 + 10e-9) & (time < index * 20e-9 + 20e-9)
        for k, value in values.items():
            wave[f"d{k}"][inside] = value
    return wave


def test_decisions_are_read_from_the_tested_comparator():
    tests = [None, ("rise", 1), ("rise", 2)]
    wave = record({1: {1: VDD, 2: 0.0}, 2: {1: VDD, 2: 0.0}}, periods=3)
    found, vref = thresholds.decisions(wave, VDD, tests)
    assert found == {("rise", 1): True, ("rise", 2): False}
    assert vref == pytest.approx(VREF)


def test_undecided_output_fails():
    wave = record({1: {1: 0.9}}, periods=2)
    with pytest.raises(WaveformError, match="undecided"):
        thresholds.decisions(wave, VDD, [None, ("rise", 1)])


def test_too_few_conversions_fail():
    with pytest.raises(WaveformError):
        thresholds.decisions(record({}, periods=2), VDD, [None, ("rise", 1), ("rise", 2)])


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert thresholds.main() == 1


def test_each_input_is_held_at_its_sampling_edge():
    inputs = [-0.3, 0.01, 0.2, -0.05]
    pairs = thresholds.pwl(inputs, -1).split()
    times = np.array([float(value[:-1]) * 1e-9 for value in pairs[0::2]])
    values = np.array([float(value) for value in pairs[1::2]])
    for index, expected in enumerate(inputs):
        assert np.interp(index * 20e-9 + 10e-9, times, values) == pytest.approx(-expected / 2)
