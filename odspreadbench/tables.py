import json
import sys
import time

import pandas as pd

from . import kit
from .characterise import Cell
from .flow import SEEDS, CellResult, Setup, monte_carlo, nldm_grid, nominal, pacing, points, sigma_grid, spreads, stored_grid, table_grid
from .methods import control, lumped, parameters

METHOD_C = ("method c (ACM current mismatch), Eq. 6 of \"MOSFET Mismatch Modeling: A New Approach\" at each device's instantaneous inversion "
            "levels through its current injection, on the table grid")

SOURCES = {
    "corrected": "method a with method b's control variate (kit Monte Carlo, seeds 1 to 200, less method b's surrogate at the same draws, "
                 "plus the surrogate's value under the kit's own sigma of each instance)",
    "plain": "method a (kit Monte Carlo, seeds 1 to 200)",
    "b": "method b (lumped threshold mismatch), A_VT / sqrt(W L) through each device's delvto sensitivity, on the table grid",
    "c": METHOD_C,
}


class TableError(RuntimeError):
    pass


def sigma_columns(corrected: pd.DataFrame, source: str, methods: dict[str, pd.DataFrame] | None = None) -> pd.DataFrame:
    """The early and late columns that the Liberty carries: the plain or the corrected estimate, or method b's or c's sigma."""
    if source not in SOURCES:
        raise TableError(f"sigma source {source!r} is not one of {', '.join(SOURCES)}")
    if source in ("b", "c"):
        if not methods or source not in methods:
            raise TableError(f"no sigma of method {source} to write")
        return methods[source].copy()
    table = corrected.copy()
    if source == "plain":
        table["early"], table["late"] = table.plain_early, table.plain_late
    return table


def with_method_b(setup: Setup, cell: Cell, grid, paces: dict, samples: pd.DataFrame, draws: pd.DataFrame, seeds, label: str):
    """Method b at the Monte Carlo's own points and pacing, and the Monte Carlo corrected by its control variate.

    The sizes and sigmas come from the netlist as it stands, so a changed netlist moves the correction too.
    """
    sigmas = control.instance_sigmas(cell, parameters.read_threshold(setup.root))
    method_b = lumped.run(setup, cell, grid, paces, dict(zip(sigmas.instance, sigmas.lumped)), label)
    return sigmas, method_b, control.correct_table(samples, draws, method_b.surrogate, sigmas, seeds)


def characterise(setup: Setup, cell: Cell, seeds=SEEDS, source: str = "corrected", run: str = "") -> CellResult:
    started = time.time()
    folder = setup.build / "cells" / setup.corner.name / cell.name
    folder.mkdir(parents=True, exist_ok=True)

    print(f"{cell.name}: nominal", file=sys.stderr, flush=True)
    table, capacitance = nominal(setup, cell, points(*table_grid(setup, cell)))
    table.to_csv(folder / "nominal.csv", index=False)
    capacitance.to_csv(folder / "capacitance.csv", index=False)

    # method a
    sigmas_at = sigma_grid(setup, cell)
    grid = points(*sigmas_at)
    paces = pacing(setup, table, margin=0.9)
    print(f"{cell.name}: monte carlo, {len(seeds)} samples", file=sys.stderr, flush=True)
    samples, draws = monte_carlo(setup, cell, grid, "grid", paces, seeds)
    samples.to_csv(folder / "mc.csv", index=False)
    draws.to_csv(folder / "delvto.csv", index=False)
    spreads(samples, table).to_csv(folder / "sigma_a.csv", index=False)

    print(f"{cell.name}: method b sensitivities", file=sys.stderr, flush=True)
    mismatch = parameters.mismatch_sha256(setup.root)
    sigmas, method_b, corrected = with_method_b(setup, cell, grid, paces, samples, draws, seeds, "grid")
    method_b.sigma.to_csv(folder / "sigma_b.csv", index=False)
    sigmas.to_csv(folder / "instances.csv", index=False)
    corrected.to_csv(folder / "sigma_a_corrected.csv", index=False)
    counts = {"cell": cell.name, "run": run, "sigma": source, "mismatch_sha256": mismatch, "points": len(grid),
              "method_a_runs": lumped.monte_carlo_runs(cell, grid, seeds), "method_a_decks": len(seeds),
              "method_b_runs": method_b.counts["runs"], "method_b_decks": method_b.counts["decks"], "wide": method_b.counts["wide"]}
    (folder / "runs.json").write_text(json.dumps(counts, indent=1) + "\n")
    print(lumped.count_line(cell, grid, method_b.counts, seeds), file=sys.stderr, flush=True)

    # the nominal tables gain grid points where they miss between them; the runs above keep the table grid
    print(f"{cell.name}: nominal tables between grid points", file=sys.stderr, flush=True)
    nldm_at, table, judged = nldm_grid(setup, cell, table)
    table.to_csv(folder / "nominal.csv", index=False)
    judged.to_csv(folder / "between.csv", index=False)
    print(f"{cell.name}: nominal grid {len(nldm_at[0])} slews by {len(nldm_at[1])} loads, middles at most "
          f"{100 * judged.share_of_bound.max():.0f} % of the bound", file=sys.stderr, flush=True)

    print(f"{cell.name}: done in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
    return CellResult(cell, nldm_at, sigmas_at, table, capacitance, sigma_columns(corrected, source, {"b": method_b.sigma}), kit.twin_area(cell.name))


def stored_result(setup: Setup, cell: Cell, sigma_file: str) -> CellResult:
    """A cell's tables as the last build left them under build/cells, with the sigma of the named file."""
    folder = setup.build / "cells" / setup.corner.name / cell.name
    frames = {}
    for name in ("nominal.csv", "capacitance.csv", sigma_file):
        path = folder / name
        if not path.is_file():
            raise TableError(f"{path} is missing; make lib writes it")
        frames[name] = pd.read_csv(path, dtype={"when": str})
    nldm_at = stored_grid(frames["nominal.csv"], str(folder / "nominal.csv"))
    return CellResult(cell, nldm_at, sigma_grid(setup, cell), frames["nominal.csv"], frames["capacitance.csv"], frames[sigma_file], kit.twin_area(cell.name))
