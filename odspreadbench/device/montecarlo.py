from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import spice, stats
from . import extract, sweeps
from .nominal import DeviceError, bias_plan, parameters, write_models
from .sweeps import DEVICE_INSTANCES as INSTANCES, REGIONS, SUPPLY, Geometry

WEAK_INVERSION = 1.0


@dataclass
class Measurement:
    parameters: dict[str, dict]
    points: pd.DataFrame
    shifts: pd.DataFrame
    mc: pd.DataFrame
    summary: pd.DataFrame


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
            jobs.append(sweeps.slope_job(geometry, region, gates, models["nominal"]))
            keys.append((geometry, region, "slope"))
    results = spice.run(jobs, root, workers=workers, quiet=True)

    read, slopes = {}, {}
    for key in dict.fromkeys(keys):
        if key[2] == "slope":
            geometry, region = key[0], key[1]
            index = keys.index(key)
            gates = [row["vg"] for row in plans[(geometry, region)] if row["reachable"]]
            slopes[(geometry.key, region)] = (gates, *sweeps.read_slope(results[index], jobs[index], len(gates), geometry.polarity))
            continue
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
        rows, row = threshold_shifts(geometry, entry, plans[(geometry, "saturation")], curves[geometry]["saturation"], read[(geometry, "saturation", "mc")],
                                     read[(geometry, "saturation", "nominal")], slopes[(geometry.key, "saturation")])
        shifts += rows
        summary.append(row)

    points = sweeps.with_threshold_slope(sweeps.with_log_slope(pd.DataFrame(points), curves), slopes)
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
        if np.ptp(sample) == 0:
            raise DeviceError(f"{sweeps.MC_DECK.name} {geometry.label} {region}: every instance draws {sample[0]:.4g} A at level {row['target_level']:g}, so the level shows no mismatch")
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


def threshold_shifts(geometry: Geometry, entry: dict, plan: list[dict], curve, drawn, nominal, slopes) -> tuple[list[dict], dict]:
    reachable = [row for row in plan if row["reachable"]]
    level = lowest_weak_level([row["target_level"] for row in reachable])
    index = [row["target_level"] for row in reachable].index(level)
    gate = reachable[index]["vg"]
    currents, delvto = drawn
    sample, reference = currents[index], float(nominal[0][index, 0])

    # the shift takes d ln I_D / d delvto of the threshold-slope runs at this bias, which differs from gm/I_D
    # of the sweep (by a tenth for pfet 1/0.15) and from the plateau's (by a third for the large pfets)
    gates, threshold_slope, _ = slopes
    if gate not in gates:
        raise DeviceError(f"{geometry.label}: no threshold-slope run at {gate:g} V")
    here = 1.0 / (entry["phi_t"] * float(threshold_slope[gates.index(gate)]))
    sweep = local_slope(curve, gate, entry["phi_t"])
    extracted = extract.threshold_shift(sample, reference, here, entry["phi_t"], geometry.polarity)
    plateau = extract.threshold_shift(sample, reference, entry["slope"], entry["phi_t"], geometry.polarity)
    shifted = delvto - nominal[1][0]

    rows = [{
        "device": geometry.device, "w": geometry.w, "l": geometry.l, "instance": instance + 1, "seed": geometry.seed,
        "drawn_delvto": float(shifted[instance]), "extracted_shift": float(extracted[instance]),
        "plateau_shift": float(plateau[instance]), "target_level": level, "vg": gate,
    } for instance in range(sample.size)]
    return rows, compare_shifts(geometry, level, gate, here, entry["slope"], shifted, extracted, plateau) | {"sweep_slope": sweep}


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
