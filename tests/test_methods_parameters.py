from pathlib import Path

import pytest

from odspreadbench.device import flow as device_flow
from odspreadbench.methods import parameters

CASES = Path(__file__).resolve().parent / "cases" / "mismatch"


def test_threshold_read_in_volt_micrometre():
    values = parameters.read_threshold(CASES, Path("device_report.toml"))
    assert values == {"nfet_01v8": pytest.approx(0.01098, rel=1e-12), "pfet_01v8": pytest.approx(0.00578, rel=1e-12)}


@pytest.mark.parametrize("name, message", [
    ("absent.toml", "absent.toml are missing"),
    ("garbled.toml", "a_vt of nfet_01v8 is not a number: '10.9x8'"),
    ("repeated.toml", "device nfet_01v8 has two threshold entries"),
    ("no_device.toml", "threshold entry 1 names no device"),
])
def test_bad_threshold_file_fails(name, message):
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.read_threshold(CASES, Path(name))


def test_written_parameters_read_back(tmp_path):
    fitted = {
        "threshold": {
            "nfet_01v8": {"extracted": {"a_vt": 1.098e-8, "low": 1.06e-8, "high": 1.13e-8}, "geometries": ["nfet_01v8 0.42x0.15"]},
            "pfet_01v8": {"extracted": {"a_vt": 5.78e-9, "low": 5.6e-9, "high": 5.9e-9}, "geometries": ["pfet_01v8 1x0.15"]},
        },
        "current_factor": {"types": {"nfet_01v8": {"b_isq": 1.2e-8}, "pfet_01v8": {"b_isq": 0.0}}},
        "impurities": [{"cell": True, "geometry": "nfet_01v8 0.42x0.15", "n_oi_cm2": 5.2e13},
                       {"cell": False, "geometry": "nfet_01v8 5x4", "n_oi_cm2": 1e13}],
    }
    text = device_flow.mismatch_text(fitted, "a test")
    (tmp_path / "mismatch.toml").write_text(text)

    # 1.098e-8 V m is 10.98 mV um in the file and 0.01098 V um once read
    assert "a_vt = 10.98\n" in text
    values = parameters.read_threshold(tmp_path, Path("mismatch.toml"))
    assert values["nfet_01v8"] == pytest.approx(0.01098, rel=1e-9)
    assert values["pfet_01v8"] == pytest.approx(0.00578, rel=1e-9)
    assert '[[current_factor]]\ndevice = "nfet_01v8"\nb_isq = 1.2\n' in text and "\nw = 5\n" not in text


def test_device_type_refuses_a_foreign_model():
    assert parameters.device_type("sky130_fd_pr__nfet_01v8") == "nfet_01v8"
    with pytest.raises(parameters.ParameterError, match="nokit_nfet"):
        parameters.device_type("nokit_nfet")
