import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "trim_steps.py"

spec = importlib.util.spec_from_file_location("trim_steps", SCRIPT)
trim_steps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_steps)


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# KNOWN TABLES
# att(k) = 240 / (251.4 + k): step 100 / 252.4 at code 0, span 12700 / 629.8, att(64) = 240 / 315.4

def test_ideal_table():
    result = trim_steps.figures(trim_steps.read_table(CASES / "trim_ideal.txt"))
    assert result["step_pct"] == pytest.approx(0.396197, rel=1e-4)
    assert result["span_pct"] == pytest.approx(20.16513, rel=1e-5)
    assert result["att_mid"] == pytest.approx(0.760938, rel=1e-5)


def test_printed_figures():
    finished = run(str(CASES / "trim_ideal.txt"))
    assert finished.returncode == 0
    figures = printed(finished.stdout)
    assert figures["step_pct"] == pytest.approx(0.3962, abs=1e-4)
    assert figures["span_pct"] == pytest.approx(20.165, abs=1e-3)
    assert figures["att_mid"] == pytest.approx(0.76094, abs=1e-5)


def test_table_from_signoff_dir(tmp_path):
    (tmp_path / "trim_att.txt").write_text((CASES / "trim_ideal.txt").read_text())
    finished = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert finished.returncode == 0
    assert printed(finished.stdout)["step_pct"] == pytest.approx(0.3962, abs=1e-4)


# WORST STEP IN BOTH ORDERS
# Codes above the bump are scaled by 0.994, so the bump is the largest step.

def test_largest_step_early():
    result = trim_steps.figures(trim_steps.read_table(CASES / "trim_early_step.txt"))
    assert result["step_pct"] == pytest.approx(0.990723, rel=1e-4)


def test_largest_step_late():
    result = trim_steps.figures(trim_steps.read_table(CASES / "trim_late_step.txt"))
    assert result["step_pct"] == pytest.approx(0.882066, rel=1e-4)


# BAD TABLES

@pytest.mark.parametrize("name", [
    "trim_swapped_sign.txt",
    "trim_reversed.txt",
    "trim_short.txt",
    "trim_garbled.txt",
    "trim_nan.txt",
    "trim_missing.txt",
])
def test_bad_table_fails(name):
    finished = run(str(CASES / name))
    assert finished.returncode != 0
    assert "step_pct" not in finished.stdout


def test_no_table_fails():
    finished = run(env={"PATH": "/usr/bin:/bin"})
    assert finished.returncode != 0
