import os
import re
import shutil
import subprocess
import sys

FLOW_SCRIPT = "flow/run_flow.sh"
THREADS = 2
RTL = "rtl/sequencer.sv"
STAGES = "sky130hd/sequencer/base"
CORNERS = ("slow", "fast")

FINISH_REPORT = f"reports/{STAGES}/6_finish.rpt"
ROUTE_LOG = f"logs/{STAGES}/5_2_route.log"
FINAL_NETLIST = f"results/{STAGES}/6_final.v"

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION = "finish report_checks -path_delay min"
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
KIT_INSTANCE = re.compile(r"\b(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\(")
SLACK_WORD = re.compile(r"\bslack\b")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)


class FlowError(Exception):
    pass


def read(folder, name):
    path = os.path.join(folder, name)
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {name}: {error.strerror}") from error


# TIMING

def section(report, title):
    """Lines of one section of the finish report, from below its title to the next rule."""
    lines = report.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == title:
            body = []
            for following in lines[index + 2:]:
                if following.startswith("====="):
                    break
                body.append(following)
            return body
    raise FlowError(f"the finish report has no section '{title}'")


def path_slacks(lines, title):
    """(corner, slack in ns) of every path in a report_checks section."""
    paths = []
    corner = None
    for line in lines:
        if line.startswith("Startpoint:"):
            if paths and paths[-1][1] is None:
                raise FlowError(f"a path in '{title}' has no slack line")
            paths.append([None, None])
            corner = None
        elif line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
        elif SLACK_WORD.search(line) and paths:
            match = SLACK_LINE.match(line)
            if not match:
                raise FlowError(f"unreadable slack line in '{title}': {line.strip()}")
            try:
                value = float(match.group(1))
            except ValueError as error:
                raise FlowError(f"unreadable slack '{match.group(1)}' in '{title}'") from error
            if (match.group(2) == "MET") != (value >= 0):
                raise FlowError(f"slack {match.group(1)} is marked {match.group(2)} in '{title}'")
            if corner not in CORNERS:
                raise FlowError(f"a path in '{title}' names corner {corner}, not slow or fast")
            paths[-1] = [corner, value]
    if not paths:
        raise FlowError(f"'{title}' holds no path")
    if paths[-1][1] is None:
        raise FlowError(f"a path in '{title}' has no slack line")
    return [tuple(path) for path in paths]


def worst_slacks(report):
    """Worst setup and hold slack over the slow and fast corners. report_checks gives the worst path of
    each path group over all corners, so the least of them is the worst of the design."""
    setup = path_slacks(section(report, SETUP_SECTION), SETUP_SECTION)
    hold = path_slacks(section(report, HOLD_SECTION), HOLD_SECTION)
    return min(setup, key=lambda path: path[1]), min(hold, key=lambda path: path[1])


# ROUTING

def last_count(log, tag, pattern, what):
    lines = [line for line in log.splitlines() if tag in line]
    if not lines:
        raise FlowError(f"the route log has no {tag} line ({what})")
    match = re.search(pattern, lines[-1])
    if not match:
        raise FlowError(f"unreadable {tag} line: {lines[-1].strip()}")
    return int(match.group(1))


def route_violations(log):
    """DRC violations left by the last detailed routing pass and nets that break the antenna rule."""
    drc = last_count(log, "DRT-0199", r"Number of violations = (\d+)\.\s*$", "routing DRC")
    antenna = last_count(log, "ANT-0002", r"Found (\d+) net violations\.\s*$", "antenna check")
    return drc, antenna


# HAND-INSTANCED CELLS

def kit_instances(text):
    return {name: cell for cell, name in KIT_INSTANCE.findall(COMMENT.sub("", text))}


def hand_cells_kept(rtl, netlist):
    """Every kit cell that the RTL instances by hand must keep its name and cell in the routed netlist."""
    wanted = kit_instances(rtl)
    if not wanted:
        raise FlowError(f"{RTL} instances no kit cell by hand")
    found = kit_instances(netlist)
    for name, cell in sorted(wanted.items()):
        if name not in found:
            raise FlowError(f"{name} is missing from the routed netlist")
        if found[name] != cell:
            raise FlowError(f"{name} is {found[name]} in the routed netlist, not {cell}")
    return wanted


def read_flow(work):
    setup, hold = worst_slacks(read(work, FINISH_REPORT))
    drc, antenna = route_violations(read(work, ROUTE_LOG))
    kept = hand_cells_kept(read(".", RTL), read(work, FINAL_NETLIST))
    return {"setup": setup, "hold": hold, "drc": drc, "antenna": antenna, "kept": kept}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("flow bench failed: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = os.path.join(os.path.abspath(folder), "flow")

    # A work home left from an earlier run would let make skip every stage
    shutil.rmtree(work, ignore_errors=True)
    try:
        with open(os.path.join(folder, "flow.log"), "w") as log:
            returned = subprocess.run(["bash", FLOW_SCRIPT, work, str(THREADS)], stdout=log,
                                      stderr=subprocess.STDOUT).returncode
    except OSError as error:
        print(f"flow bench failed: cannot start the flow: {error}", file=sys.stderr)
        return 1
    if returned != 0:
        print(f"flow bench failed: the flow exited with {returned} (see flow.log)", file=sys.stderr)
        return 1

    try:
        result = read_flow(work)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    kept = ", ".join(f"{name} ({cell})" for name, cell in sorted(result["kept"].items()))
    print(f"Slack is read from {FINISH_REPORT} and violations from {ROUTE_LOG}.")
    print(f"The worst setup path is at the {result['setup'][0]} corner and the worst hold path at the {result['hold'][0]} corner.")
    print(f"Routing leaves {result['drc']} DRC and {result['antenna']} antenna violations.")
    print(f"Cells kept from the RTL: {kept}")
    print(f"setup_slack_ns = {result['setup'][1]:.6g}")
    print(f"hold_slack_ns = {result['hold'][1]:.6g}")
    print(f"route_violations = {result['drc'] + result['antenna']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
