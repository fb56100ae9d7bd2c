import math
from pathlib import Path

import numpy as np
import pandas as pd
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from ..device import fits
from .parameters import device_type

BOUND_PCT = 10.0
BOUND_PS = 1.0
DPI = 100
CLASSES = (("delay", "early"), ("delay", "late"), ("transition", "early"), ("transition", "late"))
COLUMNS = ("cell", "related", "when", "edge", "slew", "load", "quantity", "sigma_type", "where", "method_a", "method")
METHOD_NAMES = {"b": "method b"}


class MethodsReportError(ValueError):
    pass


def check_table(table: pd.DataFrame, what: str) -> pd.DataFrame:
    if not isinstance(table, pd.DataFrame) or table.empty:
        raise MethodsReportError(f"{what} is missing or empty")
    missing = [column for column in COLUMNS if column not in table.columns]
    if missing:
        raise MethodsReportError(f"{what} has no column {', '.join(missing)}")
    values = table[["slew", "load", "method_a", "method"]].apply(pd.to_numeric, errors="coerce").to_numpy(dtype=float)
    if not np.all(np.isfinite(values)):
        raise MethodsReportError(f"{what} holds a sigma, slew or load that is not a finite number")
    if not np.all(table.method_a.to_numpy(dtype=float) > 0):
        raise MethodsReportError(f"{what} holds a method a sigma that is not above zero")
    unknown = sorted({(quantity, kind) for quantity, kind in zip(table.quantity, table.sigma_type)} - set(CLASSES))
    if unknown:
        raise MethodsReportError(f"{what} holds unknown arc classes {unknown}")
    keys = ["cell", "related", "when", "edge", "slew", "load", "quantity", "sigma_type", "where"]
    repeated = table.assign(when=table["when"].fillna("")).duplicated(keys)
    if repeated.any():
        raise MethodsReportError(f"{what} holds {int(repeated.sum())} repeated rows")
    return table


def errors(table: pd.DataFrame, time_scale_ps: float) -> pd.DataFrame:
    table = check_table(table, "the method table").copy()
    difference = table.method - table.method_a
    allowed = np.maximum(BOUND_PCT / 100 * table.method_a, BOUND_PS / time_scale_ps)
    table["error_pct"] = 100 * difference / table.method_a
    table["error_ps"] = difference * time_scale_ps
    table["outside"] = difference.abs() > allowed
    return table


def summary(table: pd.DataFrame) -> pd.DataFrame:
    rows = []
    for quantity, kind in CLASSES:
        group = table[(table.quantity == quantity) & (table.sigma_type == kind)]
        if group.empty:
            raise MethodsReportError(f"no {quantity} {kind} comparisons")

        # the worst keeps its sign, and the first of equal magnitudes in table order
        worst = group.iloc[int(np.argmax(group.error_pct.abs().to_numpy()))]
        rows.append({"quantity": quantity, "sigma_type": kind, "points": len(group), "grid": int((group["where"] == "grid").sum()),
                     "check": int((group["where"] == "check").sum()), "median_error_pct": float(np.median(group.error_pct)),
                     "median_magnitude_pct": float(np.median(group.error_pct.abs())), "worst_error_pct": float(worst.error_pct),
                     "worst_at": f"{worst.cell} {worst.related} {worst.edge} {worst.slew:g} ns {worst.load:g} pF ({worst['where']})",
                     "outside": int(group.outside.sum())})
    return pd.DataFrame(rows)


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
    span = max(float(frame.error_pct.abs().max()) for frame in methods.values())
    edges = np.linspace(-span, span, 31) if span > 0 else np.linspace(-1, 1, 31)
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
