import os
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

import sndr

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "benches" / "model_tb.sv", ROOT / "model" / "hinres.sv", ROOT / "rtl" / "sequencer.sv"]

VCM = 0.9
VREFP = 1.05
VREFN = 0.75
VREF = VREFP - VREFN
STEP = VREF / 4

IDEAL = {"ALPHA": 5.2, "RATIO0": 1.3, "BETA": 0.0, "OFFSET": 0.0, "NOISE": 0.0, "TRIM": 0}


def kit_sources():
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def build(folder, **parameters):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "model_tb.vvp"
    overrides = [f"-Pmodel_tb.{name}={value!r}" for name, value in parameters.items()]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *overrides, "-o", str(program)]
    finished = subprocess.run(command + [str(path) for path in SOURCES + kit_sources()], capture_output=True, text=True)
    assert finished.returncode == 0, finished.stderr
    return program


def simulate(program, text, name="run"):
    stimulus = program.parent / f"{name}_stimulus.txt"
    record = program.parent / f"{name}_record.txt"
    stimulus.write_text(text)
    finished = subprocess.run(
        ["vvp", "-n", str(program), f"+stimulus={stimulus}", f"+record={record}"],
        capture_output=True, text=True, timeout=60,
    )
    return finished, record


def run(program, vin, name="run"):
    text = "".join(f"{VCM + v / 2:.9e} {VCM - v / 2:.9e} {VREFP} {VREFN}\n" for v in vin)
    finished, record = simulate(program, text, name)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    return sndr.read_record(record)


def ideal_code(vin):
    return sum((np.asarray(vin) > (k - 4) * STEP).astype(int) for k in range(1, 8))


def dac(code):
    return (code - 3.5) * STEP


# 4 points per code, 9.375 and 28.125 mV either side of the code centre
CENTRES = dac(np.arange(8))
RAMP = np.sort(np.concatenate([CENTRES + offset for offset in (-0.028125, -0.009375, 0.009375, 0.028125)]))


@pytest.fixture(scope="module")
def ideal_model(tmp_path_factory):
    return build(tmp_path_factory.mktemp("ideal"), **IDEAL)


# IDEAL STAGE

def test_ramp_codes_and_residues(ideal_model):
    record = run(ideal_model, RAMP)
    assert len(record["vin"]) == len(RAMP) == 32
    assert np.allclose(record["vin"], RAMP, rtol=0, atol=1e-9)
    assert np.allclose(record["vref"], VREF, rtol=0, atol=1e-9)

    code = record["code"].astype(int)
    assert list(code) == list(ideal_code(RAMP))
    assert list(code) == [index // 4 for index in range(32)]
    assert np.allclose(record["residue"], 4 * (RAMP - dac(code)), rtol=0, atol=1e-6)


def test_residue_sign(ideal_model):
    record = run(ideal_model, RAMP)
    above = RAMP > CENTRES[record["code"].astype(int)]
    assert np.all(record["residue"][above] > 0.03)
    assert np.all(record["residue"][~above] < -0.03)


def test_record_header_and_length(ideal_model):
    vin = np.linspace(-0.29, 0.29, 7)
    finished, record = simulate(ideal_model, "".join(f"{VCM + v / 2} {VCM - v / 2} {VREFP} {VREFN}\n" for v in vin))
    assert finished.returncode == 0
    lines = record.read_text().splitlines()
    assert lines[0].split() == ["vin", "vref", "code", "residue"]
    assert len(lines) == 1 + len(vin)


# TRIM BIT ORDER
# att = 1 / (1.3 + WEIGHT0) at code 1 and 1 / (1.3 + WEIGHT6) at code 64

def test_trim_bits(tmp_path):
    weights = {"WEIGHT0": 0.01, "WEIGHT6": 0.5}
    vin = np.array([0.0375 + 0.028125, -0.0375 - 0.028125])
    low_bit = run(build(tmp_path / "code1", **IDEAL | weights | {"TRIM": 1}), vin)
    high_bit = run(build(tmp_path / "code64", **IDEAL | weights | {"TRIM": 64}), vin)

    assert np.allclose(low_bit["residue"], 5.2 / 1.31 * np.array([0.028125, -0.028125]), rtol=0, atol=1e-6)
    assert np.allclose(high_bit["residue"], 5.2 / 1.8 * np.array([0.028125, -0.028125]), rtol=0, atol=1e-6)
    assert np.allclose(high_bit["residue"] / low_bit["residue"], 1.31 / 1.8, rtol=1e-6)


# AMPLIFIER CUBIC AND OFFSET

def test_cubic_and_offset(tmp_path):
    alpha, beta, offset = 5.2, -20.0, 0.005
    model = build(tmp_path, **IDEAL | {"BETA": beta, "OFFSET": offset})
    vin = np.array([0.0375 + 0.028125, -0.0375 - 0.028125])
    record = run(model, vin)

    x = (vin - dac(ideal_code(vin))) / 1.3 - offset
    expected = alpha * x + beta * x**3
    assert np.allclose(record["residue"], expected, rtol=0, atol=1e-9)
    assert expected[0] > 0 > expected[1]

    # The cubic term is 90 and 380 uV here, far above the tolerance.
    assert np.all(np.abs(beta * x**3) > 5e-5)


# NOISE
# With ALPHA / RATIO0 = 4 the residue carries four times the input-referred noise.

def test_noise(tmp_path):
    noise = 0.001
    model = build(tmp_path, **IDEAL | {"NOISE": noise, "SEED": 11})
    vin = np.tile(RAMP, 10)

    first = run(model, vin, "first")
    second = run(model, vin, "second")
    assert np.array_equal(first["residue"], second["residue"])
    assert len(first["residue"]) == len(vin) == 320

    assert list(first["code"].astype(int)) == list(ideal_code(vin))
    error = first["residue"] - 4 * (vin - dac(ideal_code(vin)))
    assert np.sqrt(np.mean(error**2)) == pytest.approx(4 * noise, rel=0.15)

    other = run(build(tmp_path / "other", **IDEAL | {"NOISE": noise, "SEED": 12}), vin)
    assert not np.array_equal(first["residue"], other["residue"])


# BAD STIMULUS

def test_missing_stimulus_fails(ideal_model, tmp_path):
    finished = subprocess.run(
        ["vvp", "-n", str(ideal_model), f"+stimulus={tmp_path / 'absent.txt'}", f"+record={tmp_path / 'record.txt'}"],
        capture_output=True, text=True, timeout=60,
    )
    assert finished.returncode != 0


@pytest.mark.parametrize(
    "text",
    [
        "",
        "0.9 0.9 1.05\n",
        "0.9 0.9 1.05 0.75 0.1\n",
        "0.9 0.9 1.05 0.75\n0.9 0.9 1.05 volts\n",
        "0.9 0.9 1.05 0.75\n\n0.9 0.9 1.05 0.75\n",
        "nan 0.9 1.05 0.75\n",
    ],
    ids=["empty", "three", "five", "text", "blank", "nan"],
)
def test_garbled_stimulus_fails(ideal_model, text):
    finished, record = simulate(ideal_model, text, "garbled")
    assert finished.returncode != 0
    assert "FATAL" in finished.stdout + finished.stderr
