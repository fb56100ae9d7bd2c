import hashlib
import json
import math
import os
import time
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from odspreadbench import characterise, kit, liberty, paths, report, spice, verify
from odspreadbench.characterise import load_cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = ROOT / "lib" / "odspreadbench__tt_025C_1v80.lib"


# check points beyond the tables

def _point(slew, load, edge="fall"):
    return verify.CheckPoint("sky130_fd_sc_hd__inv_1", "A", edge, slew, load, "test")


@pytest.fixture(scope="module")
def inverter_library(tmp_path_factory):
    path = tmp_path_factory.mktemp("inverter") / "inv.lib"
    path.write_text(LIBRARY.read_text().split('  cell ("sky130_fd_sc_hd__nand3_1")')[0] + "}\n")
    return path


def test_point_outside_the_table_is_refused(inverter_library):
    with pytest.raises(verify.CheckError, match="outside"):
        verify.library_points(inverter_library, [_point(3.0, 0.4)])
    with pytest.raises(verify.CheckError, match="outside"):
        verify.library_points(inverter_library, [_point(0.08, 0.182)])
    with pytest.raises(verify.CheckError, match="outside"):
        verify.library_points(inverter_library, [_point(1.51, 0.006, "rise")])
    with pytest.raises(verify.CheckError, match="outside"):
        verify.library_points(inverter_library, [_point(0.009, 0.006, "rise")])

    # the last grid values themselves are on the table
    _, chosen = verify.library_points(inverter_library, [_point(1.5, 0.181284), _point(0.01, 0.0005, "rise")])
    assert len(chosen["sky130_fd_sc_hd__inv_1"]) == 2


def test_command_refuses_an_outside_point_before_any_run(tmp_path, inverter_library, monkeypatch, capsys):
    points = tmp_path / "points.toml"
    points.write_text('[[point]]\ncell = "sky130_fd_sc_hd__inv_1"\nrelated = "A"\nedge = "fall"\nslew = 3.0\nload = 0.4\nwhy = "beyond the table"\n')
    cell = inverter_library

    def refuse(*arguments, **keywords):
        raise AssertionError("a reference was simulated")

    monkeypatch.setattr(verify, "reference", refuse)
    arguments = SimpleNamespace(root=str(ROOT), points=str(points), corner="tt_025C_1v80", build="build",
                                libraries=[str(cell)], report=str(tmp_path / "sigma"))
    assert verify.main(arguments) == 1
    assert "lies outside" in capsys.readouterr().err
    recorded = json.loads((tmp_path / "sigma.json").read_text())
    assert recorded["verdict"]["passed"] is False and "lies outside" in recorded["verdict"]["reason"]
    assert not (tmp_path / "sigma.md").exists() and not (tmp_path / "sigma.csv").exists()


# cells that the points name

def test_point_naming_an_unknown_cell_fails():
    known = {cell.name for cell in load_cells(ROOT)}
    points = verify.read_points(ROOT / "verify" / "points.toml")
    verify.known_cells(points, known, Path("points.toml"))
    typo = points[:-1] + [verify.CheckPoint("sky130_fd_sc_hd__inv_l", "A", "fall", 0.08, 0.006, "typo")]
    with pytest.raises(verify.CheckError, match="points.toml: check points name cell sky130_fd_sc_hd__inv_l, which is not in cells/cells.toml"):
        verify.known_cells(typo, known, Path("points.toml"))


def test_full_library_must_hold_every_cell_of_the_points(inverter_library):
    points = verify.read_points(ROOT / "verify" / "points.toml")
    with pytest.raises(verify.CheckError, match="inv.lib has no cell sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nor2_1, which the check points name"):
        verify.library_points(inverter_library, points)

    # a sample is checked on the cells it holds
    _, chosen = verify.library_points(inverter_library, points, sample=True)
    assert list(chosen) == ["sky130_fd_sc_hd__inv_1"]
    assert len(chosen["sky130_fd_sc_hd__inv_1"]) == sum(point.cell == "sky130_fd_sc_hd__inv_1" for point in points)

    _, chosen = verify.library_points(LIBRARY, points)
    assert sum(len(mine) for mine in chosen.values()) == len(points) == 100


def _command(tmp_path, points, libraries, samples=()):
    return SimpleNamespace(root=str(ROOT), points=str(points), corner="tt_025C_1v80", build="build",
                           libraries=[str(name) for name in libraries], sample=[str(name) for name in samples], report=str(tmp_path / "sigma"))


def test_command_fails_on_a_cell_missing_from_the_library(tmp_path, inverter_library, monkeypatch, capsys):
    def reached(*arguments, **keywords):
        raise verify.CheckError("reached the runs")

    monkeypatch.setattr(verify, "reference", reached)
    points = ROOT / "verify" / "points.toml"
    assert verify.main(_command(tmp_path, points, [inverter_library])) == 1
    assert "has no cell sky130_fd_sc_hd__a21oi_1, sky130_fd_sc_hd__inv_4, sky130_fd_sc_hd__nand3_1, sky130_fd_sc_hd__nor2_1," in capsys.readouterr().err
    assert verify.main(_command(tmp_path, points, [LIBRARY], [inverter_library])) == 1
    assert "reached the runs" in capsys.readouterr().err

    typo = tmp_path / "points.toml"
    typo.write_text(points.read_text().replace('cell = "sky130_fd_sc_hd__inv_1"', 'cell = "sky130_fd_sc_hd__inv_l"', 1))
    assert verify.main(_command(tmp_path, typo, [LIBRARY])) == 1
    recorded = json.loads((tmp_path / "sigma.json").read_text())
    assert "name cell sky130_fd_sc_hd__inv_l" in recorded["verdict"]["reason"] and not recorded["verdict"]["passed"]
    assert recorded["library_sha256"] == {str(LIBRARY.relative_to(ROOT)): hashlib.sha256(LIBRARY.read_bytes()).hexdigest()}


def test_seed_ranges():
    assert verify.parse_seeds("201-400") == tuple(range(201, 401))
    for text in ("0-10", "10-9", "201", "a-b"):
        with pytest.raises(verify.CheckError):
            verify.parse_seeds(text)


# score against fresh seeds and the pending list

def _missed(key_load):
    return pd.DataFrame([{"cell": "c", "related": "A", "edge": "fall", "quantity": "delay", "sigma_type": "late", "slew": 1.5, "load": key_load,
                          "error_pct": 25.0, "error_ps": 2.0, "bound_pct": 20.0, "bound_ps": 1.0}])


def test_score_needs_every_outside_point_on_the_pending_list(capsys):
    missed = _missed(0.14)
    key = "spec:sigma-seeds:c/A/fall/delay/late/1.5ns/0.14pF"
    assert verify.score_key(missed.iloc[0]) == key
    assert verify._score_verdict(missed, {key: "25 %"}, (201, 400)) == 0
    assert verify._score_verdict(missed, {}, (201, 400)) == 1
    assert "not in signoff/pending" in capsys.readouterr().out

    # a row with nothing outside must go
    assert verify._score_verdict(missed.iloc[0:0], {key: "25 %"}, (201, 400)) == 1
    assert "inside its class bound" in capsys.readouterr().out


def test_pending_rows_read_only_their_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\nspec:sigma-seeds:c/A/x  12 %\nspec:other  no\n\n")
    assert verify.pending_rows(path, "spec:sigma-seeds") == {"spec:sigma-seeds:c/A/x": "12 %"}
    with pytest.raises(verify.CheckError, match="missing"):
        verify.pending_rows(tmp_path / "absent", "spec:sigma-seeds")


# report from a failed or older run

def _stamp(root: Path) -> None:
    (root / report.STAMP).touch()
    past = time.time() - 120
    os.utime(root / report.STAMP, (past, past))


def _figures(root: Path) -> list[Path]:
    verify_folder = root / "build" / "verify"
    signoff_folder = root / "build" / "signoff" / "odspreadbench"
    verify_folder.mkdir(parents=True)
    signoff_folder.mkdir(parents=True)
    files = [verify_folder / name for name in ("sigma.json", "sigma.csv", "paths.json", "paths.csv", "between.json")] + [signoff_folder / "report.json"]
    for path in files:
        path.write_text("{}\n")
    return files


def test_report_refuses_figures_older_than_the_last_check(tmp_path):
    files = _figures(tmp_path)
    (tmp_path / report.STAMP).touch()
    past = time.time() - 60
    os.utime(files[0], (past, past))
    with pytest.raises(report.ReportError, match="sigma.json is older"):
        report.write(tmp_path, "tt_025C_1v80", tmp_path / "out.md")
    assert not (tmp_path / "out.md").exists()


def test_report_refuses_a_missing_stamp_or_figure(tmp_path):
    files = _figures(tmp_path)
    with pytest.raises(report.ReportError, match="check.started is missing"):
        report.write(tmp_path, "tt_025C_1v80", tmp_path / "out.md")
    _stamp(tmp_path)
    files[2].unlink()
    with pytest.raises(report.ReportError, match="paths.json is missing"):
        report.write(tmp_path, "tt_025C_1v80", tmp_path / "out.md")


# report from checks that record their verdict and library

COMMITTED = "lib/odspreadbench__tt_025C_1v80.lib"
SAMPLE = "build/ci/lib/odspreadbench__tt_025C_1v80.lib"
CLASS = {"quantity": "delay", "sigma_type": "late", "points": 8, "median_half_width_pct": 0.5, "median_plain_half_width_pct": 6.5, "bound_pct": 10.0, "bound_ps": 1.0}


def _write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def _passed_check(root: Path) -> Path:
    hashes = {}
    committed = f"/* test library */\n/* {liberty.SIGMA_NOTE}method a with method b's control variate */\nlibrary (committed) {{}}\n"
    for name, text in ((COMMITTED, committed), (SAMPLE, "library (sample) {}\n")):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
        hashes[name] = hashlib.sha256(text.encode()).hexdigest()
    (root / report.STAMP).parent.mkdir(parents=True, exist_ok=True)
    (root / report.STAMP).write_text("a1b2d79\n")
    past = time.time() - 120
    os.utime(root / report.STAMP, (past, past))

    folder = root / "build" / "verify"
    passed = {"passed": True, "reason": "each within its bound"}
    restored = [{"cell": "sky130_fd_sc_hd__inv_1", "related": "A", "edge": "fall", "slew": 1.0, "load": 0.12, "quantity": "delay",
                 "sigma_type": "late", "liberty": 0.00412, "reference": 0.0040, "error_pct": 3.0, "passed": True}]
    _write_json(folder / "sigma.json", {"verdict": passed, "library_sha256": hashes, "libraries": [COMMITTED, SAMPLE], "points": 16, "misses": 0,
                                        "worst_error_pct_where_percent_governs": 3.0, "worst_error_ps_where_floor_governs": 0.2,
                                        "worst_share_of_bound": 0.3, "classes": [CLASS], "restored": restored})
    pd.DataFrame([{"quantity": "delay", "sigma_type": "late", "share_of_bound": 0.3}]).to_csv(folder / "sigma.csv", index=False)
    score_class = CLASS | {"median_error_pct": 4.0, "median_plain_error_pct": 5.0, "worst_share_of_bound": 0.8, "median_difference_half_width_pct": 7.0, "outside": 0}
    _write_json(folder / "sigma_seeds.json", {"verdict": passed, "library_sha256": {COMMITTED: hashes[COMMITTED]}, "seeds": [201, 400],
                                              "classes": [score_class]})
    _write_json(folder / "paths.json", {"verdict": passed, "library_sha256": hashes, "paths": 1, "misses": 0})
    _write_json(folder / "between.json", {"verdict": passed, "library_sha256": {COMMITTED: hashes[COMMITTED]}, "comparisons": 4687, "misses": 0,
                                          "rows": 7, "worst_share_of_bound": 0.93, "worst_share_of_bound_arithmetic": 0.91,
                                          "worst_share_of_bound_sides": 0.87})
    pd.DataFrame([{"design": "chain", "through": "worst", "start": "a", "start_edge": "rise", "end": "y", "end_edge": "fall", "stages": 4, "sta_ns": 0.1,
                   "spice_ns": 0.1, "error_pct": 1.0, "sta_late_ns": 0.002, "mc_late_ns": 0.002, "late_error_pct": 1.0, "sta_early_ns": 0.002,
                   "mc_early_ns": 0.002, "early_error_pct": 1.0}]).to_csv(folder / "paths.csv", index=False)
    _write_json(root / "build" / "signoff" / "odspreadbench" / "report.json",
                {"verdict": "PASS", "figures": {"kit_median_error_tt_025C_1v80_plain_pct": {"value": 12.3}}, "checks": {"liberty": {"status": "pass"}}})
    out = root / "reports" / "signoff_tt_025C_1v80.md"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("earlier report\n")
    return out


def _change(root: Path, name: str, change) -> None:
    path = root / "build" / "verify" / name
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_report_from_passed_checks_is_written(tmp_path):
    out = _passed_check(tmp_path)
    text = report.write(tmp_path, "tt_025C_1v80", out)
    assert out.read_text() == text
    assert "The signoff verdict of that run was: PASS." in text and "| 12.3 % | 25 % |" in text
    assert "are by method a with method b's control variate" in text
    assert "| delay late | 6.5 % | 0.5 % | 10 % or 1 ps |" in text
    assert "| 4.0 % | 5.0 % |" in text
    assert "(4687, of which 7 listed rows) that miss 5 % or 2 ps | 0 | 0 |" in text and "share of its bound | 93 % | 100 % |" in text and "never ran | 91 % | 100 % |" in text
    assert "middles of the table cells' sides | 87 % | 100 % |" in text
    assert not list(out.parent.glob("*.tmp"))


@pytest.mark.parametrize("name", ["sigma.json", "sigma_seeds.json", "paths.json", "between.json"])
def test_report_refuses_a_failed_check(tmp_path, name):
    out = _passed_check(tmp_path)
    _change(tmp_path, name, lambda data: data.update(verdict={"passed": False, "reason": "4 comparisons outside their class bound are not in signoff/pending"}))
    with pytest.raises(report.ReportError, match=f"{name} records a failed check \\(4 comparisons outside"):
        report.write(tmp_path, "tt_025C_1v80", out)
    assert out.read_text() == "earlier report\n"


@pytest.mark.parametrize("name", ["sigma.json", "sigma_seeds.json", "paths.json", "between.json"])
def test_report_refuses_a_check_without_a_verdict(tmp_path, name):
    out = _passed_check(tmp_path)
    _change(tmp_path, name, lambda data: data.pop("verdict"))
    with pytest.raises(report.ReportError, match=f"{name} records no verdict"):
        report.write(tmp_path, "tt_025C_1v80", out)
    _change(tmp_path, name, lambda data: data.update(verdict={"reason": "no passed field"}))
    with pytest.raises(report.ReportError, match=f"{name} records no verdict"):
        report.write(tmp_path, "tt_025C_1v80", out)
    assert out.read_text() == "earlier report\n"


@pytest.mark.parametrize("key", ["worst_share_of_bound", "worst_share_of_bound_arithmetic", "worst_share_of_bound_sides", "comparisons", "rows", "misses"])
@pytest.mark.parametrize("change", ["drop", "garble"])
def test_report_refuses_a_between_record_without_its_figures(tmp_path, key, change):
    out = _passed_check(tmp_path)
    # a dropped figure, or one garbled into a count that is no whole number or a share that is no finite number
    _change(tmp_path, "between.json", lambda data: data.pop(key) if change == "drop" else data.update({key: float("nan") if key.startswith("worst") else 7.5}))
    with pytest.raises(report.ReportError, match="between.json records no count of comparisons, rows or misses, or no finite worst share"):
        report.write(tmp_path, "tt_025C_1v80", out)
    assert out.read_text() == "earlier report\n"


def test_report_refuses_a_check_of_another_library(tmp_path):
    out = _passed_check(tmp_path)

    # the committed library changed after the score was run
    (tmp_path / COMMITTED).write_text("library (rebuilt) {}\n")
    with pytest.raises(report.ReportError, match="sigma.json was made from another lib/odspreadbench__tt_025C_1v80.lib"):
        report.write(tmp_path, "tt_025C_1v80", out)
    assert out.read_text() == "earlier report\n"

    # a score of the sample alone, or with no hash of the committed library
    out = _passed_check(tmp_path)
    _change(tmp_path, "sigma_seeds.json", lambda data: data.update(library_sha256={SAMPLE: data["library_sha256"][COMMITTED]}))
    with pytest.raises(report.ReportError, match="sigma_seeds.json records no SHA-256 of lib/odspreadbench__tt_025C_1v80.lib"):
        report.write(tmp_path, "tt_025C_1v80", out)

    out = _passed_check(tmp_path)
    (tmp_path / SAMPLE).write_text("library (other sample) {}\n")
    with pytest.raises(report.ReportError, match="was made from another build/ci/lib"):
        report.write(tmp_path, "tt_025C_1v80", out)
    assert out.read_text() == "earlier report\n"


@pytest.mark.parametrize("verdict_text, passes", [("PASS", True), ("SIGNOFF OPEN", True), ("FAIL", False), ("PARTIAL", False), (None, False)])
def test_report_needs_a_passed_signoff_run(tmp_path, verdict_text, passes):
    out = _passed_check(tmp_path)
    path = tmp_path / "build" / "signoff" / "odspreadbench" / "report.json"
    data = json.loads(path.read_text())
    data["verdict"] = verdict_text
    path.write_text(json.dumps(data))
    if passes:
        report.write(tmp_path, "tt_025C_1v80", out)
        return
    with pytest.raises(report.ReportError, match="report.json gives the signoff verdict"):
        report.write(tmp_path, "tt_025C_1v80", out)
    assert out.read_text() == "earlier report\n"


# a netlist with a syntax error

def test_netlist_syntax_error_names_the_cause_and_the_log(tmp_path):
    models = kit.write_models(tmp_path / "models")["nominal"]
    netlist = tmp_path / "garbled_inv.spice"
    netlist.write_text((ROOT / "cells" / "sky130_fd_sc_hd__inv_1.spice").read_text().replace("w=0.65", "w=0.6.5"))
    deck = (f'* garbled width\n.include "{models}"\n.include "{netlist}"\nvpwr vpwr 0 1.8\nvin in 0 0.9\n'
            "xdut in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1\n.control\nop\nprint v(out)\n.endc\n.end\n")
    with pytest.raises(spice.SpiceError) as caught:
        spice.run([spice.Job("garbled inv_1", deck, (), ("v(out)",))], tmp_path, workers=1, quiet=True)
    message = str(caught.value)
    assert "0.6.5" in message and "Netlist line" in message
    log = Path(message.split("log: ")[1].strip())
    assert log.is_file() and "0.6.5" in log.read_text()


def test_first_error_without_an_error_line():
    assert spice.first_error("Note: all fine\n") == "ngspice printed no error line"


# liberty written whole or not at all

def test_failed_write_leaves_the_old_library(tmp_path, monkeypatch):
    from tests.test_liberty import _result

    header = kit.read_header(kit.liberty_path())
    path = liberty.write(tmp_path, header, "tt_025C_1v80", [_result()], "method a", "note")
    before = path.read_text()

    def broken(*arguments, **keywords):
        raise RuntimeError("killed while writing")

    monkeypatch.setattr(liberty, "cell_group", broken)
    with pytest.raises(RuntimeError):
        liberty.write(tmp_path, header, "tt_025C_1v80", [_result()], "method b", "other note")
    assert path.read_text() == before
    assert not [name for name in os.listdir(tmp_path) if name.endswith(".tmp")]


def test_second_line_names_the_median():
    lines = LIBRARY.read_text().splitlines()
    assert "median" in lines[1] and "nominal" not in lines[1]


# mapped designs of the path check

def test_every_fitting_design_must_be_mapped(tmp_path):
    from odspreadbench.mapping import mapped_name

    with pytest.raises(paths.PathError, match=r"small\.v, .*aoi\.v is missing"):
        (tmp_path / mapped_name(ROOT, LIBRARY, "chain")).write_text("module chain(); endmodule\n")
        paths.expected_designs(ROOT, LIBRARY, tmp_path)
    (tmp_path / mapped_name(ROOT, LIBRARY, "small")).write_text("module small(); endmodule\n")
    with pytest.raises(paths.PathError, match=r"aoi\.v is missing"):
        paths.expected_designs(ROOT, LIBRARY, tmp_path)
    (tmp_path / mapped_name(ROOT, LIBRARY, "aoi")).write_text("module aoi(); endmodule\n")
    assert len(paths.expected_designs(ROOT, LIBRARY, tmp_path)) == 3


def test_command_fails_on_a_missing_mapped_design(tmp_path, capsys):
    from odspreadbench.mapping import mapped_name

    (tmp_path / mapped_name(ROOT, LIBRARY, "chain")).write_text((CASES / "small_mapped.v").read_text())
    arguments = SimpleNamespace(root=str(ROOT), libraries=[str(LIBRARY.relative_to(ROOT))], mapped=str(tmp_path),
                                slew=0.08, load=0.006, monte_carlo=False, report=str(tmp_path / "paths"))
    assert paths.main(arguments) == 1
    assert "is missing" in capsys.readouterr().err
    recorded = json.loads((tmp_path / "paths.json").read_text())
    assert recorded["verdict"]["passed"] is False and "small.v, " in recorded["verdict"]["reason"] and "aoi.v is missing" in recorded["verdict"]["reason"]
    assert recorded["library_sha256"] == {str(LIBRARY.relative_to(ROOT)): hashlib.sha256(LIBRARY.read_bytes()).hexdigest()}


def test_garbled_mapped_netlist_fails(tmp_path):
    path = tmp_path / "garbled.v"
    path.write_text("module small (a, y);\n  input a;\n  sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(\n")
    with pytest.raises(paths.PathError):
        paths.read_netlist(path)


def test_path_that_cannot_be_sensitised_fails():
    cells = {cell.name: cell for cell in load_cells(ROOT)}
    netlist = paths.read_netlist(CASES / "small_mapped.v")
    stages = paths.parse_report((CASES / "sta_path_report.txt").read_text(), "small")["z"]

    # z follows b through a falling edge, never a rising one
    wrong = stages[:-1] + [paths.Stage("z", "rise", stages[-1].arrival, None)]
    with pytest.raises(paths.PathError, match="no input vector sensitises"):
        paths.sensitise(netlist, cells, wrong)


def test_opensta_warning_fails():
    with pytest.raises(paths.PathError, match="warned"):
        paths._sta(ROOT, LIBRARY, CASES / "small_mapped.v", "small", 0.08, 0.006, "scalar", ["get_ports nosuch"])


def test_opensta_reporting_another_path_fails(monkeypatch):
    report_text = (CASES / "sta_path_report.txt").read_text()
    stages = paths.parse_report(report_text, "small")["z"]
    monkeypatch.setattr(paths, "_sta", lambda *arguments: report_text)
    assert paths.sta_same_path(ROOT, LIBRARY, CASES / "small_mapped.v", "small", 0.08, 0.006, stages, "max", "scalar") == stages

    # the same pins with another start edge
    other = [paths.Stage("b", "fall", 0.0, None)] + stages[1:]
    with pytest.raises(paths.PathError, match="another path"):
        paths.sta_same_path(ROOT, LIBRARY, CASES / "small_mapped.v", "small", 0.08, 0.006, other, "max", "scalar")


def test_command_times_every_mapped_design(tmp_path):
    from odspreadbench import mapping

    library = str(LIBRARY.relative_to(ROOT))
    assert mapping.main(SimpleNamespace(root=str(ROOT), libraries=[library], out=str(tmp_path))) == 0
    arguments = SimpleNamespace(root=str(ROOT), libraries=[library], mapped=str(tmp_path),
                                slew=0.08, load=0.006, monte_carlo=False, report=str(tmp_path / "paths"))
    assert paths.main(arguments) == 0
    table = pd.read_csv(tmp_path / "paths.csv")
    assert set(table.design) == {"small", "aoi", "chain"}
    recorded = json.loads((tmp_path / "paths.json").read_text())
    assert recorded["verdict"]["passed"] is True and recorded["paths"] == len(table)


def test_report_names_the_commit_of_the_check(tmp_path):
    stamp = tmp_path / "check.started"
    stamp.write_text("a1b2d79-dirty\n")
    assert report._commit(stamp) == "a1b2d79 with uncommitted changes"
    stamp.write_text("")
    with pytest.raises(report.ReportError, match="does not name the commit"):
        report._commit(stamp)


# cell netlist fields

INVERTER_NETLIST = ROOT / "cells" / "sky130_fd_sc_hd__inv_1.spice"


def _netlist(tmp_path, old, new):
    path = tmp_path / "sky130_fd_sc_hd__inv_1.spice"
    text = INVERTER_NETLIST.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_committed_netlists_read():
    for cell in load_cells(ROOT):
        assert cell.devices


@pytest.mark.parametrize("old, new, message", [
    ("w=0.65 l=0.15", "w=0.65 i=0.15", "'i=0.15', not one of w=, l="),
    ("w=0.65 l=0.15", "w=0.65", "gives no l"),
    ("w=1 l=0.15", "l=0.15", "gives no w"),
    ("w=1 l=0.15", "w=1 l=0.15 m=2", "'m=2', not one of"),
    ("w=0.65 l=0.15", "w=0.65 l=0.15 l=0.3", "gives l twice"),
    ("w=0.65 l=0.15", "w=0.65 l 0.15", "'l', not one of"),
    ("w=0.65 l=0.15", "w=0.6.5 l=0.15", "'w=0.6.5', not a positive number"),
    ("w=0.65 l=0.15", "w=0.65 l=0", "'l=0', not a positive number"),
    ("w=1 l=0.15", "w=1 l=0.15\n+ m=2", "'\\+ m=2' is not a device instance"),
    ("XN Y A VGND VNB sky130_fd_pr__nfet_01v8", "MN Y A VGND VNB sky130_fd_pr__nfet_01v8", "'MN Y A .*' is not a device instance"),
    ("XN Y A VGND VNB sky130_fd_pr__nfet_01v8", "XN Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt", "uses sky130_fd_pr__nfet_01v8_lvt, not one of"),
    ("w=0.65 l=0.15\n", "w=0.65 l=0.15\n.ends\n.option scale=2\n", "'.option scale=2' stands outside the subcircuit"),
    (".subckt sky130_fd_sc_hd__inv_1", "XQ Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.subckt sky130_fd_sc_hd__inv_1", "'XQ Y A .*' stands outside the subcircuit"),
])
def test_netlist_device_fields_are_refused(tmp_path, old, new, message):
    path = _netlist(tmp_path, old, new)
    with pytest.raises(characterise.CellError, match=message) as caught:
        characterise.read_netlist(path, "sky130_fd_sc_hd__inv_1")
    assert str(path) in str(caught.value)


def test_netlist_with_other_sizes_reads(tmp_path):
    # the planted fault doubles a length, which must still read
    path = _netlist(tmp_path, "w=0.65 l=0.15", "W=0.65 L=0.3")
    ports, devices = characterise.read_netlist(path, "sky130_fd_sc_hd__inv_1")
    assert devices == (("xn", "sky130_fd_pr__nfet_01v8"), ("xp", "sky130_fd_pr__pfet_01v8"))
    assert characterise.device_parameters(path, "", ["W=0.65", "L=0.3"]) == {"w": 0.65, "l": 0.3}


# errors that name their input

def test_corrupt_cache_entry_is_named(tmp_path):
    from tests.test_spice import DECK

    job = spice.Job("divider", DECK.format(volts=1, extra=""), (), ("current",))
    spice.run([job], tmp_path, workers=1, quiet=True)
    [entry] = (tmp_path / "build" / "cache").rglob("*.json")
    for text, message in (('{"current": 1e-3', "does not read"), ("[1, 2]", "not a table of numbers"),
                          ('{"current": "x"}', "not a table of numbers"), ('{"other": 1.0}', "lacks current")):
        entry.write_text(text)
        with pytest.raises(spice.SpiceError, match=message) as caught:
            spice.run([job], tmp_path, workers=1, quiet=True)
        assert str(entry) in str(caught.value) and "divider" in str(caught.value)


@pytest.mark.parametrize("text", ["abc", "0", "-2", "2.5", ""])
def test_bad_worker_count_names_the_variable(monkeypatch, text):
    monkeypatch.setenv("ODS_WORKERS", text)
    with pytest.raises(spice.SpiceError, match=f"ODS_WORKERS .* is {text!r}"):
        spice.default_workers()


def test_worker_count_from_the_environment(monkeypatch):
    monkeypatch.setenv("ODS_WORKERS", "3")
    assert spice.default_workers() == 3
    monkeypatch.delenv("ODS_WORKERS")
    assert spice.default_workers() == (os.cpu_count() or 1)


def test_level_without_mismatch_names_geometry_and_level():
    import numpy as np

    from odspreadbench.device import montecarlo, sweeps
    from odspreadbench.device.nominal import DeviceError

    [geometry] = [geometry for geometry in sweeps.GEOMETRIES if geometry.key == "nfet_01v8 0.65x0.15"]
    entry = {"phi_t": 0.025693, "regions": {"saturation": {"vt0": 0.676, "slope": 1.46, "specific_current": 6.8e-7}}}
    plan = [{"target_level": 1e-30, "vg": -2.043, "reachable": True}, {"target_level": 1.0, "vg": 0.629, "reachable": True}]
    nominal = np.array([[1.179785e-14], [8.2e-7]])
    drawn = np.random.default_rng(1).normal(8.2e-7, 5e-8, 200)

    # at level 1e-30 the devices sit on the leakage floor, and every instance gives 1.18e-14 A
    flat = [np.full(200, 1.179785e-14), drawn]
    with pytest.raises(DeviceError, match="nfet_01v8 0.65/0.15 saturation: every instance draws 1.18e-14 A at level 1e-30"):
        montecarlo.region_points(geometry, entry, "saturation", plan, flat, nominal)
    rows, _ = montecarlo.region_points(geometry, entry, "saturation", plan, [drawn * 1e-8, drawn], nominal)
    assert [row["count"] for row in rows] == [200, 200]


# verdict and library hash of the sigma check

def _judged_table(library, errors):
    rows = []
    for index, error in enumerate(errors):
        rows.append({"cell": "sky130_fd_sc_hd__inv_1", "related": "A", "sense": "negative_unate", "condition": "", "when": "", "edge": "fall",
                     "slew": 0.08 + index, "load": 0.006, "why": "restored" if index == 0 else "test", "quantity": "delay", "sigma_type": "late", "nominal": 0.05, "median": 0.05,
                     "std": 0.004, "reference": 0.004, "low": 0.0038, "high": 0.0042, "half_width_pct": 5.0,
                     "plain": 0.0041, "plain_low": 0.0037, "plain_high": 0.0045, "plain_half_width_pct": 9.8, "surrogate": 0.0042,
                     "exact": 0.0041, "method_b": 0.0044, "liberty": 0.004 * (1 + error), "library": str(library)})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("errors, code, reason", [
    ((0.05, -0.3), 1, "1 of 2 comparisons miss their bound"),
    ((0.05, -0.05), 0, "2 comparisons, each within its bound"),
])
def test_sigma_check_records_its_verdict_and_library(tmp_path, monkeypatch, errors, code, reason):
    # a 30 % error on 4 ps is 1.2 ps, past both 10 % and 1 ps
    monkeypatch.setattr(verify, "check_library", lambda setup, path, *rest: _judged_table(path, errors))
    assert verify.main(_command(tmp_path, ROOT / "verify" / "points.toml", [LIBRARY])) == code
    recorded = json.loads((tmp_path / "sigma.json").read_text())
    assert recorded["verdict"] == {"passed": code == 0, "reason": reason}
    assert recorded["library_sha256"] == {"lib/odspreadbench__tt_025C_1v80.lib": hashlib.sha256(LIBRARY.read_bytes()).hexdigest()}
    assert recorded["misses"] == (1 if code else 0)


@pytest.mark.parametrize("listed, code", [(True, 0), (False, 1)])
def test_score_records_its_verdict(tmp_path, monkeypatch, listed, code):
    table = _judged_table(LIBRARY, (0.05, -0.3))
    key = "spec:sigma-seeds:sky130_fd_sc_hd__inv_1/A/fall/delay/late/1.08ns/0.006pF"
    monkeypatch.setattr(verify, "reference", lambda *arguments, **keywords: table.assign(samples=[None] * len(table), at_draws=[None] * len(table)))
    monkeypatch.setattr(verify, "check_library", lambda setup, path, *rest: table.assign(samples=[None] * len(table), at_draws=[None] * len(table)))
    monkeypatch.setattr(verify, "difference_half_widths", lambda table, gated: [4.0] * len(table))
    monkeypatch.setattr(verify, "pending_rows", lambda path, prefix: {key: "30 %"} if listed else {})
    arguments = _command(tmp_path, ROOT / "verify" / "points.toml", [LIBRARY])
    arguments.score, arguments.seeds = True, "201-400"
    assert verify.main(arguments) == code
    recorded = json.loads((tmp_path / "sigma.json").read_text())
    assert recorded["verdict"]["passed"] is (code == 0)
    assert recorded["seeds"] == [201, 400] and recorded["outside"][0]["key"] == key
    if not listed:
        assert recorded["verdict"]["reason"].startswith("1 comparisons outside their class bound are not in signoff/pending")


def test_length_typo_passes_ngspice_without_an_error(tmp_path):
    # the hazard that the reader stops: ngspice takes the default length and says nothing
    # (measured 80.4 ps and 194.6 ps fall delay at the middle of the twin grid)
    import shutil

    from odspreadbench import flow
    from odspreadbench.corners import supply

    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    kit.write_models(tmp_path / "models", "tt")
    setup = flow.prepare(ROOT)
    [cell] = load_cells(ROOT, [supply.INVERTER])
    point = supply.middle_point(*kit.twin_grid(setup.kit_liberty, cell.name))
    delays = {}
    for label in ("l=0.15", "i=0.15"):
        path = tmp_path / cell.netlist
        path.write_text(path.read_text().replace("w=0.65 l=0.15", f"w=0.65 {label}"))
        job, run, times = supply.arc_job(cell, setup.header, setup.corner, point, "models/tt_nominal.spice")
        [values] = spice.run([job], tmp_path, workers=1, quiet=True)
        delays[label] = supply.read_delays(values, job, run, setup.header, setup.corner, times)["fall"]
    assert delays["l=0.15"] == pytest.approx(0.0804, rel=0.01)
    assert delays["i=0.15"] > 2 * delays["l=0.15"]
    with pytest.raises(characterise.CellError, match="i=0.15"):
        characterise.read_netlist(path, cell.name)


# commands stop on their inputs before any run

CELL_LIST = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__a21oi_1"]


def _project(tmp_path) -> Path:
    import shutil

    for name in ("cells", "lib", "verify"):
        shutil.copytree(ROOT / name, tmp_path / name)
    return tmp_path


def _files(folder: Path) -> dict[str, bytes]:
    return {str(path.relative_to(folder)): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


@pytest.fixture
def characterised(monkeypatch):
    # the ngspice stages of one cell, replaced by a finished result; the list records every cell asked for
    from odspreadbench import tables
    from tests.test_liberty import _result

    asked = []

    def characterise(setup, cell, **keywords):
        asked.append(cell.name)
        return _result()

    monkeypatch.setattr(tables, "characterise", characterise)
    return asked


def _main(*words) -> int:
    from odspreadbench.__main__ import main

    return main([str(word) for word in words])


def _one_line(capsys) -> str:
    error = capsys.readouterr().err.strip()
    assert error.startswith("odspreadbench: ") and "\n" not in error and "Traceback" not in error
    return error


def test_bad_worker_count_stops_lib_before_the_library_is_written(tmp_path, monkeypatch, capsys, characterised):
    root = _project(tmp_path)
    before = _files(root / "lib")
    monkeypatch.setenv("ODS_WORKERS", "abc")
    assert _main("--root", root, "lib", "--cells", "sky130_fd_sc_hd__inv_1") == 1
    assert "ODS_WORKERS (WORKERS in make) is 'abc'" in _one_line(capsys)
    assert characterised == [] and _files(root / "lib") == before


@pytest.mark.parametrize("text", ["abc", "0"])
@pytest.mark.parametrize("command, handler", [
    (["check-sigma", "lib/odspreadbench__tt_025C_1v80.lib"], "verify.main"),
    (["check-sigma", "lib/odspreadbench__tt_025C_1v80.lib", "--seeds", "201-400", "--score"], "verify.main"),
    (["check-paths", "lib/odspreadbench__tt_025C_1v80.lib"], "paths.main"),
    (["device", "--subset", "ci"], "_device"),
    (["supply"], "_supply"),
])
def test_bad_worker_count_fails_a_command_whose_runs_are_cached(tmp_path, monkeypatch, capsys, text, command, handler):
    # the handler stands for a run whose jobs are all in the cache, which never asks for the worker count
    import odspreadbench.__main__ as command_line

    owner, name = handler.split(".") if "." in handler else ("", handler)
    called = []
    monkeypatch.setattr({"verify": verify, "paths": paths, "": command_line}[owner], name, lambda arguments: called.append(name) or 0)
    monkeypatch.setenv("ODS_WORKERS", text)
    assert _main("--root", _project(tmp_path), *command) == 1
    assert f"ODS_WORKERS (WORKERS in make) is {text!r}" in _one_line(capsys)
    assert called == []


@pytest.mark.parametrize("out", ["lib", "lib/", "./lib", "build/../lib", "{root}/lib"])
def test_cell_subset_never_replaces_the_committed_library(tmp_path, capsys, characterised, out):
    root = _project(tmp_path)
    before = _files(root / "lib")
    assert _main("--root", root, "lib", "--cells", "sky130_fd_sc_hd__inv_1", "--out", out.format(root=root)) == 1
    error = _one_line(capsys)
    assert "--out" in error and "cells/cells.toml" in error and "sky130_fd_sc_hd__nand3_1" in error
    assert characterised == [] and _files(root / "lib") == before


def test_cell_subset_goes_to_the_ci_sample_folder(tmp_path, capsys, characterised):
    root = _project(tmp_path)
    before = _files(root / "lib")
    assert _main("--root", root, "lib", "--cells", "sky130_fd_sc_hd__inv_1", "--out", "build/ci/lib") == 0
    assert characterised == ["sky130_fd_sc_hd__inv_1"]
    assert (root / "build" / "ci" / "lib" / "odspreadbench__tt_025C_1v80.lib").is_file() and _files(root / "lib") == before

    # every cell of the list may replace the committed library
    assert _main("--root", root, "lib", "--cells", *CELL_LIST) == 0
    assert characterised[1:] == CELL_LIST


def test_cells_option_without_names_is_refused(tmp_path, capsys, characterised):
    root = _project(tmp_path)
    before = _files(root / "lib")
    assert _main("--root", root, "lib", "--cells") == 1
    assert "--cells names no cell" in _one_line(capsys)
    assert characterised == [] and _files(root / "lib") == before


@pytest.mark.parametrize("text, message", [
    ("", "lists no cell"),
    ("# cells characterised so far\n", "lists no cell"),
    ('[[cell]]\nname = "sky130_fd_sc_hd__inv_1\n', "does not read"),
    ('[[cell]]\nname = "sky130_fd_sc_hd__inv_1"\nfunction = "(!A)"\n', "cell 1 gives no output"),
    ('cell = "sky130_fd_sc_hd__inv_1"\n', "lists no cell"),
])
def test_cell_list_that_names_no_cell_is_refused(tmp_path, capsys, characterised, text, message):
    root = _project(tmp_path)
    before = _files(root / "lib")
    (root / "cells" / "cells.toml").write_text(text)
    with pytest.raises(characterise.CellError, match=message) as caught:
        load_cells(root)
    assert str(root / "cells" / "cells.toml") in str(caught.value)
    assert _main("--root", root, "lib") == 1
    assert "cells.toml" in _one_line(capsys)
    assert characterised == [] and _files(root / "lib") == before


def test_missing_cell_list_is_named(tmp_path):
    with pytest.raises(characterise.CellError, match="cells.toml is missing"):
        load_cells(tmp_path)


# mismatch parameters

MISMATCH = ROOT / "cells" / "mismatch.toml"


def _mismatch(root: Path, old: str, new: str) -> Path:
    path = root / "cells" / "mismatch.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = MISMATCH.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("a_vt = 10.9801", "a_vt = true", "a_vt of nfet_01v8 is not a number: True"),
    ("a_vt = 10.9801", 'a_vt = "10.9801"', "a_vt of nfet_01v8 is not a number: '10.9801'"),
    ("a_vt = 10.9801", "a_vt = 10980.1", "a_vt of nfet_01v8 is 10980.1 mV um, outside 1 to 100 mV um"),
    ("a_vt = 10.9801", "a_vt = 100.01", "a_vt of nfet_01v8 is 100.01 mV um, outside 1 to 100 mV um"),
    ("a_vt = 10.9801", "a_vt = 0.99", "a_vt of nfet_01v8 is 0.99 mV um, outside 1 to 100 mV um"),
    ("a_vt = 10.9801", "a_vt = nan", "a_vt of nfet_01v8 must be a positive number"),
    ('device = "nfet_01v8"', 'device = "nfet_01v9"', "threshold entry 1 names device nfet_01v9, not one of nfet_01v8, pfet_01v8"),
    ('device = "pfet_01v8"', 'device = "nfet_01v8"', "device nfet_01v8 has two threshold entries"),
    ('device = "pfet_01v8"\na_vt = 5.78269', 'device = "pfet_01v8"\nkind = 1', "a_vt of pfet_01v8 is not a number: None"),
    ("[[threshold]]\ndevice = \"pfet_01v8\"", "[[other]]\ndevice = \"pfet_01v8\"", "holds no threshold entry for pfet_01v8"),
])
def test_bad_threshold_entry_names_file_and_entry(tmp_path, old, new, message):
    from odspreadbench.methods import parameters

    path = _mismatch(tmp_path, old, new)
    with pytest.raises(parameters.ParameterError, match=message) as caught:
        parameters.read_threshold(tmp_path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("value", ["1.0", "100.0", "1", "100"])
def test_threshold_at_its_limits_reads(tmp_path, value):
    from odspreadbench.methods import parameters

    _mismatch(tmp_path, "a_vt = 10.9801", f"a_vt = {value}")
    assert parameters.read_threshold(tmp_path)["nfet_01v8"] == pytest.approx(1e-3 * float(value))


@pytest.mark.parametrize("old, new, message", [
    ("a_vt = 10.9801", "a_vt = true", "a_vt of nfet_01v8 is not a number"),
    ("a_vt = 10.9801", "a_vt = 10980.1", "a_vt of nfet_01v8 is 10980.1 mV um"),
    ('device = "nfet_01v8"', 'device = "nfet_01v9"', "names device nfet_01v9"),
    ("a_vt = 10.9801", "a_vt = 10.98.01", "mismatch.toml: "),
])
def test_lib_reads_the_mismatch_file_before_any_run(tmp_path, capsys, characterised, old, new, message):
    root = _project(tmp_path)
    before = _files(root / "lib")
    _mismatch(root, old, new)
    assert _main("--root", root, "lib", "--out", "build/ci/lib") == 1
    error = _one_line(capsys)
    assert message in error and str(root / "cells" / "mismatch.toml") in error
    assert characterised == [] and _files(root / "lib") == before and not (root / "build" / "ci").exists()


def test_sigma_check_reads_the_mismatch_file_before_any_run(tmp_path, monkeypatch, capsys):
    root = _project(tmp_path)
    _mismatch(root, "a_vt = 10.9801", "a_vt = true")

    def reached(*arguments, **keywords):
        raise AssertionError("a reference was simulated")

    monkeypatch.setattr(verify, "reference", reached)
    assert _main("--root", root, "check-sigma", "lib/odspreadbench__tt_025C_1v80.lib") == 1
    assert "a_vt of nfet_01v8 is not a number" in capsys.readouterr().err
    recorded = json.loads((root / "build" / "verify" / "sigma.json").read_text())
    assert recorded["verdict"]["passed"] is False and "mismatch.toml" in recorded["verdict"]["reason"]


def test_mismatch_hash_is_recorded_with_the_cell_runs(tmp_path, monkeypatch):
    from odspreadbench import flow, tables
    from odspreadbench.methods import parameters

    root = _project(tmp_path)
    expected = hashlib.sha256((root / "cells" / "mismatch.toml").read_bytes()).hexdigest()
    assert parameters.mismatch_sha256(root) == expected

    # every stage that runs ngspice gives an empty table
    empty = pd.DataFrame()
    lumped = SimpleNamespace(sigma=empty, counts={"runs": 5, "decks": 1, "wide": 0})
    monkeypatch.setattr(tables, "table_grid", lambda setup, cell: ([0.08], [0.006]))
    monkeypatch.setattr(tables, "sigma_grid", lambda setup, cell: ([0.08], [0.006]))
    monkeypatch.setattr(tables, "nominal", lambda *arguments: (empty, empty))
    monkeypatch.setattr(tables, "pacing", lambda *arguments, **keywords: {})
    monkeypatch.setattr(tables, "monte_carlo", lambda *arguments: (empty, empty))
    monkeypatch.setattr(tables, "spreads", lambda *arguments: empty)
    monkeypatch.setattr(tables, "with_method_b", lambda *arguments: (empty, lumped, empty))
    monkeypatch.setattr(tables, "nldm_grid", lambda *arguments: (([0.08], [0.006]), empty, pd.DataFrame({"share_of_bound": [0.1]})))
    setup = SimpleNamespace(root=root, build=root / "build", corner=SimpleNamespace(name="tt_025C_1v80"))
    [cell] = load_cells(root, ["sky130_fd_sc_hd__inv_1"])
    tables.characterise(setup, cell, seeds=flow.SEEDS, run="a test")
    recorded = json.loads((root / "build" / "cells" / "tt_025C_1v80" / cell.name / "runs.json").read_text())
    assert recorded["mismatch_sha256"] == expected and recorded["run"] == "a test"


def test_mismatch_hash_is_recorded_by_the_sigma_check(tmp_path, monkeypatch):
    monkeypatch.setattr(verify, "check_library", lambda setup, path, *rest: _judged_table(path, (0.05, -0.05)))
    assert verify.main(_command(tmp_path, ROOT / "verify" / "points.toml", [LIBRARY])) == 0
    recorded = json.loads((tmp_path / "sigma.json").read_text())
    assert recorded["mismatch_sha256"] == hashlib.sha256(MISMATCH.read_bytes()).hexdigest()


def _git(root: Path, *words) -> None:
    import subprocess

    subprocess.run(["git", "-c", "user.name=odspreadbench tests", "-c", "user.email=tests@localhost", *words], cwd=root, check=True, capture_output=True)


def test_edited_mismatch_file_shows_in_the_run_name(tmp_path):
    from odspreadbench import verdict

    for name in ("cells/mismatch.toml", "cells/corners.toml", "lib/odspreadbench__tt_025C_1v80.lib", "reports/device.md", "odspreadbench/code.py"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("committed\n")
    _git(tmp_path, "init", "-q")
    _git(tmp_path, "add", ".")
    _git(tmp_path, "commit", "-q", "-m", "test tree")
    assert not verdict.run_name(tmp_path).endswith("with uncommitted changes")

    # the device stage rewrites both parameter files, so only its own runs leave them out
    for name in ("cells/mismatch.toml", "cells/corners.toml"):
        (tmp_path / name).write_text("edited\n")
        assert verdict.run_name(tmp_path).endswith("with uncommitted changes")
        assert not verdict.run_name(tmp_path, verdict.DEVICE_OUTPUTS).endswith("with uncommitted changes")
        _git(tmp_path, "checkout", "--", name)

    # a library or report that a command writes is not an uncommitted input
    for name in ("lib/odspreadbench__tt_025C_1v80.lib", "reports/device.md"):
        (tmp_path / name).write_text("rewritten\n")
    assert not verdict.run_name(tmp_path).endswith("with uncommitted changes")
    (tmp_path / "odspreadbench/code.py").write_text("edited\n")
    assert verdict.run_name(tmp_path, verdict.DEVICE_OUTPUTS).endswith("with uncommitted changes")


# method b cache entries

INVERTER_POINT = characterise.Point(0.08, 0.006)


@pytest.fixture(scope="module")
def method_b_entry(tmp_path_factory):
    # the one deck of method b at one point of inv_1; its cache entry is faked, never run
    import shutil

    from odspreadbench import flow
    from odspreadbench.methods import lumped, parameters

    root = tmp_path_factory.mktemp("method_b")
    shutil.copytree(ROOT / "cells", root / "cells")
    setup = flow.prepare(root)
    [cell] = load_cells(root, ["sky130_fd_sc_hd__inv_1"])
    sigmas = lumped.lumped_sigmas(cell, parameters.read_threshold(root))
    paces = {INVERTER_POINT: (0.5e-12, 1e-9)}
    states = [state for arc in cell.arcs() for state in arc.states]
    cases = [lumped.Case(state, "", 0.0) for state in states]
    cases += [lumped.Case(state, device, z) for state in states for device, _ in cell.devices for z in lumped.NARROW]
    plan = lumped._plan(setup, cell, INVERTER_POINT, cases, paces[INVERTER_POINT], sigmas, "grid")
    path = spice._cache_path(root, spice.job_key(plan.job, root))
    return SimpleNamespace(root=root, path=path, expect=plan.job.expect, paces=paces, sigmas=sigmas, plan=plan, cell=cell)


@pytest.mark.parametrize("change, message", [
    (lambda values: json.dumps(values)[:40], "does not read"),
    (lambda values: json.dumps({name: value for name, value in values.items() if name != "dp2r"}), "lacks dp2r"),
    (lambda values: json.dumps(values | {"dp2r": "0.1n"}), "is not a table of numbers"),
    (lambda values: json.dumps(values | {"dp2r": math.nan}), "dp2r is nan, not a finite number"),
])
def test_bad_method_b_cache_entry_is_named(method_b_entry, monkeypatch, capsys, change, message):
    from odspreadbench import tables
    from odspreadbench.methods import lumped

    def characterise(setup, cell, **keywords):
        return lumped.run(setup, cell, [INVERTER_POINT], method_b_entry.paces, method_b_entry.sigmas, "grid")

    monkeypatch.setattr(tables, "characterise", characterise)
    values = {name: 1e-10 for name in method_b_entry.expect}
    method_b_entry.path.parent.mkdir(parents=True, exist_ok=True)
    method_b_entry.path.write_text(change(values))
    assert _main("--root", method_b_entry.root, "lib", "--cells", "sky130_fd_sc_hd__inv_1", "--out", "build/ci/lib") == 1
    error = _one_line(capsys)
    assert message in error and str(method_b_entry.path) in error
    assert not (method_b_entry.root / "build" / "ci").exists()


def test_failed_method_b_run_names_its_delvto(method_b_entry):
    from odspreadbench.methods import lumped

    # run p1 of the deck is xn at z = +1, and 10.98 mV um over sqrt(0.65 x 0.15 um2) is 35.16 mV
    plan = method_b_entry.plan
    failed = spice.SpiceError(f"{plan.job.label}: measurement dp1f failed or missing; first error: none\nlog: deck.log")
    message = str(lumped._blame(failed, method_b_entry.cell, "grid", [plan], method_b_entry.sigmas))
    assert "xn at z = +1, A when '', delvto +0.03516 V" in message


# operating point of the path check

@pytest.mark.parametrize("option, value, message", [
    ("load", 1000.0, "--load 1000 pF lies outside the load index of lib/odspreadbench__tt_025C_1v80.lib (0.0005 to 0.0741677 pF)"),
    ("load", -0.006, "--load -0.006 pF lies outside"),
    ("load", 0.146495, "--load 0.146495 pF lies outside"),
    ("load", 0.000499, "--load 0.000499 pF lies outside"),
    ("load", 0.0741678, "--load 0.0741678 pF lies outside"),
    ("slew", 1.51, "--slew 1.51 ns lies outside the slew index of lib/odspreadbench__tt_025C_1v80.lib (0.01 to 1.5 ns)"),
    ("slew", math.nan, "--slew nan ns lies outside"),
])
def test_path_check_refuses_a_point_outside_the_index(tmp_path, monkeypatch, capsys, option, value, message):
    from odspreadbench.mapping import mapped_name

    for top in ("small", "aoi", "chain"):
        (tmp_path / mapped_name(ROOT, LIBRARY, top)).write_text((CASES / "small_mapped.v").read_text())

    def reached(*arguments, **keywords):
        raise AssertionError("a path was timed")

    monkeypatch.setattr(paths, "check", reached)
    arguments = SimpleNamespace(root=str(ROOT), libraries=[str(LIBRARY.relative_to(ROOT))], mapped=str(tmp_path),
                                slew=0.08, load=0.006, monte_carlo=True, report=str(tmp_path / "paths"))
    setattr(arguments, option, value)
    assert paths.main(arguments) == 1
    error = capsys.readouterr().err.strip()
    assert message in error and "\n" not in error
    recorded = json.loads((tmp_path / "paths.json").read_text())
    assert recorded["verdict"]["passed"] is False and f"--{option}" in recorded["verdict"]["reason"]


def test_path_check_index_edges_are_inside():
    slews, loads = paths.index_range(LIBRARY)
    assert slews == (0.01, 1.5) and loads == (0.0005, 0.0741677)
    paths.operating_point(LIBRARY, 1.5, 0.0741677)
    paths.operating_point(LIBRARY, 0.01, 0.0005)


def _timing_library(path: Path, ranges) -> Path:
    cells = []
    for number, ((slew_low, slew_high), (load_low, load_high)) in enumerate(ranges):
        cells.append(f'  cell ("c{number}") {{\n    pin ("Y") {{\n      timing () {{\n        cell_rise ("t") {{\n'
                     f'          index_1 ("{slew_low}, {slew_high}");\n          index_2 ("{load_low}, {load_high}");\n'
                     f'          values ("1, 2", "3, 4");\n        }}\n      }}\n    }}\n  }}\n')
    path.write_text("library (test) {\n" + "".join(cells) + "}\n")
    return path


def test_path_check_index_is_the_range_every_table_covers(tmp_path):
    first, second = ((0.01, 1.5), (0.001, 0.2)), ((0.02, 1.2), (0.0005, 0.15))
    for order in ((first, second), (second, first)):
        assert paths.index_range(_timing_library(tmp_path / "two.lib", order)) == ((0.02, 1.2), (0.001, 0.15))

    # no shared load, no table, a garbled file and a missing one
    with pytest.raises(paths.PathError, match="share no slew and load"):
        paths.index_range(_timing_library(tmp_path / "apart.lib", (first, ((0.02, 1.2), (0.3, 0.4)))))
    (tmp_path / "empty.lib").write_text('library (test) {\n  cell ("c0") {\n    area : 1;\n  }\n}\n')
    with pytest.raises(paths.PathError, match="holds no delay or transition table"):
        paths.index_range(tmp_path / "empty.lib")
    (tmp_path / "garbled.lib").write_text('library (test) {\n  cell ("c0") {\n')
    with pytest.raises(paths.PathError, match="does not parse"):
        paths.index_range(tmp_path / "garbled.lib")
    with pytest.raises(paths.PathError, match="absent.lib is missing"):
        paths.index_range(tmp_path / "absent.lib")
