import math
import os
import re

import numpy as np

from session import run_batch
from waveform import WaveformError, load

BOLTZMANN = 1.380649e-23  # J/K
ZERO_CELSIUS = 273.15

# Output noise is integrated from 10 kHz to 100 GHz. The top decade must hold under 1% of the
# variance, so the integral has converged by 100 GHz.
NOISE_START_HZ = 10e3
NOISE_STOP_HZ = 100e9
POINTS_PER_DECADE = 20
LOW_BAND_HZ = 1e6
TOP_DECADE_LIMIT = 0.01
TOTAL_AGREEMENT = 0.02  # own integral against ngspice's onoise_total

# R_L of the residue amplifier, between the guard node and ground
LOAD_RESISTOR = "xguard guard 0 0 sky130_fd_pr__res_high_po_1p41 l=5"
GUARD_CURRENT = 1e-6
GUARD_HZ = 100e3
GUARD_RANGE = (0.5, 2.0)  # noise power over 4kTR

AC_HZ = 1e6
SIDE_AGREEMENT = 0.05
TRIM_BITS = 7
CODES = 128

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

AMPLIFIER_DECK = """residue amplifier output noise, input at vcmi
.include {header}
.include {netlist}

* SUPPLY AND REFERENCES
vsup vdd 0 {{vdd}}
vgnd vss 0 0
vrp vrefp_src 0 {{vrefp}}
rrp vrefp_src vrefp 10
vrn vrefn_src 0 {{vrefn}}
rrn vrefn_src vrefn 10
ven en_src 0 {{vdd}}
ren en_src en 50
vpd pd_src 0 0
rpd pd_src pd 50

* BLOCKS
xbias vdd vss en vrefp vrefn vbp vcmi bias_gen
xamp vdd vss inp inn outp outn vbp pd residue_amp
cloadp outp 0 0.5p
cloadn outn 0 0.5p

* DIFFERENTIAL INPUT ABOUT VCMI
* In the stage the amplifier's inputs hang on the sampling capacitors, which make no noise, so the
* input source has no resistance.
vid vid 0 dc 0 ac 1
einp inp vcmi vid 0 0.5
einn inn vcmi vid 0 -0.5

* No klu option here, because KLU breaks .noise.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vid dec {points} {start:g} {stop:g}
setplot noise1
wrdata {spectrum} onoise_spectrum inoise_spectrum
setplot noise2
print onoise_total
.endc
.end
"""

RESISTOR_DECK = """resistor noise against 4kTR
.include {header}
iguard 0 guard dc {current:g} ac 1
{device}
.control
set num_threads=1
op
let resistance = v(guard) / {current:g}
print resistance
noise v(guard) iguard lin 1 {frequency:g} {frequency:g}
setplot noise1
let density = onoise_spectrum
print density
.endc
.end
"""

# The top switch is opened and then closed at the same trim code, and each run reads the
# capacitance at both input pins and how far each top plate follows its pin.
KTC_DECK = """sampling capacitance at trim code {code}
.include {header}
.include {netlist}
.include {root}/spice/cdac.spice
.include {root}/benches/trim_pins.spice
.control
set num_threads=1
{trim}
alter vtrk dc = 0
ac lin 1 {frequency:g} {frequency:g}
let open_p = imag(-i(vinp) / v(vinp)) / (2 * pi * {frequency:g})
let open_n = imag(-i(vinn) / v(vinn)) / (2 * pi * {frequency:g})
let follow_open_p = real(v(topp) / v(vinp))
let follow_open_n = real(v(topn) / v(vinn))
print open_p open_n follow_open_p follow_open_n
alter vtrk dc = {vdd:g}
ac lin 1 {frequency:g} {frequency:g}
let closed_p = imag(-i(vinp) / v(vinp)) / (2 * pi * {frequency:g})
let closed_n = imag(-i(vinn) / v(vinn)) / (2 * pi * {frequency:g})
let follow_closed_p = real(v(topp) / v(vinp))
let follow_closed_n = real(v(topn) / v(vinn))
print closed_p closed_n follow_closed_p follow_closed_n
.endc
.end
"""
KTC_FIGURES = ["open_p", "open_n", "follow_open_p", "follow_open_n",
               "closed_p", "closed_n", "follow_closed_p", "follow_closed_n"]


def read_figures(log_path, names):
    """The values that ngspice printed as 'name = value' for each of names."""
    try:
        with open(log_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"cannot read {log_path}: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match or match.group(1).lower() not in names:
            continue
        name, text = match.group(1).lower(), match.group(2)
        if name in figures:
            raise WaveformError(f"{log_path} prints {name} twice")
        try:
            value = float(text)
        except ValueError as error:
            raise WaveformError(f"{log_path} gives {name} as {text}") from error
        if not math.isfinite(value):
            raise WaveformError(f"{log_path} gives {name} as {text}")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise WaveformError(f"{log_path} lacks {', '.join(missing)}")
    return figures


def analysis_temperature(log_path):
    """The one temperature at which every analysis of a log ran, in C."""
    try:
        with open(log_path) as handle:
            found = TEMPERATURE.findall(handle.read())
    except OSError as error:
        raise WaveformError(f"cannot read {log_path}: {error}") from error
    try:
        temperatures = {float(text) for text in found}
    except ValueError as error:
        raise WaveformError(f"{log_path} has an unreadable analysis temperature") from error
    if len(temperatures) != 1:
        raise WaveformError(f"{log_path} ran at temperatures {sorted(temperatures)}, not at one")
    return temperatures.pop()


def thermal_density(resistance, temp_c):
    """sqrt(4kTR) in V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + ZERO_CELSIUS) * resistance)


def resistor_ratio(resistance, density, temp_c):
    if resistance <= 0:
        raise WaveformError(f"the guard resistor measures {resistance:g} ohm")
    return density ** 2 / thermal_density(resistance, temp_c) ** 2


def check_resistor(measured):
    low, high = GUARD_RANGE
    if not low <= measured["ratio"] <= high:
        raise WaveformError(f"a {measured['resistance']:.4g} ohm resistor gives {measured['density']:.4g} V/rtHz, "
                            f"{measured['ratio']:.3g} times the power of 4kTR, so .noise can't be trusted")
    return measured


def resistor_guard(folder, header, device=LOAD_RESISTOR):
    """Noise of one resistor against 4kTR from its measured resistance; raises when the two are far
    apart. device is an element line from node guard to ground."""
    deck = RESISTOR_DECK.format(header=header, device=device, current=GUARD_CURRENT, frequency=GUARD_HZ)
    log = run_batch(deck, folder, "noise_resistor")
    figures = read_figures(log, ["resistance", "density"])
    temperature = analysis_temperature(log)
    ratio = resistor_ratio(figures["resistance"], figures["density"], temperature)
    return check_resistor({"resistance": figures["resistance"], "density": figures["density"],
                           "temperature": temperature, "ratio": ratio})


def cumulative_variance(frequency, density):
    """Running integral of density^2 over frequency, a power law between points."""
    power = density ** 2
    if np.any(power <= 0):
        raise WaveformError("the noise spectrum holds a zero")
    if np.any(np.diff(frequency) <= 0):
        raise WaveformError("the noise spectrum's frequencies do not rise")

    # Segments are integrated as power laws, as ngspice's own total is, so a 1/f or pole slope on a
    # 20-per-decade grid costs no trapezoid error.
    slope = np.diff(np.log(power)) / np.diff(np.log(frequency))
    start, stop = frequency[:-1], frequency[1:]
    exponent = slope + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    segment = np.where(flat, power[:-1] * start * np.log(stop / start),
                       power[:-1] * start / safe * ((stop / start) ** safe - 1))
    return np.concatenate([[0.0], np.cumsum(segment)])


def spectrum_figures(spectrum, output_total):
    """Gain, band shares and convergence of an output noise spectrum, with ngspice's total."""
    frequency = spectrum["frequency"]
    output = spectrum["onoise_spectrum"]
    referred = spectrum["inoise_spectrum"]
    if not math.isclose(frequency[0], NOISE_START_HZ, rel_tol=1e-6) or \
            not math.isclose(frequency[-1], NOISE_STOP_HZ, rel_tol=1e-6):
        raise WaveformError(f"the spectrum runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                            f"not {NOISE_START_HZ:g} to {NOISE_STOP_HZ:g} Hz")
    if referred[0] <= 0:
        raise WaveformError("the input-referred noise is zero at the first frequency")

    cumulative = cumulative_variance(frequency, output)
    variance = float(cumulative[-1])
    if not math.isclose(math.sqrt(variance), output_total, rel_tol=TOTAL_AGREEMENT):
        raise WaveformError(f"the spectrum integrates to {math.sqrt(variance):.4g} V rms "
                            f"and ngspice gives {output_total:.4g} V rms")
    below = float(np.interp(LOW_BAND_HZ, frequency, cumulative)) / variance
    top = 1 - float(np.interp(NOISE_STOP_HZ / 10, frequency, cumulative)) / variance
    if top > TOP_DECADE_LIMIT:
        raise WaveformError(f"{100 * top:.2f}% of the output noise lies in the top decade, "
                            "so the integral has not converged")

    gain = float(output[0] / referred[0])
    if gain <= 1:
        raise WaveformError(f"the amplifier's gain is {gain:.3g}")
    return gain, below, top


def amplifier_noise(folder, header, netlist):
    """Output, gain and input-referred noise of the residue amplifier with its bias generator."""
    spectrum_path = os.path.join(folder, "noise_amplifier.txt")
    if os.path.exists(spectrum_path):
        os.remove(spectrum_path)
    deck = AMPLIFIER_DECK.format(header=header, netlist=netlist, spectrum=spectrum_path,
                                 points=POINTS_PER_DECADE, start=NOISE_START_HZ, stop=NOISE_STOP_HZ)
    log = run_batch(deck, folder, "noise_amplifier")
    output_rms = read_figures(log, ["onoise_total"])["onoise_total"]
    temperature = analysis_temperature(log)
    spectrum = load(spectrum_path, ["frequency", "onoise_spectrum", "inoise_spectrum"])
    gain, below, top = spectrum_figures(spectrum, output_rms)

    guard = resistor_guard(folder, header)
    return {
        "output_rms": output_rms,  # V, v(outp, outn)
        "gain": gain,  # at 10 kHz
        "input_rms": output_rms / gain,  # V, at the amplifier input
        "below_1mhz": below,  # share of the output variance
        "top_decade": top,
        "temperature": temperature,  # C
        "resistor_ratio": guard["ratio"],  # load resistor noise power over 4kTR
    }


def ktc_rms(cs_att, temp_c):
    """Differential input-referred rms of the sampled top-plate charge, sqrt(2kT / (Cs att))."""
    if cs_att <= 0:
        raise WaveformError(f"Cs att is {cs_att:g} F")
    return math.sqrt(2 * BOLTZMANN * (temp_c + ZERO_CELSIUS) / cs_att)


def side_capacitance(closed, opened, follow_closed, follow_open):
    """Cs att of one side from its pin capacitance with the top switch closed and open.

    The difference is Cs (follow_open - follow_closed), where follow is the in-phase part of the top
    plate's move over its pin's. The closed plate follows by a few ppm through the switch and vcmi,
    which the scaling to Cs follow_open removes."""
    if not 0 < follow_open < 1:
        raise WaveformError(f"the open top plate follows its pin by {follow_open:g}")
    if not abs(follow_closed) < follow_open:
        raise WaveformError(f"the closed top plate follows its pin by {follow_closed:g}")
    if closed <= opened:
        raise WaveformError(f"closing the top switch takes the pin from {opened:g} F to {closed:g} F")
    return (closed - opened) * follow_open / (follow_open - follow_closed)


def sampling_capacitance(figures):
    """Cs att of both sides; the smaller side, which gives more noise, is the stage's."""
    sides = [side_capacitance(figures[f"closed_{side}"], figures[f"open_{side}"],
                              figures[f"follow_closed_{side}"], figures[f"follow_open_{side}"])
             for side in ("p", "n")]
    positive, negative = sides
    if abs(positive - negative) > SIDE_AGREEMENT * max(sides):
        raise WaveformError(f"the sides give Cs att {positive:.4g} F and {negative:.4g} F")
    att = (figures["follow_open_p"] + figures["follow_open_n"]) / 2
    return min(sides), positive, negative, att


def trim_alters(code, vdd):
    if not 0 <= code < CODES:
        raise WaveformError(f"trim code {code} is outside 0 to {CODES - 1}")
    return "\n".join(f"alter vt{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(TRIM_BITS))


def ktc_noise(folder, header, netlist, code, vdd, temp_c):
    """Sampled kT/C noise of the CDAC at a trim code, from Cs att measured at the input pins."""
    deck = KTC_DECK.format(header=header, netlist=netlist, root=ROOT, code=code, vdd=vdd,
                           trim=trim_alters(code, vdd), frequency=AC_HZ)
    log = run_batch(deck, folder, "noise_ktc")
    temperature = analysis_temperature(log)
    if abs(temperature - temp_c) > 0.01:
        raise WaveformError(f"the deck ran at {temperature:g} C, not {temp_c:g} C")
    cs_att, positive, negative, att = sampling_capacitance(read_figures(log, KTC_FIGURES))
    return {
        "cs_att": cs_att,  # F, the smaller side
        "rms": ktc_rms(cs_att, temp_c),  # V, differential at the stage input
        "cs_att_p": positive,
        "cs_att_n": negative,
        "att": att,  # mean of the sides
        "temperature": temperature,
    }


def stage_noise(ktc_rms, amplifier_input_rms, att):
    """rms at the stage input of the sampled noise and the amplifier's, referred back through att."""
    if not 0 < att <= 1:
        raise WaveformError(f"attenuation {att:g} is outside (0, 1]")
    if ktc_rms < 0 or amplifier_input_rms < 0:
        raise WaveformError("a noise rms is negative")
    return math.sqrt(ktc_rms ** 2 + (amplifier_input_rms / att) ** 2)
