import json
from pathlib import Path

import numpy as np

from . import fits, report
from .montecarlo import Measurement, lowest_weak_level, measure
from .nominal import DeviceError, bias_plan
from .sweeps import DEVICE_INSTANCES as INSTANCES, GEOMETRIES

LEVELS = (1e-4, 1e-3, 1e-2, 1e-1, 1.0, 10.0, 100.0, 1000.0)

SUBSETS = {
    "full": (GEOMETRIES, LEVELS),
    "ci": (
        tuple(geometry for geometry in GEOMETRIES if geometry.key in {"nfet_01v8 0.65x0.15", "pfet_01v8 1x0.15"}),
        (1e-2, 1.0, 100.0),
    ),
}


def output_folder(root: Path, subset: str) -> Path:
    root = Path(root)
    return root / "build" / "device" if subset == "full" else root / "build" / subset / "device"


# files

def write(folder: Path, measured: Measurement) -> dict[str, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    paths = {name: folder / name for name in ("parameters.json", "points.csv", "shifts.csv", "mc.csv", "shift_summary.csv")}
    paths["parameters.json"].write_text(json.dumps(measured.parameters, indent=1) + "\n")
    measured.points.to_csv(paths["points.csv"], index=False)
    measured.shifts.to_csv(paths["shifts.csv"], index=False)
    measured.mc.to_csv(paths["mc.csv"], index=False)
    measured.summary.to_csv(paths["shift_summary.csv"], index=False)
    return paths


def kit_check(sigma_rows: list[dict], instances: int = INSTANCES) -> list[str]:
    # four standard errors of a standard deviation from this many samples, 7.3 % at 1,500;
    # a draw switched off, a wrong multiplier or a swapped geometry moves it far further
    bound = 4.0 / np.sqrt(2.0 * (instances - 1))
    if not sigma_rows:
        raise DeviceError("no drawn delvto sigma to hold to the kit expression")
    failures = []
    for row in sigma_rows:
        for field in ("geometry", "drawn", "kit"):
            if field not in row or row[field] is None:
                raise DeviceError(f"sigma_VT row {row.get('geometry', '?')} has no {field}")
        error = row["drawn"] / row["kit"] - 1.0
        if not abs(error) <= bound:
            failures.append(f"{row['geometry']}: drawn delvto sigma {1e3 * row['drawn']:.2f} mV against the kit's {1e3 * row['kit']:.2f} mV, "
                            f"{100 * error:+.1f} % (bound {100 * bound:.1f} %)")
    return failures


def fit(measured: Measurement, subset: str) -> dict:
    if subset not in SUBSETS:
        raise DeviceError(f"subset {subset!r} is not one of {', '.join(SUBSETS)}")
    geometries, _ = SUBSETS[subset]

    # the ci subset holds only its own cell geometries
    options = {"samples": measured.mc}
    if subset != "full":
        options["cell_geometries"] = tuple(cell for cell in fits.CELL_GEOMETRIES if cell in {(geometry.device, geometry.w, geometry.l) for geometry in geometries})
    return fits.fit_all(measured.points, measured.shifts, measured.parameters, **options)


def run(root, subset: str = "full", workers: int = 3, out=None, run_name: str | None = None, publish: bool = True) -> dict:
    if subset not in SUBSETS:
        raise DeviceError(f"subset {subset!r} is not one of {', '.join(SUBSETS)}")
    root = Path(root).resolve()
    geometries, levels = SUBSETS[subset]
    measured = measure(root, geometries, levels, workers)
    paths = write(output_folder(root, subset), measured)
    outcome = {"paths": paths, "measured": measured, "report": None}

    fitted = fit(measured, subset)
    outcome["fitted"] = fitted
    if out is None:
        out = root / "reports" / "device.md" if subset == "full" else output_folder(root, subset) / "device.md"
    out = root / out
    outcome["failures"] = kit_check(fitted["sigma_vt"])
    written = report.write(root, measured.points, measured.shifts, measured.parameters, fitted, out, run_name or f"odspreadbench device --subset {subset}")
    outcome["report"], outcome["written"] = written.text, written

    # a failed kit check leaves the report and plots under their temporary names
    if publish and not outcome["failures"]:
        report.publish(written)

    return outcome


MISMATCH = Path("cells") / "mismatch.toml"


def mismatch_text(fitted: dict, run_name: str) -> str:
    lines = ["# written by odspreadbench.device from its own ngspice runs; make device rewrites it",
             f"# last written by {run_name}",
             "# a_vt in mV um from the extracted threshold shifts, n_oi in cm^-2 for each cell geometry, b_isq in percent um", ""]
    for device, entry in sorted(fitted["threshold"].items()):
        extracted = entry["extracted"]
        lines += ["[[threshold]]", f'device = "{device}"', f"a_vt = {1e9 * extracted['a_vt']:.6g}",
                  f"a_vt_low = {1e9 * extracted['low']:.6g}", f"a_vt_high = {1e9 * extracted['high']:.6g}",
                  f"fitted_at = [{', '.join(f'{chr(34)}{key}{chr(34)}' for key in entry['geometries'])}]", ""]
    for device, entry in sorted(fitted["current_factor"]["types"].items()):
        lines += ["[[current_factor]]", f'device = "{device}"', f"b_isq = {100 * 1e6 * entry['b_isq']:.6g}", ""]
    for row in (row for row in fitted["impurities"] if row["cell"]):
        device, size = row["geometry"].split()
        w, l = (float(part) for part in size.split("x"))
        lines += ["[[impurities]]", f'device = "{device}"', f"w = {w:g}", f"l = {l:g}", f"n_oi = {row['n_oi_cm2']:.6g}", ""]
    return "\n".join(lines)
