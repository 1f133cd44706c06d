import numpy as np
import pytest

import wake_time
from waveform import WaveformError

VDD = 1.8
STEP = 20e-9
VIN = 0.0625  # code 4, residue +100 mV


def wake_record(ready_edge=9, settle_edge=5, residue=0.100, last=16, tail_jump=0.0):
    """pd falls at 35 ns; the residue read at rising edge n after pd is exact from settle_edge on."""
    time = np.arange(0, STEP * last + 1e-9, 10e-12)
    clk = np.where((time % STEP) < STEP / 2, VDD, 0.0)
    pd = np.where(time < 35e-9, VDD, 0.0)
    edge_number = np.floor((time - 40e-9 - 1e-9) / STEP) + 1  # edge n is at 40 ns + (n - 1) 20 ns
    ready = np.where(edge_number >= ready_edge, VDD, 0.0)
    settled = edge_number >= settle_edge - 1
    difference = np.where(settled, residue, residue - 0.05)
    difference = difference + np.where(time > time[-1] - 5e-9, tail_jump, 0.0)
    return {"time": time, "clk": clk, "pd": pd, "ready": ready,
            "voutp": 0.9 + difference / 2, "voutn": 0.9 - difference / 2,
            "vinp": np.full_like(time, 0.9 + VIN / 2), "vinn": np.full_like(time, 0.9 - VIN / 2),
            "vrefp": np.full_like(time, 1.05), "vrefn": np.full_like(time, 0.75)}


def test_ready_bound():
    # ready 1 ns after the 9th edge (200 ns) and a residue settled from the 5th: 166 ns after pd falls
    result = wake_time.wake_time(wake_record(ready_edge=9, settle_edge=5), VDD)
    assert result["wake_ns"] == pytest.approx(166.0, abs=0.1)
    assert result["ready_ns"] == pytest.approx(166.0, abs=0.1)


def test_settling_bound_in_either_order():
    late = wake_time.wake_time(wake_record(ready_edge=3, settle_edge=12), VDD)
    assert late["wake_ns"] == pytest.approx(225.0, abs=0.1)
    assert late["settled_ns"] == pytest.approx(225.0, abs=0.1)
    early = wake_time.wake_time(wake_record(ready_edge=12, settle_edge=3), VDD)
    assert early["wake_ns"] == pytest.approx(226.0, abs=0.1)


def test_dead_stage_gives_no_value():
    with pytest.raises(WaveformError):
        wake_time.wake_time(wake_record(residue=0.0), VDD)
    with pytest.raises(WaveformError):
        wake_time.wake_time(wake_record(residue=-0.100), VDD)


def test_ready_missing_gives_no_value():
    with pytest.raises(WaveformError):
        wake_time.wake_time(wake_record(ready_edge=99), VDD)


def test_unsettled_record_gives_no_value():
    with pytest.raises(WaveformError):
        wake_time.wake_time(wake_record(settle_edge=15), VDD)


def test_missing_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert wake_time.main() == 1
