import os
from pathlib import Path

import numpy as np

from . import arcs as arcs_module
from .flow import CellResult
from .kit import Header

TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
SIGMA_TYPES = ("early", "late")


def _number(value: float) -> str:
    return f"{value:.9f}"


def _row(values) -> str:
    return '"' + ", ".join(_number(value) for value in values) + '"'


def _table(name: str, template: str, index_1, index_2, values: np.ndarray, indent: str, sigma_type: str | None = None) -> list[str]:
    lines = [f'{indent}{name} ("{template}") {{']
    if sigma_type:
        lines.append(f'{indent}  sigma_type : "{sigma_type}";')
    lines.append(f"{indent}  index_1 ({_row(index_1)});")
    lines.append(f"{indent}  index_2 ({_row(index_2)});")
    separator = ", \\\n" + indent + "    "
    rows = separator.join(_row(row) for row in values)
    lines.append(f"{indent}  values ({rows});")
    lines.append(f"{indent}}}")
    return lines


def _template_name(kind: str, index_1, index_2) -> str:
    return f"{kind}_{len(index_1)}x{len(index_2)}"


def _state_table(result: CellResult, related: str, when: str, edge: str, quantity: str) -> np.ndarray:
    slews, loads = result.nldm_grid
    nominal = result.nominal[(result.nominal.related == related) & (result.nominal.edge == edge) & (result.nominal["when"].fillna("") == when)]
    part = nominal.set_index(["slew", "load"])
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in part.index]
    if missing:
        raise ValueError(f"{result.cell.name} {related} {edge} when '{when}': no nominal run at {len(missing)} grid points, the first {missing[0]}")
    return np.array([[part.loc[(slew, load), quantity] for load in loads] for slew in slews], dtype=float)


def group_state(result: CellResult, arc: arcs_module.Arc, edge: str) -> str:
    """The side state whose tables a timing group carries for one output edge: its only state, or the reference state of several."""
    if len(arc.states) == 1:
        return arc.states[0].when()
    return arcs_module.reference_state({state.when(): _state_table(result, arc.related, state.when(), edge, "delay") for state in arc.states})


def group_tables(result: CellResult, arc: arcs_module.Arc, edge: str) -> dict:
    when = group_state(result, arc, edge)
    tables = {quantity: _state_table(result, arc.related, when, edge, quantity) for quantity in ("delay", "transition")}

    sigma_slews, sigma_loads = result.sigma_grid
    sigma = result.sigma[(result.sigma.related == arc.related) & (result.sigma.edge == edge) & (result.sigma["when"].fillna("") == when)]
    for quantity in ("delay", "transition"):
        for sigma_type in SIGMA_TYPES:
            grid = np.zeros((len(sigma_slews), len(sigma_loads)))
            for i, slew in enumerate(sigma_slews):
                for j, load in enumerate(sigma_loads):
                    row = sigma[(sigma.quantity == quantity) & (sigma.slew == slew) & (sigma.load == load)]
                    if len(row) != 1:
                        raise ValueError(f"{result.cell.name} {arc.related} {edge} {quantity} when '{when}': {len(row)} sigma rows at {slew}, {load}")
                    grid[i, j] = row[sigma_type].iloc[0]
            tables[(quantity, sigma_type)] = grid
    return tables


def _sdf_condition(state: arcs_module.SideState) -> str:
    return " && ".join(f"{pin} == 1'b{value}" for pin, value in state.values.items())


def cell_group(result: CellResult, method: str, indent: str = "  ") -> str:
    cell = result.cell
    slews, loads = result.nldm_grid
    sigma_slews, sigma_loads = result.sigma_grid
    nldm = _template_name("nldm", slews, loads)
    lvf = _template_name("lvf", sigma_slews, sigma_loads)
    inner = indent * 2
    lines = [f'{indent}cell ("{cell.name}") {{', f"{inner}area : {result.area:.4f};"]
    for name, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines += [f'{inner}pg_pin ("{name}") {{', f'{inner}  pg_type : "{kind}";', f'{inner}  voltage_name : "{name}";']
        if kind.startswith("primary"):
            lines.append(f'{inner}  related_bias_pin : "{"VNB" if name == "VGND" else "VPB"}";')
        else:
            lines.append(f'{inner}  physical_connection : "device_layer";')
        lines.append(f"{inner}}}")

    capacitance = result.capacitance.set_index("pin")
    for pin in cell.inputs:
        if pin not in capacitance.index:
            raise ValueError(f"{cell.name}: no capacitance measured on {pin}")
        rise, fall = capacitance.loc[pin, "rise"], capacitance.loc[pin, "fall"]
        lines += [
            f'{inner}pin ("{pin}") {{',
            f'{inner}  direction : "input";',
            f"{inner}  capacitance : {_number((rise + fall) / 2)};",
            f"{inner}  rise_capacitance : {_number(rise)};",
            f"{inner}  fall_capacitance : {_number(fall)};",
            f"{inner}  max_transition : {_number(max(slews))};",
            f'{inner}  related_power_pin : "VPWR";',
            f'{inner}  related_ground_pin : "VGND";',
            f"{inner}}}",
        ]

    lines += [
        f'{inner}pin ("{cell.output}") {{',
        f'{inner}  direction : "output";',
        f'{inner}  function : "{cell.function}";',
        f"{inner}  max_capacitance : {_number(max(loads))};",
        f'{inner}  related_power_pin : "VPWR";',
        f'{inner}  related_ground_pin : "VGND";',
    ]
    deep = inner + "    "
    for arc in (group for whole in cell.arcs() for group in arcs_module.timing_groups(whole)):
        # an arc of several side states carries its reference state in the group without when, then each state under its own when
        conditions = [None] + (list(arc.states) if len(arc.states) > 1 else [])
        for condition in conditions:
            group = arc if condition is None else arcs_module.Arc(arc.output, arc.related, arc.sense, (condition,))
            lines += [f"{inner}  timing () {{", f'{inner}    related_pin : "{arc.related}";', f'{inner}    timing_sense : "{arc.sense}";', f'{inner}    timing_type : "combinational";']
            if condition is not None:
                when = condition.when().replace("&", " & ")
                lines += [f'{inner}    when : "{when}";', f'{inner}    sdf_cond : "{_sdf_condition(condition)}";']
            for edge in ("rise", "fall"):
                tables = group_tables(result, group, edge)
                delay_name, transition_name = TABLES[edge]
                lines += _table(delay_name, nldm, slews, loads, tables["delay"], deep)
                lines += _table(transition_name, nldm, slews, loads, tables["transition"], deep)
                for sigma_type in SIGMA_TYPES:
                    lines += _table(f"ocv_sigma_{delay_name}", lvf, sigma_slews, sigma_loads, tables[("delay", sigma_type)], deep, sigma_type)
                    lines += _table(f"ocv_sigma_{transition_name}", lvf, sigma_slews, sigma_loads, tables[("transition", sigma_type)], deep, sigma_type)
            lines.append(f"{inner}  }}")
    lines += [f"{inner}}}", f"{indent}}}"]
    return "\n".join(lines) + "\n"


def _templates(results: list[CellResult]) -> list[str]:
    seen = {}
    for result in results:
        for kind, grid in (("nldm", result.nldm_grid), ("lvf", result.sigma_grid)):
            name = _template_name(kind, *grid)
            seen[name] = grid
    lines = []
    for name, (index_1, index_2) in sorted(seen.items()):
        lines += [
            f'  lu_table_template ("{name}") {{',
            '    variable_1 : "input_net_transition";',
            '    variable_2 : "total_output_net_capacitance";',
            f'    index_1 ("{", ".join(str(i + 1) for i in range(len(index_1)))}");',
            f'    index_2 ("{", ".join(str(i + 1) for i in range(len(index_2)))}");',
            "  }",
        ]
    return lines


SIGMA_NOTE = "ocv_sigma tables: early and late one-sigma distances from the median of the fitted Monte Carlo distribution, by "


def library(header: Header, corner_name: str, results: list[CellResult], method: str, note: str, name: str | None = None) -> str:
    thresholds = header.thresholds
    value, unit = header.capacitive_load_unit
    lines = [
        f"/* {note} */",
        f"/* {SIGMA_NOTE}{method} */",
        f'library ("{name or f"odspreadbench__{corner_name}"}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        f'  time_unit : "{header.time_unit}";',
        f'  voltage_unit : "{header.voltage_unit}";',
        f'  current_unit : "{header.current_unit}";',
        f'  leakage_power_unit : "{header.leakage_power_unit}";',
        f'  pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f'  capacitive_load_unit ({value:g}, "{unit}");',
        f"  nom_process : {header.process:g};",
        f"  nom_voltage : {header.voltage:g};",
        f"  nom_temperature : {header.temperature:g};",
        f'  default_operating_conditions : "{corner_name}";',
        f'  operating_conditions ("{corner_name}") {{',
        f"    process : {header.process:g};",
        f"    voltage : {header.voltage:g};",
        f"    temperature : {header.temperature:g};",
        "  }",
    ]
    for name in sorted(thresholds):
        lines.append(f"  {name} : {thresholds[name]:g};")
    for name, volts in (("VPWR", header.voltage), ("VPB", header.voltage), ("VGND", 0.0), ("VNB", 0.0)):
        lines.append(f'  voltage_map ("{name}", {volts:g});')
    lines += _templates(results)
    text = "\n".join(lines) + "\n"
    for result in results:
        text += cell_group(result, method)
    return text + "}\n"


def _replace(path: Path, text: str) -> None:
    # written beside the target and renamed, so a killed run never leaves half a library
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    temporary.replace(path)


def write(folder: Path, header: Header, corner_name: str, results: list[CellResult], method: str, note: str) -> Path:
    if not results:
        raise ValueError(f"no cell to write into {folder}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"odspreadbench__{corner_name}.lib"
    cells = folder / "cells" / corner_name
    cells.mkdir(parents=True, exist_ok=True)
    texts = {path: library(header, corner_name, results, method, note)}
    for result in results:
        texts[cells / f"{result.cell.name}.lib"] = f"/* {note} */\n" + cell_group(result, method, indent="")
    for target, text in texts.items():
        _replace(target, text)
    return path


def write_named(folder: Path, name: str, header: Header, corner_name: str, results: list[CellResult], method: str, note: str) -> Path:
    """A library of its own name beside the corner's, without the per-cell copies."""
    if not results:
        raise ValueError(f"no cell to write into {folder / name}.lib")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.lib"
    _replace(path, library(header, corner_name, results, method, note, name))
    return path
