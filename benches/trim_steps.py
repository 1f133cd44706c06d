import math
import os
import sys

CODES = 128
TABLE = "trim_att.txt"


def read_table(path):
    with open(path) as table:
        rows = [line.split() for line in table if line.strip()]
    if len(rows) != CODES:
        raise ValueError(f"{path}: {len(rows)} rows, expected {CODES}")

    att = []
    for expected, row in enumerate(rows):
        if len(row) != 2:
            raise ValueError(f"{path}: row {expected} has {len(row)} columns")
        code, value = float(row[0]), float(row[1])
        if code != expected:
            raise ValueError(f"{path}: code {code:g} where {expected} was expected")
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{path}: attenuation {value:g} at code {expected} is not positive")
        att.append(value)

    # Code 127 is the lowest gain, so a table that rises end to end has its bits reversed.
    if att[-1] >= att[0]:
        raise ValueError(f"{path}: gain rises from code 0 to code 127")
    return att


def figures(att):
    step = max(abs(high - low) / max(high, low) for high, low in zip(att, att[1:]))
    span = (max(att) - min(att)) / (max(att) + min(att))
    return {"step_pct": 100 * step, "span_pct": 100 * span, "att_mid": att[CODES // 2]}


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], TABLE)
    else:
        print("trim_steps: no table given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        result = figures(read_table(path))
    except (OSError, ValueError) as error:
        print(f"trim_steps: {error}", file=sys.stderr)
        return 1

    print(f"step_pct = {result['step_pct']:.4f}")
    print(f"span_pct = {result['span_pct']:.3f}")
    print(f"att_mid = {result['att_mid']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
