import argparse
import sys
import time
from pathlib import Path

from . import check_between, flow, kit, liberty, mapping, paths, report, spice, tables, verdict, verify
from .characterise import CellError, load_cells, read_cell_list
from .corners import supply
from .device import extract, nominal, sweeps
from .device import flow as device_flow
from .device import report as device_report
from .methods import control, current, injection, lumped, parameters, propagation, surrogate
from .methods import report as methods_report
from .series import report as series_report
from .series import rules as series_rules
from .series import study as series_study

COMMITTED_LIBRARY = Path("lib")

# the project's own errors, each of which names its input; anything else keeps its traceback
ERRORS = (kit.KitError, spice.SpiceError, flow.FlowError, tables.TableError, CellError, verify.CheckError, paths.PathError,
          mapping.MappingError, report.ReportError, parameters.ParameterError, lumped.LumpedError, surrogate.SurrogateError,
          control.ControlError, methods_report.MethodsReportError, check_between.BetweenCheckError, supply.SupplyError, series_rules.SeriesError,
          nominal.DeviceError, extract.ExtractionError, sweeps.SweepError, ValueError)


def chosen_cells(root: Path, names: list[str] | None, out: str) -> list:
    """The cells of a lib run, refused where they would cut the committed library down."""
    if names is not None and not names:
        raise CellError("lib --cells names no cell; name cells of cells/cells.toml, or leave --cells out to build all of them")
    repeated = sorted({name for name in names or [] if names.count(name) > 1})
    if repeated:
        raise CellError(f"lib --cells names {', '.join(repeated)} more than once")
    cells = load_cells(root, names)
    left_out = [name for name in read_cell_list(root / "cells" / "cells.toml") if name not in {cell.name for cell in cells}]
    if left_out and (root / out).resolve() == (root / COMMITTED_LIBRARY).resolve():
        raise CellError(f"lib --out {out} is the committed library folder, which holds every cell of cells/cells.toml, and --cells leaves out "
                        f"{', '.join(left_out)}; write a subset elsewhere, as make ci-lib does into build/ci/lib")
    return cells


def _library(arguments) -> int:
    started = time.time()
    root = Path(arguments.root).resolve()

    # every input is read before the first run
    cells = chosen_cells(root, arguments.cells, arguments.out)
    parameters.read_threshold(root)
    setup = flow.prepare(root, arguments.corner, arguments.build)
    command = verdict.run_name(root)
    results = [tables.characterise(setup, cell, source=arguments.sigma, run=command) for cell in cells]
    note = f"written by odspreadbench ({' '.join(sys.argv[1:])}) from its own ngspice {spice.ngspice_version()} runs"
    path = liberty.write(root / arguments.out, setup.header, setup.corner.name, results, tables.SOURCES[arguments.sigma], note)
    seconds = time.time() - started
    flow.write_timing(setup.build / "timing.jsonl", seconds, f"lib {arguments.out} {' '.join(cell.name for cell in cells)}")
    print(f"wrote {path.relative_to(root)} with {len(cells)} cells in {seconds:.0f} s")
    return 0


def _method_c(arguments) -> int:
    root = Path(arguments.root).resolve()
    cells = load_cells(root, arguments.cells or None)
    parameters.read_threshold(root)
    for cell in cells:
        current.read_devices(root, cell)
    setup = flow.prepare(root, arguments.corner)
    command = verdict.run_name(root)
    for cell in cells:
        path = current.stage(setup, cell, command)
        print(f"wrote {path.relative_to(root)}")
    return 0


def _report(arguments) -> int:
    root = Path(arguments.root).resolve()
    try:
        print(report.write(root, arguments.corner, root / arguments.out))
    except report.ReportError as error:
        print(f"odspreadbench: report: {verdict.one_line(error)}", file=sys.stderr)
        return 1
    return 0


def _methods(arguments) -> int:
    root = Path(arguments.root).resolve()
    setup = flow.prepare(root, arguments.corner)
    out = root / (arguments.out or f"reports/methods_{arguments.corner}.md")
    cells = load_cells(root)
    passing = []
    try:
        text = methods_report.write(root, arguments.corner, cells, parameters.read_threshold(root), setup.header.time_scale / 1e-12, out,
                                    passing=passing)
    except (methods_report.MethodsReportError, parameters.ParameterError) as error:
        print(f"odspreadbench: methods report: {verdict.one_line(error)}", file=sys.stderr)
        return 1
    print(text)

    # method c's own library holds only the cells whose sigma meets the bound, and none is left behind without one
    named = root / "lib" / f"odspreadbench__{arguments.corner}__method_c.lib"
    if not passing:
        named.unlink(missing_ok=True)
    else:
        kept = [cell for cell in cells if cell.name in passing]
        results = [tables.stored_result(setup, cell, "sigma_c.csv") for cell in kept]
        note = f"written by odspreadbench ({' '.join(sys.argv[1:])}) from its own ngspice {spice.ngspice_version()} runs"
        path = liberty.write_named(root / "lib", f"odspreadbench__{arguments.corner}__method_c", setup.header, arguments.corner, results,
                                   tables.METHOD_C, note)
        print(f"wrote {path.relative_to(root)} with {len(kept)} of {len(cells)} cells")
    return 0


def _device(arguments) -> int:
    started = time.time()
    root = Path(arguments.root).resolve()
    command = verdict.run_name(root, verdict.DEVICE_OUTPUTS)
    workers = spice.default_workers()
    outcome = device_flow.run(root, arguments.subset, workers, arguments.out, command, publish=False)
    for path in outcome["paths"].values():
        print(f"wrote {path.relative_to(root)}")
    print(outcome["report"])
    for failure in outcome["failures"]:
        print(f"device check: {failure}", file=sys.stderr)
    if outcome["failures"]:
        print(f"device check failed: {len(outcome['failures'])} geometries draw another delvto sigma than the kit expression; "
              "the series study was not run", file=sys.stderr)
        return 1
    device_seconds = time.time() - started

    # the series study takes the device fits, so it runs only on a device stage that passed
    series = series_study.run(root, arguments.subset, workers, fitted=outcome["fitted"], run_name=command, publish=False)

    # the low supply comes from the full subset's fits and adds its section to the staged device report
    staged = {}
    if arguments.subset == "full":
        mismatch = root / device_flow.MISMATCH
        draft = mismatch.with_name(mismatch.name + ".tmp")
        draft.parent.mkdir(parents=True, exist_ok=True)
        draft.write_text(device_flow.mismatch_text(outcome["fitted"], command))
        staged[draft] = mismatch
        code = supply.main(root, workers, command, outcome["written"].draft, arguments.replace_supply, staged)
        if code:
            return code

    # nothing is renamed into place before every step above passed; the supply's report section goes into the staged device report first
    draft = outcome["written"].draft
    for temporary, target in staged.items():
        if target == draft:
            temporary.replace(target)
    device_report.publish(outcome["written"])
    series_report.publish_drafts(series["out"])
    for temporary, target in staged.items():
        if target != draft:
            temporary.replace(target)
    seconds = time.time() - started
    flow.write_timing(root / "build" / "timing.jsonl", seconds, f"device {arguments.subset}")
    for path in series["paths"].values():
        print(f"wrote {path.relative_to(root)}")
    print(f"wrote {series['out'].relative_to(root) if series['out'].is_relative_to(root) else series['out']}")
    print(f"device stage, {arguments.subset} subset, in {device_seconds:.0f} s, series study in {seconds - device_seconds:.0f} s")
    return 0


def _supply(arguments) -> int:
    root = Path(arguments.root).resolve()
    return supply.main(root, spice.default_workers(), verdict.run_name(root, verdict.DEVICE_OUTPUTS), Path(arguments.report), arguments.replace_supply)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="odspreadbench")
    parser.add_argument("--root", default=".")
    commands = parser.add_subparsers(dest="command", required=True)

    lib = commands.add_parser("lib", help="characterise cells and write their Liberty")
    lib.add_argument("--corner", default="tt_025C_1v80")
    lib.add_argument("--cells", nargs="*")
    lib.add_argument("--out", default="lib")
    lib.add_argument("--build", default="build")
    lib.add_argument("--sigma", choices=sorted(tables.SOURCES), default="corrected", help="plain method a, method a with method b's control variate, or method b or c where the choice of method names it")
    lib.set_defaults(handler=_library, ngspice=True)

    check = commands.add_parser("check-sigma", help="hold Liberty sigma tables to Monte Carlo at the check points")
    check.add_argument("libraries", nargs="+", help="full libraries, each holding every cell that the points name")
    check.add_argument("--sample", nargs="+", default=[], help="sample libraries, checked on the cells they hold")
    check.add_argument("--points", default="verify/points.toml")
    check.add_argument("--corner", default="tt_025C_1v80")
    check.add_argument("--report", default="build/verify/sigma")
    check.add_argument("--build", default="build")
    check.add_argument("--seeds", default="1-200", help="Monte Carlo seeds of the reference, FIRST-LAST")
    check.add_argument("--score", action="store_true", help="report against fresh seeds without gating; every point outside its bound must be in signoff/pending")
    check.set_defaults(handler=verify.main, ngspice=True)

    held = commands.add_parser("check-between", help="hold every nominal table between its grid points to direct ngspice runs")
    held.add_argument("library")
    held.add_argument("--rows", default=check_between.ROWS)
    held.add_argument("--corner", default="tt_025C_1v80")
    held.add_argument("--report", default="build/verify/between")
    held.add_argument("--build", default="build")
    held.set_defaults(handler=check_between.main, ngspice=True)

    mapped = commands.add_parser("map", help="map the small designs onto each Liberty with Yosys")
    mapped.add_argument("libraries", nargs="+")
    mapped.add_argument("--out", default="build/map")
    mapped.set_defaults(handler=mapping.main)

    timed = commands.add_parser("check-paths", help="OpenSTA path delays against transistor-level runs of the mapped designs")
    timed.add_argument("libraries", nargs="+")
    timed.add_argument("--mapped", default="build/map")
    timed.add_argument("--slew", type=float, default=0.08, help="input slew in ns, inside the slew index of every library")
    timed.add_argument("--load", type=float, default=0.006, help="output load in pF, inside the load index of every library")
    timed.add_argument("--monte-carlo", action="store_true")
    timed.add_argument("--report", default="build/verify/paths")
    timed.set_defaults(handler=paths.main, ngspice=True)

    low = commands.add_parser("supply", help="choose the low supply from the fitted ACM parameters and write the corner list")
    low.add_argument("--report", default="reports/device.md")
    low.add_argument("--replace-supply", action="store_true", help="write a low supply other than the one in cells/corners.toml")
    low.set_defaults(handler=_supply, ngspice=True)

    summary = commands.add_parser("report", help="write the short sign-off report from the last make check")
    summary.add_argument("--corner", default="tt_025C_1v80")
    summary.add_argument("--out", default="reports/signoff_tt_025C_1v80.md")
    summary.set_defaults(handler=_report)

    compared = commands.add_parser("methods", help="method b against corrected method a at the table and check points, from the last make lib and make check-sigma")
    compared.add_argument("--corner", default="tt_025C_1v80")
    compared.add_argument("--out", help="report path, reports/methods_<corner>.md by default")
    compared.set_defaults(handler=_methods)

    injected = commands.add_parser("method-c", help="method c on the table grid of each cell, beside the tables of the last lib")
    injected.add_argument("--corner", default="tt_025C_1v80")
    injected.add_argument("--cells", nargs="+")
    injected.set_defaults(handler=_method_c, ngspice=True)

    variants = commands.add_parser("propagation", help="surrogate variants against a Monte Carlo of one point on the same draws")
    variants.add_argument("--point", action="append", required=True, help="CELL,RELATED,EDGE,SLEW,LOAD; may be given more than once")
    variants.add_argument("--corner", default="tt_025C_1v80")
    variants.add_argument("--out", default="reports/propagation_tt_025C_1v80.md")
    variants.set_defaults(handler=propagation.main, ngspice=True)

    levels = commands.add_parser("injection", help="method c's inversion levels against BSIM's over the inverter's ranges, and the B_ISQ choice")
    levels.add_argument("--out", default=str(injection.REPORT))
    levels.set_defaults(handler=injection.main, ngspice=True)

    device = commands.add_parser("device", help="nominal sweeps, ACM parameters and single-device Monte Carlo")
    device.add_argument("--subset", choices=sorted(device_flow.SUBSETS), default="full")
    device.add_argument("--out", help="report path; reports/device.md for the full subset, build/ci/device/device.md for ci")
    device.add_argument("--replace-supply", action="store_true", help="full subset: write a low supply other than the one in cells/corners.toml")
    device.set_defaults(handler=_device, ngspice=True)

    arguments = parser.parse_args(argv)
    try:
        # a command whose runs are all cached never asks for the worker count, so it is checked here
        if getattr(arguments, "ngspice", False):
            spice.default_workers()
        return arguments.handler(arguments)
    except ERRORS as error:
        print(f"odspreadbench: {verdict.one_line(error)}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
