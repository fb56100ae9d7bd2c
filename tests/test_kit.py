import re
import subprocess
from pathlib import Path

import pytest

from odspreadbench import kit, spice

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


# static copies for method c

def _static_deck(folder, models, device, edges):
    # a gate ramp up and down with the drain held at 0.9 V; the static copy and, beside it, the DC operating point at the same gate
    rows = [f".include \"{path}\"" for path in models]
    measures = []
    for label, time in edges.items():
        measures += [f"meas tran drain_{label} find i(vd) at={time}", f"meas tran gate_{label} find i(vg) at={time}"]
    text = "\n".join([
        "* static copy against the dc current",
        *rows,
        ".temp 25",
        "vd d 0 0.9",
        "vg g 0 pwl(0 0 100p 1.8 200p 1.8 300p 0)",
        f"xn d g 0 0 {device} w=0.65 l=0.15",
        ".control",
        "set numdgt=12",
        "tran 0.1p 300p 0 0.1p",
        *measures,
        "alter vg dc = 0.9",
        "op",
        "let dc = i(vd)",
        "print dc",
        ".endc",
        ".end",
    ])
    names = [f"{kind}_{label}" for label in edges for kind in ("drain", "gate")] + ["dc"]
    [values] = spice.run([spice.Job(f"static copy {device}", text, (), tuple(names))], folder, workers=1, quiet=True)
    return values


def test_static_copy_carries_the_dc_current_and_no_charge(tmp_path):
    models = kit.write_models(tmp_path / "models")
    edges = {"rising": "50p", "falling": "250p"}
    static = _static_deck(tmp_path / "static", (models["nominal"], models["static"]), kit.static_name("sky130_fd_pr__nfet_01v8"), edges)
    plain = _static_deck(tmp_path / "plain", (models["nominal"],), "sky130_fd_pr__nfet_01v8", edges)

    # the gate passes 0.9 V at 50 ps on the way up and at 250 ps on the way down, at 18 V/ns. by hand the kit's own
    # device charges a gate of the order of C'ox W L = 8.32e-3 F/m^2 * 0.65e-6 m * 0.15e-6 m = 0.81 fF, 14.6 uA at
    # 18 V/ns; measured 14.6 uA on both edges. the static copy draws none
    assert abs(plain["gate_rising"]) > 3e-6
    for label in edges:
        assert static[f"gate_{label}"] == 0.0
    assert static["dc"] == pytest.approx(plain["dc"], rel=1e-12)

    # on both edges the static copy's drain current is the dc current; measured 4.2e-5 and 3.9e-5 below it, the seven
    # digits that meas prints. the kit's own device is 28.0 % low on the rising edge, as its drain gives up charge to
    # the forming channel, and 28.1 % high on the falling one
    for label in edges:
        assert static[f"drain_{label}"] == pytest.approx(static["dc"], rel=2e-4), label
    assert plain["drain_rising"] / plain["dc"] < 0.9 and plain["drain_falling"] / plain["dc"] > 1.1


def test_static_models_refuse_a_model_without_xpart():
    text = kit.pruned_models()
    index = text.index("xpart = 0")
    with pytest.raises(kit.KitError, match=r"47 of 48 models give xpart"):
        kit.static_models(text[:index] + "xpartial = 0" + text[index + len("xpart = 0"):])


def test_static_models_refuse_a_model_without_a_capacitance():
    text = kit.pruned_models()
    index = text.index("cgdo")
    with pytest.raises(kit.KitError, match=r"47 of 48 models give cgdo"):
        kit.static_models(text[:index] + "kgdo" + text[index + len("cgdo"):])


def test_static_models_refuse_a_text_without_the_device():
    text = kit.pruned_models().replace(".subckt  sky130_fd_pr__pfet_01v8 ", ".subckt  sky130_fd_pr__pfet_01v9 ")
    with pytest.raises(kit.KitError, match=r"sky130_fd_pr__pfet_01v8 is defined 0 times"):
        kit.static_models(text)


@pytest.mark.parametrize("switch", ["igcmod", "trnqsmod"])
def test_static_models_refuse_a_model_with_a_charge_or_tunnelling_switch_on(switch):
    text = kit.pruned_models()
    index = text.index(f"{switch} = 0")
    with pytest.raises(kit.KitError, match=rf"{switch} is not 0 in every one of its 48 models"):
        kit.static_models(text[:index] + f"{switch} = 1" + text[index + len(switch) + 4:])


def test_static_models_zero_a_drain_junction_capacitance_that_a_model_gives():
    text = kit.pruned_models()
    index = text.index("cjs = ")
    static = kit.static_models(text[:index] + "cjd = 0.0011 " + text[index:])
    assert "cjd = 0.0011" not in static and "cjd = 0 " in static


def test_static_models_refuse_a_device_whose_threshold_the_twin_cannot_move():
    text = kit.pruned_models().replace("(sw_vth0_sky130_fd_pr__pfet_01v8+", "(sw_vth0_sky130_fd_pr__pfet_01v8_other+")
    with pytest.raises(kit.KitError, match=r"sky130_fd_pr__pfet_01v8's subcircuit does not use sw_vth0_sky130_fd_pr__pfet_01v8,"):
        kit.static_models(text)
