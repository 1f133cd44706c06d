import math

import numpy as np
import pytest

import sndr
from waveform import WaveformError

SAMPLES = 4096
CYCLES = 1367
VREF = 0.3


def sine(amplitude=VREF, cycles=CYCLES, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)


def ideal_stage(vin, vref=VREF):
    code = sum((vin > (k - 4) * vref / 4).astype(int) for k in range(1, 8))
    return code, 4 * (vin - (code - 3.5) * vref / 4)


# STIMULUS

def test_stimulus_lines():
    lines = sndr.sine_stimulus(SAMPLES, CYCLES, 0.25, 0.9, 1.05, 0.75)
    values = np.array([[float(field) for field in line.split()] for line in lines])
    assert values.shape == (SAMPLES, 4)
    assert np.allclose(values[:, 0] - values[:, 1], sine(0.25), atol=1e-9)
    assert np.allclose(values[:, 0] + values[:, 1], 1.8, atol=1e-9)
    assert np.all(values[:, 2] == 1.05) and np.all(values[:, 3] == 0.75)

    # A quarter of the way into the first cycle of 1367 the differential input is positive.
    quarter = round(SAMPLES / (4 * CYCLES))
    assert values[quarter, 0] > values[quarter, 1]


@pytest.mark.parametrize("samples, cycles", [(4096, 1366), (4095, 1024), (4095, 1365), (1000, 333), (4096, 2049)])
def test_stimulus_rejects_incoherent_plans(samples, cycles):
    with pytest.raises(WaveformError):
        sndr.sine_stimulus(samples, cycles, 0.25, 0.9, 1.05, 0.75)


# RECONSTRUCTION
# An ideal stage and back end make an ideal mid-rise 9-bit quantiser over +-vref,
# with an LSB of vref / 256 at the input.

def test_ideal_stage_is_a_9_bit_quantiser():
    vin = sine(VREF * 511 / 512)
    lsb = VREF / 256
    expected = (np.clip(np.floor(vin / lsb), -256, 255) + 0.5) * lsb
    assert np.allclose(sndr.reconstruct(*ideal_stage(vin), VREF), expected, rtol=0, atol=1e-12)


def test_back_end_levels_and_clipping():
    lsb = 2 * VREF / 128
    residue = np.array([0.2 * lsb, -0.2 * lsb, 1.7 * lsb, 2 * VREF, -2 * VREF])
    expected = np.array([0.5, -0.5, 1.5, 63.5, -63.5]) * lsb
    assert np.allclose(sndr.back_end(residue, VREF), expected, rtol=0, atol=1e-12)


def test_reconstruction_divides_residue_by_the_stage_gain():
    # Code 5 with a residue of +64 mV: Dout = 1.5 x 75 mV + Q(64 mV) / 4.
    lsb = 2 * VREF / 128
    expected = 1.5 * VREF / 4 + (math.floor(0.064 / lsb) + 0.5) * lsb / 4
    assert sndr.reconstruct(5, 0.064, VREF) == pytest.approx(expected, abs=1e-12)


# KNOWN SNDR
# A sine of amplitude A against an ideal N-bit quantiser over +-vref gives
# 6.02 N + 1.76 + 20 log10(A / vref) dB, here 55.92 dB for A = 511/512 vref.

def test_ideal_9_bit_sine():
    amplitude = VREF * 511 / 512
    expected = 6.02 * 9 + 1.76 + 20 * math.log10(amplitude / VREF)
    output = sndr.reconstruct(*ideal_stage(sine(amplitude)), VREF)
    assert sndr.sndr_db(output, CYCLES) == pytest.approx(expected, abs=0.5)


def test_tone_at_minus_40_dbc():
    tone = 0.01 * 0.2 * np.cos(2 * np.pi * 3 * CYCLES * np.arange(SAMPLES) / SAMPLES)
    assert sndr.sndr_db(sine(0.2) + tone, CYCLES) == pytest.approx(40.0, abs=0.1)


def test_tone_in_the_nyquist_bin():
    tone = 0.01 * 0.2 * np.cos(np.pi * np.arange(SAMPLES))
    assert sndr.sndr_db(sine(0.2) + tone, CYCLES) == pytest.approx(40.0 - 3.0103, abs=0.1)


def test_doubled_noise_costs_6_db():
    noise = np.random.default_rng(7).normal(0.0, 1e-3, SAMPLES)
    single = sndr.sndr_db(sine(0.2) + noise, CYCLES)
    double = sndr.sndr_db(sine(0.2) + 2 * noise, CYCLES)
    assert single - double == pytest.approx(20 * math.log10(2), abs=0.05)
    assert single == pytest.approx(10 * math.log10(0.2**2 / 2 / 1e-6), abs=0.3)


def test_dc_is_left_out():
    tone = 0.001 * 0.2 * np.cos(2 * np.pi * 5 * CYCLES * np.arange(SAMPLES) / SAMPLES)
    assert sndr.sndr_db(sine(0.2) + tone + 0.1, CYCLES) == pytest.approx(60.0, abs=0.1)


# GARBLED RECORDS

def test_nan_fails():
    record = sine(0.2)
    record[100] = np.nan
    with pytest.raises(WaveformError):
        sndr.sndr_db(record, CYCLES)


def test_short_record_fails():
    with pytest.raises(WaveformError):
        sndr.sndr_db(sine(0.2, cycles=341, samples=1023), 341)


def test_non_coprime_cycles_fail():
    with pytest.raises(WaveformError):
        sndr.sndr_db(sine(0.2, cycles=1365, samples=4095), 1365)


def test_even_cycles_fail():
    # 1024 is coprime with 4095, so only its parity is at fault.
    with pytest.raises(WaveformError):
        sndr.sndr_db(sine(0.2, cycles=1024, samples=4095), 1024)


def test_wrong_signal_bin_fails():
    with pytest.raises(WaveformError):
        sndr.sndr_db(sine(0.2), 1369)


def test_stronger_tone_than_signal_fails():
    record = sine(0.1) + sine(0.2, cycles=1369)
    with pytest.raises(WaveformError):
        sndr.sndr_db(record, CYCLES)


# MODEL RECORDS

def test_record_is_read(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("vin vref code residue\n0.01 0.3 4 -0.11\n0.1 0.3 5 -0.05\n")
    columns = sndr.read_record(path)
    assert list(columns["code"]) == [4, 5]
    assert columns["residue"][1] == pytest.approx(-0.05)


@pytest.mark.parametrize("row", ["0.1 0.3 8 0.0", "0.1 0.3 4.5 0.0", "0.1 0.3 -1 0.0", "0.1 0.3 4", "0.1 0.3 4 nan"])
def test_garbled_record_fails(tmp_path, row):
    path = tmp_path / "record.txt"
    path.write_text(f"vin vref code residue\n0.01 0.3 4 -0.11\n{row}\n")
    with pytest.raises(WaveformError):
        sndr.read_record(path)
