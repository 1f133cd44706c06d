import os
import sys

import numpy as np

from path_deck import write_path_deck
from session import Session
from waveform import WaveformError, command_environment, crossings, load, sample

COMPARATORS = 7
BRACKET_V = 0.016  # either side of the nominal threshold
STEPS = 5  # halvings of the bracket, 1 mV at the end
PERIOD_S = 20e-9
LOW_V = -0.3  # every comparator low before the rising tests
HIGH_V = 0.3  # every comparator high before the falling tests
READ_S = 2e-9  # decisions are read this long before the end of amplify

SAVED = "v(clk) v(vrefp) v(vrefn) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)"
# Each halving alters the two input sources of the loaded deck and runs it again
HALVING = ["alter @vdiffp[pwl] = [ {positive} ]", "alter @vdiffn[pwl] = [ {negative} ]", "destroy all",
           "tran 20p {stop} 0 50p",
           "wrdata {record} v(clk) v(vrefp) v(vrefn) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)"]


def nominal(k, vref):
    """Threshold of comparator k (1 to 7): (k - 4) x Vref / 4."""
    return (k - 4) * vref / 4


def sequence(points, side):
    """Inputs of one run: all low, then the rising tests 1 to 7, or all high, then the falling tests 7 to 1.

    Each rising test follows an input 75 mV below its threshold, so that comparator's previous decision
    is low, and each falling test follows one 75 mV above it."""
    order = range(1, COMPARATORS + 1) if side == "rise" else range(COMPARATORS, 0, -1)
    start = LOW_V if side == "rise" else HIGH_V
    inputs = [start] + [points[(side, k)] for k in order]
    tests = [None] + [(side, k) for k in order]
    return inputs, tests


def pwl(inputs, sign):
    """Input held from the start of each track phase, 0.5 ns after the rising edge."""
    pairs = [(0.0, inputs[0])]
    for index in range(1, len(inputs)):
        start = index * PERIOD_S + 0.5e-9
        pairs += [(start, inputs[index - 1]), (start + 0.5e-9, inputs[index])]
    return " ".join(f"{time * 1e9:.4g}n {sign * value / 2:.7g}" for time, value in pairs)


def decisions(wave, vdd, tests):
    """The decision of the tested comparator in each conversion, and Vref at the pins."""
    time = wave["time"]
    half = vdd / 2
    sampled = crossings(time, wave["clk"], half, "fall")
    ends = crossings(time, wave["clk"], half, "rise")
    if len(sampled) < len(tests):
        raise WaveformError(f"{len(sampled)} conversions where {len(tests)} were run")
    found = {}
    for edge, test in zip(sampled, tests):
        later = ends[ends > edge]
        if len(later) == 0:
            raise WaveformError("a conversion has no end")
        if test is None:
            continue
        level = float(sample(time, wave[f"d{test[1]}"], later[0] - READ_S))
        if half * 0.2 < level < half * 1.8:
            raise WaveformError(f"comparator {test[1]} is undecided at {1e9 * edge:.1f} ns")
        found[test] = level > half
    vref = float(np.mean(sample(time, wave["vrefp"] - wave["vrefn"], sampled)))
    return found, vref


def search(run, vref_guess=0.3):
    """Bisection of every threshold at once, one run for each halving.

    A bracket that never moves off one end means the comparator did not change its decision
    inside it, so no threshold is given for it."""
    brackets = {(side, k): [nominal(k, vref_guess) - BRACKET_V, nominal(k, vref_guess) + BRACKET_V]
                for side in ("rise", "fall") for k in range(1, COMPARATORS + 1)}
    moved = {test: [False, False] for test in brackets}
    vref = vref_guess
    for step in range(STEPS):
        points = {test: sum(bracket) / 2 for test, bracket in brackets.items()}
        found, vref = run(step, points)
        for test, high in found.items():
            if high:
                brackets[test][1] = points[test]
                moved[test][1] = True
            else:
                brackets[test][0] = points[test]
                moved[test][0] = True
    stuck = [test for test, sides in moved.items() if not all(sides)]
    if stuck:
        names = ", ".join(f"comparator {k} {side}" for side, k in sorted(stuck, key=lambda test: test[1]))
        raise WaveformError(f"no threshold inside the bracket for {names}")
    thresholds = {test: sum(bracket) / 2 for test, bracket in brackets.items()}
    errors = {test: value - nominal(test[1], vref) for test, value in thresholds.items()}
    return thresholds, errors, vref


def simulate(step, points, folder, vdd, sessions):
    """One halving: the rising and the falling tests run side by side, each in its own ngspice session,
    which loads its deck at the first halving and alters the input sources at the next ones."""
    runs = {}
    for side in ("rise", "fall"):
        inputs, tests = sequence(points, side)
        positive, negative = pwl(inputs, 1), pwl(inputs, -1)
        if side not in sessions:
            deck = write_path_deck(os.path.join(folder, f"thresholds_{side}.sp"),
                                   f"sub-ADC thresholds in the stage, {side} tests", positive, negative, SAVED)
            sessions[side] = Session(deck, folder, os.path.join(folder, f"thresholds_{side}.log"))
        record = os.path.join(folder, f"thresholds_{step}_{side}.txt")
        if os.path.exists(record):
            os.remove(record)
        stop = f"{(len(inputs) * PERIOD_S + 1e-9) * 1e9:.4g}n"
        sessions[side].send([line.format(positive=positive, negative=negative, stop=stop, record=record)
                             for line in HALVING])
        runs[side] = (record, tests)
    for side in runs:
        sessions[side].wait()
    found, vrefs = {}, []
    columns = ["time", "clk", "vrefp", "vrefn"] + [f"d{k}" for k in range(1, COMPARATORS + 1)]
    for side, (record, tests) in runs.items():
        decided, vref = decisions(load(record, columns), vdd, tests)
        found.update(decided)
        vrefs.append(vref)
    return found, float(np.mean(vrefs))


def main():
    try:
        folder, vdd = command_environment("thresholds")
    except WaveformError as error:
        print(f"threshold measurement failed: {error}", file=sys.stderr)
        return 1
    sessions = {}
    try:
        thresholds, errors, vref = search(lambda step, points: simulate(step, points, folder, vdd, sessions))
        for session in sessions.values():
            session.close()
    except WaveformError as error:
        for session in sessions.values():
            session.kill()
        print(f"threshold measurement failed: {error}", file=sys.stderr)
        return 1
    for test in sorted(thresholds, key=lambda test: (test[1], test[0])):
        print(f"comparator {test[1]} {test[0]:4s}: threshold {1e3 * thresholds[test]:8.2f} mV, "
              f"error {1e3 * errors[test]:+6.2f} mV")
    print(f"vref_mv = {1e3 * vref:.4g}")
    print(f"error_mv = {1e3 * max(abs(value) for value in errors.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
