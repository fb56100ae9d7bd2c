import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from .. import spice
from ..device import acm, extract, fits, flow, montecarlo, nominal
from ..device.sweeps import REGIONS, SUPPLY
from ..methods import injection
from . import channel, report
from .decks import (GROUPS, INSTANCES, MC_DECK, NOMINAL_DECK, PAIRINGS, ROLES, STEP_ERROR, STEP_SHARE, TERMS, Pairing, acm_values, check_step,
                    chunks, device_regions, mc_job, nominal_job, propagate, read_mc, read_nominal, threshold_shares)
from .rules import CONSISTENT, SeriesError, follows, inside, kit_sigma, ratio_interval, sensitivity

WEAK_LEVELS = (1e-3, 1e-2, 1e-1)

SUBSETS = {
    "full": (PAIRINGS, flow.LEVELS),
    "ci": (PAIRINGS[:2], (1e-2, 1.0, 100.0)),
}


def output_folder(root: Path, subset: str) -> Path:
    return flow.output_folder(root, subset) / "series"


# fitted constants

def constants(fitted: dict, pairings, own: dict[str, dict]) -> dict[str, dict]:
    for section in ("threshold", "impurities", "current_factor"):
        if not isinstance(fitted, dict) or section not in fitted:
            raise SeriesError(f"the device fits hold no {section}")
    impurities = {row["geometry"]: row for row in fitted["impurities"]}
    table = {}
    for pairing in pairings:
        threshold = fitted["threshold"].get(pairing.device, {}).get("extracted", {}).get("a_vt")
        current = fitted["current_factor"]["types"].get(pairing.device, {}).get("b_isq")
        if threshold is None or not threshold > 0:
            raise SeriesError(f"the device fits hold no A_VT for {pairing.device}")
        if current is None or not current >= 0:
            raise SeriesError(f"the device fits hold no B_ISQ for {pairing.device}")
        if pairing.key in impurities and impurities[pairing.key].get("n_oi"):
            row = impurities[pairing.key]
            n_oi = {"n_oi": row["n_oi"], "low": row["low"], "high": row["high"], "source": "device stage"}
        elif pairing.key in own:
            n_oi = own[pairing.key]
        else:
            raise SeriesError(f"no N_oi for {pairing.key}: the device fits hold none and no own fit was made")
        if not n_oi["n_oi"] > 0:
            raise SeriesError(f"N_oi of {pairing.key} is {n_oi['n_oi']}, not positive")
        table[pairing.key] = {"a_vt": float(threshold), "b_isq": float(current), "n_oi": float(n_oi["n_oi"]), "n_oi_low": n_oi["low"],
                              "n_oi_high": n_oi["high"], "n_oi_source": n_oi["source"]}
    return table


def own_impurities(root: Path, pairings, workers: int) -> dict[str, dict]:
    # w/l geometries that the device stage does not sweep get n_oi from their own
    # single-device weak-inversion monte carlo, through the same fit as the device stage
    geometries = [pairing.single for pairing in pairings]
    if not geometries:
        return {}
    measured = montecarlo.measure(root, geometries, WEAK_LEVELS, workers)
    table = {}
    for geometry in geometries:
        entry = measured.parameters[geometry.key]
        points = measured.points
        weak = points[(points.device == geometry.device) & (points.w == geometry.w) & (points.l == geometry.l) & points.reachable
                      & (points.target_level <= fits.WEAK_LEVEL)]
        if weak.empty:
            raise SeriesError(f"{geometry.label}: no reachable weak-inversion point for an own N_oi fit")
        value = fits.fit_impurities(entry["area"], entry["n_star"], weak.sigma_ln)
        low = fits.fit_impurities(entry["area"], entry["n_star"], weak.sigma_ln_low)
        high = fits.fit_impurities(entry["area"], entry["n_star"], weak.sigma_ln_high)
        table[geometry.key] = {"n_oi": value, "low": low, "high": high, "points": int(len(weak)), "seed": geometry.seed,
                               "source": f"own weak-inversion Monte Carlo, {len(weak)} points, seed {geometry.seed}"}
    return table


def device_fits(root: Path, subset: str, workers: int) -> dict:
    geometries, levels = flow.SUBSETS[subset]
    return flow.fit(montecarlo.measure(root, geometries, levels, workers), subset)


# measurement

@dataclass
class Measurement:
    parameters: dict
    points: pd.DataFrame
    devices: pd.DataFrame
    samples: pd.DataFrame
    draws: pd.DataFrame
    world: pd.DataFrame


def _plans(entries: dict, pairings, levels) -> dict:
    plans = {}
    for pairing in pairings:
        for region in REGIONS:
            plans[(pairing, region)] = nominal.bias_plan(entries[pairing.long.key], region, levels)
    return plans


def measure(root: Path, pairings, levels, fitted: dict, workers: int = 3, instances: int = INSTANCES) -> Measurement:
    root = Path(root).resolve()
    models = nominal.write_models(root)
    geometries = [geometry for pairing in pairings for geometry in (pairing.unit, pairing.long)]
    entries, _ = nominal.parameters(root, geometries, models, workers)
    impurities = {row["geometry"] for row in fitted.get("impurities", [])} if isinstance(fitted, dict) else set()
    own = own_impurities(root, [pairing for pairing in pairings if pairing.key not in impurities], workers)
    table = constants(fitted, pairings, own)

    plans = _plans(entries, pairings, levels)
    jobs, keys, settings = [], [], {}
    for pairing in pairings:
        unit, long = entries[pairing.unit.key], entries[pairing.long.key]
        values = table[pairing.key]
        sigmas = {"upper": values["a_vt"] / math.sqrt(unit["area"]), "lower": values["a_vt"] / math.sqrt(unit["area"]),
                  "long": values["a_vt"] / math.sqrt(long["area"])}
        steps = {role: STEP_SHARE * sigma for role, sigma in sigmas.items()}
        for region in REGIONS:
            gates = [row["vg"] for row in plans[(pairing, region)] if row["reachable"]]
            if not gates:
                continue
            for group in GROUPS:
                for index, (seed, count) in enumerate(chunks(seed_of(pairing, group), instances)):
                    jobs.append(mc_job(pairing, group, region, gates, models["mismatch"], count, seed))
                    keys.append((pairing, region, group, "mc", index, seed, count))
                # the weak-inversion fit fixes N_oi / N*^2, so the long device keeps the W/L device's N* beside its N_oi
                parameters = {role: acm_values(long if role == "long" else unit, own_region, unit["n_star"])
                              for role, own_region in device_regions(group, region).items()}
                settings[(pairing, region, group)] = {"sigmas": sigmas, "steps": steps, "parameters": parameters}
                for twice in (False, True):
                    jobs.append(nominal_job(pairing, group, region, gates, models["nominal"], steps, parameters, values["n_oi"], values["b_isq"], twice,
                                            models["static"]))
                    keys.append((pairing, region, group, "twice" if twice else "nominal"))
    results = spice.run(jobs, root, workers=workers, quiet=True)

    read, parts = {}, {}
    for key, job, values in zip(keys, jobs, results):
        pairing, region, group, kind = key[:4]
        count = sum(row["reachable"] for row in plans[(pairing, region)])
        if kind == "mc":
            parts.setdefault(key[:4], []).append(read_mc(values, job, group, count, key[6]) + (np.full(key[6], key[5]),))
        else:
            read[key] = read_nominal(values, job, group, count, settings[(pairing, region, group)]["steps"], kind == "twice")

    # chunks of one circuit joined in seed order
    for key, found in parts.items():
        read[key] = (np.concatenate([part[0] for part in found], axis=1), {role: np.concatenate([part[1][role] for part in found])
                                                                           for role in ROLES[key[2]]}, np.concatenate([part[2] for part in found]))

    points, devices, samples, draws = [], [], [], []
    for pairing in pairings:
        draws += draw_rows(pairing, read)
        for region in REGIONS:
            rows, device_rows, sample_rows = region_points(pairing, region, plans[(pairing, region)], entries, table[pairing.key], read, settings)
            points += rows
            devices += device_rows
            samples += sample_rows

    parameters = {
        "geometries": entries,
        "constants": table,
        "pairings": {pairing.key: {"label": pairing.label, "unit": pairing.unit.key, "long": pairing.long.key, "pair_seed": pairing.unit.seed,
                                   "long_seed": pairing.long.seed, "device_regions": {region: {group: device_regions(group, region) for group in GROUPS}
                                                                                      for region in REGIONS}}
                     for pairing in pairings},
        "instances": instances,
        "consistent": CONSISTENT,
        "threshold_step": STEP_SHARE,
        "step_error": STEP_ERROR,
        "decks": [f"decks/{MC_DECK.name}", f"decks/{NOMINAL_DECK.name}"],
        "models": models,
    }
    world = own_world(pairings, entries, table, levels)
    return Measurement(parameters, pd.DataFrame(points), pd.DataFrame(devices), pd.DataFrame(samples), pd.DataFrame(draws), pd.DataFrame(world))


# the sweep's levels alone can step over a departure between them, as the lumped model's 1.0012 near
# i_f = 3.9 at 20 mV, so each model is also judged on this scan
SCAN_LEVELS = tuple(float(level) for level in np.logspace(-4.0, 3.0, 57))


def own_world(pairings, entries: dict, table: dict, levels) -> list[dict]:
    # one parameter set for all three devices, the W/L device's own in each region
    rows = []
    for pairing in pairings:
        unit, values = entries[pairing.unit.key], table[pairing.key]
        for region, drain in REGIONS.items():
            own = unit["regions"][region]
            parameters = {"vt0": own["vt0"], "slope": own["slope"], "phi_t": unit["phi_t"], "specific_current": own["specific_current"]}
            for scan, chosen in ((False, levels), (True, SCAN_LEVELS)):
                for level in chosen:
                    found = channel.point(level, drain, parameters, pairing.w, pairing.l, values["a_vt"], values["n_oi"], unit["n_star"], values["b_isq"])
                    rows.append({"device": pairing.device, "w": pairing.w, "l": pairing.l, "long_l": pairing.long.l, "region": region, "scan": scan} | found)
    return rows


def seed_of(pairing: Pairing, group: str) -> int:
    return pairing.unit.seed if group == "pair" else pairing.long.seed


def draw_rows(pairing: Pairing, read: dict) -> list[dict]:
    rows = []
    for group in GROUPS:
        found = [read[key][1] for key in read if key[0] == pairing and key[2] == group and key[3] == "mc"]
        if not found:
            continue
        seeds = next(read[key][2] for key in read if key[0] == pairing and key[2] == group and key[3] == "mc")

        # the same seed in both regions must give the same devices
        first = found[0]
        for other in found[1:]:
            if any(not np.array_equal(first[role], other[role]) for role in ROLES[group]):
                raise SeriesError(f"{MC_DECK.name} {pairing.label} {group}: the regions drew other delvto values from the same seed")
        for role in ROLES[group]:
            geometry = pairing.geometry(role)
            drawn = float(np.std(first[role], ddof=1))
            kit = float(fits.kit_sigma_vt(pairing.device, geometry.w, geometry.l))
            rows.append({"device": pairing.device, "w": pairing.w, "l": pairing.l, "group": group, "role": role, "geometry": geometry.key,
                         "seed": f"{seeds.min():d} to {seeds.max():d}", "instances": int(first[role].size),
                         "drawn": drawn, "kit": kit, "drawn_over_kit": drawn / kit})
    return rows


def record_unreached(pairing: Pairing, region: str, row: dict) -> dict:
    return {"device": pairing.device, "w": pairing.w, "l": pairing.l, "long_l": pairing.long.l, "region": region, "vds": REGIONS[region],
            "target_level": row["target_level"], "vg": row["vg"], "reachable": False,
            "reason": f"gate voltage {row['vg']:.4f} V lies above the {SUPPLY:g} V supply"}


def region_points(pairing: Pairing, region: str, plan: list[dict], entries: dict, values: dict, read: dict, settings: dict):
    drain = REGIONS[region]
    long = entries[pairing.long.key]
    reachable = [row["target_level"] for row in plan if row["reachable"]]
    points, devices, samples = [], [], []
    if not reachable:
        return [record_unreached(pairing, region, row) for row in plan], devices, samples

    # shares of every level at once
    pair, single = read[(pairing, region, "pair", "nominal")], read[(pairing, region, "long", "nominal")]
    stepped = {group: read[(pairing, region, group, "nominal")].currents | {name: value for name, value in read[(pairing, region, group, "twice")].currents.items()
                                                                           if name != "nominal"} for group in GROUPS}
    own = {group: settings[(pairing, region, group)] for group in GROUPS}
    labels = {group: [f"{role}_{term}" for role in ROLES[group] for term in TERMS] for group in GROUPS}
    b_pair_shares, b_pair, b_pair_errors = threshold_shares(stepped["pair"], ROLES["pair"], own["pair"]["steps"], own["pair"]["sigmas"])
    b_long_shares, b_long, b_long_errors = threshold_shares(stepped["long"], ROLES["long"], own["long"]["steps"], own["long"]["sigmas"])
    c_pair_shares, c_pair = propagate(pair.currents, labels["pair"])
    c_long_shares, c_long = propagate(single.currents, labels["long"])
    step_errors = np.max([errors for found in (b_pair_errors, b_long_errors) for errors in found.values()], axis=0)

    for row in plan:
        if not row["reachable"]:
            points.append(record_unreached(pairing, region, row))
            continue
        record = {"device": pairing.device, "w": pairing.w, "l": pairing.l, "long_l": pairing.long.l, "region": region, "vds": drain,
                  "target_level": row["target_level"], "vg": row["vg"], "reachable": True}
        index = reachable.index(row["target_level"])
        gate = row["vg"]
        check_step(step_errors[index], f"{pairing.label} {region} level {row['target_level']:g}")

        # kit monte carlo
        drawn_currents = {}
        for group in GROUPS:
            currents, drawn, seeds = read[(pairing, region, group, "mc")]
            drawn_currents[group] = currents[index]
            found = kit_sigma(currents[index])
            record |= {f"kit_{group}": found["sigma"], f"kit_{group}_low": found["low"], f"kit_{group}_high": found["high"],
                       f"kit_{group}_std_mean": found["std_mean"], f"kit_{group}_count": found["count"]}
            samples += [{"device": pairing.device, "w": pairing.w, "l": pairing.l, "group": group, "region": region, "target_level": row["target_level"],
                         "vg": gate, "vds": drain, "instance": k, "seed": int(seeds[k - 1]), "current": float(value)}
                        | {f"delvto_{role}": float(drawn[role][k - 1]) for role in ROLES[group]}
                        for k, value in enumerate(currents[index], start=1)]
        record["kit_ratio"] = record["kit_pair"] / record["kit_long"]
        record["kit_ratio_low"], record["kit_ratio_high"] = ratio_interval(drawn_currents["pair"], drawn_currents["long"])

        # nominal currents and levels
        pair_current, long_current = float(pair.currents["nominal"][index]), float(single.currents["nominal"][index])
        middle = float(pair.middle[index])
        region_parameters = long["regions"][region]
        pair_forward, pair_reverse = extract.measured_levels(pair_current, drain, region_parameters["vt0"], region_parameters["slope"],
                                                             region_parameters["specific_current"], long["phi_t"])
        long_forward, long_reverse = extract.measured_levels(long_current, drain, region_parameters["vt0"], region_parameters["slope"],
                                                             region_parameters["specific_current"], long["phi_t"])
        record |= {"pair_current": pair_current, "long_current": long_current, "current_ratio": pair_current / long_current, "middle": middle,
                   "pair_forward": pair_forward, "pair_reverse": pair_reverse, "long_forward": long_forward, "long_reverse": long_reverse}

        # methods b and c
        record |= {"b_pair": float(b_pair[index]), "b_long": float(b_long[index]), "b_ratio": float(b_pair[index] / b_long[index]),
                   "b_step_error": float(step_errors[index])}
        long_parameters = own["long"]["parameters"]["long"]
        forward, reverse = acm.inversion_levels(gate, 0.0, drain, long_parameters["vt0"], long_parameters["slope"], long_parameters["phi_t"])
        impurity, current = injection.relative_sigma(forward, reverse, pairing.w, pairing.long.l, values["n_oi"], long_parameters["n_star"], values["b_isq"])
        equation = math.hypot(float(impurity), float(current))
        record |= {"c_pair": float(c_pair[index]), "c_long": float(c_long[index]), "c_long_equation": equation,
                   "c_ratio": float(c_pair[index] / c_long[index]), "c_ratio_equation": float(c_pair[index] / equation)}

        for method in ("b", "c"):
            record[f"{method}_over_kit"] = record[f"{method}_ratio"] / record["kit_ratio"]
            record[f"{method}_ratio_inside"] = inside(record[f"{method}_ratio"], record["kit_ratio_low"], record["kit_ratio_high"])
            for group in GROUPS:
                record[f"{method}_{group}_inside"] = inside(record[f"{method}_{group}"], record[f"kit_{group}_low"], record[f"kit_{group}_high"])
            record[f"{method}_follows"] = follows(record[f"{method}_pair"], record[f"{method}_long"], (record["kit_pair_low"], record["kit_pair_high"]),
                                                 (record["kit_long_low"], record["kit_long_high"]))

        # each device's levels, eq. 6 and shares
        forward_levels = {}
        shares = {"pair": (pair, b_pair_shares, c_pair_shares), "long": (single, b_long_shares, c_long_shares)}
        for group in GROUPS:
            nominal_run, threshold, injected = shares[group]
            for role in ROLES[group]:
                acm_parameters = own[group]["parameters"][role]
                source, top = {"upper": (middle, drain), "lower": (0.0, middle), "long": (0.0, drain)}[role]
                forward, reverse = acm.inversion_levels(gate, source, top, acm_parameters["vt0"], acm_parameters["slope"], acm_parameters["phi_t"])
                geometry = pairing.geometry(role)
                impurity, current = injection.relative_sigma(forward, reverse, geometry.w, geometry.l, values["n_oi"], acm_parameters["n_star"], values["b_isq"])
                simulated = nominal_run.impurity.get(role)
                device = {"device": pairing.device, "w": pairing.w, "l": pairing.l, "region": region, "target_level": row["target_level"], "vg": gate,
                          "group": group, "role": role, "geometry": geometry.key, "acm_region": device_regions(group, region)[role],
                          "source": source, "drain": top, "level_forward": float(forward), "level_reverse": float(reverse),
                          "sigma_vt": own[group]["sigmas"][role], "b_share": float(threshold[role][index]),
                          "s_impurity": float(impurity), "s_current": float(current),
                          "s_impurity_simulated": float(simulated[index]) if simulated is not None else math.nan}
                for term, s in (("impurity", float(impurity)), ("current", float(current))):
                    share = float(injected[f"{role}_{term}"][index])
                    device[f"c_share_{term}"] = share
                    device[f"c_sensitivity_{term}"] = sensitivity(share, s)
                devices.append(device)
                forward_levels[role] = float(forward)

        # two geometries whose parameters describe one channel give the lower device the long device's i_f
        record["level_ratio"] = forward_levels["lower"] / forward_levels["long"]
        points.append(record)
    return points, devices, samples


# files

def write(folder: Path, measured: Measurement) -> dict[str, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    paths = {name: folder / name for name in ("parameters.json", "points.csv", "devices.csv", "mc.csv", "draws.csv", "world.csv")}
    paths["parameters.json"].write_text(json.dumps(fits._clean(measured.parameters), indent=1) + "\n")
    measured.points.to_csv(paths["points.csv"], index=False)
    measured.devices.to_csv(paths["devices.csv"], index=False)
    measured.samples.to_csv(paths["mc.csv"], index=False)
    measured.draws.to_csv(paths["draws.csv"], index=False)
    measured.world.to_csv(paths["world.csv"], index=False)
    return paths


def run(root, subset: str = "full", workers: int = 3, fitted: dict | None = None, out=None, run_name: str | None = None,
        publish: bool = True) -> dict:
    if subset not in SUBSETS:
        raise SeriesError(f"subset {subset!r} is not one of {', '.join(SUBSETS)}")
    root = Path(root).resolve()
    pairings, levels = SUBSETS[subset]
    if fitted is None:
        fitted = device_fits(root, subset, workers)
    measured = measure(root, pairings, levels, fitted, workers)
    paths = write(output_folder(root, subset), measured)
    if out is None:
        out = root / "reports" / "series.md" if subset == "full" else output_folder(root, subset) / "series.md"
    text = report.write_report(root, measured, root / out, run_name or f"python -m odspreadbench device --subset {subset}", publish)
    return {"paths": paths, "measured": measured, "report": text, "out": root / out}

