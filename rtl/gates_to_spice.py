import argparse
import json
import re
import sys

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}


def read_pin_orders(spice_path):
    orders = {}
    with open(spice_path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                words = line.split()
                orders[words[1]] = words[2:]
    return orders


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_") or "n"


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = name if len(bits) == 1 else f"{name}{index}"
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if bit in names or isinstance(bit, str):
                continue
            names[bit] = spice_name(name) if len(bits) == 1 else f"{spice_name(name)}_{index}"
    return names


def convert(netlist, top, pin_orders):
    module = netlist["modules"][top]
    names = net_names(module)
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        ports += [name] if len(bits) == 1 else [f"{name}{index}" for index in range(len(bits))]

    lines = [f".subckt {top} vdd vss {' '.join(ports)}"]
    for number, (cell_name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in pin_orders:
            raise ValueError(f"cell {cell_name} of type {kind} is not a kit cell")
        nodes = []
        for pin in pin_orders[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise ValueError(f"cell {cell_name} ({kind}) has no single connection on pin {pin}")
            bit = bits[0]
            nodes.append(CONSTANT_NETS[bit] if isinstance(bit, str) else names[bit])
        lines.append(f"x{number} {' '.join(nodes)} {kind}")

    # Output ports driven by another net or a constant
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, str):
                raise ValueError(f"output {name} is tied to a constant")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="the kit's standard-cell SPICE")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    with open(args.netlist) as handle:
        netlist = json.load(handle)
    text = convert(netlist, args.top, read_pin_orders(args.cells))
    with open(args.output, "w") as handle:
        handle.write(f"* Generated from the synthesised {args.top} by rtl/gates_to_spice.py; do not edit\n")
        handle.write(text)


if __name__ == "__main__":
    sys.exit(main())
