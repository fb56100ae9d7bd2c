import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..device import fits
from .. import verdict
from . import choice, parameters
from .parameters import device_type

BOUND_PCT = 10.0
BOUND_PS = 1.0
DPI = 100
CLASSES = (("delay", "early"), ("delay", "late"), ("transition", "early"), ("transition", "late"))
COLUMNS = ("cell", "related", "when", "edge", "slew", "load", "quantity", "sigma_type", "where", "method_a", "exact", "method")
METHOD_NAMES = {"b": "method b", "c": "method c", "propagation": "propagation error"}

# compared value and its reference; the propagation error is the surrogate's own, whatever the method's sigma_VT
PARTS = {"": ("method", "method_a"), "propagation_": ("exact", "method_a"), "model_": ("method", "exact")}
PENDING_KEY = "spec:propagation"
CHOICE_KEY = "spec:method-c:choice"
LIBERTY_KEY = "spec:method-c:liberty"

# the sigma source that the library's opening comments name, and the method of the choice it stands for
SOURCE_NAMES = {"corrected": "method a with method b's control variate", "plain": "method a (kit Monte Carlo, seeds 1 to 200)",
                "b": "method b (lumped threshold mismatch)", "c": "method c (ACM current mismatch)"}
SOURCE_METHOD = {"corrected": "a", "plain": "a", "b": "b", "c": "c"}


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
    try:
        return verdict.pending_rows(path, (PENDING_KEY, CHOICE_KEY, LIBERTY_KEY))
    except verdict.PendingError as error:
        raise MethodsReportError(str(error)) from error


def check_pending(needed: dict[str, str], listed: dict[str, str], path: Path) -> None:
    unlisted = sorted(set(needed) - set(listed))
    stale = sorted(set(listed) - set(needed))
    if unlisted or stale:
        lines = [f"{key}  {needed[key]}" for key in unlisted] + [f"{key} stands in the list but no figure calls for it" for key in stale]
        raise MethodsReportError(f"{path} does not match the figures:\n" + "\n".join(lines))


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
    # the ratio of each sigma to its reference on a log axis, so that method b's few percent and method c's
    # factors of several show in one plot; bins of one percent in the ratio
    ratios = {name: 1.0 + frame.error_pct / 100.0 for name, frame in methods.items()}
    if any(not (ratio > 0).all() for ratio in ratios.values()):
        raise MethodsReportError("a sigma at or below zero has no ratio to plot")
    low = min([1.0 - BOUND_PCT / 100.0] + [float(ratio.min()) for ratio in ratios.values()]) / 1.02
    high = max([1.0 + BOUND_PCT / 100.0] + [float(ratio.max()) for ratio in ratios.values()]) * 1.02
    edges = np.exp(np.arange(math.log(low), math.log(high) + 0.01, 0.01))
    for index, (quantity, kind) in enumerate(CLASSES):
        axis = figure.add_subplot(2, 2, index + 1)
        for name, frame in methods.items():
            group = frame[(frame.quantity == quantity) & (frame.sigma_type == kind)]
            axis.hist(1.0 + group.error_pct / 100.0, bins=edges, histtype="step", label=METHOD_NAMES.get(name, name))
        axis.set_xscale("log")
        axis.axvline(1.0 - BOUND_PCT / 100.0, color="grey", linestyle=":")
        axis.axvline(1.0 + BOUND_PCT / 100.0, color="grey", linestyle=":")
        axis.set_title(f"{quantity} {kind}", fontsize=9)
        axis.set_xlabel("sigma over corrected method a", fontsize=8)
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


def current_cause(classes: pd.DataFrame) -> str:
    """The sentence on method c's error, from its median and worst error in each class."""
    medians = {quantity: classes[classes.quantity == quantity].median_error_pct for quantity in ("delay", "transition")}
    worst = classes[classes.quantity == "transition"].worst_error_pct
    if any(values.empty for values in medians.values()) or worst.empty:
        raise MethodsReportError("method c's summary lacks a delay or transition class")
    spans = {quantity: (f"{values.min():+.1f} %" if values.min() == values.max() else f"{values.min():+.1f} to {values.max():+.1f} %")
             for quantity, values in medians.items()}
    text = (f"Its median error is {spans['delay']} on delays and {spans['transition']} on transitions, and reaches "
            f"{worst.iloc[int(np.argmax(worst.abs().to_numpy()))]:+.1f} % on a transition.")
    if medians["delay"].min() > 0:
        text += " Eq. 4a lies above the kit's Monte Carlo in strong-inversion saturation, as the device report shows."
    if medians["transition"].min() > medians["delay"].max():
        text += (" The injection scales the channel current at each bias, which changes the rate of the output edge, while the kit's "
                 "threshold shift moves the current along the input ramp and so moves the edge in time at nearly its own rate, so "
                 "transitions carry the larger error.")
    return text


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


METHOD_TEXT = {
    "b": "Method b takes one A_VT for each device type from the device stage and gives each device sigma_VT = A_VT / sqrt(W L). At every table "
         "point and side state the cell is run with mismatch off, once at nominal and once with each device's `delvto` at plus and minus its "
         "sigma_VT, with runs at twice that where a logarithm moves by more than 0.1.",
    "c": "Method c runs the same points with each device's channel current scaled by exp(z s) at z = +1 and -1 (and twice that where a logarithm "
         "moves by more than 0.1), where s is the relative sigma of Eq. 6 of \"MOSFET Mismatch Modeling: A New Approach\" at the device's "
         "instantaneous inversion levels, with N_oi of its geometry from the device stage and B_ISQ at zero. The scaled current is the DC "
         "channel current of a static copy of the device, so the charge that the kit's threshold shift also moves is left out of method c, "
         "which the design review (row H2) puts at about 3 % of the delay move at inv_1's fastest point and under 0.5 % from 0.122 ns on.",
}


def _model_paragraph(method: str) -> str:
    return "Method b's model error measures the lumped sigma_VT against the kit's own sigma of each instance."


def _choice_lines(choice_table: pd.DataFrame, chosen: str, source: str) -> list[str]:
    lines = ["## Choice of method", "",
             "Each method's grid tables are interpolated at the check points and compared with the corrected Monte Carlo of seeds 201 to 400, "
             "which built no table, within the sigma check's class bound. An arc (cell, related pin, output edge and quantity) meets the bound "
             "where both its early and its late sigma do at every check point. Method a enters with its plain tables of seeds 1 to 200, because "
             "its corrected tables share the reference's surrogate.", ""]
    lines += _table(["method", "arcs that meet the bound", "comparisons outside", "median error magnitude", "worst error", "worst at"],
                    [[choice.NAMES[row.method], f"{row.met} of {row.arcs}", f"{row.outside} of {row.comparisons}", f"{row.median_magnitude_pct:.1f} %",
                      f"{row.worst_error_pct:+.1f} %", row.worst_at] for row in choice_table.itertuples()])
    sentence = f"The choice is {choice.NAMES[chosen]}, and the library at this corner carries {source}."
    if chosen != "c":
        sentence += " Method c is not chosen, and the pending list names it with its figures."
    return lines + ["", sentence, ""]


def text(corner: str, compared: dict[str, pd.DataFrame], geometries: pd.DataFrame, widths: pd.DataFrame, counts: list[dict], runs: dict[str, str],
         image: str, chosen: tuple[pd.DataFrame, str, str]) -> str:
    shared = next(iter(compared.values()))
    propagation = summary(shared, "propagation_")
    lines = [f"# Methods at {corner}", ""]
    for method in compared:
        lines += [METHOD_TEXT[method], ""]
    lines += ["For each method the logarithm of the output crossing time from the start of the input ramp, and of each slew, is fitted as a quadratic "
              "in each device's z, the devices add independently, and 100,000 draws of that surrogate go through the same estimator as the Monte Carlo.",
              "",
              "Method a is the kit Monte Carlo of seeds 1 to 200 with method b's control variate: the sample estimate, less the surrogate's estimate over "
              "the drawn `delvto` of the same samples, plus the surrogate's exact value under the kit's own sigma of each instance. The exact value is "
              "the estimator's limit for infinitely many draws, computed in closed form from the surrogate's moments. Errors below are a sigma over "
              "its reference, less one, and a comparison lies outside where it differs by more than 10 % or 1 ps.",
              "",
              "Method b's error against method a has two parts. The propagation error is the exact value against method a: it measures the quadratic "
              "surrogate of method b's threshold runs with independent devices under the kit's own sigma of each instance. The model error is "
              "method b's sigma against that exact value. " + _model_paragraph("b") + " Method c's surrogate comes from its own injection runs, so "
              "method b's exact value does not split method c's error, and method c is compared with method a alone.",
              "",
              f"The table points come from `{runs['grid']}`, the check points from `{runs['check']}` and the choice from `{runs['score']}`. "
              f"This file and `{image}` are written by `python -m odspreadbench methods` from those runs.", ""]
    for method, frame in compared.items():
        lines += [f"## Method {method} against method a", ""]
        lines += _class_table(summary(frame))
        lines += ["", "The median error of each cell and output edge:", ""]
        lines += _edge_table(by_edge(frame))
        lines += [""]
    lines += [f"![Errors of each method and of the propagation against corrected method a]({image})", "",
              "## Propagation error", "",
              "The surrogate's exact value under the kit's own sigma of each instance against corrected method a.", ""]
    lines += _class_table(propagation)
    lines += ["", "The median propagation error of each cell and output edge:", ""]
    lines += _edge_table(by_edge(shared, "propagation_"))
    lines += ["", "Comparisons outside 10 % or 1 ps, by cell and output edge:", ""]
    lines += _edge_outside(shared, "propagation_")
    lines += [""]
    models = {}
    for method, frame in compared.items():
        if method != "b":
            continue
        models[method] = (summary(frame, "model_"), by_edge(frame, "model_"))
        lines += [f"## Model error of method {method}", "", f"Method {method}'s sigma against the surrogate's exact value.", ""]
        lines += _class_table(models[method][0])
        lines += ["", "The median model error of each cell and output edge:", ""]
        lines += _edge_table(models[method][1])
        lines += ["", "Comparisons outside 10 % or 1 ps, by cell and output edge:", ""]
        lines += _edge_outside(frame, "model_")
        lines += [""]
    lines += ["## Cause", "",
              "The kit draws each device's `delvto` with a sigma that carries width and length factors for the nfet, which the area law of method b "
              "does not follow, so its sigma_VT is off by the amounts below at the cell geometries. A delay that one device moves linearly carries "
              "that device's sigma_VT error exactly, so a falling output, which the nfets pull down, should carry the nfet's and a rising output the pfet's.", ""]
    lines += _table(["geometry", "A_VT / sqrt(W L) (mV)", "kit expression (mV)", "method b against the kit"],
                    [[row.geometry, f"{row.lumped_mv:.2f}", f"{row.kit_mv:.2f}", f"{row.error_pct:+.1f} %"] for row in geometries.itertuples()])
    for method, (model, edges) in models.items():
        lines += ["", f"Method {method}: " + cause(model, propagation, edges, geometries if method == "b" else geometries.iloc[0:0])]
    if "c" in compared:
        lines += ["", "Method c: " + current_cause(summary(compared["c"]))]
    lines += [""]
    lines += _choice_lines(*chosen)
    lines += ["## Plain and corrected Monte Carlo", "",
              "The median relative half-width of the 95 % bootstrap interval at the table points, its two parts, and the median change that the "
              "control variate makes. The residual part is the interval of the sample estimate less the surrogate's estimate on the same draws. "
              "The exact-value part is the draw error of the exact value, which is zero in closed form.", ""]
    lines += _table(["arc class", "estimates", "plain half-width", "corrected half-width", "residual part", "exact-value part", "corrected over plain, less one"],
                    [[f"{row.quantity} {row.sigma_type}", str(row.points), f"{row.plain_pct:.1f} %", f"{row.corrected_pct:.2f} %",
                      f"{row.residual_pct:.2f} %", f"{row.exact_pct:.2f} %", f"{row.shift_pct:+.1f} %"]
                     for row in widths.itertuples()])
    lines += ["", "## Transient runs", ""]
    header = ["cell", "table points", "method a runs (decks)"]
    for method in compared:
        header += [f"method {method} runs (decks)", f"method a over method {method}"]
    rows = []
    for entry in counts:
        row = [entry["cell"], str(entry["points"]), f"{entry['method_a_runs']} ({entry['method_a_decks']})"]
        for method in compared:
            row += [f"{entry[f'method_{method}_runs']} ({entry[f'method_{method}_decks']})", f"{entry['method_a_runs'] / entry[f'method_{method}_runs']:.1f}"]
        rows.append(row)
    lines += _table(header, rows)
    return "\n".join(lines) + "\n"


SIGMA_KEYS = ["related", "when", "edge", "slew", "load", "quantity"]
CHECK_KEYS = ["cell", "related", "sense", "edge", "slew", "load", "quantity", "sigma_type"]
METHODS = ("b", "c")


def _read_csv(path: Path) -> pd.DataFrame:
    if not path.is_file():
        raise MethodsReportError(f"{path} is missing; run make lib, make check-sigma and make check-seeds first")
    table = pd.read_csv(path, dtype={"when": str})
    if "when" in table:
        table["when"] = table["when"].fillna("")
    return table


def _read_json(path: Path) -> dict:
    if not path.is_file():
        raise MethodsReportError(f"{path} is missing; run make lib, make check-sigma and make check-seeds first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MethodsReportError(f"{path} does not parse: {error}") from error


def grid_rows(cell: str, corrected: pd.DataFrame, method: pd.DataFrame) -> pd.DataFrame:
    merged = corrected.merge(method, on=SIGMA_KEYS, suffixes=("", "_method"), validate="one_to_one")
    if len(merged) != len(corrected) or len(merged) != len(method):
        raise MethodsReportError(f"{cell}: {len(corrected)} corrected estimates, {len(method)} method estimates and {len(merged)} shared keys")
    rows = []
    for kind in ("early", "late"):
        rows.append(merged[SIGMA_KEYS].assign(cell=cell, sigma_type=kind, where="grid", method_a=merged[kind], exact=merged[f"exact_{kind}"],
                                              method=merged[f"{kind}_method"]))
    return pd.concat(rows, ignore_index=True)


def _arcs_only(table: pd.DataFrame) -> pd.DataFrame:
    # the groups with when hold single side states, and the choice of method is made on the arcs that a plain analysis reads
    if "condition" not in table.columns:
        return table
    return table[table["condition"].fillna("") == ""]


def check_rows(table: pd.DataFrame, method: str = "b") -> pd.DataFrame:
    column = f"method_{method}"
    missing = [name for name in CHECK_KEYS + ["when", "reference", "exact", column] if name not in table.columns]
    if missing:
        raise MethodsReportError(f"the sigma check table has no column {', '.join(missing)}")
    table = _arcs_only(table).drop_duplicates(subset=CHECK_KEYS)
    return table[CHECK_KEYS + ["when"]].assign(where="check", method_a=table.reference, exact=table.exact, method=table[column])


def _same_mismatch(what: str, recorded, current: str) -> None:
    if recorded != current:
        raise MethodsReportError(f"{what} was run with another cells/mismatch.toml (SHA-256 {recorded or 'not recorded'}, now {current}); "
                                 "run make lib and make check-sigma again")


def _gated(record: dict, path: Path, seeds: list[int], score: bool, current: str) -> None:
    if bool(record.get("score")) != score or record.get("seeds") != seeds:
        raise MethodsReportError(f"{path} is not the {'score' if score else 'gated check'} of seeds {seeds[0]} to {seeds[1]}")
    if not record.get("verdict", {}).get("passed"):
        raise MethodsReportError(f"{path} records a failed check, so its reference is not reported")
    _same_mismatch(str(path), record.get("mismatch_sha256"), current)


def liberty_rows(scored: pd.DataFrame, corner: str) -> tuple[list[str], dict[str, str]]:
    """Cells whose method c sigma meets the bound at every check point, and a row for each that is left out of its Liberty."""
    mine = scored[scored.method == "c"]
    if mine.empty:
        raise MethodsReportError("method c was not scored")
    passing, rows = [], {}
    for cell, group in mine.groupby("cell", sort=True):
        if group.passed.all():
            passing.append(cell)
            continue
        worst = group.iloc[int(np.argmax(group.error_pct.abs().to_numpy()))]
        rows[f"{LIBERTY_KEY}:{cell}/{corner}"] = (
            f"left out of the method c Liberty: its sigma misses the bound at {int((~group.passed).sum())} of {len(group)} comparisons with the "
            f"corrected Monte Carlo of seeds 201 to 400, the worst {worst.error_pct:+.1f} % ({worst.error_ps:+.3f} ps) at {worst.related} {worst.edge} "
            f"{worst.quantity} {worst.sigma_type}, {worst.slew:g} ns, {worst.load:g} pF")
    if not passing:
        rows[f"{LIBERTY_KEY}:{corner}"] = ("no cell's method c sigma meets the bound, so no method c Liberty is written and OpenSTA's "
                                           "variation-aware report_checks has no method c library to read")
    return passing, rows


def library_source(path: Path) -> str:
    """The method that the library's opening comments name."""
    if not path.is_file():
        raise MethodsReportError(f"library {path} is missing")
    head = path.read_text()[:4000]
    for name, text in SOURCE_NAMES.items():
        if text in head:
            return name
    raise MethodsReportError(f"{path} names none of the sigma sources in its opening comments")


def write(root: Path, corner: str, cells, a_vt: dict[str, float], time_scale_ps: float, out: Path, pending: Path | None = None,
          passing: list | None = None) -> str:
    """The methods report; the cells whose method c sigma meets the bound are added to passing, where it is given."""
    root = Path(root)
    current = parameters.mismatch_sha256(root)
    folder = root / "build" / "cells" / corner
    grids = {method: [] for method in METHODS}
    corrected_tables, counts, grid_runs, tables, nominal = [], [], set(), {"a": {}, "b": {}, "c": {}}, {}
    for cell in cells:
        mine = folder / cell.name
        entry = _read_json(mine / "runs.json")
        _same_mismatch(str(mine / "runs.json"), entry.get("mismatch_sha256"), current)
        injected = _read_json(mine / "runs_c.json")
        _same_mismatch(str(mine / "runs_c.json"), injected.get("mismatch_sha256"), current)
        entry = entry | {key: injected.get(key) for key in ("method_c_runs", "method_c_decks")}
        corrected = _read_csv(mine / "sigma_a_corrected.csv")
        tables["a"][cell.name] = corrected
        nominal[cell.name] = _read_csv(mine / "nominal.csv")
        for method in METHODS:
            frame = _read_csv(mine / f"sigma_{method}.csv")
            tables[method][cell.name] = frame
            grids[method].append(grid_rows(cell.name, corrected, frame))
        corrected_tables.append(corrected)
        counts.append(entry)
        grid_runs.add(entry.get("run") or "an unrecorded run")
        grid_runs.add(injected.get("run") or "an unrecorded run of method c")

    verify = root / "build" / "verify"
    record = _read_json(verify / "sigma.json")
    _gated(record, verify / "sigma.json", [1, 200], False, current)
    checked = _read_csv(verify / "sigma.csv")
    checked = checked[checked.cell.isin([cell.name for cell in cells])]
    # method c runs in a stage of its own on the table grid alone, so its comparisons are at the table points
    compared = {"b": errors(pd.concat(grids["b"] + [check_rows(checked, "b")], ignore_index=True), time_scale_ps),
                "c": errors(pd.concat(grids["c"], ignore_index=True), time_scale_ps)}

    # the choice against seeds that built no table
    scored_record = _read_json(verify / "sigma_seeds.json")
    _gated(scored_record, verify / "sigma_seeds.json", [201, 400], True, current)
    library = root / "lib" / f"odspreadbench__{corner}.lib"
    reference = _read_csv(verify / "sigma_seeds.csv")
    reference = _arcs_only(reference[reference.library.map(lambda name: Path(name).resolve() == library.resolve())]).drop_duplicates(subset=CHECK_KEYS)
    try:
        scored = choice.score(reference, tables, nominal, time_scale_ps)
        choice_table = choice.summary(scored)
        chosen = choice.winner(choice_table)
        needed = choice.pending_rows(choice_table, chosen, corner)
    except choice.ChoiceError as error:
        raise MethodsReportError(f"choice of method: {error}") from error
    kept, left_out = liberty_rows(scored, corner)
    needed |= left_out
    source = library_source(library)
    if SOURCE_METHOD[source] != chosen:
        raise MethodsReportError(f"the choice is {choice.NAMES[chosen]}, but {library} carries {SOURCE_NAMES[source]}; write the library with that method")

    pending = pending or root / "signoff" / "pending"
    needed |= pending_rows(summary(compared["b"], "propagation_"))
    check_pending(needed, listed_rows(pending), pending)

    image = out.with_suffix(".png")
    temporary_image = image.with_name(f".{image.name}.tmp")
    plotted = {method: frame for method, frame in compared.items()}
    plotted["propagation"] = compared["b"].assign(error_pct=compared["b"].propagation_error_pct)
    histogram(plotted, temporary_image)
    body = text(corner, compared, geometry_errors(cells, a_vt), half_widths(pd.concat(corrected_tables, ignore_index=True)), counts,
                {"grid": " and ".join(sorted(grid_runs)), "check": record.get("run") or "an unrecorded run",
                 "score": scored_record.get("run") or "an unrecorded run"}, image.name, (choice_table, chosen, SOURCE_NAMES[source]))
    temporary = out.with_name(f".{out.name}.tmp")
    temporary.write_text(body)
    temporary_image.replace(image)
    temporary.replace(out)
    if passing is not None:
        passing.extend(kept)
    return body
