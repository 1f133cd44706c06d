import os
import sys

from path_deck import write_path_deck
from session import Session
from waveform import WaveformError, command_environment, crossings, load, sample

TARGET_GAIN = 4.0
CODES = 128
AMPLIFY_S = 8e-9  # secant gain over 12.5 and 62.5 mV, both in code 4, this far into amplify
VIN_LOW = 0.0125
VIN_HIGH = 0.0625
COLUMNS = ["time", "clk", "phi2_b", "voutp", "voutn", "vinp", "vinn"]

SAVED = "v(clk) v(phi2_b) v(voutp) v(voutn) v(vinp) v(vinn)"
# Each code sets the seven trim pins of the loaded deck and runs it again
RUN = ["destroy all", "tran 10p 41n 0 20p", "wrdata {record} v(clk) v(phi2_b) v(voutp) v(voutn) v(vinp) v(vinn)"]
TRIM_BITS = 7


def secant_gain(wave, vdd):
    time = wave["time"]
    half = vdd / 2
    sampled = crossings(time, wave["clk"], half, "fall")
    starts = crossings(time, wave["phi2_b"], half, "fall")
    if len(sampled) < 2:
        raise WaveformError("fewer than two sampling edges")
    points = []
    for edge in sampled[:2]:
        later = starts[starts > edge]
        if len(later) == 0:
            raise WaveformError("no amplify phase after a sampling edge")
        vin = float(sample(time, wave["vinp"] - wave["vinn"], edge))
        residue = float(sample(time, wave["voutp"] - wave["voutn"], later[0] + AMPLIFY_S))
        points.append((vin, residue))
    (vin_low, residue_low), (vin_high, residue_high) = points
    if abs(vin_high - vin_low) < 1e-3:
        raise WaveformError("the two inputs are too close for a secant gain")
    return (residue_high - residue_low) / (vin_high - vin_low)


def search(measure):
    """Trim code whose gain is nearest TARGET_GAIN; gain falls as the code rises.

    measure runs a list of codes side by side and returns their gains. Each round guesses the code
    from 1/G, which is close to linear in the code for a shunt trim, and runs the two codes either
    side of the guess, so the bracket usually closes in one round after the end points."""
    gains = {}

    def run(codes):
        wanted = sorted(code for code in set(codes) if code not in gains)
        if not wanted:
            return
        found = measure(wanted)
        if sorted(found) != wanted:
            raise WaveformError(f"codes {wanted} were run but {sorted(found)} came back")
        gains.update(found)

    low, high = 0, CODES - 1
    run([low, high])
    if gains[low] <= TARGET_GAIN:
        return low, gains
    if gains[high] >= TARGET_GAIN:
        return high, gains
    while high - low > 1:
        inverse_low, inverse_high = 1 / gains[low], 1 / gains[high]
        guess = low + (high - low) * (1 / TARGET_GAIN - inverse_low) / (inverse_high - inverse_low)
        below = min(max(int(guess), low + 1), high - 1)
        candidates = [code for code in (below, below + 1) if low < code < high]
        run(candidates)
        for code in candidates:
            if gains[code] > TARGET_GAIN:
                low = max(low, code)
            else:
                high = min(high, code)
    best = min((low, high), key=lambda code: abs(gains[code] / TARGET_GAIN - 1))
    return best, gains


def error_pct(gain):
    return 100 * abs(gain / TARGET_GAIN - 1)


def trim_pins(code, vdd):
    """alter commands that set the trim sources of benches/path_pins.spice to a code, bit 0 first."""
    if not 0 <= code < CODES:
        raise WaveformError(f"trim code {code} is outside 0 to {CODES - 1}")
    return [f"alter vtrim{bit} = {vdd * ((code >> bit) & 1):g}" for bit in range(TRIM_BITS)]


def simulate(codes, folder, vdd, sessions):
    """The codes run side by side, each in an ngspice session that loads the deck once and takes
    every later code by altering the trim pins."""
    if len(codes) > 2:
        raise WaveformError(f"{len(codes)} codes in one round, where two sessions run")
    runs = {}
    for slot, code in enumerate(codes):
        if slot == len(sessions):
            deck = write_path_deck(os.path.join(folder, f"gain_session_{slot}.sp"),
                                   f"stage gain, loaded at trim code {code}",
                                   f"0 {VIN_LOW / 2} 20.5n {VIN_LOW / 2} 21n {VIN_HIGH / 2}",
                                   f"0 {-VIN_LOW / 2} 20.5n {-VIN_LOW / 2} 21n {-VIN_HIGH / 2}",
                                   SAVED, code=code)
            sessions.append(Session(deck, folder, os.path.join(folder, f"gain_session_{slot}.log")))
        record = os.path.join(folder, f"gain_{code}.txt")
        if os.path.exists(record):
            os.remove(record)
        sessions[slot].send(trim_pins(code, vdd) + [line.format(record=record) for line in RUN])
        runs[code] = (sessions[slot], record)
    for code, (session, record) in runs.items():
        session.wait()
    return {code: secant_gain(load(record, COLUMNS), vdd) for code, (session, record) in runs.items()}


def main():
    try:
        folder, vdd = command_environment("stage_gain")
    except WaveformError as error:
        print(f"stage gain measurement failed: {error}", file=sys.stderr)
        return 1
    sessions = []
    try:
        code, gains = search(lambda codes: simulate(codes, folder, vdd, sessions))
        for session in sessions:
            session.close()
    except WaveformError as error:
        for session in sessions:
            session.kill()
        print(f"stage gain measurement failed: {error}", file=sys.stderr)
        return 1
    for searched in sorted(gains):
        print(f"trim code {searched:3d}: gain {gains[searched]:.5f}")
    print(f"trim_code = {code}")
    print(f"gain = {gains[code]:.6g}")
    print(f"error_pct = {error_pct(gains[code]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
