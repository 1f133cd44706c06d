import os
import shutil
import subprocess
import sys

import pytest

import logic
from logic import LogicError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPIED = ["Makefile", "rtl/sequencer.sv", "rtl/synth.tcl", "model/hinres.sv", "benches/logic.py",
          "benches/logic_tb.sv", "benches/reset_tb.sv", "tests/faults/wake_count.patch"]

LOG = """failed at 9000.00 ns: ready rose at 8950.00 ns, the falling edge after rising edge 9 after pd fell is at 8970.00 ns
failed at 13340.00 ns: ready rose at 13290.00 ns, the falling edge after rising edge 9 after pd fell is at 13310.00 ns
checks = 48109
failures = 2
benches/logic_tb.sv:247: $finish called at 17520000 (1ps)
"""


# FIGURES

def test_figures_are_read():
    assert logic.figure(LOG, "checks") == 48109
    assert logic.figure(LOG, "failures") == 2
    result = logic.logic_result(LOG)
    assert result["failures"] == 2
    assert result["failed"][1].startswith("failed at 13340.00 ns")


def test_a_longer_name_is_not_taken_for_the_figure():
    text = "reset_unknowns_rtl = 3\nreset_unknowns = 1\nreset_unknowns_netlist = 5\n"
    assert logic.figure(text, "reset_unknowns") == 1
    assert logic.figure(text, "reset_unknowns_rtl") == 3


def test_missing_figure_fails():
    with pytest.raises(LogicError, match="no 'failures = N' line"):
        logic.figure(LOG.replace("failures = 2\n", ""), "failures")
    with pytest.raises(LogicError, match="no 'reset_unknowns = N' line"):
        logic.figure("", "reset_unknowns")


@pytest.mark.parametrize("line", ["failures = 2x", "failures = -1", "failures = 2.0", "failures =", "failures = two"])
def test_garbled_figure_fails(line):
    with pytest.raises(LogicError, match="cannot read"):
        logic.figure(LOG.replace("failures = 2", line), "failures")


def test_duplicated_figure_fails():
    with pytest.raises(LogicError, match="2 lines of failures"):
        logic.figure(LOG + "failures = 0\n", "failures")


def test_failures_must_match_the_listed_checks():
    with pytest.raises(LogicError, match="1 failed checks listed against failures = 2"):
        logic.logic_result(LOG.split("\n", 1)[1])
    with pytest.raises(LogicError, match="listed against failures = 0"):
        logic.logic_result(LOG.replace("failures = 2", "failures = 0"))


def test_a_testbench_without_checks_fails():
    with pytest.raises(LogicError, match="no check"):
        logic.logic_result("checks = 0\nfailures = 0\n")


# SIMULATION

def test_stopped_or_broken_testbench_fails(tmp_path):
    source = tmp_path / "stopped.sv"
    source.write_text('module stopped; initial begin $display("failures = 0"); $fatal(1, "stop"); end endmodule\n')
    with pytest.raises(LogicError, match="vvp exited"):
        logic.simulate(str(tmp_path), "stopped", "stopped", [str(source)], [])
    source.write_text("module stopped; initial begin undeclared = 1; end endmodule\n")
    with pytest.raises(LogicError, match="iverilog exited"):
        logic.simulate(str(tmp_path), "stopped", "stopped", [str(source)], [])
    with pytest.raises(LogicError, match="missing"):
        logic.simulate(str(tmp_path), "absent", "absent", [str(tmp_path / "absent.sv")], [])


# WHOLE BENCH

def bench(root, folder, path=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        os.makedirs(folder, exist_ok=True)
        environment["SIGNOFF_DIR"] = str(folder)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "benches/logic.py"], cwd=root, env=environment,
                          capture_output=True, text=True)


def synthesise(root):
    built = subprocess.run(["make", "-s", "build/synth/sequencer.json"], cwd=root, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr


@pytest.fixture(scope="module")
def project(tmp_path_factory):
    root = tmp_path_factory.mktemp("logic") / "project"
    for name in COPIED:
        os.makedirs(root / os.path.dirname(name), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, name), root / name)
    synthesise(root)
    return root


def test_clean_sequencer_passes(project):
    run = bench(project, project / "run")
    assert run.returncode == 0, run.stderr
    assert logic.figure(run.stdout, "failures") == 0
    assert logic.figure(run.stdout, "checks") > 10000
    assert logic.figure(run.stdout, "reset_unknowns") == 0


def test_early_wake_count_fails_at_every_wake_up(project, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(project, root)
    with open(root / "tests/faults/wake_count.patch") as patch:
        applied = subprocess.run(["patch", "-p1"], cwd=root, stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout
    synthesise(root)
    run = bench(root, root / "run")
    assert run.returncode == 0, run.stderr
    failed = [line for line in run.stdout.splitlines() if line.startswith("failed at ")]
    assert logic.figure(run.stdout, "failures") == 4
    assert len(failed) == 4 and all("ready rose" in line for line in failed)
    assert logic.figure(run.stdout, "reset_unknowns") == 0


def test_missing_netlist_tool_or_folder_fails(project, tmp_path):
    root = tmp_path / "project"
    shutil.copytree(project, root)
    os.remove(root / "build/synth/sequencer.v")
    run = bench(root, root / "run")
    assert run.returncode != 0
    assert "build/synth/sequencer.v is missing" in run.stderr
    assert "failures" not in run.stdout and "reset_unknowns" not in run.stdout

    run = bench(project, tmp_path / "no_tools", path=str(tmp_path))
    assert run.returncode != 0
    assert "iverilog is not on the path" in run.stderr

    run = bench(project, None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR" in run.stderr
