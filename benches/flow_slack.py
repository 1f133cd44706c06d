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
TOKEN = re.compile(r"\s*(?:\\(\S+)|([A-Za-z_][\w$]*)|(\d+'[bodhBODH][0-9a-fA-FxzXZ_]+|\d+)|([()\[\]{}.,;:=]))")
DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1"}

DESIGN = "sequencer"
CLOCK_PORT = "clk"
CLOCK_PINS = (("hold_gate", "A"), ("open_gate", "B"), ("first_gate", "A"))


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


# BARE CLOCK NET

def tokens(netlist):
    """(kind, text) of every token of a netlist. An escaped name loses its backslash, as Verilog reads
    \\clk and clk as one name."""
    found = []
    text = COMMENT.sub(" ", netlist)
    position = 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            raise FlowError(f"unreadable text in the routed netlist: {text[position:].strip()[:40]}")
        escaped, name, number, symbol = match.groups()
        if escaped is not None:
            found.append(("name", escaped))
        elif name is not None:
            found.append(("word", name))
        elif number is not None:
            found.append(("number", number))
        else:
            found.append(("symbol", symbol))
        position = match.end()
    return found


def statements(netlist):
    """Token lists of the statements of every module, keyed by module name."""
    modules = {}
    current = None
    statement = []
    for kind, text in tokens(netlist):
        if kind == "word" and text == "endmodule":
            if current is None or statement:
                raise FlowError("the routed netlist has an endmodule out of place")
            current = None
        elif kind == "symbol" and text == ";":
            if not statement:
                raise FlowError("the routed netlist has an empty statement")
            if statement[0] == ("word", "module"):
                if current is not None or len(statement) < 2:
                    raise FlowError("the routed netlist has a module header out of place")
                current = statement[1][1]
                modules[current] = []
            elif current is None:
                raise FlowError("the routed netlist has a statement outside a module")
            else:
                modules[current].append(statement)
            statement = []
        else:
            statement.append((kind, text))
    if current is not None or statement:
        raise FlowError("the routed netlist ends inside a module")
    return modules


def connections(statement):
    """Instance name, cell and (pin, net names) of an instance statement. Only named connections of a
    net, a bit of one or nothing are read, which is all that the flow writes."""
    words = [text for kind, text in statement]
    if len(statement) < 4 or statement[0][0] != "word" or statement[1][0] not in ("word", "name") \
            or words[2] != "(" or words[-1] != ")":
        raise FlowError(f"unreadable statement in the routed netlist: {' '.join(words)[:60]}")
    name, cell = words[1], words[0]

    parts = [[]]
    for token in statement[3:-1]:
        if token == ("symbol", ","):
            parts.append([])
        else:
            parts[-1].append(token)
    if parts == [[]]:
        return name, cell, []

    pins = []
    for part in parts:
        inner = part[3:-1]
        if len(part) < 4 or part[0] != ("symbol", ".") or part[1][0] != "word" or part[2] != ("symbol", "(") \
                or part[-1] != ("symbol", ")") or any(token[1] in "(){}" for token in inner if token[0] == "symbol"):
            raise FlowError(f"unreadable connection of {name} in the routed netlist")
        pins.append((part[1][1], [text for kind, text in inner if kind in ("word", "name")]))
    return name, cell, pins


def clock_loads(netlist):
    """(instance, cell, pin) of every cell pin on the net of port clk."""
    modules = statements(netlist)
    if DESIGN not in modules:
        raise FlowError(f"the routed netlist has no module {DESIGN}")
    inputs = set()
    loads = []
    for statement in modules[DESIGN]:
        head = statement[0]
        names = {text for kind, text in statement if kind in ("word", "name")}
        if head[0] == "word" and head[1] in DECLARATIONS:
            if head[1] == "input":
                inputs |= names
        elif head == ("word", "assign"):
            if CLOCK_PORT in names:
                raise FlowError(f"an assign joins {CLOCK_PORT} to another net in the routed netlist")
        else:
            name, cell, pins = connections(statement)
            loads.extend((name, cell, pin) for pin, nets in pins if CLOCK_PORT in nets)
    if CLOCK_PORT not in inputs:
        raise FlowError(f"the routed netlist has no input {CLOCK_PORT}")
    return loads


def bare_clock(netlist):
    """The net of port clk must reach hold_gate/A, open_gate/B and first_gate/A and no other cell pin,
    because every cell on it would switch with clk in power-down."""
    loads = clock_loads(netlist)
    others = [f"{name}/{pin} ({cell})" for name, cell, pin in loads if (name, pin) not in CLOCK_PINS]
    if others:
        raise FlowError(f"{CLOCK_PORT} reaches {', '.join(others)} in the routed netlist")
    reached = {(name, pin) for name, cell, pin in loads}
    for name, pin in CLOCK_PINS:
        if (name, pin) not in reached:
            raise FlowError(f"{CLOCK_PORT} does not reach {name}/{pin} in the routed netlist")
    return loads


def read_flow(work):
    setup, hold = worst_slacks(read(work, FINISH_REPORT))
    drc, antenna = route_violations(read(work, ROUTE_LOG))
    netlist = read(work, FINAL_NETLIST)
    kept = hand_cells_kept(read(".", RTL), netlist)
    clock = bare_clock(netlist)
    return {"setup": setup, "hold": hold, "drc": drc, "antenna": antenna, "kept": kept, "clock": clock}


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
    print(f"The {CLOCK_PORT} port reaches only " + " and ".join(f"{name}/{pin}" for name, cell, pin in result["clock"]) + ".")
    print(f"setup_slack_ns = {result['setup'][1]:.6g}")
    print(f"hold_slack_ns = {result['hold'][1]:.6g}")
    print(f"route_violations = {result['drc'] + result['antenna']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
