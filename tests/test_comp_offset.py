import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "comp_offset.sp"
CASES = ROOT / "tests" / "cases"

# 100 mV bracket halved 10 times
STEP_MV = 100 / 2**10


def run_bench(tmp_path, case):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    title, body = DECK.read_text().split("\n", 1)
    lines = [
        title,
        ".param vdd=1.8 vcm=0.9 vrefp=1.05 vrefn=0.75",
        f".include {CASES / 'comp_standins.sp'}",
    ]
    if case:
        lines.append(f".include {CASES / case}")
    deck = tmp_path / "comp_offset.sp"
    deck.write_text("\n".join(lines) + "\n" + body)
    return subprocess.run(
        ["ngspice", "-b", str(deck)],
        cwd=tmp_path, capture_output=True, text=True, timeout=600,
    )


def offsets(result):
    text = result.stdout + result.stderr
    return [float(value) for value in re.findall(r"^offset_mv = (\S+)", text, re.M)]


@pytest.mark.parametrize("case, expected_mv", [
    ("comp_known_offset.sp", 7.3),
    ("comp_negative_offset.sp", -12.4),
])
def test_known_offset_recovered(tmp_path, case, expected_mv):
    values = offsets(run_bench(tmp_path, case))
    assert len(values) == 1
    assert values[0] == pytest.approx(expected_mv, abs=STEP_MV)


@pytest.mark.parametrize("case", [
    "comp_stuck.sp",
    "comp_swapped.sp",
    "comp_undecided.sp",
    "comp_out_of_range.sp",
])
def test_bad_comparator_gives_no_value(tmp_path, case):
    result = run_bench(tmp_path, case)
    assert "no offset:" in result.stdout
    assert offsets(result) == []


def test_missing_comparator_gives_no_value(tmp_path):
    result = run_bench(tmp_path, None)
    assert result.returncode != 0
    assert offsets(result) == []
