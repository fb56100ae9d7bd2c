import json
import math
from datetime import datetime, timezone
from pathlib import Path

import pandas as pd

from . import liberty, verdict

STAMP = Path("build/verify/check.started")
SIGNOFF_PASSED = ("PASS", "OPEN")


class ReportError(RuntimeError):
    pass


def _load(path: Path, run: str = "make check") -> dict:
    if not path.is_file():
        raise ReportError(f"{path} is missing; run {run} first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} does not parse: {error}") from error


def _commit(stamp: Path) -> str:
    # make check writes the commit it ran on into its stamp
    text = stamp.read_text().strip() if stamp.is_file() else ""
    if not text:
        raise ReportError(f"{stamp} does not name the commit of the last check")
    return text.replace("-dirty", " with uncommitted changes")


def _figure(value, unit: str, digits: int = 1) -> str:
    return "none" if value is None else f"{value:.{digits}f} {unit}"


def _day(path: Path) -> str:
    return datetime.fromtimestamp(path.stat().st_mtime, timezone.utc).date().isoformat()


def fresh(root: Path, files: list[Path], after: Path, what: str) -> None:
    # figures older than the run they belong to come from an earlier run that this one did not replace
    if not after.is_file():
        raise ReportError(f"{after} is missing; {what}")
    for path in files:
        if not path.is_file():
            raise ReportError(f"{path} is missing; {what}")
        if path.stat().st_mtime < after.stat().st_mtime:
            raise ReportError(f"{path} is older than {after}; the last run failed or stopped before writing it, so its figures are stale")


def accepted(root: Path, path: Path, data: dict, library: str) -> None:
    # a check records its verdict and the hash of each library it read, failed or not
    result = data.get("verdict")
    if not isinstance(result, dict) or not isinstance(result.get("passed"), bool):
        raise ReportError(f"{path} records no verdict; rerun the check that writes it")
    if not result["passed"]:
        raise ReportError(f"{path} records a failed check ({result.get('reason') or 'no reason given'}), so its figures are not reported")
    hashes = data.get("library_sha256")
    if not isinstance(hashes, dict) or library not in hashes:
        raise ReportError(f"{path} records no SHA-256 of {library}")
    for name, recorded in hashes.items():
        checked = root / name
        if not checked.is_file():
            raise ReportError(f"{path} was made from {name}, which is missing now")
        now = verdict.sha256(checked)
        if now != recorded:
            raise ReportError(f"{path} was made from another {name} (SHA-256 {str(recorded)[:16]}, now {now[:16]}); rerun the check on this library")


def sigma_method(path: Path) -> str:
    for line in path.read_text().splitlines()[:5]:
        if line.startswith("/* " + liberty.SIGMA_NOTE) and line.endswith(" */"):
            return line[len("/* " + liberty.SIGMA_NOTE):-3]
    raise ReportError(f"{path} does not name the method of its sigma tables in its opening comments")


def _signoff_verdict(path: Path, signoff: dict) -> str:
    text = str(signoff.get("verdict", "")).strip()
    if text.removeprefix("SIGNOFF ").strip() not in SIGNOFF_PASSED:
        raise ReportError(f"{path} gives the signoff verdict {text or 'none'}, not {' or '.join(SIGNOFF_PASSED)}")
    return text


def _sigma_classes(gated: dict, score: dict) -> list[str]:
    seeds = score["seeds"]
    lines = [f"| arc class | gated comparisons | gated worst share of the bound | gated bound | seeds {seeds[0]} to {seeds[1]}: comparisons "
             f"| median error against the corrected reference | median error against the plain reference | worst share of the bound "
             f"| median half-width of the difference | outside the bound | bound |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    scored = {(row["quantity"], row["sigma_type"]): row for row in score["classes"]}
    for row in gated["classes"]:
        other = scored.get((row["quantity"], row["sigma_type"]))
        if other is None:
            raise ReportError(f"the seeds {seeds[0]} to {seeds[1]} score has no class {row['quantity']} {row['sigma_type']}")
        lines.append(f"| {row['quantity']} {row['sigma_type']} | {row['points']} | {100 * row['worst_share_of_bound']:.0f} % | {row['bound_pct']:g} % or {row['bound_ps']:g} ps "
                     f"| {other['points']} | {other['median_error_pct']:.1f} % | {other['median_plain_error_pct']:.1f} % | {100 * other['worst_share_of_bound']:.0f} % "
                     f"| {other['median_difference_half_width_pct']:.1f} % | {other['outside']} | {other['bound_pct']:g} % or {other['bound_ps']:g} ps |")
    return lines


def _class_worst(table: pd.DataFrame, classes: list[dict]) -> list[dict]:
    rows = []
    for row in classes:
        group = table[(table.quantity == row["quantity"]) & (table.sigma_type == row["sigma_type"])]
        rows.append(row | {"worst_share_of_bound": float(group.share_of_bound.max())})
    return rows


def write(root: Path, corner: str, out: Path) -> str:
    verify = root / "build" / "verify"
    signoff_path = root / "build" / "signoff" / "odspreadbench" / "report.json"
    fresh(root, [verify / "sigma.json", verify / "sigma.csv", verify / "paths.json", verify / "paths.csv", verify / "between.json", signoff_path],
          root / STAMP, "run make check first")
    library = f"lib/odspreadbench__{corner}.lib"
    if not (root / library).is_file():
        raise ReportError(f"{library} is missing")

    sigma = _load(verify / "sigma.json")
    score = _load(verify / "sigma_seeds.json", "make check-seeds")
    held = _load(verify / "between.json")
    for path, data in ((verify / "sigma.json", sigma), (verify / "sigma_seeds.json", score), (verify / "paths.json", _load(verify / "paths.json")),
                       (verify / "between.json", held)):
        accepted(root, path, data, library)
    counts = ("comparisons", "rows", "misses")
    shares = ("worst_share_of_bound", "worst_share_of_bound_arithmetic", "worst_share_of_bound_sides")
    if not all(isinstance(held.get(key), int) for key in counts) or not all(
            isinstance(held.get(key), (int, float)) and math.isfinite(held[key]) for key in shares):
        raise ReportError(f"{verify / 'between.json'} records no count of comparisons, rows or misses, or no finite worst share of the bound")
    signoff = _load(signoff_path)
    signoff_verdict = _signoff_verdict(signoff_path, signoff)
    figure = signoff.get("figures", {}).get(f"kit_median_error_{corner}_plain_pct")
    if figure is None:
        raise ReportError(f"the signoff report holds no kit median error for {corner}")
    median = figure["value"] if isinstance(figure, dict) else figure
    checks = signoff.get("checks", {})
    if not checks:
        raise ReportError("the signoff report lists no checks")
    method = sigma_method(root / library)
    table = pd.read_csv(verify / "sigma.csv")
    gated_classes = _class_worst(table, sigma["classes"])

    lines = [
        f"# Sign-off figures at {corner}",
        "",
        f"These figures come from `make check` on commit {_commit(root / STAMP)}, finished on {_day(signoff_path)}, and from `make check-seeds` "
        f"on the committed library, finished on {_day(verify / 'sigma_seeds.json')}. "
        f"The signoff verdict of that run was: {signoff_verdict}. "
        f"This file is written by `python -m odspreadbench report` from `build/verify/` and the signoff report.",
        "",
        "| figure | value | bound |",
        "| --- | --- | --- |",
        f"| kit median error of delays and slews, plain netlists (signoff reference) | {median:.1f} % | 25 % |",
        f"| sigma comparisons at the check points ({sigma['points']}, in {' and '.join(sigma['libraries'])}) that miss their bound | {sigma['misses']} | 0 |",
        f"| worst sigma error where the percentage bound lies above the 1 ps floor | {_figure(sigma.get('worst_error_pct_where_percent_governs'), '%')} | by class, below |",
        f"| worst sigma error where the 1 ps floor governs | {_figure(sigma.get('worst_error_ps_where_floor_governs'), 'ps', 3)} | 1 ps |",
        f"| worst sigma error as a share of its bound | {100 * sigma['worst_share_of_bound']:.0f} % | 100 % |",
        f"| nominal table comparisons between grid points ({held['comparisons']}, of which {held['rows']} listed rows) that miss 5 % or 2 ps "
        f"| {held['misses']} | 0 |",
        f"| worst nominal table error between grid points as a share of its bound | {100 * held['worst_share_of_bound']:.0f} % | 100 % |",
        f"| the same at the arithmetic middles of the table cells, which the grid's growth never ran | "
        f"{100 * held['worst_share_of_bound_arithmetic']:.0f} % | 100 % |",
        f"| the same at the geometric and arithmetic middles of the table cells' sides | {100 * held['worst_share_of_bound_sides']:.0f} % | 100 % |",
        "",
        f"The sigma tables of the library are by {method}, as its opening comments say. "
        f"The gated comparison draws seeds 1 to 200, as the tables do. The score draws seeds {score['seeds'][0]} to {score['seeds'][1]}, which no table saw, "
        "at the same check points of the committed library. It is not a gate, and each of its comparisons outside the class bound stands in `signoff/pending`. "
        "Both references carry method b's control variate: the sample estimate, less method b's surrogate estimated over the same draws, plus the "
        "surrogate's value under the kit's own sigma of each instance. The error against the plain sample estimate, which holds no surrogate, is given beside it.",
        "",
    ]
    lines += _sigma_classes({"classes": gated_classes}, score)
    lines += ["", "| gated class | median bootstrap half-width of the plain reference | median bootstrap half-width of the corrected reference | bound |",
              "| --- | --- | --- | --- |"]
    for row in sigma["classes"]:
        lines.append(f"| {row['quantity']} {row['sigma_type']} | {row['median_plain_half_width_pct']:.1f} % | {row['median_half_width_pct']:.1f} % "
                     f"| {row['bound_pct']:g} % or {row['bound_ps']:g} ps |")

    restored = sigma.get("restored")
    if not restored:
        raise ReportError("build/verify/sigma.json lists no restored check point")
    worst = {}
    for row in restored:
        key = (row["cell"], row["related"], row["edge"], row["slew"], row["load"])
        if key not in worst or row["error_pct"] > worst[key]["error_pct"]:
            worst[key] = row
    lines += ["", "| restored check point | slew (ns) | load (pF) | worst of its comparisons | Liberty and reference (ps) | result |", "| --- | --- | --- | --- | --- | --- |"]
    for (cell, related, edge, slew, load), row in sorted(worst.items()):
        lines.append(f"| {cell} {related} {edge} | {slew:g} | {load:g} | {row['quantity']} {row['sigma_type']}, {row['error_pct']:.1f} % "
                     f"| {1000 * row['liberty']:.2f} and {1000 * row['reference']:.2f} | {'pass' if row['passed'] else 'MISS'} |")

    lines += ["", "| signoff check | result |", "| --- | --- |"]
    for name, check in checks.items():
        lines.append(f"| {name} | {check.get('status', '?')} |")

    paths = pd.read_csv(verify / "paths.csv")
    lines += ["", "| timed path | stages | OpenSTA, side inputs held (ps) | OpenSTA, not held (ps) | ngspice (ps) | error | late sigma, OpenSTA and Monte Carlo (ps) "
              "| early sigma, OpenSTA and Monte Carlo (ps) |", "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for _, row in paths.drop_duplicates(subset=["design", "through", "start", "start_edge", "end", "end_edge"]).iterrows():
        unheld = f"{1000 * row.sta_unheld_ns:.1f}" if "sta_unheld_ns" in row and pd.notna(row.sta_unheld_ns) else "not recorded"
        lines.append(f"| {row.design}: {row.start} {row.start_edge} to {row.end} {row.end_edge} | {row.stages} | {1000 * row.sta_ns:.1f} | {unheld} | {1000 * row.spice_ns:.1f} | {row.error_pct:.1f} % "
                     f"| {1000 * row.sta_late_ns:.2f} and {1000 * row.mc_late_ns:.2f} ({row.late_error_pct:+.1f} %) | {1000 * row.sta_early_ns:.2f} and {1000 * row.mc_early_ns:.2f} ({row.early_error_pct:+.1f} %) |")

    timing_path = root / "build" / "timing.jsonl"
    timings = [json.loads(line) for line in timing_path.read_text().splitlines() if line.strip()] if timing_path.is_file() else []
    builds = {}
    for entry in timings:
        folder = entry["what"].split()[1]
        if folder in ("lib", "build/ci/lib"):
            builds[folder] = entry
    if builds:
        lines += ["", "| library build, last run | cells | workers | seconds | ngspice runs made | taken from the cache |", "| --- | --- | --- | --- | --- | --- |"]
        for folder, entry in sorted(builds.items()):
            lines.append(f"| {folder} | {len(entry['what'].split()) - 2} | {entry.get('workers', 'not recorded')} | {entry['seconds']:.0f} "
                         f"| {entry.get('runs', 'not recorded')} | {entry.get('cached', 'not recorded')} |")
        lines += ["", "A build whose runs were taken from the cache times the reading of the cache and the writing of the library, not the simulation."]
    text = "\n".join(lines) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f"{out.name}.tmp")
    temporary.write_text(text)
    temporary.replace(out)
    return text
