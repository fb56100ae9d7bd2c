import math
import shutil
from pathlib import Path

import pytest

from odspreadbench.methods import injection

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "injection"


def copied_root(tmp_path, mismatch=None, report=None):
    for relative, source in ((injection.MISMATCH, mismatch), (injection.DEVICE_REPORT, report), (injection.CORNERS, None)):
        target = tmp_path / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source or ROOT / relative, target)
    return tmp_path


# worst point and the limit

@pytest.mark.parametrize("values", [(0.9, 1.2), (1.2, 0.9)])
def test_worst_takes_the_furthest_from_one_in_both_orders(values):
    rows = [{"ratio": value, "gate": index} for index, value in enumerate(values)]
    assert injection.worst(rows, "ratio")["ratio"] == 1.2


@pytest.mark.parametrize("rows", [[], [{"ratio": float("nan")}], [{"ratio": 1.0}, {"ratio": None}]])
def test_worst_refuses_missing_or_garbled_ratios(rows):
    with pytest.raises(ValueError):
        injection.worst(rows, "ratio")


def summary_of(ratio):
    row = {"current_sigma_ratio": ratio, "gate": 1.8, "drain": 0.9}
    return [{"corner": "tt_025C_1v80", "geometry": "nfet_01v8 0.65x0.15", "current_sigma": row}]


@pytest.mark.parametrize("ratio", [1 + 0.99e-4, 1 - 0.99e-4])
def test_check_passes_just_inside_its_limit(ratio):
    injection.check(summary_of(ratio))


@pytest.mark.parametrize("ratio", [1 + 1.01e-4, 1 - 1.01e-4, float("nan")])
def test_check_fails_just_past_its_limit(ratio):
    with pytest.raises(ValueError, match="outside 0.0001"):
        injection.check(summary_of(ratio))


# inputs

def test_mismatch_file_is_read_in_si_units():
    impurities, current = injection.read_mismatch(ROOT)
    assert impurities["nfet_01v8 0.65x0.15"] == pytest.approx(2.55514e17)
    assert current["nfet_01v8"] == pytest.approx(1.17292e-8)


@pytest.mark.parametrize("case, message", [("mismatch_no_inverter.toml", "no entry for pfet_01v8 1x0.15"), ("mismatch_garbled.toml", "not a number")])
def test_garbled_mismatch_file_is_refused(tmp_path, case, message):
    root = copied_root(tmp_path, mismatch=CASES / case)
    with pytest.raises(ValueError, match=message):
        injection.read_mismatch(root)


def test_missing_inputs_are_refused(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        injection.read_mismatch(tmp_path)
    with pytest.raises(ValueError, match="missing"):
        injection.read_supplies(tmp_path)
    with pytest.raises(ValueError, match="missing"):
        injection.current_factor_choice(tmp_path, {}, {}, {})


@pytest.mark.parametrize("case, message", [("device_report_garbled.md", "garbled row"), ("device_report_no_points.md", "no section")])
def test_garbled_device_report_is_refused(tmp_path, case, message):
    root = copied_root(tmp_path, report=CASES / case)
    impurities, current = injection.read_mismatch(root)
    entries = {key: {"n_star": 2e15} for key in injection.INVERTER}
    with pytest.raises(ValueError, match=message):
        injection.current_factor_choice(root, entries, impurities, current)


# b_isq table against the device report's own eq. 6

def test_eq_6_with_the_type_s_b_isq_is_the_device_report_s(tmp_path):
    text = (ROOT / injection.DEVICE_REPORT).read_text()
    stars = {row["geometry (W x L, um)"]: float(row["N* (m^-2)"]) for row in injection.markdown_rows(text, "## ACM parameters", "geometry (W x L, um)")}
    impurities, current = injection.read_mismatch(ROOT)
    entries = {key: {"n_star": stars[key]} for key in injection.INVERTER}
    rows, own = injection.current_factor_choice(ROOT, entries, impurities, current)
    reported = {(row["geometry"], row["region"], float(row["target level"])): float(row["Eq. 6 over Monte Carlo"])
                for row in injection.markdown_rows(text, "## Eq. 6 against the kit Monte Carlo", "geometry") if not row["i_f"].startswith("not")}
    assert len(rows) == 8
    for row in rows:
        # the report gives sigma to 0.01 %, which is 3e-3 of the pfet's 1.58 %
        assert row["with_type"] == pytest.approx(reported[(row["geometry"], row["region"], row["level"])], rel=4e-3)
        assert row["with_zero"] <= row["with_geometry"] <= row["with_type"] or row["geometry"].startswith("pfet")

    # by hand at nfet 0.65/0.15, linear, i_f 109.2: Eq. 6 gave 8.81 % with 1.173 % um, so Eq. 4a alone is
    # sqrt(8.81^2 - 1.173^2 / 0.0975) = 7.97 %, 0.951 of the Monte Carlo's 8.38 %
    hand = math.sqrt(8.81 ** 2 - 1.17292 ** 2 / (0.65 * 0.15)) / 8.38
    linear = next(row for row in rows if row["geometry"] == "nfet_01v8 0.65x0.15" and row["region"] == "linear" and row["level"] == 100)
    assert linear["with_zero"] == pytest.approx(hand, abs=2e-3)
    assert own["nfet_01v8 0.65x0.15"] == pytest.approx(0.907e-8)


# the committed report's figures from a fresh run

def test_report_from_a_fresh_run(tmp_path):
    out = tmp_path / "injection.md"
    path, text = injection.write(ROOT, 2, out, "injection report test")
    assert path == out and out.read_text() == text
    assert "Written by `injection report test`." in text

    # the nfet 0.65/0.15 at V_GS = V_DS = 1.8 V: 372 from its current, 763 from its voltages, s 0.739 of BSIM's
    row = next(line for line in text.splitlines() if line.startswith("| tt_025C_1v80 | nfet_01v8 0.65x0.15 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert float(cells[3]) == pytest.approx(372.1, abs=0.2)
    assert float(cells[4]) == pytest.approx(float(cells[3]), rel=1e-5)
    assert float(cells[5]) == pytest.approx(763, abs=1)
    assert "as the table's 0.739" in text
    assert "B_ISQ is set to zero for both device types." in text


def test_subcommand_writes_the_report(tmp_path, monkeypatch, capsys):
    from odspreadbench.__main__ import main

    monkeypatch.setenv("ODS_WORKERS", "2")
    out = tmp_path / "levels.md"
    assert main(["--root", str(ROOT), "injection", "--out", str(out)]) == 0
    assert out.read_text().startswith("# Method c injection levels")
    assert f"wrote {out}" in capsys.readouterr().out
