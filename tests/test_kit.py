import re
import subprocess
from pathlib import Path

import pytest

from odspreadbench import kit

CASES = Path(__file__).parent / "cases"


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.kit_dir()


def test_wrong_kit_name():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_dir("nokit")


def test_pdk_root_not_a_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "absent"))
    with pytest.raises(kit.KitError, match="not a folder"):
        kit.kit_dir()


def test_header_of_the_tt_liberty():
    header = kit.read_header(kit.liberty_path())
    assert header.voltage == 1.8 and header.temperature == 25
    assert header.time_scale == pytest.approx(1e-9)
    assert header.capacitance_scale == pytest.approx(1e-12)
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 20
    assert header.thresholds["slew_upper_threshold_pct_fall"] == 80
    assert header.thresholds["input_threshold_pct_rise"] == 50


def test_garbled_header_fails():
    with pytest.raises(kit.KitError):
        kit.read_header(CASES / "garbled_header.lib")


def test_twin_grid_and_area():
    slews, loads = kit.twin_grid(kit.liberty_path(), "sky130_fd_sc_hd__inv_1")
    assert len(slews) == 7 and len(loads) == 7
    assert slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert all(a < b for a, b in zip(loads, loads[1:]))
    assert kit.twin_area("sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72)
    with pytest.raises(kit.KitError):
        kit.twin_area("nokit_cell")


def test_unit_scale_rejects_other_units():
    with pytest.raises(kit.KitError):
        kit._unit_scale("1V", "s")


# pruned against combined: the same draws and currents

DECK = """* pruned against combined
{include}
.option seed={seed}
.temp 25
vd d 0 1.8
vg g 0 0.9
xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp d g 0 0 sky130_fd_pr__pfet_01v8 w=1 l=0.15
.control
op
let dn = @m.xn.msky130_fd_pr__nfet_01v8[delvto]
let dp = @m.xp.msky130_fd_pr__pfet_01v8[delvto]
let id = i(vd)
print dn dp id
.endc
.end
"""


def _operating_point(folder: Path, include: str, seed: int) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(DECK.format(include=include, seed=seed))
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True).stdout
    values = dict(re.findall(r"^(dn|dp|id)\s*=\s*(\S+)", output, re.MULTILINE))
    assert set(values) == {"dn", "dp", "id"}, output[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_pruned_models_match_the_combined_library(tmp_path):
    models = kit.write_models(tmp_path / "models")
    combined = kit.combined_dir() / "sky130.lib.spice"
    for seed in (1, 7):
        pruned = _operating_point(tmp_path / f"pruned{seed}", f'.include "{models["mismatch"]}"', seed)
        full = _operating_point(tmp_path / f"full{seed}", f'.lib "{combined}" tt_mm', seed)
        assert pruned["dn"] != 0 and pruned["dp"] != 0
        for name in ("dn", "dp", "id"):
            assert pruned[name] == pytest.approx(full[name], rel=1e-6), (seed, name)
