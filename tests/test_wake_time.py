import numpy as np
import pytest

import wake_time
from waveform import WaveformError

VDD = 1.8
STEP = 20e-9
VIN = 0.0625  # code 4, residue +100 mV
RESIDUE = 0.100


def wake_record(releases=((35e-9, 9, 0.0),), raises=(), last=24, settle_errors=None, final_drift=0.0):
    """Edge n of clk rises at (n - 1) 20 ns and the residue read there is RESIDUE plus an error.

    Each release (time, ready_edge, error) raises ready 1 ns after the ready_edge-th rising edge
    that follows it, and the residue read at the edge after that, the first that ready marks, is off
    by error, halved at every later edge. settle_errors, where given, replaces that error sequence.
    pd rises again at each time in raises."""
    time = np.arange(0, STEP * last + 1e-9, 10e-12)
    clk = np.where((time % STEP) < STEP / 2, VDD, 0.0)
    pd = np.full_like(time, VDD)
    ready = np.zeros_like(time)
    difference = np.full_like(time, RESIDUE)
    stops = list(raises) + [time[-1] + 1]
    for (release, ready_edge, error), stop in zip(releases, stops):
        pd[(time >= release) & (time < stop)] = 0.0
        first_edge = np.ceil(release / STEP) * STEP
        ready_at = first_edge + (ready_edge - 1) * STEP + 1e-9
        ready[(time >= ready_at) & (time < stop)] = VDD
        marked = ready_at - 1e-9 + STEP
        edge_index = np.floor((time - marked + STEP / 2) / STEP)
        after = (time >= release) & (time < stop)
        errors = error * 0.5 ** np.clip(edge_index, 0, None)
        if settle_errors is not None:
            errors = np.array(settle_errors + [0.0] * 40)[np.clip(edge_index, 0, None).astype(int)]
        difference = np.where(after, RESIDUE + errors, difference)
    difference = difference + np.where(time > time[-1] - 5e-9, final_drift, 0.0)
    return {"time": time, "clk": clk, "pd": pd, "ready": ready,
            "voutp": 0.9 + difference / 2, "voutn": 0.9 - difference / 2,
            "vinp": np.full_like(time, 0.9 + VIN / 2), "vinn": np.full_like(time, 0.9 - VIN / 2),
            "vrefp": np.full_like(time, 1.05), "vrefn": np.full_like(time, 0.75)}


def test_settled_marked_residue_sets_the_wake_up():
    # pd falls at 35 ns, ready 1 ns after the 9th edge (200 ns), the marked residue is read at 220 ns
    result = wake_time.wake_time(wake_record(), VDD)
    assert result["wake_ns"] == pytest.approx(185.0, abs=0.1)
    assert result["ready_ns"] == pytest.approx(166.0, abs=0.1)
    assert result["marked_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_unsettled_marked_residue_moves_the_wake_up_on():
    # 0.72 mV at the marked edge, 0.36 mV at the next and 0.18 mV at the one after: 225 ns
    result = wake_time.wake_time(wake_record(releases=((35e-9, 9, 0.72e-3),)), VDD)
    assert result["wake_ns"] == pytest.approx(225.0, abs=0.1)
    assert result["marked_error_mv"] == pytest.approx(0.72, abs=1e-3)


def test_error_of_either_sign_counts():
    low = wake_time.wake_time(wake_record(releases=((35e-9, 9, -0.5e-3),)), VDD)
    assert low["wake_ns"] == pytest.approx(205.0, abs=0.1)
    assert low["marked_error_mv"] == pytest.approx(0.5, abs=1e-3)


def test_a_residue_that_leaves_the_band_again_is_not_settled():
    result = wake_time.wake_time(wake_record(settle_errors=[0.0, 0.4e-3, 0.0]), VDD)
    assert result["wake_ns"] == pytest.approx(225.0, abs=0.1)


def test_worst_release_in_either_order():
    # the slow release first, then the quick one, and the other way round
    slow_first = wake_record(releases=((35e-9, 9, 0.72e-3), (355e-9, 9, 0.0)), raises=(315e-9,), last=44)
    slow_last = wake_record(releases=((35e-9, 9, 0.0), (355e-9, 9, 0.72e-3)), raises=(315e-9,), last=44)
    for record in (slow_first, slow_last):
        result = wake_time.wake_time(record, VDD)
        assert result["wake_ns"] == pytest.approx(225.0, abs=0.1)
        assert result["marked_error_mv"] == pytest.approx(0.72, abs=1e-3)
    result = wake_time.wake_time(slow_first, VDD)
    assert result["wake_1_ns"] == pytest.approx(225.0, abs=0.1)
    assert result["wake_2_ns"] == pytest.approx(185.0, abs=0.1)
    assert result["marked_error_2_mv"] == pytest.approx(0.0, abs=1e-6)
    late_ready = wake_record(releases=((35e-9, 9, 0.0), (355e-9, 10, 0.0)), raises=(315e-9,), last=44)
    assert wake_time.wake_time(late_ready, VDD)["ready_ns"] == pytest.approx(186.0, abs=0.1)


def test_dead_stage_gives_no_value():
    record = wake_record()
    for residue in (0.0, -0.100):
        record["voutp"] = np.full_like(record["time"], 0.9 + residue / 2)
        record["voutn"] = np.full_like(record["time"], 0.9 - residue / 2)
        with pytest.raises(WaveformError):
            wake_time.wake_time(record, VDD)


def test_ready_missing_gives_no_value():
    with pytest.raises(WaveformError):
        wake_time.wake_time(wake_record(releases=((35e-9, 99, 0.0),)), VDD)


def test_residue_moving_at_the_end_gives_no_value():
    with pytest.raises(WaveformError):
        wake_time.wake_time(wake_record(final_drift=0.1e-3), VDD)


def test_unsettled_record_gives_no_value():
    with pytest.raises(WaveformError):
        wake_time.wake_time(wake_record(settle_errors=[1e-3] * 13, last=24), VDD)
    with pytest.raises(WaveformError):
        wake_time.wake_time(wake_record(releases=((35e-9, 9, 0.72e-3), (355e-9, 9, 0.0)),
                                        raises=(245e-9,), last=44), VDD)


def test_pd_left_high_gives_no_value():
    record = wake_record(releases=((35e-9, 9, 0.0), (355e-9, 9, 0.0)), raises=(315e-9,), last=44)
    record["pd"] = np.where(record["time"] > 700e-9, VDD, record["pd"])
    with pytest.raises(WaveformError):
        wake_time.wake_time(record, VDD)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_time.main() == 1
    assert wake_time.main("wake_ramp.txt") == 1


def test_garbled_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "wake.txt").write_text("time v(clk) v(pd)\n0 1.8 nan\n1e-9 0 1.8\n")
    assert wake_time.main() == 1
