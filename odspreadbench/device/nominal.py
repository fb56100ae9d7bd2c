from pathlib import Path

from .. import kit, spice
from . import acm, extract, sweeps
from .sweeps import REGIONS, SUPPLY


class DeviceError(ValueError):
    pass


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
