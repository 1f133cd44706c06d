import os
import sys

import numpy as np

SETTLE_BAND = 0.01  # of the final current
FINAL_WINDOW = 0.5e-6  # s averaged at the end of the run


class DeadStart(Exception):
    pass


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 10:
        raise ValueError(f"{path}: expected columns time, vdd, time, current, time, floor")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    time = data[:, 0]
    if not (np.allclose(time, data[:, 2]) and np.allclose(time, data[:, 4])):
        raise ValueError(f"{path}: time columns disagree")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, data[:, 1], data[:, 3], data[:, 5]


def settle_time(time, vdd, current, floor):
    supply = vdd[-1]
    if supply <= 0:
        raise ValueError("supply never rises")
    ramp_end = time[np.argmax(vdd >= 0.999 * supply)]
    tail = time >= time[-1] - FINAL_WINDOW
    if time[-1] - ramp_end < 2 * FINAL_WINDOW:
        raise ValueError("run ends too soon after the supply ramp")

    # ngspice gives a supply current as negative, so compare magnitudes
    final = abs(np.mean(current[tail]))
    lowest = abs(floor[0])
    if lowest <= 0:
        raise ValueError("the floor current must be non-zero")
    if final < lowest:
        raise DeadStart(f"final current {final:.4g} A is under the floor of a started bias, {lowest:.4g} A")

    outside = np.abs(np.abs(current) - final) > SETTLE_BAND * final
    last = time[outside][-1] if np.any(outside) else time[0]
    return max(last - ramp_end, 0.0)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "startup.txt")
    try:
        settle = settle_time(*load(path))
    except DeadStart as error:
        print(f"no settle_us: {error}")
        return 1
    print(f"settle_us = {settle * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
