"""Runs benches/amp_loop.sp on the netlist that signoff gives. The deck opens each loop at a test-point
resistor by its schematic name (alter r.xamp.xrg1.rbody ...); an extracted cell renumbers its devices,
so each such resistor is found again by the two nets that it joins in the schematic."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "amp_loop.sp"
SCHEMATIC = ROOT / "build" / "netlist" / "{cell}.spice"
ALTER = re.compile(r"(?im)^(\s*alter\s+r\.)(\w+)\.(\w+)(\.(?:rbody|rhead)\b)")


def elements(text, cell):
    """{name: (nodes, model)} of the devices in the subcircuit cell, names and nodes in lower case."""
    found, inside = {}, False
    for line in re.sub(r"\n\+", " ", text).lower().splitlines():
        words = line.split()
        if re.match(r"\*{0,2}\.subckt$", words[0] if words else "") and len(words) > 1:
            inside = words[1] == cell.lower()
        elif words and words[0].startswith(".ends"):
            inside = False
        elif inside and words and words[0][0] in "xr":
            plain = [word for word in words if "=" not in word]
            found[plain[0]] = (plain[1:-1], plain[-1])
    return found


def loop_resistor(simulated, schematic, name):
    """The instance path below the cell's instance of the resistor that joins the nets of the schematic's name."""
    if name not in schematic:
        raise ValueError(f"the schematic has no {name}")
    nets = set(schematic[name][0][:2])
    same = [key for key, (nodes, model) in simulated.items() if "res_" in model and set(nodes[:2]) == nets]
    if len(same) != 1:
        raise ValueError(f"{len(same)} resistors join {' and '.join(sorted(nets))}, not one")
    key = same[0]
    # The kit's fixed-width resistors (..._5p73) wrap the plain model in an instance x0
    return key + ".x0" if re.search(r"_\dp\d\d$", simulated[key][1]) else key


def deck(text, netlist, schematic_of):
    """The deck's text with every loop-test alter naming the resistor as the simulated netlist has it."""
    cells = {words[0].lower(): words[-1] for words in map(str.split, text.splitlines()) if words and words[0][0] in "xX"}

    def rename(match):
        instance, name = match[2].lower(), match[3].lower()
        cell = cells[instance]
        path = loop_resistor(elements(netlist, cell), elements(schematic_of(cell), cell), name)
        return f"{match[1]}{instance}.{path}{match[4]}"

    return ALTER.sub(rename, text)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    title, body = DECK.read_text().split("\n", 1)
    body = deck(body, netlist, lambda cell: Path(str(SCHEMATIC).format(cell=cell)).read_text())
    run = folder / "amp_loop.sp"
    run.write_text(f"{title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n{body}")
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^error", done.stdout + done.stderr):
        sys.exit(1)


if __name__ == "__main__":
    main()
