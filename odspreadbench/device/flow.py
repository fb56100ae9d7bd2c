import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit, spice, stats
from . import acm, extract, fits, report, sweeps
from .sweeps import DEVICE_INSTANCES as INSTANCES, GEOMETRIES, REGIONS, SUPPLY, Geometry

LEVELS = (1e-4, 1e-3, 1e-2, 1e-1, 1.0, 10.0, 100.0, 1000.0)
WEAK_INVERSION = 1.0

SUBSETS = {
    "full": (GEOMETRIES, LEVELS),
    "ci": (
        tuple(geometry for geometry in GEOMETRIES if geometry.key in {"nfet_01v8 0.65x0.15", "pfet_01v8 1x0.15"}),
        (1e-2, 1.0, 100.0),
    ),
}


class DeviceError(ValueError):
    pass


@dataclass
class Measurement:
    parameters: dict[str, dict]
    points: pd.DataFrame
    shifts: pd.DataFrame
    mc: pd.DataFrame
    summary: pd.DataFrame


def output_folder(root: Path, subset: str) -> Path:
    root = Path(root)
    return root / "build" / "device" if subset == "full" else root / "build" / subset / "device"


def write_models(root: Path) -> dict[str, str]:
    written = kit.write_models(root / "build" / "kit" / "models", "tt")
    return {label: str(path.relative_to(root)) for label, path in written.items()}


# nominal sweeps and acm parameters

def parameters(root: Path, geometries, models: dict[str, str], workers: int) -> tuple[dict[str, dict], dict]:
    jobs = [sweeps.sweep_job(geometry, models["nominal"]) for geometry in geometries]
    results = spice.run(jobs, root, workers=workers, quiet=True)
    phi_t = float(acm.thermal_voltage(sweeps.TEMPERATURE))

    entries, curves = {}, {}
    for geometry, job, values in zip(geometries, jobs, results):
        curve = sweeps.read_sweep(values, geometry)

        # each region gets its own parameters, because the short devices' threshold at 1.8 V
        # carries drain-induced lowering that the 20 mV bias does not have
        regions = {}
        for region in ("saturation", "linear"):
            gate, current = curve[region]
            try:
                if region == "saturation":
                    regions[region] = extract.extract(gate, current, phi_t)
                else:
                    regions[region] = extract.extract(gate, current, phi_t, REGIONS[region], regions["saturation"].slope)
            except extract.ExtractionError as error:
                raise DeviceError(f"{job.label} {region}: {error}") from error
        found = regions["saturation"]
        toxe, epsrox = extract.oxide(root / models["nominal"], geometry.model, geometry.w, geometry.l)
        cox = float(acm.oxide_capacitance(toxe, epsrox))
        entries[geometry.key] = {
            "device": geometry.device,
            "model": geometry.model,
            "w": geometry.w,
            "l": geometry.l,
            "area": geometry.area,
            "vt0": found.vt0,
            "slope": found.slope,
            "specific_current": found.specific_current,
            "sheet_current": found.specific_current * geometry.l / geometry.w,
            "phi_t": phi_t,
            "toxe": toxe,
            "epsrox": epsrox,
            "cox": cox,
            "n_star": float(acm.n_star(found.slope, cox, phi_t)),
            "plateau_gate": found.plateau_gate,
            "slope_from_maximum": found.maximum_slope,
            "regions": {region: {"vt0": value.vt0, "slope": value.slope, "specific_current": value.specific_current,
                                 "crossing_reverse": value.crossing_reverse, "plateau_gate": value.plateau_gate}
                        for region, value in regions.items()},
            "temperature": sweeps.TEMPERATURE,
            "step": sweeps.STEP,
            "deck": f"decks/{sweeps.SWEEP_DECK.name}",
            "models": models["nominal"],
        }
        curves[geometry] = curve
    return entries, curves


def bias_plan(entry: dict, region: str, levels) -> list[dict]:
    own = entry["regions"][region]
    plan = []
    for level in levels:
        gate = round(float(extract.gate_voltage(level, own["vt0"], own["slope"], entry["phi_t"])), sweeps.GATE_DIGITS)
        plan.append({"target_level": level, "vg": gate, "reachable": bool(gate <= SUPPLY)})
    return plan


# monte carlo and nominal runs at the planned gate voltages

def lowest_weak_level(levels) -> float:
    weak = [level for level in levels if level < WEAK_INVERSION]
    if not weak:
        raise DeviceError(f"no reachable weak-inversion level among {sorted(levels)}")
    return min(weak)


def local_slope(curve, gate: float, phi_t: float) -> float:
    sweep_gate, current = curve
    ratio = extract.transconductance_ratio(sweep_gate, current)
    return float(1.0 / (phi_t * np.interp(gate, sweep_gate, ratio)))


def _log_sigma(values):
    return float(np.std(values, ddof=1))


def measure(root: Path, geometries, levels, workers: int = 3) -> Measurement:
    root = Path(root).resolve()
    models = write_models(root)
    entries, curves = parameters(root, geometries, models, workers)

    plans, jobs, keys = {}, [], []
    for geometry in geometries:
        for region in REGIONS:
            plan = bias_plan(entries[geometry.key], region, levels)
            plans[(geometry, region)] = plan
            gates = [row["vg"] for row in plan if row["reachable"]]
            if not gates:
                raise DeviceError(f"{geometry.label} {region}: no target level is reachable below {SUPPLY:g} V")
            parts = sweeps.mc_jobs(geometry, region, gates, models["mismatch"], INSTANCES, geometry.seed, "monte carlo")
            jobs += parts
            keys += [(geometry, region, "mc")] * len(parts)
            jobs.append(sweeps.mc_job(geometry, region, gates, models["nominal"], 1, None, "nominal"))
            keys.append((geometry, region, "nominal"))
    results = spice.run(jobs, root, workers=workers, quiet=True)

    read = {}
    for key in dict.fromkeys(keys):
        geometry, region = key[0], key[1]
        count = sum(row["reachable"] for row in plans[(geometry, region)])
        chosen = [index for index, other in enumerate(keys) if other == key]
        read[key] = sweeps.read_mc_parts([results[index] for index in chosen], [jobs[index] for index in chosen], count, INSTANCES if key[2] == "mc" else 1)

    points, shifts, mc, summary = [], [], [], []
    for geometry in geometries:
        entry = entries[geometry.key]

        # the same seed in both regions must give the same devices
        first, *others = REGIONS
        for region in others:
            if not np.array_equal(read[(geometry, first, "mc")][1], read[(geometry, region, "mc")][1]):
                raise DeviceError(f"{sweeps.MC_DECK.name} {geometry.label} seed {geometry.seed}: {region} drew other delvto values than {first}")

        for region in REGIONS:
            rows, samples = region_points(geometry, entry, region, plans[(geometry, region)], read[(geometry, region, "mc")][0], read[(geometry, region, "nominal")][0])
            points += rows
            mc += samples
        rows, row = threshold_shifts(geometry, entry, plans[(geometry, "saturation")], curves[geometry]["saturation"], read[(geometry, "saturation", "mc")], read[(geometry, "saturation", "nominal")])
        shifts += rows
        summary.append(row)

    points = sweeps.with_log_slope(pd.DataFrame(points), curves)
    return Measurement(entries, points, pd.DataFrame(shifts), pd.DataFrame(mc), pd.DataFrame(summary))


def region_points(geometry: Geometry, entry: dict, region: str, plan: list[dict], currents, nominal) -> tuple[list[dict], list[dict]]:
    drain = REGIONS[region]
    reachable = [row["target_level"] for row in plan if row["reachable"]]
    points, samples = [], []
    for row in plan:
        record = {
            "device": geometry.device, "w": geometry.w, "l": geometry.l, "area": geometry.area,
            "region": region, "vds": drain, "target_level": row["target_level"], "vg": row["vg"],
            "reachable": row["reachable"], "count": 0, "seed": geometry.seed,
        }
        points.append(record)
        if not row["reachable"]:
            continue

        index = reachable.index(row["target_level"])
        sample, reference = currents[index], float(nominal[index, 0])
        if np.any(sample <= 0) or not reference > 0:
            raise DeviceError(f"{sweeps.MC_DECK.name} {geometry.label} {region}: drain current not positive at level {row['target_level']:g}")
        logs = np.log(sample)
        low, high = stats.bootstrap(logs, _log_sigma)
        own = entry["regions"][region]
        forward, reverse = extract.measured_levels(reference, drain, own["vt0"], own["slope"], own["specific_current"], entry["phi_t"])
        record.update({
            "count": sample.size,
            "nominal_current": reference,
            "mean_current": float(np.mean(sample)),
            "sigma_ln": _log_sigma(logs),
            "sigma_ln_low": low,
            "sigma_ln_high": high,
            "ratio_std_mean": float(np.std(sample, ddof=1) / np.mean(sample)),
            "level_forward": forward,
            "level_reverse": reverse,
        })
        for instance, value in enumerate(sample, start=1):
            samples.append({
                "device": geometry.device, "w": geometry.w, "l": geometry.l, "region": region,
                "target_level": row["target_level"], "vg": row["vg"], "vds": drain,
                "instance": instance, "seed": geometry.seed, "current": float(value),
            })
    return points, samples


def threshold_shifts(geometry: Geometry, entry: dict, plan: list[dict], curve, drawn, nominal) -> tuple[list[dict], dict]:
    reachable = [row for row in plan if row["reachable"]]
    level = lowest_weak_level([row["target_level"] for row in reachable])
    index = [row["target_level"] for row in reachable].index(level)
    gate = reachable[index]["vg"]
    currents, delvto = drawn
    sample, reference = currents[index], float(nominal[0][index, 0])

    # gm/I_D at this bias differs from the plateau's, by a third for the large pfets, so the
    # shift uses the nominal sweep's own gm/I_D here and the plateau figure is kept beside it
    here = local_slope(curve, gate, entry["phi_t"])
    extracted = extract.threshold_shift(sample, reference, here, entry["phi_t"], geometry.polarity)
    plateau = extract.threshold_shift(sample, reference, entry["slope"], entry["phi_t"], geometry.polarity)
    shifted = delvto - nominal[1][0]

    rows = [{
        "device": geometry.device, "w": geometry.w, "l": geometry.l, "instance": instance + 1, "seed": geometry.seed,
        "drawn_delvto": float(shifted[instance]), "extracted_shift": float(extracted[instance]),
        "plateau_shift": float(plateau[instance]), "target_level": level, "vg": gate,
    } for instance in range(sample.size)]
    return rows, compare_shifts(geometry, level, gate, here, entry["slope"], shifted, extracted, plateau)


def compare_shifts(geometry: Geometry, level: float, gate: float, local: float, slope: float, drawn, extracted, plateau) -> dict:
    drawn, extracted, plateau = (np.asarray(values, dtype=float) for values in (drawn, extracted, plateau))
    fit = np.polyfit(drawn, extracted, 1)
    return {
        "device": geometry.device, "w": geometry.w, "l": geometry.l, "seed": geometry.seed, "instances": drawn.size,
        "target_level": level, "vg": gate, "local_slope": local, "slope_factor": slope,
        "sigma_drawn": float(np.std(drawn, ddof=1)),
        "sigma_extracted": float(np.std(extracted, ddof=1)),
        "sigma_plateau": float(np.std(plateau, ddof=1)),
        "fit_slope": float(fit[0]),
        "fit_offset": float(fit[1]),
        "correlation": float(np.corrcoef(drawn, extracted)[0, 1]),
    }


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


def run(root, subset: str = "full", workers: int = 3, out=None, run_name: str | None = None) -> dict:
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
    outcome["report"] = written.text

    # a failed kit check leaves the report and plots under their temporary names
    if not outcome["failures"]:
        report.publish(written)

    # series consistency on the same fits; the series module builds on this one, so it is imported here
    from . import series
    outcome["series"] = series.run(root, subset, workers, fitted=fitted, run_name=run_name or f"odspreadbench device --subset {subset}")
    return outcome
