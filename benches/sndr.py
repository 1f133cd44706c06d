import math

import numpy as np

from waveform import WaveformError, load

MINIMUM_SAMPLES = 1024
STAGE_GAIN = 4
BACK_END_BITS = 7


def check_coherent(samples, cycles):
    if samples < MINIMUM_SAMPLES:
        raise WaveformError(f"{samples} samples, at least {MINIMUM_SAMPLES} are needed")
    if cycles < 1 or 2 * cycles >= samples:
        raise WaveformError(f"{cycles} cycles do not fit below Nyquist in {samples} samples")
    if cycles % 2 == 0 or math.gcd(cycles, samples) != 1:
        raise WaveformError(f"{cycles} cycles must be odd and coprime with {samples} samples")


def sine_stimulus(samples, cycles, amplitude, vcm, vrefp, vrefn):
    """Lines of a model stimulus file: vinp vinn vrefp vrefn, one conversion each."""
    check_coherent(samples, cycles)
    signal = amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    return [f"{vcm + s / 2:.9e} {vcm - s / 2:.9e} {vrefp:.9e} {vrefn:.9e}" for s in signal]


def back_end(residue, vref):
    """Ideal mid-rise 7-bit quantiser over +-vref, clipped at its end levels."""
    lsb = 2 * np.asarray(vref, dtype=float) / 2**BACK_END_BITS
    half = 2 ** (BACK_END_BITS - 1)
    level = np.clip(np.floor(np.asarray(residue, dtype=float) / lsb), -half, half - 1)
    return (level + 0.5) * lsb


def reconstruct(code, residue, vref):
    """Stage output in volts with the nominal gain and no digital correction."""
    code = np.asarray(code, dtype=float)
    vref = np.asarray(vref, dtype=float)
    return (code - 3.5) * vref / 4 + back_end(residue, vref) / STAGE_GAIN


def sndr_db(record, cycles):
    """Signal bin against every other bin but DC, of a coherent record."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise WaveformError("the record must be one-dimensional")
    if not np.all(np.isfinite(record)):
        raise WaveformError("the record holds a value that is not finite")
    check_coherent(len(record), cycles)

    # Both halves of the two-sided spectrum, so the Nyquist bin needs no weight of its own.
    power = np.abs(np.fft.fft(record)) ** 2
    samples = len(record)
    largest = 1 + int(np.argmax(power[1 : samples // 2 + 1]))
    if largest != cycles:
        raise WaveformError(f"the largest bin is {largest}, not the signal bin {cycles}")

    signal_bins = np.zeros(samples, dtype=bool)
    signal_bins[[cycles, samples - cycles]] = True
    signal = power[signal_bins].sum()
    rest = power[1:][~signal_bins[1:]].sum()
    if rest <= 0:
        raise WaveformError("the record holds nothing but its signal")
    return 10 * math.log10(signal / rest)


def read_record(path):
    """A model record: columns vin, vref, code, residue."""
    columns = load(path, ["vin", "vref", "code", "residue"])
    code = columns["code"]
    if np.any(code != np.round(code)) or np.any(code < 0) or np.any(code > 7):
        raise WaveformError(f"{path} holds a code outside 0 to 7")
    return columns
