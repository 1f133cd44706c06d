import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import block_fits
import block_noise
import residue_check
import sndr
from path_deck import write_path_deck
from session import Session
from stage_gain import trim_pins
from thresholds import pwl
from waveform import WaveformError, command_environment, load

CODES = 8
TARGET_GAIN = 4.0
RAMP_POINTS = 32  # four per code, 1/8 and 3/8 of a code either side of its centre
PERIOD_S = 20e-9
BITS = [f"dout{k}" for k in range(1, CODES)]
COLUMNS = ["time", "clk", "vinp", "vinn", "vrefp", "vrefn", "voutp", "voutn"] + BITS
SINE_SAMPLES = 1024
SINE_CYCLES = 101
SINE_FULL_SCALE = 0.98  # of Vref, so the back end never clips
SEED = 1

# The trim code comes from the model's parameters, so the loaded deck takes it by alter
RUN = ["destroy all", "tran 20p {stop} 0 50p", "wrdata {record} {saved}"]

MODEL_SOURCES = ["model/hinres.sv", "benches/model_tb.sv", "rtl/sequencer.sv"]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


# RAMP

def ramp(vref):
    """32 inputs in rising order, at 9.375 and 28.125 mV either side of every code centre at Vref = 300 mV."""
    step = 2 * vref / RAMP_POINTS
    return [-vref + step * (index + 0.5) for index in range(RAMP_POINTS)]


# TRIM CODE

def model_gain(parameters, code):
    return parameters["alpha"] / ratio(parameters, code)


def ratio(parameters, code):
    return parameters["ratio0"] + sum(weight for bit, weight in enumerate(parameters["weights"]) if (code >> bit) & 1)


def nearest_code(parameters):
    """The trim code whose small-signal gain in the model is nearest 4."""
    return min(range(128), key=lambda code: abs(model_gain(parameters, code) / TARGET_GAIN - 1))


# TRANSISTORS

def transistor_ramp(session, folder, inputs, code, vdd):
    """Rows of residue_check for each ramp input; one lead conversion at the first input is not judged,
    because the latches leave the operating point undecided."""
    lead = [inputs[0]] + list(inputs)
    record = os.path.join(folder, "model_transistors.txt")
    if os.path.exists(record):
        os.remove(record)
    stop = f"{(len(lead) * PERIOD_S + 1e-9) * 1e9:.4g}n"
    saved = " ".join(f"v({name})" for name in COLUMNS[1:])
    session.run(trim_pins(code, vdd) + [line.format(stop=stop, record=record, saved=saved) for line in RUN])
    return residue_check.conversions(load(record, COLUMNS), vdd, len(inputs), start=PERIOD_S, bits=BITS)


def transistor_deck(folder, inputs):
    lead = [inputs[0]] + list(inputs)
    return write_path_deck(os.path.join(folder, "model_transistors.sp"), "stage along a ramp, for the model",
                           pwl(lead, 1), pwl(lead, -1), " ".join(f"v({name})" for name in COLUMNS[1:]))


# MODEL

def model_run(folder, parameters, code, stimulus, name, noise=0.0):
    """Run the model in Icarus on stimulus lines (vinp vinn vrefp vrefn) and return its record."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_VERILOG)
    values = {"ALPHA": parameters["alpha"], "BETA": parameters["beta"], "OFFSET": parameters["offset"],
              "OCM": parameters["ocm"], "RATIO0": parameters["ratio0"], "NOISE": noise,
              "VDD": parameters["vdd"]}
    values.update({f"WEIGHT{bit}": weight for bit, weight in enumerate(parameters["weights"])})
    overrides = [f"-Pmodel_tb.{key}={value:.12g}" for key, value in values.items()]
    overrides += [f"-Pmodel_tb.TRIM={code}", f"-Pmodel_tb.SEED={SEED}"]
    stimulus_path = os.path.join(folder, f"{name}_stimulus.txt")
    record_path = os.path.join(folder, f"{name}_record.txt")
    program = os.path.join(folder, f"{name}.vvp")
    with open(stimulus_path, "w") as handle:
        handle.write("\n".join(stimulus) + "\n")
    for path in (record_path, program):
        if os.path.exists(path):
            os.remove(path)
    commands = [["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "model_tb", "-o", program]
                + overrides + [os.path.join(kit, "primitives.v"), os.path.join(kit, "sky130_fd_sc_hd.v")]
                + [os.path.abspath(source) for source in MODEL_SOURCES],
                ["vvp", "-n", program, f"+stimulus={stimulus_path}", f"+record={record_path}"]]
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        for command in commands:
            try:
                code_returned = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
            except OSError as error:
                raise WaveformError(f"cannot start {command[0]}: {error}") from error
            if code_returned != 0:
                raise WaveformError(f"{command[0]} exited with {code_returned} (see {name}.log)")
    return read_record(record_path, len(stimulus))


def read_record(path, count):
    wave = load(path, ["vin", "vref", "code", "residue"])
    if len(wave["vin"]) != count:
        raise WaveformError(f"{path} holds {len(wave['vin'])} conversions, {count} expected")
    return [{"vin": float(vin), "vref": float(vref), "code": int(round(code)), "residue": float(residue)}
            for vin, vref, code, residue in zip(wave["vin"], wave["vref"], wave["code"], wave["residue"])]


def stimulus_lines(rows, vcm):
    """The differential input and reference that the transistors saw at their pins."""
    return [f"{vcm + row['vin'] / 2:.9f} {vcm - row['vin'] / 2:.9f} {vcm + row['vref'] / 2:.9f} "
            f"{vcm - row['vref'] / 2:.9f}" for row in rows]


# AGREEMENT

def agreement(transistors, model):
    """Worst residue difference in mV and the count of conversions whose codes differ."""
    if len(transistors) != len(model) or not transistors:
        raise WaveformError(f"{len(transistors)} transistor conversions against {len(model)} of the model")
    for stage, modelled in zip(transistors, model):
        if abs(stage["vin"] - modelled["vin"]) > 1e-6:
            raise WaveformError(f"the model converted {modelled['vin']:.6f} V where the stage had {stage['vin']:.6f} V")
    differences = [1e3 * abs(stage["residue"] - modelled["residue"]) for stage, modelled in zip(transistors, model)]
    codes = sum(1 for stage, modelled in zip(transistors, model) if stage["code"] != modelled["code"])
    return {"residue_error_mv": max(differences), "code_differences": codes}


def table(transistors, model):
    lines = ["  vin_mV  code model  residue_mV  model_mV  difference_mV"]
    for stage, modelled in zip(transistors, model):
        lines.append(f"{1e3 * stage['vin']:8.2f} {stage['code']:5d} {modelled['code']:5d} {1e3 * stage['residue']:11.3f}"
                     f" {1e3 * modelled['residue']:9.3f} {1e3 * (stage['residue'] - modelled['residue']):+14.3f}")
    return "\n".join(lines)


# BLOCK PARAMETERS

def block_parameters(folder, header, netlist, pool):
    amplifier = pool.submit(block_fits.amplifier, folder, header, netlist)
    trim = pool.submit(block_fits.trim_ratios, folder, header, netlist)
    noise = pool.submit(block_noise.amplifier_noise, folder, header, netlist)
    fitted = amplifier.result()
    arrays = trim.result()
    parameters = {"alpha": fitted["alpha"], "beta": fitted["beta"], "offset": fitted["offset"],
                  "ocm": fitted["ocm"], "square": fitted["square"], "ratio0": arrays["ratio0"],
                  "weights": list(arrays["weights"])}
    return parameters, noise.result()


def main():
    try:
        folder, vdd = command_environment("model")
    except WaveformError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    vref = float(os.environ.get("SIGNOFF_VREFP", "1.05")) - float(os.environ.get("SIGNOFF_VREFN", "0.75"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    inputs = ramp(vref)

    session = None
    try:
        # The stage loads while the blocks run
        session = Session(transistor_deck(folder, inputs), folder, os.path.join(folder, "model_transistors.log"))
        with ThreadPoolExecutor(max_workers=3) as pool:
            parameters, amplifier_noise = block_parameters(folder, header, netlist, pool)
            parameters["vdd"] = vdd
            code = nearest_code(parameters)
            sampled = pool.submit(block_noise.ktc_noise, folder, header, netlist, code, vdd, temp)
            transistors = transistor_ramp(session, folder, inputs, code, vdd)
            ktc = sampled.result()
        session.close()
        session = None

        att = 1 / ratio(parameters, code)
        noise = block_noise.stage_noise(ktc["rms"], amplifier_noise["input_rms"], att)
        model = model_run(folder, parameters, code, stimulus_lines(transistors, vcm), "model_ramp")
        result = agreement(transistors, model)

        amplitude = SINE_FULL_SCALE * vref
        sine = sndr.sine_stimulus(SINE_SAMPLES, SINE_CYCLES, amplitude, vcm, vcm + vref / 2, vcm - vref / 2)
        converted = model_run(folder, parameters, code, sine, "model_sine", noise=noise)
        output = sndr.reconstruct([row["code"] for row in converted], [row["residue"] for row in converted], vref)
        result["sndr_db"] = sndr.sndr_db(output, SINE_CYCLES)
    except WaveformError as error:
        if session is not None:
            session.kill()
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(table(transistors, model))
    print(f"trim_code = {code}")
    print(f"gain = {model_gain(parameters, code):.6g}")
    print(f"alpha = {parameters['alpha']:.6g}")
    print(f"beta_alpha = {parameters['beta'] / parameters['alpha']:.6g}")
    print(f"offset_mv = {1e3 * parameters['offset']:.6g}")
    print(f"ocm_v = {parameters['ocm']:.6g}")
    print(f"ktc_noise_uv = {1e6 * ktc['rms']:.4g}")
    print(f"amplifier_noise_uv = {1e6 * amplifier_noise['input_rms']:.4g}")
    print(f"noise_uv = {1e6 * noise:.4g}")
    print("The noise is an estimate from .noise of the amplifier and the sampled kT/C, because ngspice has no "
          "periodic noise analysis.")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
