import json
import subprocess
from datetime import date
from pathlib import Path

import pandas as pd


class ReportError(RuntimeError):
    pass


def _load(path: Path) -> dict:
    if not path.is_file():
        raise ReportError(f"{path} is missing; run make check first")
    return json.loads(path.read_text())


def _commit(root: Path) -> str:
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=False)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, check=False)
    return result.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def _figure(value, unit: str, digits: int = 1) -> str:
    return "none" if value is None else f"{value:.{digits}f} {unit}"


def write(root: Path, corner: str, out: Path) -> str:
    sigma = _load(root / "build" / "verify" / "sigma.json")
    signoff = _load(root / "build" / "signoff" / "odspreadbench" / "report.json")
    figure = signoff.get("figures", {}).get(f"kit_median_error_{corner}_plain_pct")
    if figure is None:
        raise ReportError(f"the signoff report holds no kit median error for {corner}")
    median = figure["value"] if isinstance(figure, dict) else figure
    checks = signoff.get("checks", {})
    timings = []
    timing_path = root / "build" / "timing.jsonl"
    if timing_path.is_file():
        timings = [json.loads(line) for line in timing_path.read_text().splitlines() if line.strip()]

    lines = [
        f"# Sign-off figures at {corner}",
        "",
        f"These figures come from `make check` on commit {_commit(root)}, run on {date.today().isoformat()}. "
        f"The signoff verdict of that run was: {signoff.get('verdict', 'not given')}. "
        f"This file is written by `python -m odspreadbench report` from `build/verify/sigma.json` and the signoff report.",
        "",
        "| figure | value | bound |",
        "| --- | --- | --- |",
        f"| kit median error of delays and slews, plain netlists (signoff reference) | {median:.1f} % | 25 % |",
        f"| sigma comparisons at the check points ({sigma['points']}, in {' and '.join(sigma['libraries'])}) that miss their bound | {sigma['misses']} | 0 |",
        f"| worst sigma error where the percentage governs (reference of 10 ps or more) | {_figure(sigma.get('worst_error_pct_where_percent_governs'), '%')} | by class, below |",
        f"| worst sigma error where the 1 ps floor governs | {_figure(sigma.get('worst_error_ps_where_floor_governs'), 'ps', 3)} | 1 ps |",
        f"| worst sigma error as a share of its bound | {100 * sigma['worst_share_of_bound']:.0f} % | 100 % |",
        "",
        "| arc class | comparisons | median bootstrap half-width of the reference | bound |",
        "| --- | --- | --- | --- |",
    ]
    for row in sigma["classes"]:
        lines.append(f"| {row['quantity']} {row['sigma_type']} | {row['points']} | {row['median_half_width_pct']:.1f} % | {row['bound_pct']:g} % or {row['bound_ps']:g} ps |")
    lines += ["", "| signoff check | result |", "| --- | --- |"]
    for name, check in checks.items():
        lines.append(f"| {name} | {check.get('status', '?')} |")
    paths_path = root / "build" / "verify" / "paths.csv"
    if not paths_path.is_file():
        raise ReportError(f"{paths_path} is missing; run make check first")
    table = pd.read_csv(paths_path)
    lines += ["", "| timed path | stages | OpenSTA (ps) | ngspice (ps) | error | late sigma, OpenSTA and Monte Carlo (ps) | early sigma, OpenSTA and Monte Carlo (ps) |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
    for _, row in table.drop_duplicates(subset=["design", "start", "end"]).iterrows():
        lines.append(f"| {row.design}: {row.start} {row.start_edge} to {row.end} {row.end_edge} | {row.stages} | {1000 * row.sta_ns:.1f} | {1000 * row.spice_ns:.1f} | {row.error_pct:.1f} % "
                     f"| {1000 * row.sta_late_ns:.2f} and {1000 * row.mc_late_ns:.2f} ({row.late_error_pct:+.1f} %) | {1000 * row.sta_early_ns:.2f} and {1000 * row.mc_early_ns:.2f} ({row.early_error_pct:+.1f} %) |")
    builds = {}
    for entry in timings:
        folder = entry["what"].split()[1]
        if folder in ("lib", "build/ci/lib"):
            builds[folder] = entry
    if builds:
        lines += ["", "| library build, last run | cells | workers | seconds |", "| --- | --- | --- | --- |"]
        for folder, entry in sorted(builds.items()):
            lines.append(f"| {folder} | {len(entry['what'].split()) - 2} | {entry.get('workers', 'not recorded')} | {entry['seconds']:.0f} |")
    text = "\n".join(lines) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text
