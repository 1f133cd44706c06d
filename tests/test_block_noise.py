import math

import numpy as np
import pytest

from block_noise import (NOISE_START_HZ, NOISE_STOP_HZ, amplifier_noise, analysis_temperature, ktc_noise, ktc_rms,
                         read_figures, resistor_guard, resistor_ratio, sampling_capacitance, side_capacitance,
                         spectrum_figures, stage_noise, thermal_density, trim_alters)
from waveform import WaveformError, load

POLE_HZ = 100e6
FLOOR = 10e-9  # V/sqrt(Hz) at the output
GAIN = 5.0


def write_log(path, text):
    path.write_text(text)
    return str(path)


def pole_spectrum(path, density=None, gain=GAIN):
    frequency = np.logspace(4, 11, 141)
    if density is None:
        density = FLOOR / np.sqrt(1 + (frequency / POLE_HZ) ** 2)
    lines = [" frequency       onoise_spectrum inoise_spectrum"]
    lines += [f" {f:.8e}  {d:.8e}  {d / gain:.8e}" for f, d in zip(frequency, density)]
    path.write_text("\n".join(lines) + "\n")
    return load(str(path), ["frequency", "onoise_spectrum", "inoise_spectrum"])


def pole_variance(low, high):
    return FLOOR ** 2 * POLE_HZ * (math.atan(high / POLE_HZ) - math.atan(low / POLE_HZ))


# NGSPICE OUTPUT

def test_total_is_read(tmp_path):
    log = write_log(tmp_path / "a.log", "No. of Data Rows : 1\nonoise_total = 1.867141e-03\n"
                                        "Note: Simulation executed from .control section\n")
    assert read_figures(log, ["onoise_total"]) == {"onoise_total": pytest.approx(1.867141e-3, rel=1e-9, abs=0)}


def test_missing_total_fails(tmp_path):
    log = write_log(tmp_path / "a.log", "inoise_total = 1.2e-02\n")
    with pytest.raises(WaveformError, match="lacks onoise_total"):
        read_figures(log, ["onoise_total"])


def test_garbled_total_fails(tmp_path):
    log = write_log(tmp_path / "a.log", "onoise_total = 1.86x7e-03\n")
    with pytest.raises(WaveformError, match="onoise_total"):
        read_figures(log, ["onoise_total"])


def test_nan_total_fails(tmp_path):
    log = write_log(tmp_path / "a.log", "onoise_total = nan\n")
    with pytest.raises(WaveformError, match="onoise_total"):
        read_figures(log, ["onoise_total"])


def test_total_printed_twice_fails(tmp_path):
    log = write_log(tmp_path / "a.log", "onoise_total = 1e-3\nonoise_total = 2e-3\n")
    with pytest.raises(WaveformError, match="twice"):
        read_figures(log, ["onoise_total"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_figures(str(tmp_path / "none.log"), ["onoise_total"])


def test_one_temperature_is_read(tmp_path):
    text = "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n" * 2
    assert analysis_temperature(write_log(tmp_path / "a.log", text)) == -40.0


def test_two_temperatures_fail(tmp_path):
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    with pytest.raises(WaveformError, match="not at one"):
        analysis_temperature(write_log(tmp_path / "a.log", text))


def test_no_temperature_fails(tmp_path):
    with pytest.raises(WaveformError, match="not at one"):
        analysis_temperature(write_log(tmp_path / "a.log", "onoise_total = 1e-3\n"))


# SPECTRUM

def test_single_pole_spectrum(tmp_path):
    spectrum = pole_spectrum(tmp_path / "pole.txt")
    total = math.sqrt(pole_variance(NOISE_START_HZ, NOISE_STOP_HZ))
    gain, below, top = spectrum_figures(spectrum, total)
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert below == pytest.approx(pole_variance(NOISE_START_HZ, 1e6) / total ** 2, rel=0.01)
    assert top == pytest.approx(pole_variance(NOISE_STOP_HZ / 10, NOISE_STOP_HZ) / total ** 2, rel=0.01)


def test_total_off_by_two_fails(tmp_path):
    spectrum = pole_spectrum(tmp_path / "pole.txt")
    total = math.sqrt(pole_variance(NOISE_START_HZ, NOISE_STOP_HZ))
    for wrong in (2 * total, total / 2):
        with pytest.raises(WaveformError, match="integrates"):
            spectrum_figures(spectrum, wrong)


def test_loss_instead_of_gain_fails(tmp_path):
    spectrum = pole_spectrum(tmp_path / "pole.txt", gain=0.5)
    with pytest.raises(WaveformError, match="gain"):
        spectrum_figures(spectrum, math.sqrt(pole_variance(NOISE_START_HZ, NOISE_STOP_HZ)))


def test_white_spectrum_has_not_converged(tmp_path):
    frequency = np.logspace(4, 11, 141)
    spectrum = pole_spectrum(tmp_path / "white.txt", np.full_like(frequency, FLOOR))
    total = FLOOR * math.sqrt(NOISE_STOP_HZ - NOISE_START_HZ)
    with pytest.raises(WaveformError, match="not converged"):
        spectrum_figures(spectrum, total)


def test_short_spectrum_fails(tmp_path):
    spectrum = pole_spectrum(tmp_path / "pole.txt")
    short = {name: values[:-20] for name, values in spectrum.items()}
    with pytest.raises(WaveformError, match="runs from"):
        spectrum_figures(short, 1e-3)


def test_spectrum_with_a_zero_fails(tmp_path):
    spectrum = pole_spectrum(tmp_path / "pole.txt")
    spectrum["onoise_spectrum"][50] = 0.0
    with pytest.raises(WaveformError, match="zero"):
        spectrum_figures(spectrum, math.sqrt(pole_variance(NOISE_START_HZ, NOISE_STOP_HZ)))


def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "pole.txt"
    pole_spectrum(path)
    path.write_text(path.read_text().replace("e-09", "x-09", 1))
    with pytest.raises(WaveformError):
        load(str(path), ["frequency", "onoise_spectrum", "inoise_spectrum"])


# KT/C

def test_ktc_at_4_pf():
    assert ktc_rms(4e-12, 300 - 273.15) == pytest.approx(45.5e-6, rel=0.002, abs=0)


def test_ktc_follows_temperature():
    assert ktc_rms(4e-12, 85) / ktc_rms(4e-12, -40) == pytest.approx(math.sqrt(358.15 / 233.15), rel=1e-9)


def test_ktc_of_no_capacitance_fails():
    with pytest.raises(WaveformError):
        ktc_rms(0.0, 27)


def pins(cs, att, bottom, follow_closed=0.0):
    """Pin capacitances of one side for a sampling capacitance, attenuation and bottom-plate load."""
    return cs * (1 - follow_closed) + bottom, cs * (1 - att) + bottom, follow_closed, att


def test_side_capacitance_cancels_the_bottom_plate():
    assert side_capacitance(*pins(4e-12, 0.8, 0.3e-12)) == pytest.approx(3.2e-12, rel=1e-9, abs=0)
    assert side_capacitance(*pins(4e-12, 0.8, 0.9e-12)) == pytest.approx(3.2e-12, rel=1e-9, abs=0)


def test_side_capacitance_takes_out_the_closed_plate():
    assert side_capacitance(*pins(4e-12, 0.8, 0.3e-12, 0.01)) == pytest.approx(3.2e-12, rel=1e-9, abs=0)


def test_swapped_switch_states_fail():
    closed, opened, follow_closed, follow_open = pins(4e-12, 0.8, 0.3e-12)
    with pytest.raises(WaveformError, match="closing"):
        side_capacitance(opened, closed, follow_closed, follow_open)


def test_plate_that_does_not_follow_fails():
    closed, opened, follow_closed, follow_open = pins(4e-12, 0.8, 0.3e-12)
    with pytest.raises(WaveformError, match="open top plate"):
        side_capacitance(closed, opened, follow_closed, -follow_open)


def figures(cs_p, cs_n, att=0.8, bottom=0.3e-12):
    values = {}
    for side, cs in (("p", cs_p), ("n", cs_n)):
        closed, opened, follow_closed, follow_open = pins(cs, att, bottom)
        values.update({f"closed_{side}": closed, f"open_{side}": opened,
                       f"follow_closed_{side}": follow_closed, f"follow_open_{side}": follow_open})
    return values


@pytest.mark.parametrize("cs_p, cs_n", [(4.0e-12, 3.9e-12), (3.9e-12, 4.0e-12)])
def test_smaller_side_is_taken(cs_p, cs_n):
    cs_att, positive, negative, att = sampling_capacitance(figures(cs_p, cs_n))
    assert cs_att == pytest.approx(0.8 * 3.9e-12, rel=1e-9, abs=0)
    assert positive == pytest.approx(0.8 * cs_p, rel=1e-9, abs=0)
    assert negative == pytest.approx(0.8 * cs_n, rel=1e-9, abs=0)
    assert att == pytest.approx(0.8)


def test_attenuation_is_the_mean_of_the_sides():
    values = figures(4.0e-12, 4.0e-12)
    values["follow_open_n"] = 0.78
    values["open_n"] = 4.0e-12 * 0.22 + 0.3e-12
    cs_att, positive, negative, att = sampling_capacitance(values)
    assert att == pytest.approx(0.79)
    assert cs_att == pytest.approx(0.78 * 4.0e-12, rel=1e-9, abs=0)


def test_sides_far_apart_fail():
    with pytest.raises(WaveformError, match="sides"):
        sampling_capacitance(figures(4.0e-12, 3.0e-12))


def test_trim_code_sets_bits_from_bit_0():
    lines = trim_alters(39, 1.8).splitlines()
    assert lines == ["alter vt0 dc = 1.8", "alter vt1 dc = 1.8", "alter vt2 dc = 1.8", "alter vt3 dc = 0",
                     "alter vt4 dc = 0", "alter vt5 dc = 1.8", "alter vt6 dc = 0"]


def test_trim_code_out_of_range_fails():
    with pytest.raises(WaveformError):
        trim_alters(128, 1.8)


# STAGE

def test_stage_noise_refers_the_amplifier_back():
    assert stage_noise(30e-6, 40e-6, 0.5) == pytest.approx(math.sqrt(30e-6 ** 2 + 80e-6 ** 2), rel=1e-9, abs=0)
    assert stage_noise(40e-6, 30e-6, 0.75) == pytest.approx(math.sqrt(40e-6 ** 2 + 40e-6 ** 2), rel=1e-9, abs=0)


def test_stage_noise_with_a_bad_attenuation_fails():
    with pytest.raises(WaveformError):
        stage_noise(30e-6, 40e-6, 0.0)
    with pytest.raises(WaveformError):
        stage_noise(30e-6, 40e-6, 1.3)


# RESISTOR GUARD

def test_thermal_density_of_1_kohm():
    assert thermal_density(1e3, 300 - 273.15) == pytest.approx(4.070e-9, rel=0.001, abs=0)


def test_resistor_ratio_known():
    assert resistor_ratio(1e3, 4.070e-9, 300 - 273.15) == pytest.approx(1.0, rel=0.002)
    assert resistor_ratio(1e3, 2 * 4.070e-9, 300 - 273.15) == pytest.approx(4.0, rel=0.002)


@pytest.fixture
def plain_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n")
    return str(header)


def test_noisy_resistor_passes(tmp_path, plain_header):
    measured = resistor_guard(str(tmp_path), plain_header, "rguard guard 0 2k")
    assert measured["resistance"] == pytest.approx(2e3, rel=1e-6)
    assert measured["temperature"] == 85.0
    assert measured["ratio"] == pytest.approx(1.0, rel=0.01)


def test_silent_resistor_is_refused(tmp_path, plain_header):
    with pytest.raises(WaveformError, match="can't be trusted"):
        resistor_guard(str(tmp_path), plain_header, "rguard guard 0 2k noisy=0")


def test_resistor_guard_without_header_fails(tmp_path):
    with pytest.raises(WaveformError):
        resistor_guard(str(tmp_path), str(tmp_path / "nokit.spice"), "rguard guard 0 2k")


# FAILING DECKS

def test_amplifier_with_missing_netlist_fails(tmp_path, plain_header):
    with pytest.raises(WaveformError, match="noise_amplifier"):
        amplifier_noise(str(tmp_path), plain_header, str(tmp_path / "nokit.spice"))


def test_ktc_with_missing_netlist_fails(tmp_path, plain_header):
    with pytest.raises(WaveformError, match="noise_ktc"):
        ktc_noise(str(tmp_path), plain_header, str(tmp_path / "nokit.spice"), 39, 1.8, 85)
