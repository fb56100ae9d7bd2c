import copy
import json
import math
import shutil
from pathlib import Path

import pytest

from odspreadbench import characterise, flow, kit, spice, verify
from odspreadbench.characterise import Corner, Point
from odspreadbench.corners import supply
from odspreadbench.device import acm, extract

ROOT = Path(__file__).resolve().parent.parent
NFET, PFET = supply.DEVICES
MIDDLE = Point(0.122474, 0.00952062)
LOW = Corner("tt_025C_0v75", "tt", 0.75, 25.0)

# saturation parameters of the two inverter devices in build/device/parameters.json, from make device on dc2b14d
FITTED = {
    NFET: {"vt0": 0.6764258929042786, "slope": 1.459295894572627, "specific_current": 6.836963703141934e-07},
    PFET: {"vt0": 0.6572980078240052, "slope": 2.5612419765301264, "specific_current": 1.2287316888146633e-06},
}
FITTED_PHI_T = 0.02569257912108585

# level 10 sits at sqrt(11) - 2 + ln(sqrt(11) - 1) = 1.316625 + 0.840110 = 2.156735 in units of n phi_t above V_T0
AT_LIMIT = 2.156735


def entry(vt0, slope, specific_current=1e-6, phi_t=0.025):
    return {"temperature": 25.0, "phi_t": phi_t,
            "regions": {"saturation": {"vt0": vt0, "slope": slope, "specific_current": specific_current},
                        "linear": {"vt0": vt0 + 0.05, "slope": slope, "specific_current": specific_current / 2}}}


def made_up(nfet=(0.636507, 1.5), pfet=(0.62, 2.0)):
    return {NFET: entry(*nfet), PFET: entry(*pfet)}


def fitted():
    return {key: entry(values["vt0"], values["slope"], values["specific_current"], FITTED_PHI_T) for key, values in FITTED.items()}


def at_boundary(boundary, slope, phi_t=0.025):
    # v_t0 that puts level 10 at this supply
    return boundary - slope * phi_t * float(acm.potential_from_level(10.0))


# choice on the fit

def test_choice_by_hand():
    # nfet: n phi_t = 1.5 x 0.025 = 0.0375 V, level 10 at 0.636507 + 0.0375 x 2.156735 = 0.717385 V
    # pfet: n phi_t = 2.0 x 0.025 = 0.05 V, level 10 at 0.62 + 0.05 x 2.156735 = 0.727837 V
    # so the nfet decides and 0.71 V is the highest multiple of 10 mV below 0.717385 V
    assert 0.636507 + 0.0375 * AT_LIMIT == pytest.approx(0.717385, abs=1e-6)
    choice = supply.choose_supply(made_up())
    assert choice["supply"] == 0.71 and choice["next"] == 0.72
    assert choice["deciding"] == [NFET]

    # at 0.71 V the nfet's potential is (0.71 - 0.636507) / 0.0375 = 1.959813 and at 0.70 V it is
    # 1.693147 = 1 + ln 2, which is q = 2 and level q (q + 2) = 8
    levels = choice["levels"][NFET]
    assert float(acm.potential_from_level(levels["supply"])) == pytest.approx(1.959813, abs=1e-6)
    assert 9.0 < levels["supply"] < 10.0 <= levels["next"]
    assert supply.forward_level(supply.device_parameters(made_up(), NFET), 0.70) == pytest.approx(8.0, rel=1e-5)

    # the pfet at 0.71 V: (0.71 - 0.62) / 0.05 = 1.8, below its limit potential
    assert float(acm.potential_from_level(choice["levels"][PFET]["supply"])) == pytest.approx(1.8, abs=1e-9)
    assert choice["levels"][PFET]["next"] < 10.0


@pytest.mark.parametrize("first, second", [(NFET, PFET), (PFET, NFET)])
def test_just_past_the_limit_in_either_device(first, second):
    # one device reaches level 10 a microvolt below 0.72 V, the other a microvolt above
    parameters = {first: entry(at_boundary(0.72 - 1e-6, 1.5), 1.5), second: entry(at_boundary(0.72 + 1e-6, 1.5), 1.5)}
    choice = supply.choose_supply(parameters)
    assert choice["supply"] == 0.71 and choice["deciding"] == [first]
    assert choice["levels"][second]["next"] < 10.0

    both = {first: entry(at_boundary(0.72 + 1e-6, 1.5), 1.5), second: entry(at_boundary(0.72 + 2e-6, 1.5), 1.5)}
    choice = supply.choose_supply(both)
    assert choice["supply"] == 0.72
    assert sorted(choice["deciding"]) == sorted([first, second])
    assert all(level["supply"] < 10.0 <= level["next"] for level in choice["levels"].values())


def test_limit_and_step_are_arguments():
    # level 8 of the nfet sits at 0.636507 + 0.0375 x 1.693147 = 0.70000002 V, 20 nV past 0.70 V,
    # and the pfet's at 0.62 + 0.05 x 1.693147 = 0.70466 V, so 0.70 V holds and 0.705 V does not
    choice = supply.choose_supply(made_up(), limit=8.0, step=0.005)
    assert choice["supply"] == 0.7 and choice["next"] == 0.705
    assert choice["levels"][NFET]["supply"] == pytest.approx(8.0, rel=1e-6)
    assert choice["levels"][NFET]["supply"] < 8.0
    assert sorted(choice["deciding"]) == sorted([NFET, PFET])


def mutate(path, value):
    parameters = made_up()
    target = parameters
    for key in path[:-1]:
        target = target[key]
    if value is None:
        del target[path[-1]]
    else:
        target[path[-1]] = value
    return parameters


@pytest.mark.parametrize("path, value, message", [
    ((PFET,), None, "no entry for pfet_01v8"),
    ((NFET, "regions"), None, "no saturation region"),
    ((NFET, "regions", "saturation"), None, "no saturation region"),
    ((NFET, "regions", "saturation", "vt0"), "0.6", "vt0 is not a finite number"),
    ((NFET, "regions", "saturation", "slope"), -1.5, "slope must be positive"),
    ((PFET, "regions", "saturation", "specific_current"), math.nan, "specific_current is not a finite number"),
    ((PFET, "regions", "saturation", "slope"), None, "slope is not a finite number"),
    ((NFET, "phi_t"), 0.0, "phi_t must be positive"),
    ((NFET, "temperature"), 27.0, "fitted at 27 C"),
])
def test_garbled_or_missing_parameters_fail(path, value, message):
    with pytest.raises(supply.SupplyError, match=message):
        supply.choose_supply(mutate(path, value))


@pytest.mark.parametrize("field, value, message", [
    ("vt0", 5.0, "vt0 of 5 V lies outside the supply range"),
    ("vt0", 1.8, "vt0 of 1.8 V lies outside the supply range"),
    ("vt0", 0.0, "vt0 of 0 V lies outside the supply range"),
    ("vt0", -0.4, "vt0 of -0.4 V lies outside the supply range"),
    ("slope", 0.9999, "slope factor 0.9999 is below 1"),
])
def test_implausible_parameters_fail(field, value, message):
    for key in (NFET, PFET):
        with pytest.raises(supply.SupplyError, match=f"parameters of {key}: saturation {message}"):
            supply.choose_supply(mutate((key, "regions", "saturation", field), value))


def test_parameters_just_inside_their_bounds_read():
    assert supply.device_parameters(mutate((NFET, "regions", "saturation", "vt0"), 1.7999), NFET)["vt0"] == 1.7999
    assert supply.device_parameters(mutate((PFET, "regions", "saturation", "slope"), 1.0), PFET)["slope"] == 1.0


def test_other_garbled_input_fails():
    with pytest.raises(supply.SupplyError, match="must be the dict"):
        supply.choose_supply([made_up()])
    with pytest.raises(supply.SupplyError, match="limit must be positive"):
        supply.choose_supply(made_up(), limit=0.0)

    # a threshold above 0 V and n of 1 or more put level 10 above 0.054 V, so only a coarse step finds no supply
    with pytest.raises(supply.SupplyError, match="no supply of at least 1 V"):
        supply.choose_supply(made_up(), step=1.0)


def test_inverter_netlist_holds_the_devices():
    netlist = (ROOT / "cells" / f"{supply.INVERTER}.spice").read_text()
    assert "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in netlist
    assert "sky130_fd_pr__pfet_01v8 w=1 l=0.15" in netlist


# direct runs

@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("supply")
    kit.write_models(folder / "models", "tt")
    return folder, "models/tt_nominal.spice"


def test_direct_level_is_current_over_specific_current(models):
    root, nominal = models
    parameters = fitted()
    jobs = [supply.device_job(key, [0.75], nominal) for key in supply.DEVICES]
    for key, job, values in zip(supply.DEVICES, jobs, spice.run(jobs, root, workers=2, quiet=True)):
        device = supply.device_parameters(parameters, key)
        [row] = supply.direct_levels(values, job, device, [0.75])

        # solving i_f - i_r = I_D / I_S with the fit's i_r gives the same i_f, since i_r is near 1e-11
        forward, reverse = extract.measured_levels(row["current"], 0.75, device["vt0"], device["slope"], device["specific_current"], device["phi_t"])
        assert row["level"] == pytest.approx(forward, rel=1e-9)
        assert reverse < 1e-9 and row["reverse"] < 1e-9

        # with the drain at 1.8 V, where the parameters were fitted, the direct level meets the fitted one
        # (measured 1.04 of it for the nfet and 0.97 for the pfet)
        assert row["level_sweep"] == pytest.approx(supply.forward_level(device, 0.75), rel=0.06)

        # with the drain at the supply the level is lower (measured 0.56 and 0.31 of the fit)
        assert row["level"] < 0.7 * supply.forward_level(device, 0.75)


def test_direct_run_steps_down_and_reports_it(models):
    root, nominal = models
    parameters = fitted()

    # a third of the fitted I_S triples each direct nfet level, 5.13 at 0.75 V to 15.4
    parameters[NFET]["regions"]["saturation"]["specific_current"] /= 3
    choice = supply.choose_supply(parameters)
    assert choice["supply"] == 0.75
    confirmed = supply.confirm(root, parameters, choice, nominal, 2)
    assert confirmed["supply"] < 0.75
    assert confirmed["direct"][NFET]["supply"]["level"] < 10.0 <= confirmed["direct"][NFET]["next"]["level"]
    assert [row["supply"] for row in confirmed["disagreements"]] == [round(0.75 - 0.01 * index, 9) for index in range(len(confirmed["disagreements"]))]
    assert all(set(row["devices"]) == {NFET} and row["devices"][NFET] >= 10.0 for row in confirmed["disagreements"])


def test_direct_run_never_takes_a_default(models, monkeypatch):
    root, nominal = models
    parameters = fitted()
    parameters[PFET]["regions"]["saturation"]["specific_current"] = 1e-12
    monkeypatch.setattr(supply, "STEPS_DOWN", 2)
    with pytest.raises(supply.SupplyError, match="through 3 steps down"):
        supply.confirm(root, parameters, supply.choose_supply(parameters), nominal, 2)


def test_missing_current_fails():
    job = supply.device_job(NFET, [0.75], "models/tt_nominal.spice")
    device = supply.device_parameters(fitted(), NFET)
    with pytest.raises(supply.SupplyError, match="not a positive number"):
        supply.direct_levels({"current_supply_0": 1e-6}, job, device, [0.75])
    with pytest.raises(supply.SupplyError, match="not a positive number"):
        supply.direct_levels({"current_supply_0": -1e-6, "current_sweep_0": 1e-6}, job, device, [0.75])


# corner name and file

@pytest.mark.parametrize("volts, name", [(0.72, "tt_025C_0v72"), (0.7, "tt_025C_0v70"), (1.8, "tt_025C_1v80"), (0.75, "tt_025C_0v75")])
def test_corner_name(volts, name):
    assert supply.corner_name(volts) == name


@pytest.mark.parametrize("volts", [0.725, 0.0, -0.72, 10.0])
def test_corner_name_refuses_other_supplies(volts):
    with pytest.raises(supply.SupplyError):
        supply.corner_name(volts)


def corners(slews=(0.19, 2.3, 28.5)):
    return [
        {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temperature": 25.0, "slews": "twin", "loads": "twin", "kit_liberty": True, "built": True},
        {"name": "tt_025C_0v72", "process": "tt", "vdd": 0.72, "temperature": 25.0, "slews": list(slews), "loads": "twin",
         "kit_liberty": False, "built": False, "reason": supply.RELEASE, "ratio_cell": supply.INVERTER, "ratio_slew": 0.122474,
         "ratio_load": 0.00952062, "delay": 1.9, "delay_1v80": 0.1, "delay_ratio": 19.0},
    ]


def test_corner_file_round_trips(tmp_path):
    written = corners()
    path = supply.write_corners(tmp_path / "corners.toml", written, {"tt_025C_0v72.slews": ["the 1.8 V axis times delay_ratio"]})
    assert supply.read_corners(path) == written
    text = path.read_text()
    assert text.startswith("# written by odspreadbench.corners.supply")
    assert "# the 1.8 V axis times delay_ratio\nslews = [0.19, 2.3, 28.5]" in text


@pytest.mark.parametrize("change, message", [
    ((1, "vdd", 0.73), "has vdd 0.73"),
    ((1, "reason", None), "gives no reason"),
    ((1, "slews", [0.19, 0.19, 28.5]), "rise strictly"),
    ((1, "slews", [0.19, "2.3"]), "not a positive number"),
    ((0, "loads", "kit"), "must be \"twin\""),
    ((0, "built", "yes"), "no built"),
    ((0, "name", None), "no name"),
])
def test_garbled_corner_file_fails(tmp_path, change, message):
    written = corners()
    index, field, value = change
    if value is None:
        del written[index][field]
    else:
        written[index][field] = value
    path = supply.write_corners(tmp_path / "corners.toml", written)
    with pytest.raises(supply.SupplyError, match=message):
        supply.read_corners(path)


def test_missing_or_empty_corner_file_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="missing"):
        supply.read_corners(tmp_path / "absent.toml")
    (tmp_path / "empty.toml").write_text("# nothing\n")
    with pytest.raises(supply.SupplyError, match="no \\[\\[corner\\]\\]"):
        supply.read_corners(tmp_path / "empty.toml")
    (tmp_path / "twice.toml").write_text("")
    supply.write_corners(tmp_path / "twice.toml", corners()[:1] * 2)
    with pytest.raises(supply.SupplyError, match="twice"):
        supply.read_corners(tmp_path / "twice.toml")


def test_scaled_axis_by_hand():
    # 0.01 x 19.0 = 0.19, 0.122474 x 19.0 = 2.327006, 1.5 x 19.0 = 28.5
    assert supply.scaled_axis([0.01, 0.122474, 1.5], 19.0) == [0.19, 2.32701, 28.5]
    for ratio in (0.0, -1.0, math.inf):
        with pytest.raises(supply.SupplyError):
            supply.scaled_axis([0.01], ratio)


def test_committed_corner_file_scales_the_twin_slews():
    listed = {corner["name"]: corner for corner in supply.read_corners(ROOT / supply.CORNERS)}
    nominal = listed.pop("tt_025C_1v80")
    assert nominal["built"] and nominal["kit_liberty"] and nominal["vdd"] == 1.8 and nominal["slews"] == "twin"
    [low] = listed.values()
    assert not low["built"] and "release 2" in low["reason"] and low["loads"] == "twin"

    # the file of make device on 31ce45d: 1.594078 ns / 0.09455075 ns = 16.8595, and the middle
    # twin slew 0.122474 ns x 16.8595 = 2.06485 ns
    assert low["vdd"] == 0.76
    assert low["delay"] == pytest.approx(1.594078, rel=1e-6) and low["delay_1v80"] == pytest.approx(0.09455075, rel=1e-6)
    assert low["delay_ratio"] == pytest.approx(16.8595, rel=1e-5)
    assert low["slews"][3] == pytest.approx(2.06485, rel=1e-5)
    slews, _ = kit.twin_grid(kit.liberty_path(), supply.INVERTER)
    assert low["slews"] == pytest.approx([value * 16.8595 for value in slews], rel=1e-5)


# arc runs

@pytest.fixture(scope="module")
def bench(models):
    root, _ = models
    shutil.copytree(ROOT / "cells", root / "cells", dirs_exist_ok=True)
    setup = flow.prepare(root)
    cell = characterise.load_cells(root, [supply.INVERTER])[0]
    return root, setup, cell


def measure(bench, corner, settle=supply.SETTLE, step=None):
    root, setup, cell = bench
    job, run, times = supply.arc_job(cell, setup.header, corner, MIDDLE, setup.models["nominal"], settle, step)
    [values] = spice.run([job], root, workers=1, quiet=True)
    return supply.read_delays(values, job, run, setup.header, corner, times)


def library_delay(table: str) -> float:
    library = verify.read_library(ROOT / "lib" / "odspreadbench__tt_025C_1v80.lib")
    [cell] = library.get_groups("cell", supply.INVERTER)
    [timing] = [timing for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")]
    [group] = timing.get_groups(table)
    slews, loads = group.get_array("index_1")[0], group.get_array("index_2")[0]
    return float(group.get_array("values")[list(slews).index(MIDDLE.slew)][list(loads).index(MIDDLE.load)])


def test_nominal_delay_meets_the_library(bench):
    # the committed library's nominal pass paces its own runs; measured 0.006 % and 0.04 % apart
    _, setup, _ = bench
    delays = measure(bench, setup.corner)
    assert delays["rise"] == pytest.approx(library_delay("cell_rise"), rel=2e-3)
    assert delays["fall"] == pytest.approx(library_delay("cell_fall"), rel=2e-3)


def test_low_supply_delay_holds_with_finer_pacing(bench):
    _, setup, _ = bench
    ramp = MIDDLE.slew * 1e-9 / 0.6
    coarse = measure(bench, LOW)
    fine = measure(bench, LOW, 2 * supply.SETTLE, ramp / 80)
    for edge in ("rise", "fall"):
        assert coarse[edge] == pytest.approx(fine[edge], rel=2e-3)
    assert 1.0 < coarse["fall"] < coarse["rise"] < 3.0


def test_first_pass_settle_fails_at_the_low_supply(bench):
    # 0.3 ns + 60 ns/pF x 9.5 fF leaves the input falling before the output crosses half the supply
    with pytest.raises(spice.SpiceError, match="measurement dp0f"):
        measure(bench, LOW, settle=None)


def test_settle_that_skews_a_delay_fails(bench):
    # at 4 ns both delays measure, but the rise delay reads 0.36 % short and the output stands
    # 17 % of the supply below its rail at the end of the run
    with pytest.raises(supply.SupplyError, match="a settle of 4 ns is too short"):
        measure(bench, LOW, settle=4e-9)


def settle_case(bench, level_at_second, level_at_stop):
    root, setup, cell = bench
    job, run, times = supply.arc_job(cell, setup.header, LOW, MIDDLE, setup.models["nominal"])
    values = {"dp0f": 1.4e-9, "tp0f": 1.9e-9, "dp0r": 2.1e-9, "tp0r": 3.2e-9, "sp0a": level_at_second, "sp0b": level_at_stop}
    return supply.read_delays(values, job, run, setup.header, LOW, times)


def test_settle_check_just_inside_and_just_past(bench):
    share = supply.SETTLED_SHARE * LOW.vdd
    assert settle_case(bench, share * 0.99, LOW.vdd - share * 0.99) == {"fall": 1.4, "rise": 2.1}
    with pytest.raises(supply.SupplyError, match="too short"):
        settle_case(bench, share * 1.01, LOW.vdd)
    with pytest.raises(supply.SupplyError, match="too short"):
        settle_case(bench, 0.0, LOW.vdd - share * 1.01)
    with pytest.raises(supply.SupplyError, match="missing"):
        settle_case(bench, math.nan, LOW.vdd)


# stage

REPORT = Path("reports") / "device.md"
OUTPUTS = (supply.CORNERS, supply.RESULT, REPORT)


def _outputs(root):
    return {name: (root / name).read_bytes() if (root / name).is_file() else None for name in OUTPUTS}


def _leftovers(root):
    return [path for name in OUTPUTS for path in (root / name).parent.glob("*.tmp")]


@pytest.fixture(scope="module")
def staged_root(bench):
    root, _, _ = bench
    (root / "build" / "device").mkdir(parents=True, exist_ok=True)
    (root / supply.PARAMETERS).write_text(json.dumps(fitted()))
    (root / "reports").mkdir(exist_ok=True)
    (root / REPORT).write_text("# Device report\n\n## Low supply\n\nan earlier section\n")
    return root


@pytest.fixture(scope="module")
def staged(staged_root):
    # the fixture's parameters, from an earlier fit, give 0.75 V where the committed file holds 0.76 V
    root = staged_root
    assert supply.main(root, 2, report=REPORT, replace=True) == 0
    return root, json.loads((root / supply.RESULT).read_text())


def _copy(staged_root, tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(staged_root, root, symlinks=True)
    shutil.copy(ROOT / supply.CORNERS, root / supply.CORNERS)
    return root


def test_changed_supply_fails_and_leaves_every_file(staged_root, tmp_path, capsys):
    root = _copy(staged_root, tmp_path)
    assert supply.committed_supply(root / supply.CORNERS) == 0.76
    before = _outputs(root)
    with pytest.raises(supply.SupplyError, match="would change from 0.76 V in cells/corners.toml to 0.75 V"):
        supply.main(root, 2, report=REPORT)
    assert _outputs(root) == before and not _leftovers(root)

    # the same run with the option writes every file and says so
    assert supply.main(root, 2, report=REPORT, replace=True) == 0
    assert "replaced the low supply of 0.76 V by 0.75 V in cells/corners.toml" in capsys.readouterr().out
    assert supply.committed_supply(root / supply.CORNERS) == 0.75 and not _leftovers(root)
    assert all(_outputs(root)[name] != before[name] for name in OUTPUTS)


def test_missing_corner_file_needs_the_option(staged_root, tmp_path):
    root = _copy(staged_root, tmp_path)
    (root / supply.CORNERS).unlink()
    before = _outputs(root)
    with pytest.raises(supply.SupplyError, match="corners.toml is missing, so the low supply of 0.75 V has nothing to be compared with"):
        supply.main(root, 2, report=REPORT)
    assert _outputs(root) == before


def test_implausible_parameter_fails_before_any_file_changes(staged_root, tmp_path):
    root = _copy(staged_root, tmp_path)
    parameters = fitted()
    parameters[NFET]["regions"]["saturation"]["vt0"] = 5.0
    (root / supply.PARAMETERS).write_text(json.dumps(parameters))
    before = _outputs(root)
    with pytest.raises(supply.SupplyError, match="vt0 of 5 V lies outside the supply range of 0 to 1.8 V"):
        supply.main(root, 2, report=REPORT, replace=True)
    assert _outputs(root) == before


def test_corner_file_that_does_not_read_back_changes_nothing(staged_root, tmp_path, monkeypatch):
    root = _copy(staged_root, tmp_path)
    before = _outputs(root)
    monkeypatch.setattr(supply, "corner_text", lambda *arguments: "[[corner]\n")
    with pytest.raises(supply.SupplyError, match="corners.toml.tmp"):
        supply.main(root, 2, report=REPORT, replace=True)
    assert _outputs(root) == before and not _leftovers(root)


def test_missing_report_fails_before_any_run(staged_root, tmp_path, monkeypatch):
    root = _copy(staged_root, tmp_path)
    monkeypatch.setattr(supply, "confirm", lambda *arguments: pytest.fail("ran the devices"))
    with pytest.raises(supply.SupplyError, match="reports/absent.md is missing"):
        supply.main(root, 2, report=Path("reports") / "absent.md", replace=True)


def test_replaced_supply_is_recorded(staged):
    root, result = staged
    assert result["replaced"] == 0.76
    text = (root / REPORT).read_text()
    assert text.startswith("# Device report\n") and text.count("## Low supply") == 1 and "an earlier section" not in text


def test_section_says_what_the_direct_runs_show(staged):
    _, result = staged
    section = supply.report_section(result)
    direct = result["confirmed"]["direct"]
    assert "confirm" not in section

    # with the drain at the supply the nfet runs near 0.56 of its fitted level, about 5.1 at 0.75 V
    assert 4.0 < direct[NFET]["supply"]["level"] < direct[NFET]["next"]["level"] < 10.0
    assert (f"With the drain at the supply the direct runs give {direct[NFET]['supply']['level']:.2f} for nfet_01v8 0.65/0.15 and "
            f"{direct[PFET]['supply']['level']:.2f} for pfet_01v8 1/0.15 at 0.75 V, and {direct[NFET]['next']['level']:.2f} and "
            f"{direct[PFET]['next']['level']:.2f} at 0.76 V, against the limit of 10.") in section
    assert "not that 0.75 V is the highest such supply" in section

    # a next step at the limit is the one case where the direct runs place the supply
    reached = copy.deepcopy(result)
    reached["confirmed"]["direct"][PFET]["next"]["level"] = 10.0
    assert "highest such supply" not in supply.report_section(reached)


def test_main_writes_the_corner_file_and_the_result(staged, bench):
    root, result = staged
    listed = supply.read_corners(root / supply.CORNERS)
    assert [corner["name"] for corner in listed] == ["tt_025C_1v80", supply.corner_name(result["confirmed"]["supply"])]
    assert listed[1] == result["corner"]

    # by Eq. 1 the fixture's nfet reaches level 10 at 0.676426 + 1.459296 x 0.0256926 x 2.156735 = 0.757289 V
    # (9.13 at 0.75 V and 10.34 at 0.76 V) and its pfet at 0.657298 + 2.561242 x 0.0256926 x 2.156735 = 0.799222 V
    assert result["choice"]["supply"] == 0.75 and result["choice"]["deciding"] == [NFET]
    assert result["choice"]["levels"][NFET]["supply"] == pytest.approx(9.1255, rel=1e-4)
    assert result["choice"]["levels"][NFET]["next"] == pytest.approx(10.3387, rel=1e-4)
    assert result["choice"]["levels"][PFET]["supply"] == pytest.approx(6.9157, rel=1e-4)

    # the ratio against the committed library at 1.8 V and a finer-paced run at 0.75 V
    ramp = MIDDLE.slew * 1e-9 / 0.6
    fine = measure(bench, LOW, 2 * supply.SETTLE, ramp / 80)
    library = (library_delay("cell_rise") + library_delay("cell_fall")) / 2
    assert result["ratio"]["mean"]["1v80"] == pytest.approx(library, rel=2e-3)
    assert result["ratio"]["ratio"] == pytest.approx((fine["rise"] + fine["fall"]) / 2 / library, rel=5e-3)

    section = supply.report_section(result)
    assert section.startswith("## Low supply\n")
    assert f"The low corner is {listed[1]['name']}." in section
    assert f"The cells of {listed[1]['name']} are built in release 2." in section
    assert section.count("| nfet_01v8 0.65/0.15 |") == 1 and section.count("| pfet_01v8 1/0.15 |") == 1


def test_report_section_refuses_a_short_result(staged):
    _, result = staged
    for field in ("ratio", "runs"):
        short = copy.deepcopy(result)
        del short[field]
        with pytest.raises(supply.SupplyError, match="lacks"):
            supply.report_section(short)


def test_main_without_parameters_fails(tmp_path):
    with pytest.raises(supply.SupplyError, match="parameters.json is missing"):
        supply.main(tmp_path, 1)
