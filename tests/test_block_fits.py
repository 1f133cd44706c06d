import os
import pathlib

import numpy as np
import pytest

import block_fits
from waveform import WaveformError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SWEEP = np.linspace(-0.06, 0.06, 61)


def write_sweep(path, vod_of, ocm=0.9):
    np.savetxt(path, np.column_stack([SWEEP, vod_of(SWEEP), SWEEP, np.full_like(SWEEP, ocm)]))
    return path


# AMPLIFIER ABOUT ITS OFFSET

@pytest.mark.parametrize("alpha, square, beta, offset", [
    (5.0, 0.4, 2.5, 0.004),
    (4.8, -0.3, -3.0, -0.006),
    (-5.2, 0.2, 1.5, 0.002),
])
def test_expansion_about_the_offset(tmp_path, alpha, square, beta, offset):
    def vod(x):
        return alpha * (x - offset) + square * (x - offset) ** 2 + beta * (x - offset) ** 3

    result = block_fits.amplifier_parameters(write_sweep(tmp_path / "amp_dc.txt", vod, ocm=0.87))
    assert result["alpha"] == pytest.approx(alpha, rel=1e-6)
    assert result["square"] == pytest.approx(square, rel=1e-6)
    assert result["beta"] == pytest.approx(beta, rel=1e-6)
    assert result["offset"] == pytest.approx(offset, rel=1e-6)
    assert result["ocm"] == pytest.approx(0.87, abs=1e-12)


def test_gain_is_taken_at_the_offset_not_at_zero(tmp_path):
    def vod(x):
        return 5.0 * (x - 0.01) + 2.0 * (x - 0.01) ** 2 - 4.0 * (x - 0.01) ** 3

    result = block_fits.amplifier_parameters(write_sweep(tmp_path / "amp_dc.txt", vod))
    gain_at_zero = 5.0 - 2.0 * 2.0 * 0.01 - 3.0 * 4.0 * 0.01 ** 2
    assert result["alpha"] == pytest.approx(5.0, rel=1e-6)
    assert abs(result["alpha"] - gain_at_zero) > 0.04


# vod = 1 mV + 5.2 (v - 2.5 v^3) + 0.3 v^2 inside +-50 mV, flat outside it
def test_known_cubic_keeps_a_negative_beta():
    result = block_fits.amplifier_parameters(CASES / "amp_known_cubic.txt")
    coefficients = [-13.0, 0.3, 5.2, 0.001]
    roots = np.roots(coefficients)
    x0 = roots[np.argmin(np.abs(roots))].real
    assert result["beta"] == pytest.approx(-13.0, rel=1e-5)
    assert result["offset"] == pytest.approx(x0, rel=1e-4)
    assert result["alpha"] == pytest.approx(np.polyval(np.polyder(coefficients), x0), rel=1e-5)
    assert result["ocm"] == pytest.approx(0.9, abs=1e-9)


@pytest.mark.parametrize("name", ["amp_garbled.txt", "amp_nan.txt", "amp_short_sweep.txt", "amp_missing.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(WaveformError):
        block_fits.amplifier_parameters(CASES / name)


def test_sweep_without_a_zero_crossing_fails(tmp_path):
    with pytest.raises(WaveformError, match="does not cross zero"):
        block_fits.amplifier_parameters(write_sweep(tmp_path / "amp_dc.txt", lambda x: 5.0 * (x - 0.055)))


# TRIM WEIGHTS

RATIO0 = 1.094
UNIT = 0.00435
UNEQUAL = UNIT * np.array([1, 2, 4, 8, 16, 32, 4 * 64])


def table(weights, ratio0=RATIO0):
    codes = np.arange(128)
    bits = (codes[:, None] >> np.arange(7)) & 1
    return 1 / (ratio0 + bits @ weights)


def write_table(path, att):
    np.savetxt(path, np.column_stack([np.arange(len(att)), att]))
    return path


def test_unequal_weights_come_back(tmp_path):
    att = block_fits.read_trim_table(write_table(tmp_path / "trim_att.txt", table(UNEQUAL)))
    result = block_fits.trim_parameters(att)
    assert result["ratio0"] == pytest.approx(RATIO0, rel=1e-9)
    assert result["weights"] == pytest.approx(list(UNEQUAL), rel=1e-7)
    assert result["weights"][6] == pytest.approx(4 * 64 * result["weights"][0], rel=1e-7)
    assert abs(result["closure_ppm"]) < 1e-6
    assert len(result["att"]) == 128


@pytest.mark.parametrize("errors, worst", [
    ({37: 30e-6, 100: -50e-6}, 50.0),
    ({37: -50e-6, 100: 30e-6}, 50.0),
    ({37: 50e-6, 100: -30e-6}, -50.0),
])
def test_closure_is_the_worst_code_with_its_sign(errors, worst):
    att = table(UNEQUAL)
    for code, error in errors.items():
        att[code] *= 1 + error
    assert block_fits.trim_parameters(att)["closure_ppm"] == pytest.approx(worst, rel=1e-3)


def test_closure_over_the_limit_fails():
    att = table(UNEQUAL)
    att[93] *= 1 - 150e-6
    with pytest.raises(WaveformError, match="code 93"):
        block_fits.trim_parameters(att)


def test_swapped_bits_fail_the_closure():
    att = table(UNEQUAL)
    att[[1, 64]] = att[[64, 1]]
    with pytest.raises(WaveformError, match="miss code"):
        block_fits.trim_parameters(att)


@pytest.mark.parametrize("name", ["trim_nan.txt", "trim_short.txt", "trim_garbled.txt", "trim_missing.txt"])
def test_bad_table_file_fails(name):
    with pytest.raises(WaveformError):
        block_fits.read_trim_table(CASES / name)


@pytest.mark.parametrize("att", [table(UNEQUAL)[:127], np.where(np.arange(128) == 5, np.nan, table(UNEQUAL))])
def test_bad_table_fails(att):
    with pytest.raises(WaveformError):
        block_fits.trim_parameters(att)


# RUN DECKS

def includes(deck):
    return [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]


@pytest.mark.parametrize("source", [block_fits.AMP_DECK, block_fits.TRIM_DECK])
def test_run_deck_reaches_every_include(tmp_path, source):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    deck = block_fits.run_deck(source, header, netlist)
    with open(source) as handle:
        original = handle.read().splitlines()
    assert deck.splitlines()[0] == original[0]
    assert includes(deck)[:2] == [str(header), str(netlist)]
    assert all(os.path.isabs(path) and os.path.isfile(path) for path in includes(deck))
    assert len(deck.splitlines()) == len(original) + 2


def test_deck_without_one_thread_fails(tmp_path):
    source = tmp_path / "deck.sp"
    source.write_text("title\nv1 a 0 1\n.control\nop\n.endc\n.end\n")
    with pytest.raises(WaveformError, match="num_threads"):
        block_fits.run_deck(source, tmp_path / "header.spice", tmp_path / "cells.spice")


@pytest.mark.parametrize("netlist", ["missing.spice", "empty.spice"])
def test_failing_amplifier_run_raises(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8 vcm=0.9 vrefp=1.05 vrefn=0.75\n")
    (tmp_path / "empty.spice").write_text("* no cells\n")
    stale = write_sweep(tmp_path / "amp_dc.txt", lambda x: 5.0 * x)
    with pytest.raises(WaveformError):
        block_fits.amplifier(tmp_path, header, tmp_path / netlist)
    assert not stale.exists()


def test_run_that_writes_no_table_fails(tmp_path, monkeypatch):
    write_table(tmp_path / "trim_att.txt", table(UNEQUAL))
    monkeypatch.setattr(block_fits, "run_batch", lambda deck, folder, name: None)
    with pytest.raises(WaveformError, match="wrote no trim_att.txt"):
        block_fits.trim_ratios(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
