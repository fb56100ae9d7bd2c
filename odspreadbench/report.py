import json
import subprocess
from datetime import date
from pathlib import Path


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
        f"| worst sigma error at the check points ({sigma['points']} comparisons, {', '.join(Path(name).name for name in sigma['libraries'])}) | {sigma['worst_error_pct']:.1f} % | by class, below |",
        f"| sigma comparisons that miss their bound | {sigma['misses']} | 0 |",
        "",
        "| arc class | comparisons | median bootstrap half-width of the reference | bound |",
        "| --- | --- | --- | --- |",
    ]
    for row in sigma["classes"]:
        lines.append(f"| {row['quantity']} {row['sigma_type']} | {row['points']} | {row['median_half_width_pct']:.1f} % | {row['bound_pct']:g} % or {row['bound_ps']:g} ps |")
    lines += ["", "| signoff check | result |", "| --- | --- |"]
    for name, check in checks.items():
        lines.append(f"| {name} | {check.get('status', '?')} |")
    if timings:
        lines += ["", "| build step | seconds |", "| --- | --- |"]
        for entry in timings[-4:]:
            lines.append(f"| {entry['what']} | {entry['seconds']:.0f} |")
    text = "\n".join(lines) + "\n"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text
