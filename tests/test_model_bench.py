import pytest

import model
from waveform import WaveformError

VREF = 0.3


def test_ramp_stands_off_every_threshold():
    points = model.ramp(VREF)
    assert len(points) == 32
    assert points[0] == pytest.approx(-0.290625)
    assert points[1] == pytest.approx(-0.271875)
    assert points[-1] == pytest.approx(0.290625)
    thresholds = [(k - 4) * VREF / 4 for k in range(1, 8)]
    assert min(abs(point - threshold) for point in points for threshold in thresholds) == pytest.approx(0.009375)
    # Four points a code: 9.375 and 28.125 mV either side of each centre
    centre = (5 - 3.5) * VREF / 4
    assert sorted(round(1e3 * (point - centre), 3) for point in points if abs(point - centre) < 0.0375) == \
        [-28.125, -9.375, 9.375, 28.125]


def parameters(alpha=5.2, ratio0=1.25, weights=(0.0025, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16)):
    return {"alpha": alpha, "ratio0": ratio0, "weights": list(weights)}


def test_gain_follows_the_set_bits():
    fitted = parameters()
    assert model.model_gain(fitted, 0) == pytest.approx(5.2 / 1.25)
    assert model.model_gain(fitted, 64) == pytest.approx(5.2 / 1.41)
    assert model.model_gain(fitted, 1) == pytest.approx(5.2 / 1.2525)


def test_nearest_code_from_either_side():
    # 5.2 / (1.25 + 0.0025 k) = 4 at k = 20 exactly; shift it so the nearest lies above and then below
    assert model.nearest_code(parameters(ratio0=1.25 + 0.0025 * 0.4)) == 20
    assert model.nearest_code(parameters(ratio0=1.25 - 0.0025 * 0.4)) == 20
    assert model.nearest_code(parameters(ratio0=1.25 + 0.0025 * 0.6)) == 19
    assert model.nearest_code(parameters(ratio0=1.25 - 0.0025 * 0.6)) == 21


def rows(values, codes=None):
    codes = codes or [4] * len(values)
    return [{"vin": 0.01 * index, "vref": VREF, "code": code, "residue": value}
            for index, (value, code) in enumerate(zip(values, codes))]


def test_agreement_known_answer():
    result = model.agreement(rows([0.1, -0.05, 0.02]), rows([0.1005, -0.0512, 0.02]))
    assert result["residue_error_mv"] == pytest.approx(1.2)
    assert result["code_differences"] == 0


def test_worst_difference_in_either_order():
    first = model.agreement(rows([0.1, 0.1]), rows([0.1003, 0.0991]))
    second = model.agreement(rows([0.1, 0.1]), rows([0.0991, 0.1003]))
    assert first["residue_error_mv"] == pytest.approx(0.9)
    assert second["residue_error_mv"] == pytest.approx(0.9)


def test_code_differences_are_counted():
    result = model.agreement(rows([0.1, 0.1, 0.1], codes=[4, 5, 6]), rows([0.1, 0.1, 0.1], codes=[4, 4, 7]))
    assert result["code_differences"] == 2


def test_mismatched_records_fail():
    with pytest.raises(WaveformError):
        model.agreement(rows([0.1, 0.1]), rows([0.1]))
    with pytest.raises(WaveformError):
        model.agreement([], [])
    shifted = rows([0.1, 0.1])
    shifted[1]["vin"] += 1e-4
    with pytest.raises(WaveformError, match="converted"):
        model.agreement(rows([0.1, 0.1]), shifted)


def test_stimulus_keeps_the_pin_differences():
    line = model.stimulus_lines([{"vin": 0.1234567, "vref": 0.2996}], 0.9)[0]
    vinp, vinn, vrefp, vrefn = (float(value) for value in line.split())
    assert vinp - vinn == pytest.approx(0.1234567, abs=1e-9)
    assert vrefp - vrefn == pytest.approx(0.2996, abs=1e-9)


def test_record_must_be_complete_and_numeric(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("vin vref code residue\n0.01 0.3 4 0.02\n0.02 0.3 4 0.06\n")
    assert [row["code"] for row in model.read_record(str(path), 2)] == [4, 4]
    with pytest.raises(WaveformError):
        model.read_record(str(path), 3)
    path.write_text("vin vref code residue\n0.01 0.3 4 0.02\n0.02 0.3 four 0.06\n")
    with pytest.raises(WaveformError):
        model.read_record(str(path), 2)
    with pytest.raises(WaveformError):
        model.read_record(str(tmp_path / "none.txt"), 2)
