import os
import shutil

import pytest

import flow_slack
from flow_slack import FlowError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# TIMING

def test_finish_report_gives_worst_setup_and_hold():
    setup, hold = flow_slack.worst_slacks(case("flow_finish.txt"))
    assert setup == ("slow", pytest.approx(0.84))
    assert hold == ("fast", pytest.approx(0.20))


def test_worst_corner_is_picked_in_either_order():
    # a: setup worse at slow (listed first), hold worse at fast (listed first)
    setup, hold = flow_slack.worst_slacks(case("flow_corners_a.txt"))
    assert setup == ("slow", pytest.approx(0.84))
    assert hold == ("fast", pytest.approx(0.20))

    # b: setup worse at fast (listed second), hold worse at slow (listed second)
    setup, hold = flow_slack.worst_slacks(case("flow_corners_b.txt"))
    assert setup == ("fast", pytest.approx(-0.12))
    assert hold == ("slow", pytest.approx(0.09))


def test_setup_and_hold_sections_are_not_swapped():
    report = case("flow_corners_a.txt")
    swapped = (report.replace("-path_delay min", "-path_delay TEMP")
               .replace("-path_delay max", "-path_delay min").replace("-path_delay TEMP", "-path_delay max"))
    setup, hold = flow_slack.worst_slacks(swapped)
    assert setup == ("fast", pytest.approx(0.20))
    assert hold == ("slow", pytest.approx(0.84))


@pytest.mark.parametrize("old, new, message", [
    ("0.84   slack (MET)", "0.8x4   slack (MET)", "unreadable slack"),
    ("0.84   slack (MET)", "-0.84   slack (MET)", "marked MET"),
    ("-0.12   slack (VIOLATED)", "0.12   slack (VIOLATED)", "marked VIOLATED"),
    ("0.84   slack (MET)", "0.84   slack MET", "unreadable slack line"),
    ("0.84   slack (MET)", "", "no slack line"),
    ("Corner: slow\n\nFanout", "\nFanout", "names corner None"),
    ("Corner: fast", "Corner: typical", "names corner typical"),
    ("finish report_checks -path_delay max\n", "finish report_checks\n", "no section"),
])
def test_garbled_finish_report_fails(old, new, message):
    report = case("flow_corners_a.txt") if old in case("flow_corners_a.txt") else case("flow_corners_b.txt")
    assert old in report
    with pytest.raises(FlowError, match=message):
        flow_slack.worst_slacks(report.replace(old, new, 1))


def test_section_without_paths_fails():
    report = case("flow_finish.txt")
    start = report.index("finish report_checks -path_delay min")
    end = report.index("==========", start)
    empty = report[:start] + "finish report_checks -path_delay min\n" + "-" * 74 + "\nNo paths found.\n\n" + report[end:]
    with pytest.raises(FlowError, match="holds no path"):
        flow_slack.worst_slacks(empty)


# ROUTING

def test_clean_route_log():
    assert flow_slack.route_violations(case("flow_route_clean.txt")) == (0, 0)


def test_last_routing_pass_and_antenna_check_count():
    assert flow_slack.route_violations(case("flow_route_dirty.txt")) == (3, 2)


@pytest.mark.parametrize("old, new, message", [
    ("Number of violations = 3.", "Number of violations = three.", "unreadable DRT-0199"),
    ("Found 2 net violations.", "Found -2 net violations.", "unreadable ANT-0002"),
])
def test_garbled_route_log_fails(old, new, message):
    log = case("flow_route_dirty.txt")
    assert old in log
    with pytest.raises(FlowError, match=message):
        flow_slack.route_violations(log.replace(old, new))


@pytest.mark.parametrize("tag", ["DRT-0199", "ANT-0002"])
def test_route_log_without_a_count_fails(tag):
    log = "\n".join(line for line in case("flow_route_clean.txt").splitlines() if tag not in line)
    with pytest.raises(FlowError, match=f"no {tag} line"):
        flow_slack.route_violations(log)


# HAND-INSTANCED CELLS

def test_hand_cells_are_kept():
    kept = flow_slack.hand_cells_kept(case("flow_rtl.txt"), case("flow_netlist.txt"))
    assert kept == {"open_gate": "sky130_fd_sc_hd__nor2_1", "enable_latch": "sky130_fd_sc_hd__dlrtp_1",
                    "first_gate": "sky130_fd_sc_hd__and2_1"}


def test_resized_hand_cell_fails():
    netlist = case("flow_netlist.txt").replace("sky130_fd_sc_hd__and2_1 first_gate", "sky130_fd_sc_hd__and2_2 first_gate")
    with pytest.raises(FlowError, match="first_gate is sky130_fd_sc_hd__and2_2"):
        flow_slack.hand_cells_kept(case("flow_rtl.txt"), netlist)


def test_missing_hand_cell_fails():
    netlist = case("flow_netlist.txt").replace("open_gate", "open_gate_1")
    with pytest.raises(FlowError, match="open_gate is missing"):
        flow_slack.hand_cells_kept(case("flow_rtl.txt"), netlist)


def test_rtl_without_hand_cells_fails():
    rtl = "\n".join("// " + line for line in case("flow_rtl.txt").splitlines())
    with pytest.raises(FlowError, match="no kit cell"):
        flow_slack.hand_cells_kept(rtl, case("flow_netlist.txt"))


# BARE CLOCK NET

def test_clean_clock_net_reaches_the_three_gates():
    loads = flow_slack.bare_clock(case("flow_clock_clean.txt"))
    assert sorted(loads) == [("first_gate", "sky130_fd_sc_hd__and2_1", "A"), ("hold_gate", "sky130_fd_sc_hd__and2_1", "A"),
                             ("open_gate", "sky130_fd_sc_hd__nor2_1", "B")]


def test_clock_buffer_on_clk_fails():
    with pytest.raises(FlowError, match=r"clk reaches clkbuf_0_clk/A \(sky130_fd_sc_hd__clkbuf_8\)"):
        flow_slack.bare_clock(case("flow_clock_buffered.txt"))


def test_truncated_netlist_fails():
    with pytest.raises(FlowError, match="ends inside a module"):
        flow_slack.bare_clock(case("flow_clock_garbled.txt"))


@pytest.mark.parametrize("old, new, message", [
    (" sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_0__leaf_clock_gated));",
     " sky130_fd_sc_hd__diode_2 ANTENNA_1 (.DIODE(clk));", r"clk reaches ANTENNA_1/DIODE \(sky130_fd_sc_hd__diode_2\)"),
    (" sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_0__leaf_clock_gated));",
     " sky130_fd_sc_hd__clkbuf_1 \\clkload0$1  (.A(\\clk ));", r"clk reaches clkload0\$1/A"),
    ("    .B(clock_enable),", "    .B(clk),", "clk reaches first_gate/B"),
    (" sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(clknet_1_0__leaf_clock_gated));",
     " assign clock_copy = clk;", "an assign joins clk"),
    ("first_gate (.A(clk),", "first_gate (.A(net),", "does not reach first_gate/A"),
    ("hold_gate (.A(clk),", "hold_gate (.A(net),", "does not reach hold_gate/A"),
    ("module sequencer (", "module stage (", "no module sequencer"),
    (" input clk;", " wire clk;", "no input clk"),
    ("open_gate (.A(pd),\n    .B(clk),", "open_gate (pd, clk,", "unreadable connection of open_gate"),
    ("    .X(clock_gated));", "    .X(clock_gated))", "unreadable"),
    ("endmodule", "", "ends inside a module"),
    (" wire net1;", " wire net1; @", "unreadable text"),
])
def test_wrong_or_garbled_clock_net_fails(old, new, message):
    netlist = case("flow_clock_clean.txt")
    assert old in netlist
    with pytest.raises(FlowError, match=message):
        flow_slack.bare_clock(netlist.replace(old, new, 1))


def test_empty_netlist_fails():
    with pytest.raises(FlowError, match="no module sequencer"):
        flow_slack.bare_clock("")


# WHOLE BENCH

OUTPUTS = [(flow_slack.FINISH_REPORT, "flow_finish.txt"), (flow_slack.ROUTE_LOG, "flow_route_dirty.txt"),
           (flow_slack.FINAL_NETLIST, "flow_clock_clean.txt")]


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root with the RTL case, a run folder and a stand-in flow that copies the case reports."""
    os.makedirs(tmp_path / "rtl")
    shutil.copy(os.path.join(CASES, "flow_rtl.txt"), tmp_path / "rtl" / "sequencer.sv")
    script = tmp_path / "flow.sh"
    script.write_text("".join(f"mkdir -p \"$1/{os.path.dirname(name)}\"\ncp {os.path.join(CASES, source)} \"$1/{name}\"\n"
                              for name, source in OUTPUTS))
    monkeypatch.setattr(flow_slack, "FLOW_SCRIPT", str(script))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    os.makedirs(tmp_path / "run")
    return tmp_path


def test_bench_prints_three_figures(project, capsys):
    assert flow_slack.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures == {"setup_slack_ns": "0.84", "hold_slack_ns": "0.2", "route_violations": "5"}


def test_bench_fails_on_a_buffered_clock(project, capsys):
    script = project / "flow.sh"
    script.write_text(script.read_text().replace("flow_clock_clean.txt", "flow_clock_buffered.txt"))
    assert flow_slack.main() == 1
    assert "clk reaches clkbuf_0_clk/A" in capsys.readouterr().err


def test_bench_fails_when_the_flow_fails(project, capsys):
    (project / "flow.sh").write_text("exit 2\n")
    assert flow_slack.main() == 1
    assert "exited with 2" in capsys.readouterr().err


def test_bench_fails_on_a_missing_report(project, capsys):
    script = project / "flow.sh"
    script.write_text(script.read_text() + f"rm \"$1/{flow_slack.ROUTE_LOG}\"\n")
    assert flow_slack.main() == 1
    assert "cannot read " + flow_slack.ROUTE_LOG in capsys.readouterr().err


def test_bench_fails_without_a_run_folder(project, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow_slack.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
