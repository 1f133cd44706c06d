import argparse
import os
import sys

import numpy as np

from waveform import WaveformError, crossings, load

PINS = ("vdd", "vrefp", "vrefn")


def period_window(time, clk, vdd, periods):
    edges = crossings(time, clk, vdd / 2, "rise")
    if len(edges) < periods + 1:
        raise WaveformError(f"{len(edges)} rising clock edges, {periods + 1} needed")
    return edges[-periods - 1], edges[-1]


def average(time, value, start, end):
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    values = np.interp(grid, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2 / (end - start))


# Current that the macro returns at vrefn must never cancel current that it draws at vrefp or vdd,
# so only pins with a net inflow are added.
def inflow_total(per_pin):
    return sum(max(0.0, value) for value in per_pin.values())


def pin_currents(wave, start, end):
    return {pin: average(wave["time"], wave[f"iin_{pin}"], start, end) for pin in PINS}


def pin_powers(wave, start, end):
    return {pin: average(wave["time"], wave[pin] * wave[f"iin_{pin}"], start, end) for pin in PINS}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["power", "sleep"])
    parser.add_argument("--periods", type=int, required=True)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    required = ["time", "clk", *PINS, *(f"iin_{pin}" for pin in PINS)]
    try:
        wave = load(os.path.join(folder, f"{args.mode}.txt"), required)
        start, end = period_window(wave["time"], wave["clk"], vdd, args.periods)
    except WaveformError as error:
        print(f"{args.mode} measurement failed: {error}", file=sys.stderr)
        return 1

    if args.mode == "power":
        per_pin = pin_powers(wave, start, end)
        for pin, value in per_pin.items():
            print(f"{pin}_mw = {value * 1e3:.6g}")
        print(f"active_mw = {inflow_total(per_pin) * 1e3:.6g}")
    else:
        per_pin = pin_currents(wave, start, end)
        for pin, value in per_pin.items():
            print(f"{pin}_ua = {value * 1e6:.6g}")
        print(f"sleep_ua = {inflow_total(per_pin) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
