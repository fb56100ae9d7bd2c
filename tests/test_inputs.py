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
    assert not (tmp_path / "sigma.json").exists()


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
    files = [verify_folder / name for name in ("sigma.json", "sigma.csv", "paths.json", "paths.csv")] + [signoff_folder / "report.json"]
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


def test_report_refuses_a_score_older_than_the_library(tmp_path):
    _figures(tmp_path)
    _stamp(tmp_path)
    (tmp_path / "build" / "verify" / "sigma_seeds.json").write_text("{}\n")
    past = time.time() - 60
    os.utime(tmp_path / "build" / "verify" / "sigma_seeds.json", (past, past))
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "odspreadbench__tt_025C_1v80.lib").write_text("library (x) {}\n")
    with pytest.raises(report.ReportError, match="sigma_seeds.json is older"):
        report.write(tmp_path, "tt_025C_1v80", tmp_path / "out.md")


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

    with pytest.raises(paths.PathError, match="small.v is missing"):
        (tmp_path / mapped_name(ROOT, LIBRARY, "chain")).write_text("module chain(); endmodule\n")
        paths.expected_designs(ROOT, LIBRARY, tmp_path)
    (tmp_path / mapped_name(ROOT, LIBRARY, "small")).write_text("module small(); endmodule\n")
    assert len(paths.expected_designs(ROOT, LIBRARY, tmp_path)) == 2


def test_command_fails_on_a_missing_mapped_design(tmp_path, capsys):
    from odspreadbench.mapping import mapped_name

    (tmp_path / mapped_name(ROOT, LIBRARY, "chain")).write_text((CASES / "small_mapped.v").read_text())
    arguments = SimpleNamespace(root=str(ROOT), libraries=[str(LIBRARY.relative_to(ROOT))], mapped=str(tmp_path),
                                slew=0.08, load=0.006, monte_carlo=False, report=str(tmp_path / "paths"))
    assert paths.main(arguments) == 1
    assert "is missing" in capsys.readouterr().err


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
    assert set(table.design) == {"small", "chain"}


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

    from odspreadbench.device import flow as device_flow
    from odspreadbench.device import sweeps

    [geometry] = [geometry for geometry in sweeps.GEOMETRIES if geometry.key == "nfet_01v8 0.65x0.15"]
    entry = {"phi_t": 0.025693, "regions": {"saturation": {"vt0": 0.676, "slope": 1.46, "specific_current": 6.8e-7}}}
    plan = [{"target_level": 1e-30, "vg": -2.043, "reachable": True}, {"target_level": 1.0, "vg": 0.629, "reachable": True}]
    nominal = np.array([[1.179785e-14], [8.2e-7]])
    drawn = np.random.default_rng(1).normal(8.2e-7, 5e-8, 200)

    # at level 1e-30 the devices sit on the leakage floor, and every instance gives 1.18e-14 A
    flat = [np.full(200, 1.179785e-14), drawn]
    with pytest.raises(device_flow.DeviceError, match="nfet_01v8 0.65/0.15 saturation: every instance draws 1.18e-14 A at level 1e-30"):
        device_flow.region_points(geometry, entry, "saturation", plan, flat, nominal)
    rows, _ = device_flow.region_points(geometry, entry, "saturation", plan, [drawn * 1e-8, drawn], nominal)
    assert [row["count"] for row in rows] == [200, 200]
