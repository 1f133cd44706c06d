import os
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "doc"))

import plots

ALPHA = 5.0
BETA = -2.0  # V/V^3
RATIO0 = 1.2
STEP = 0.002  # ratio per trim code
CONDITIONS = {"tt": (1.8, 27), "ss": (1.7, -40), "ff": (1.9, 85)}


def write_corner(run, bench, corner):
    """A model bench corner whose gain is 5 / (1.2 + 0.002 code), so code 25 gives exactly 4."""
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    vdd, temp = CONDITIONS[corner]
    (folder / "header.spice").write_text(f"* {corner}\n.temp {temp}\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text("* The cells of bench model\n* residue_amp, extracted by Magic\n"
                                        ".subckt residue_amp a b\n.ends\n* trim_array\n.subckt trim_array a b\n.ends\n")
    vid = np.arange(-0.06, 0.0601, 0.002)
    rows = [f"{x:.6e} {ALPHA * x + BETA * x ** 3:.9e} {x:.6e} 0.85" for x in vid]
    (folder / "amp_dc.txt").write_text("\n".join(rows) + "\n")
    codes = range(128)
    (folder / "trim_att.txt").write_text("".join(f"{code} {1 / (RATIO0 + STEP * code):.12e}\n" for code in codes))
    return folder


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    for corner in plots.CORNERS:
        write_corner(folder, "model", corner)
    return folder


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_trim_gain_known_answer(run):
    corner = plots.CornerRun(str(run), "model", "ss")
    curve = plots.trim_curve(corner)
    assert curve["gain"][0] == pytest.approx(ALPHA / RATIO0, rel=1e-6)
    assert curve["gain"][127] == pytest.approx(ALPHA / (RATIO0 + 127 * STEP), rel=1e-6)
    assert curve["chosen"] == 25
    assert corner.where() == "ss (1.7 V, -40 C)"
    assert corner.netlist("residue_amp") == "extracted layout"
    assert corner.netlist("trim_array") == "schematic"


def test_caption_names_run_bench_corners_and_note(run):
    runs = [plots.CornerRun(str(run), "model", corner) for corner in plots.CORNERS]
    figure = plots.draw_trim_gain(runs, [plots.trim_curve(corner) for corner in runs], "CI run, commit abc1234")
    caption = " ".join(text.get_text() for text in figure.texts).replace("\n", " ")
    plots.plt.close(figure)
    assert "bench model at tt (1.8 V, 27 C), ss (1.7 V, -40 C) and ff (1.9 V, 85 C)" in caption
    assert "residue_amp from extracted layout" in caption
    assert caption.endswith("CI run, commit abc1234")


def test_valid_set_writes_pictures(run, tmp_path):
    out = tmp_path / "out"
    assert plots.main([str(run), "--out", str(out), "--only", "amp_transfer,trim_gain", "--amp-bench", "model"]) == 0
    for name in ("amp_transfer.png", "trim_gain.png"):
        assert (out / name).stat().st_size > 10000
        assert png_size(out / name) == (640, 400)


def test_missing_folder_fails(tmp_path, capsys):
    out = tmp_path / "out"
    assert plots.main([str(tmp_path / "absent"), "--out", str(out)]) == 1
    assert "absent" in capsys.readouterr().err
    assert not out.exists() or not os.listdir(out)


def test_garbled_sweep_fails_and_draws_nothing(run, tmp_path, capsys):
    sweep = run / "spec" / "model" / "ff" / "amp_dc.txt"
    sweep.write_text(sweep.read_text().replace("0.85", "x0.85", 1))
    out = tmp_path / "out"
    assert plots.main([str(run), "--out", str(out), "--only", "trim_gain,amp_transfer", "--amp-bench", "model"]) == 1
    assert str(sweep) in capsys.readouterr().err
    assert not out.exists() or not os.listdir(out)


def test_short_trim_table_fails(run, tmp_path, capsys):
    table = run / "spec" / "model" / "tt" / "trim_att.txt"
    table.write_text("".join(table.read_text().splitlines(keepends=True)[:100]))
    assert plots.main([str(run), "--out", str(tmp_path / "out"), "--only", "trim_gain"]) == 1
    assert "trim" in capsys.readouterr().err


def test_missing_conditions_fail(run, tmp_path, capsys):
    (run / "spec" / "model" / "tt" / "header.spice").write_text("* tt\n.param vdd=1.8\n")
    assert plots.main([str(run), "--out", str(tmp_path / "out"), "--only", "trim_gain"]) == 1
    assert "header.spice" in capsys.readouterr().err


def test_wake_record_without_ready_fails(tmp_path, capsys):
    folder = tmp_path / "run" / "spec" / "wake" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* run at tt\n.temp 27\n.param vdd=1.8\n")
    (folder / "cells.spice").write_text("* residue_amp, extracted by Magic\n")
    (folder / "wake.txt").write_text("time v(clk) v(pd)\n0 0 1.8\n1e-9 1.8 0\n")
    assert plots.main([str(tmp_path / "run"), "--out", str(tmp_path / "out"), "--only", "wake"]) == 1
    err = capsys.readouterr().err
    assert "wake.txt" in err and "ready" in err


def test_missing_layout_fails(run, tmp_path, capsys):
    assert plots.main([str(run), "--out", str(tmp_path / "out"), "--only", "layout",
                       "--layout", str(tmp_path / "nolayout")]) == 1
    assert "residue_amp.gds is missing" in capsys.readouterr().err
