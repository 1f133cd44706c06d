import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "startup_settle.py"

spec = importlib.util.spec_from_file_location("startup_settle", SCRIPT)
startup_settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup_settle)


def run(*args, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True, env=env)


def settle(name):
    return startup_settle.settle_time(*startup_settle.load(CASES / name))


# KNOWN SETTLING
# The ramp ends at 10 us. After it the current is 1.734 mA (1 - 0.2 exp(-t / 0.2 us)),
# which stays inside 1% from 0.2 ln 20 = 0.599 us on (20 ns samples).

def test_exponential_settling():
    assert settle("startup_settled.txt") == pytest.approx(0.6e-6, abs=0.03e-6)


def test_current_sign_does_not_matter():
    assert settle("startup_positive_current.txt") == pytest.approx(0.6e-6, abs=0.03e-6)


def test_ringing_counts_the_last_exit_from_the_band():
    # 5% ringing at 2 MHz decaying with 0.25 us enters the band near 0.1 us and leaves it again until 0.31 us
    assert settle("startup_ringing.txt") == pytest.approx(0.31e-6, abs=0.02e-6)


def test_printed_in_microseconds():
    finished = run(str(CASES / "startup_settled.txt"))
    assert finished.returncode == 0
    name, value = finished.stdout.split("=")
    assert name.strip() == "settle_us"
    assert float(value) == pytest.approx(0.6, abs=0.03)


def test_data_from_signoff_dir(tmp_path):
    (tmp_path / "startup.txt").write_text((CASES / "startup_settled.txt").read_text())
    finished = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert finished.returncode == 0
    assert "settle_us" in finished.stdout


def test_live_core_far_above_the_floor():
    # fast transistors at -40 C end near 2.42 mA, 40% above the settled case
    assert settle("startup_fast_cold.txt") == pytest.approx(0.6e-6, abs=0.03e-6)


# BIAS THAT DOES NOT START
# The floor column is 1 mA. The dead core ends at 0.24 uA and the half-started one at 0.867 mA.

@pytest.mark.parametrize("name", ["startup_dead.txt", "startup_half_started.txt"])
def test_no_value_under_the_floor(name):
    with pytest.raises(startup_settle.DeadStart):
        settle(name)
    finished = run(str(CASES / name))
    assert finished.returncode != 0
    assert "settle_us =" not in finished.stdout


# BAD INPUT

@pytest.mark.parametrize("name", ["startup_garbled.txt", "startup_missing.txt", "startup_no_floor.txt"])
def test_bad_input_fails(name):
    finished = run(str(CASES / name))
    assert finished.returncode != 0
    assert "settle_us =" not in finished.stdout
