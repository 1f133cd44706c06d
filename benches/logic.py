import os
import re
import shutil
import subprocess
import sys

KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_FILES = ["primitives.v", "sky130_fd_sc_hd.v"]
NETLIST = "build/synth/sequencer.v"
FAILED_LINES_SHOWN = 20

# name, top module and sources of each simulation, after the kit's cells
SIMULATIONS = [
    ("logic", "logic_tb", ["rtl/sequencer.sv", "model/hinres.sv", "benches/logic_tb.sv"]),
    ("reset_rtl", "reset_tb", ["rtl/sequencer.sv", "model/hinres.sv", "benches/reset_tb.sv"]),
    ("reset_netlist", "reset_tb", [NETLIST, "model/hinres.sv", "benches/reset_tb.sv"]),
]


class LogicError(Exception):
    pass


# FIGURES

def figure(text, name):
    """The count printed once in text as 'name = N'."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise LogicError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines of {name}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"cannot read '{lines[0]}'")
    return int(match.group(1))


def logic_result(text):
    """Checks, failures and the failed-check lines of the logic testbench."""
    checks = figure(text, "checks")
    failures = figure(text, "failures")
    failed = [line.strip() for line in text.splitlines() if line.startswith("failed at ")]
    if checks == 0:
        raise LogicError("the logic testbench made no check")
    if len(failed) != failures:
        raise LogicError(f"{len(failed)} failed checks listed against failures = {failures}")
    return {"checks": checks, "failures": failures, "failed": failed}


# SIMULATION

def kit_sources():
    folder = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    paths = [os.path.join(folder, name) for name in KIT_FILES]
    for path in paths:
        if not os.path.isfile(path):
            raise LogicError(f"the kit's {path} is missing")
    return paths


def simulate(folder, name, top, sources, kit):
    """Compile and run one testbench in Icarus, and return what it printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on the path")
    for source in sources:
        if not os.path.isfile(source):
            raise LogicError(f"{source} is missing")

    program = os.path.join(folder, f"{name}.vvp")
    compile_log = os.path.join(folder, f"{name}_compile.log")
    run_log = os.path.join(folder, f"{name}.log")
    for path in (program, compile_log, run_log):
        if os.path.exists(path):
            os.remove(path)

    steps = [(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", program]
              + kit + [os.path.abspath(source) for source in sources], compile_log),
             (["vvp", "-n", program], run_log)]
    for command, log_path in steps:
        with open(log_path, "w") as log:
            try:
                returned = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
            except OSError as error:
                raise LogicError(f"cannot start {command[0]}: {error}") from error
        if returned != 0:
            raise LogicError(f"{command[0]} exited with {returned} (see {log_path})")

    with open(run_log) as log:
        return log.read()


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("logic bench failed: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    folder = os.path.abspath(folder)

    unknowns = {}
    try:
        kit = kit_sources()
        for name, top, sources in SIMULATIONS:
            text = simulate(folder, name, top, sources, kit)
            if top == "logic_tb":
                result = logic_result(text)
            else:
                unknowns[name] = figure(text, "reset_unknowns")
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failed = result["failed"]
    for line in failed[:FAILED_LINES_SHOWN]:
        print(line)
    if len(failed) > FAILED_LINES_SHOWN:
        print(f"and {len(failed) - FAILED_LINES_SHOWN} more failed checks in logic.log")
    print(f"checks = {result['checks']}")
    print(f"failures = {result['failures']}")
    print(f"reset_unknowns_rtl = {unknowns['reset_rtl']}")
    print(f"reset_unknowns_netlist = {unknowns['reset_netlist']}")
    print(f"reset_unknowns = {sum(unknowns.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
