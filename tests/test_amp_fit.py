import importlib.util
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "amp_fit.py"

spec = importlib.util.spec_from_file_location("amp_fit", SCRIPT)
amp_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(amp_fit)


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# KNOWN CUBIC
# vod = 1 mV + 5.2 (v - 2.5 v^3) + 0.3 v^2 inside +-50 mV, held flat outside it,
# so a fit over the whole +-60 mV sweep gives a different answer

def test_known_cubic():
    result = amp_fit.fit(*amp_fit.load(CASES / "amp_known_cubic.txt"))
    assert result["beta_alpha"] == pytest.approx(2.5, rel=1e-4)
    assert result["gain"] == pytest.approx(5.2, rel=1e-5)
    assert result["ocm_v"] == pytest.approx(0.9, abs=1e-9)


def test_inverted_output_keeps_magnitude_and_flips_gain():
    result = amp_fit.fit(*amp_fit.load(CASES / "amp_inverted.txt"))
    assert result["beta_alpha"] == pytest.approx(2.5, rel=1e-4)
    assert result["gain"] == pytest.approx(-5.2, rel=1e-5)


def test_printed_figures():
    finished = run(str(CASES / "amp_known_cubic.txt"))
    assert finished.returncode == 0
    figures = printed(finished.stdout)
    assert figures["beta_alpha"] == pytest.approx(2.5, rel=1e-4)
    assert figures["gain"] == pytest.approx(5.2, rel=1e-5)
    assert figures["ocm_v"] == pytest.approx(0.9, abs=1e-6)


def test_sweep_from_signoff_dir(tmp_path):
    (tmp_path / "amp_dc.txt").write_text((CASES / "amp_known_cubic.txt").read_text())
    finished = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert finished.returncode == 0
    assert printed(finished.stdout)["beta_alpha"] == pytest.approx(2.5, rel=1e-4)


# BAD INPUT

@pytest.mark.parametrize("name", ["amp_garbled.txt", "amp_nan.txt", "amp_short_sweep.txt", "amp_missing.txt"])
def test_bad_input_fails(name):
    finished = run(str(CASES / name))
    assert finished.returncode != 0
    assert "beta_alpha" not in finished.stdout


def test_missing_signoff_dir_fails(tmp_path):
    finished = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert finished.returncode != 0
    assert finished.stdout == ""


# INPUT-REFERRED OFFSET

def write_sweep(path, vod_of):
    vid = np.linspace(-0.06, 0.06, 61)
    rows = np.column_stack([vid, vod_of(vid), vid, np.full_like(vid, 0.9)])
    np.savetxt(path, rows)
    return path


def test_known_cubic_offset_is_the_zero_crossing():
    expected = np.roots([-13.0, 0.3, 5.2, 0.001])
    expected = expected[np.argmin(np.abs(expected))].real
    result = amp_fit.fit(*amp_fit.load(CASES / "amp_known_cubic.txt"))
    assert result["offset_mv"] == pytest.approx(1e3 * expected, rel=1e-4)
    assert result["offset_mv"] == pytest.approx(-0.1923, abs=1e-3)


def test_inverted_output_keeps_the_offset():
    straight = amp_fit.fit(*amp_fit.load(CASES / "amp_known_cubic.txt"))
    inverted = amp_fit.fit(*amp_fit.load(CASES / "amp_inverted.txt"))
    assert inverted["offset_mv"] == pytest.approx(straight["offset_mv"], rel=1e-6)


@pytest.mark.parametrize("offset", [0.003, -0.007])
def test_shifted_amplifier_gives_its_offset_with_sign(tmp_path, offset):
    path = write_sweep(tmp_path / "amp_dc.txt", lambda v: 5.0 * (v - offset) - 2.0 * (v - offset) ** 3)
    result = amp_fit.fit(*amp_fit.load(path))
    assert result["offset_mv"] == pytest.approx(1e3 * offset, abs=1e-6)
    assert result["beta_alpha"] == pytest.approx(2.0 / (5.0 - 6.0 * offset ** 2), rel=1e-6)


def test_no_zero_crossing_in_the_fit_range_fails(tmp_path):
    path = write_sweep(tmp_path / "amp_dc.txt", lambda v: 5.0 * (v - 0.055))
    with pytest.raises(ValueError, match="does not cross zero"):
        amp_fit.fit(*amp_fit.load(path))
    finished = run(str(path))
    assert finished.returncode != 0
    assert finished.stdout == ""
