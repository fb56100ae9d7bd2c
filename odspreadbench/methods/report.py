import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..device import fits
from . import parameters
from .parameters import device_type

BOUND_PCT = 10.0
BOUND_PS = 1.0
DPI = 100
CLASSES = (("delay", "early"), ("delay", "late"), ("transition", "early"), ("transition", "late"))
COLUMNS = ("cell", "related", "when", "edge", "slew", "load", "quantity", "sigma_type", "where", "method_a", "exact", "method")
METHOD_NAMES = {"b": "method b", "propagation": "propagation error"}

# compared value and its reference; the propagation error is the surrogate's own, whatever the method's sigma_VT
PARTS = {"": ("method", "method_a"), "propagation_": ("exact", "method_a"), "model_": ("method", "exact")}
PENDING_KEY = "spec:propagation"


class MethodsReportError(ValueError):
    pass


def check_table(table: pd.DataFrame, what: str) -> pd.DataFrame:
    if not isinstance(table, pd.DataFrame) or table.empty:
        raise MethodsReportError(f"{what} is missing or empty")
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise MethodsReportError(f"{what} has no column {', '.join(missing)}")
    values = table[["slew", "load", "method_a", "exact", "method"]].apply(pd.to_numeric, errors="coerce").to_numpy(dtype=float)
    if not np.all(np.isfinite(values)):
        raise MethodsReportError(f"{what} holds a sigma, slew or load that is not a finite number")
    for column, label in (("method_a", "method a sigma"), ("exact", "exact value")):
        if not np.all(table[column].to_numpy(dtype=float) > 0):
            raise MethodsReportError(f"{what} holds a {label} that is not above zero")
    unknown = sorted({(quantity, kind) for quantity, kind in zip(table.quantity, table.sigma_type)} - set(CLASSES))
    if unknown:
        raise MethodsReportError(f"{what} holds unknown arc classes {unknown}")
    keys = ["cell", "related", "when", "edge", "slew", "load", "quantity", "sigma_type", "where"]
    repeated = table.assign(when=table["when"].fillna("")).duplicated(keys)
    if repeated.any():
        raise MethodsReportError(f"{what} holds {int(repeated.sum())} repeated rows")
    return table


def errors(table: pd.DataFrame, time_scale_ps: float) -> pd.DataFrame:
    """Method against method a, the exact value against method a (propagation) and the method against the exact value (model)."""
    table = check_table(table, "the method table").copy()
    for prefix, (value, reference) in PARTS.items():
        difference = table[value] - table[reference]
        allowed = np.maximum(BOUND_PCT / 100 * table[reference], BOUND_PS / time_scale_ps)
        table[f"{prefix}error_pct"] = 100 * difference / table[reference]
        table[f"{prefix}error_ps"] = difference * time_scale_ps
        table[f"{prefix}outside"] = difference.abs() > allowed
    return table


def summary(table: pd.DataFrame, prefix: str = "") -> pd.DataFrame:
    rows = []
    for quantity, kind in CLASSES:
        group = table[(table.quantity == quantity) & (table.sigma_type == kind)]
        if group.empty:
            raise MethodsReportError(f"no {quantity} {kind} comparisons")

        # the worst keeps its sign, and the first of equal magnitudes in table order
        error = group[f"{prefix}error_pct"]
        worst = group.iloc[int(np.argmax(error.abs().to_numpy()))]
        rows.append({"quantity": quantity, "sigma_type": kind, "points": len(group), "grid": int((group["where"] == "grid").sum()),
                     "check": int((group["where"] == "check").sum()), "median_error_pct": float(np.median(error)),
                     "median_magnitude_pct": float(np.median(error.abs())), "worst_error_pct": float(worst[f"{prefix}error_pct"]),
                     "worst_ps": float(worst[f"{prefix}error_ps"]),
                     "worst_at": f"{worst.cell} {worst.related} {worst.edge} {worst.slew:g} ns {worst.load:g} pF ({worst['where']})",
                     "outside": int(group[f"{prefix}outside"].sum())})
    return pd.DataFrame(rows)


def pending_rows(propagation: pd.DataFrame) -> dict[str, str]:
    """Rows that the pending list must hold: one for each class that the propagation error alone puts outside the bound."""
    rows = {}
    for row in propagation.itertuples():
        if row.outside:
            rows[f"{PENDING_KEY}:{row.quantity}-{row.sigma_type}"] = (
                f"built but not met: the surrogate's exact value under the kit's own sigma of each instance lies outside {BOUND_PCT:g} % "
                f"or {BOUND_PS:g} ps of corrected method a at {row.outside} of {row.points} points, the worst {row.worst_error_pct:+.1f} % "
                f"({row.worst_ps:+.3f} ps) at {row.worst_at}, the same for methods b and c")
    return rows


def listed_rows(path: Path) -> dict[str, str]:
    if not path.is_file():
        raise MethodsReportError(f"pending list {path} is missing")
    rows = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(PENDING_KEY + ":"):
            rows[words[0]] = words[1] if len(words) > 1 else ""
    return rows


def check_pending(needed: dict[str, str], listed: dict[str, str], path: Path) -> None:
    unlisted = sorted(set(needed) - set(listed))
    stale = sorted(set(listed) - set(needed))
    if unlisted or stale:
        lines = [f"{key}  {needed[key]}" for key in unlisted] + [f"{key} stands in the list but its class is inside the bound" for key in stale]
        raise MethodsReportError(f"{path} does not match the propagation errors:\n" + "\n".join(lines))


def geometry_errors(cells, a_vt: dict[str, float]) -> pd.DataFrame:
    rows = {}
    for cell in cells:
        for (instance, model), (w, l) in zip(cell.devices, cell.sizes):
            device = device_type(model)
            if device not in a_vt:
                raise MethodsReportError(f"no A_VT for {device}, which {cell.name} {instance} uses")
            lumped = a_vt[device] / math.sqrt(w * l)
            kit = float(fits.kit_sigma_vt(device, w, l))
            rows[(device, w, l)] = {"geometry": f"{device} {w:g}/{l:g}", "lumped_mv": 1e3 * lumped, "kit_mv": 1e3 * kit,
                                    "error_pct": 100 * (lumped / kit - 1)}
    return pd.DataFrame([rows[key] for key in sorted(rows)])


def histogram(methods: dict[str, pd.DataFrame], path: Path) -> Path:
    figure = Figure(figsize=(9.0, 5.6))
    FigureCanvasAgg(figure)
    # bins of one percent over every method's errors and both bound lines
    low = min([-BOUND_PCT] + [float(frame.error_pct.min()) for frame in methods.values()])
    high = max([BOUND_PCT] + [float(frame.error_pct.max()) for frame in methods.values()])
    edges = np.arange(math.floor(low) - 1.0, math.ceil(high) + 2.0, 1.0)
    for index, (quantity, kind) in enumerate(CLASSES):
        axis = figure.add_subplot(2, 2, index + 1)
        for name, frame in methods.items():
            group = frame[(frame.quantity == quantity) & (frame.sigma_type == kind)]
            axis.hist(group.error_pct, bins=edges, histtype="step", label=METHOD_NAMES.get(name, name))
        axis.axvline(-BOUND_PCT, color="grey", linestyle=":")
        axis.axvline(BOUND_PCT, color="grey", linestyle=":")
        axis.set_title(f"{quantity} {kind}", fontsize=9)
        axis.set_xlabel("error against corrected method a (%)", fontsize=8)
        axis.set_ylabel("points", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, format="png")
    return path


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"] + ["| " + " | ".join(row) + " |" for row in rows]


def by_edge(table: pd.DataFrame, prefix: str = "") -> pd.DataFrame:
    """Median error of each cell and output edge, one column an arc class."""
    columns = {f"{quantity} {kind}": table[(table.quantity == quantity) & (table.sigma_type == kind)].groupby(["cell", "edge"])[f"{prefix}error_pct"].median()
               for quantity, kind in CLASSES}
    return pd.DataFrame(columns)[[f"{quantity} {kind}" for quantity, kind in CLASSES]]


def half_widths(corrected: pd.DataFrame) -> pd.DataFrame:
    rows = []
    for quantity, kind in CLASSES:
        group = corrected[corrected.quantity == quantity]
        if group.empty:
            raise MethodsReportError(f"no corrected {quantity} estimates")
        missing = [column for column in (f"{kind}_residual_half", f"{kind}_exact_half") if column not in group.columns]
        if missing:
            raise MethodsReportError(f"corrected {quantity} estimates have no column {', '.join(missing)}; make lib writes them")
        rows.append({"quantity": quantity, "sigma_type": kind, "points": len(group),
                     "plain_pct": float(np.median(100 * group[f"plain_{kind}_half"])), "corrected_pct": float(np.median(100 * group[f"{kind}_half"])),
                     "residual_pct": float(np.median(100 * group[f"{kind}_residual_half"])), "exact_pct": float(np.median(100 * group[f"{kind}_exact_half"])),
                     "shift_pct": float(np.median(100 * (group[kind] / group[f"plain_{kind}"] - 1)))})
    return pd.DataFrame(rows)


def _names(classes: list[str]) -> str:
    return classes[0] if len(classes) == 1 else ", ".join(classes[:-1]) + " and " + classes[-1]


def cause(model: pd.DataFrame, propagation: pd.DataFrame, edges: pd.DataFrame, geometries: pd.DataFrame) -> str:
    """The sentence on cause, from the median magnitudes of the two parts and the model's median by output edge."""
    larger = {"model": [], "propagation": []}
    for mine, theirs in zip(model.itertuples(), propagation.itertuples()):
        part = "model" if mine.median_magnitude_pct >= theirs.median_magnitude_pct else "propagation"
        larger[part].append(f"{mine.quantity} {mine.sigma_type}")
    if not larger["propagation"]:
        first = "The model's error is the larger part of the median error in every class."
    elif not larger["model"]:
        first = "The propagation's error is the larger part of the median error in every class."
    else:
        first = (f"The model's error is the larger part of the median error in {_names(larger['model'])}, "
                 f"and the propagation's in {_names(larger['propagation'])}.")

    sentences = [first]
    for edge, device, word, moving in (("fall", "nfet_01v8", "nfet", "falling"), ("rise", "pfet_01v8", "pfet", "rising")):
        if edge not in edges.index.get_level_values("edge"):
            continue
        values = edges.xs(edge, level="edge").to_numpy(dtype=float)
        geometry = geometries[geometries.geometry.str.startswith(device)].error_pct
        if geometry.empty:
            continue
        span = (f"{geometry.min():+.1f} %" if geometry.min() == geometry.max() else f"{geometry.min():+.1f} to {geometry.max():+.1f} %")
        sentences.append(f"On {moving} outputs the model's median error lies between {np.nanmin(values):+.1f} and {np.nanmax(values):+.1f} % "
                         f"against the {word}'s sigma_VT error of {span} at the cells' geometries.")
    return " ".join(sentences)


def _class_table(classes: pd.DataFrame) -> list[str]:
    return _table(["arc class", "comparisons (table, check)", "median error", "median magnitude", "worst error", "worst at", "outside 10 % or 1 ps"],
                  [[f"{row.quantity} {row.sigma_type}", f"{row.points} ({row.grid}, {row.check})", f"{row.median_error_pct:+.1f} %",
                    f"{row.median_magnitude_pct:.1f} %", f"{row.worst_error_pct:+.1f} % ({row.worst_ps:+.3f} ps)", row.worst_at, str(row.outside)]
                   for row in classes.itertuples()])


def _edge_table(edges: pd.DataFrame) -> list[str]:
    return _table(["cell", "output edge"] + [f"{quantity} {kind}" for quantity, kind in CLASSES],
                  [[cell, edge] + [f"{value:+.1f} %" for value in row] for (cell, edge), row in edges.iterrows()])


def _edge_outside(table: pd.DataFrame, prefix: str) -> list[str]:
    counts = table.groupby(["cell", "edge", "quantity", "sigma_type"])[f"{prefix}outside"].sum()
    rows = []
    for (cell, edge), group in counts.groupby(level=["cell", "edge"]):
        rows.append([cell, edge] + [str(int(group.loc[(cell, edge, quantity, kind)])) for quantity, kind in CLASSES])
    return _table(["cell", "output edge"] + [f"{quantity} {kind}" for quantity, kind in CLASSES], rows)


def text(corner: str, compared: pd.DataFrame, geometries: pd.DataFrame, widths: pd.DataFrame, counts: list[dict], runs: dict[str, str], image: str) -> str:
    classes = summary(compared)
    propagation = summary(compared, "propagation_")
    model = summary(compared, "model_")
    lines = [f"# Methods at {corner}", "",
             "Method b takes one A_VT for each device type from the device stage and gives each device sigma_VT = A_VT / sqrt(W L). "
             "At every table point and side state the cell is run with mismatch off, once at nominal and once with each device's `delvto` at plus "
             "and minus its sigma_VT, with runs at twice that where a logarithm moves by more than 0.1. The logarithm of the output crossing time "
             "from the start of the input ramp, and of each slew, is fitted as a quadratic in the device's shift, the devices add independently, and "
             "100,000 draws of that surrogate go through the same estimator as the Monte Carlo.",
             "",
             "Method a is the kit Monte Carlo of seeds 1 to 200 with method b's control variate: the sample estimate, less the surrogate's estimate over "
             "the drawn `delvto` of the same samples, plus the surrogate's exact value under the kit's own sigma of each instance. The exact value is "
             "the estimator's limit for infinitely many draws, computed in closed form from the surrogate's moments. Errors below are a sigma over "
             "its reference, less one, and a comparison lies outside where it differs by more than 10 % or 1 ps.",
             "",
             "Method b's error against method a has two parts. The propagation error is the exact value against method a: it measures the quadratic "
             "surrogate with independent devices, and it is the same for every method that shares the surrogate. The model error is method b's sigma "
             "against the exact value: it measures the lumped sigma_VT against the kit's own sigma of each instance.",
             "",
             f"The table points come from `{runs['grid']}` and the check points from `{runs['check']}`. "
             f"This file and `{image}` are written by `python -m odspreadbench methods` from those runs.",
             "", "## Method b against method a", ""]
    lines += _class_table(classes)
    lines += ["", "The median error of each cell and output edge:", ""]
    lines += _edge_table(by_edge(compared))
    lines += ["", f"![Errors of method b against corrected method a]({image})", "",
              "## Propagation error", "",
              "The surrogate's exact value under the kit's own sigma of each instance against corrected method a.", ""]
    lines += _class_table(propagation)
    lines += ["", "The median propagation error of each cell and output edge:", ""]
    lines += _edge_table(by_edge(compared, "propagation_"))
    lines += ["", "Comparisons outside 10 % or 1 ps, by cell and output edge:", ""]
    lines += _edge_outside(compared, "propagation_")
    lines += ["", "## Model error", "",
              "Method b's sigma against the surrogate's exact value.", ""]
    lines += _class_table(model)
    lines += ["", "The median model error of each cell and output edge:", ""]
    model_edges = by_edge(compared, "model_")
    lines += _edge_table(model_edges)
    lines += ["", "Comparisons outside 10 % or 1 ps, by cell and output edge:", ""]
    lines += _edge_outside(compared, "model_")
    lines += ["", "## Cause", "",
              "The kit draws each device's `delvto` with a sigma that carries width and length factors for the nfet, which the area law of method b "
              "does not follow, so its sigma_VT is off by the amounts below at the cell geometries. A delay that one device moves linearly carries "
              "that device's sigma_VT error exactly, so a falling output, which the nfets pull down, should carry the nfet's and a rising output the pfet's.", ""]
    lines += _table(["geometry", "A_VT / sqrt(W L) (mV)", "kit expression (mV)", "method b against the kit"],
                    [[row.geometry, f"{row.lumped_mv:.2f}", f"{row.kit_mv:.2f}", f"{row.error_pct:+.1f} %"] for row in geometries.itertuples()])
    lines += ["", cause(model, propagation, model_edges, geometries)]
    lines += ["", "## Plain and corrected Monte Carlo", "",
              "The median relative half-width of the 95 % bootstrap interval at the table points, its two parts, and the median change that the "
              "control variate makes. The residual part is the interval of the sample estimate less the surrogate's estimate on the same draws. "
              "The exact-value part is the draw error of the exact value, which is zero in closed form.", ""]
    lines += _table(["arc class", "estimates", "plain half-width", "corrected half-width", "residual part", "exact-value part", "corrected over plain, less one"],
                    [[f"{row.quantity} {row.sigma_type}", str(row.points), f"{row.plain_pct:.1f} %", f"{row.corrected_pct:.2f} %",
                      f"{row.residual_pct:.2f} %", f"{row.exact_pct:.2f} %", f"{row.shift_pct:+.1f} %"]
                     for row in widths.itertuples()])
    lines += ["", "## Transient runs", ""]
    lines += _table(["cell", "table points", "method a runs (decks)", "method b runs (decks)", "method a over method b", "device and state sets with runs at twice sigma"],
                    [[entry["cell"], str(entry["points"]), f"{entry['method_a_runs']} ({entry['method_a_decks']})",
                      f"{entry['method_b_runs']} ({entry['method_b_decks']})", f"{entry['method_a_runs'] / entry['method_b_runs']:.1f}", str(entry["wide"])]
                     for entry in counts])
    return "\n".join(lines) + "\n"


SIGMA_KEYS = ["related", "when", "edge", "slew", "load", "quantity"]
CHECK_KEYS = ["cell", "related", "edge", "slew", "load", "quantity", "sigma_type"]


def _read_csv(path: Path) -> pd.DataFrame:
    if not path.is_file():
        raise MethodsReportError(f"{path} is missing; run make lib and make check-sigma first")
    table = pd.read_csv(path, dtype={"when": str})
    if "when" in table:
        table["when"] = table["when"].fillna("")
    return table


def _read_json(path: Path) -> dict:
    if not path.is_file():
        raise MethodsReportError(f"{path} is missing; run make lib and make check-sigma first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MethodsReportError(f"{path} does not parse: {error}") from error


def grid_rows(cell: str, corrected: pd.DataFrame, lumped: pd.DataFrame) -> pd.DataFrame:
    merged = corrected.merge(lumped, on=SIGMA_KEYS, suffixes=("", "_b"), validate="one_to_one")
    if len(merged) != len(corrected) or len(merged) != len(lumped):
        raise MethodsReportError(f"{cell}: {len(corrected)} corrected estimates, {len(lumped)} method b estimates and {len(merged)} shared keys")
    rows = []
    for kind in ("early", "late"):
        rows.append(merged[SIGMA_KEYS].assign(cell=cell, sigma_type=kind, where="grid", method_a=merged[kind], exact=merged[f"exact_{kind}"],
                                              method=merged[f"{kind}_b"]))
    return pd.concat(rows, ignore_index=True)


def check_rows(table: pd.DataFrame) -> pd.DataFrame:
    missing = [column for column in CHECK_KEYS + ["when", "reference", "exact", "method_b"] if column not in table.columns]
    if missing:
        raise MethodsReportError(f"the sigma check table has no column {', '.join(missing)}")
    table = table.drop_duplicates(subset=CHECK_KEYS)
    return table[CHECK_KEYS + ["when"]].assign(where="check", method_a=table.reference, exact=table.exact, method=table.method_b)


def _same_mismatch(what: str, recorded, current: str) -> None:
    if recorded != current:
        raise MethodsReportError(f"{what} was run with another cells/mismatch.toml (SHA-256 {recorded or 'not recorded'}, now {current}); "
                                 "run make lib and make check-sigma again")


def write(root: Path, corner: str, cells, a_vt: dict[str, float], time_scale_ps: float, out: Path, pending: Path | None = None) -> str:
    root = Path(root)
    current = parameters.mismatch_sha256(root)
    folder = root / "build" / "cells" / corner
    grids, corrected_tables, counts, grid_runs = [], [], [], set()
    for cell in cells:
        mine = folder / cell.name
        entry = _read_json(mine / "runs.json")
        _same_mismatch(str(mine / "runs.json"), entry.get("mismatch_sha256"), current)
        corrected = _read_csv(mine / "sigma_a_corrected.csv")
        grids.append(grid_rows(cell.name, corrected, _read_csv(mine / "sigma_b.csv")))
        corrected_tables.append(corrected)
        counts.append(entry)
        grid_runs.add(entry.get("run") or "an unrecorded run")

    verify = root / "build" / "verify"
    record = _read_json(verify / "sigma.json")
    if record.get("score") or record.get("seeds") != [1, 200]:
        raise MethodsReportError(f"{verify / 'sigma.json'} is not the gated check of seeds 1 to 200")
    if not record.get("verdict", {}).get("passed"):
        raise MethodsReportError(f"{verify / 'sigma.json'} records a failed check, so its reference is not reported")
    _same_mismatch(str(verify / "sigma.json"), record.get("mismatch_sha256"), current)
    checked = check_rows(_read_csv(verify / "sigma.csv"))
    checked = checked[checked.cell.isin([cell.name for cell in cells])]

    compared = errors(pd.concat(grids + [checked], ignore_index=True), time_scale_ps)
    pending = pending or root / "signoff" / "pending"
    check_pending(pending_rows(summary(compared, "propagation_")), listed_rows(pending), pending)

    image = out.with_suffix(".png")
    temporary_image = image.with_name(f".{image.name}.tmp")
    histogram({"b": compared, "propagation": compared.assign(error_pct=compared.propagation_error_pct)}, temporary_image)
    body = text(corner, compared, geometry_errors(cells, a_vt), half_widths(pd.concat(corrected_tables, ignore_index=True)), counts,
                {"grid": " and ".join(sorted(grid_runs)), "check": record.get("run") or "an unrecorded run"}, image.name)
    temporary = out.with_name(f".{out.name}.tmp")
    temporary.write_text(body)
    temporary_image.replace(image)
    temporary.replace(out)
    return body
