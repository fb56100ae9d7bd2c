import json
import os
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
PARAMETER_FILES = (
    "parameters_fet_{process}.spice",
    "parameters_res_nom.spice",
    "parameters_cap_nom.spice",
    "models_global.spice",
)


class KitError(RuntimeError):
    pass


@dataclass
class Header:
    library: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple[float, str]
    operating_conditions: str
    process: float
    voltage: float
    temperature: float
    thresholds: dict[str, float] = field(default_factory=dict)

    @property
    def time_scale(self) -> float:
        return _unit_scale(self.time_unit, "s")

    @property
    def capacitance_scale(self) -> float:
        value, unit = self.capacitive_load_unit
        return value * _unit_scale("1" + unit, "f")


_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _unit_scale(text: str, base: str) -> float:
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([fpnum]?)" + base + r"\s*", text, re.IGNORECASE)
    if not match:
        raise KitError(f"unit {text!r} is not a multiple of {base}")
    return float(match.group(1)) * _PREFIX[match.group(2).lower()]


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root)
    if not path.is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder")
    return path


def kit_dir(name: str = KIT) -> Path:
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; only {KIT} is characterised")
    path = pdk_root() / name
    if not path.is_dir():
        raise KitError(f"kit {name} is not installed under {pdk_root()}")
    return path


def liberty_path(corner: str = "tt_025C_1v80", name: str = KIT) -> Path:
    path = kit_dir(name) / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"no kit Liberty for corner {corner}: {path}")
    return path


def combined_dir(name: str = KIT) -> Path:
    return kit_dir(name) / "libs.tech" / "combined"


def _header_text(path: Path) -> str:
    lines = []
    with open(path) as stream:
        for line in stream:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def _attribute(text: str, name: str) -> str:
    match = re.search(r"^\s*" + name + r"\s*:\s*\"?([^\";]+?)\"?\s*;", text, re.MULTILINE)
    if not match:
        raise KitError(f"kit Liberty header has no {name}")
    return match.group(1).strip()


def read_header(path: Path) -> Header:
    text = _header_text(path)
    library = re.search(r"library\s*\(\s*\"?([^\")]+)", text)
    load = re.search(r"capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)", text)
    default = _attribute(text, "default_operating_conditions")
    conditions = re.search(r"operating_conditions\s*\(\s*\"?" + re.escape(default) + r"\"?\s*\)\s*\{([^}]*)\}", text)
    if not (library and load and conditions):
        raise KitError(f"kit Liberty header of {path} is missing the library name, load unit or operating conditions")
    body = conditions.group(1)
    thresholds = {}
    for name in (
        "input_threshold_pct_rise", "input_threshold_pct_fall",
        "output_threshold_pct_rise", "output_threshold_pct_fall",
        "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
        "slew_derate_from_library",
    ):
        thresholds[name] = float(_attribute(text, name))
    return Header(
        library=library.group(1),
        time_unit=_attribute(text, "time_unit"),
        voltage_unit=_attribute(text, "voltage_unit"),
        current_unit=_attribute(text, "current_unit"),
        leakage_power_unit=_attribute(text, "leakage_power_unit"),
        pulling_resistance_unit=_attribute(text, "pulling_resistance_unit"),
        capacitive_load_unit=(float(load.group(1)), load.group(2)),
        operating_conditions=default,
        process=float(_attribute(body, "process")),
        voltage=float(_attribute(body, "voltage")),
        temperature=float(_attribute(body, "temperature")),
        thresholds=thresholds,
    )


def _cell_block(path: Path, cell: str) -> str:
    text = path.read_text()
    start = re.search(r"cell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)\s*\{", text)
    if not start:
        raise KitError(f"cell {cell} is not in {path}")
    depth = 0
    for position in range(start.end() - 1, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start.start():position + 1]
    raise KitError(f"cell {cell} in {path} is not closed")


def _numbers(text: str) -> list[float]:
    return [float(item) for item in text.replace('"', "").split(",")]


def twin_grid(path: Path, cell: str) -> tuple[list[float], list[float]]:
    block = _cell_block(path, cell)
    table = re.search(r"cell_rise\s*\([^)]*\)\s*\{\s*index_1\s*\(\s*\"([^\"]+)\"\s*\)\s*;\s*index_2\s*\(\s*\"([^\"]+)\"\s*\)", block)
    if not table:
        raise KitError(f"cell {cell} has no cell_rise table with two indices in {path}")
    return _numbers(table.group(1)), _numbers(table.group(2))


def twin_area(cell: str, name: str = KIT) -> float:
    lef = kit_dir(name) / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
    text = lef.read_text()
    match = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$(.*?)^END\s+" + re.escape(cell), text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"cell {cell} is not in {lef}")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"cell {cell} has no SIZE in {lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def _subcircuit(lines: list[str], device: str) -> str:
    begin = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+" + device + r"\s", line)]
    if len(begin) != 1:
        raise KitError(f"device {device} is defined {len(begin)} times in the kit's model file")
    end = begin[0]
    while not lines[end].lower().startswith(".ends"):
        end += 1
    return "".join(lines[begin[0]:end + 1])


def pruned_models(process: str = "tt", mismatch: bool = False, name: str = KIT) -> str:
    continuous = combined_dir(name) / "continuous"
    parts = [
        f"* pruned {process} models of {', '.join(DEVICES)}, written by odspreadbench.kit from {continuous}\n"
        f".param MC_MM_SWITCH={int(mismatch)}\n.param MC_PR_SWITCH=0\n"
        ".param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n"
    ]
    for pattern in PARAMETER_FILES:
        path = continuous / pattern.format(process=process)
        if not path.is_file():
            raise KitError(f"kit model file {path} is missing")
        parts.append(path.read_text())
    lines = (continuous / "models_fet.spice").read_text().splitlines(True)
    for device in DEVICES:
        parts.append(_subcircuit(lines, device))
    return "\n".join(parts)


# the static copy of each device: the kit's own subcircuit under another name, with BSIM4's intrinsic charge
# turned off (a negative xpart) and every overlap, fringing and junction capacitance at zero, so in a transient
# its drain current is the DC current at the instantaneous terminal voltages
STATIC_SUFFIX = "__static"
STATIC_CAPACITANCES = ("cgso", "cgdo", "cgbo", "cgsl", "cgdl", "cf", "cjs", "cjsws", "cjswgs")

# the drain's junction capacitances default to the source's, and are zeroed where a model gives them
STATIC_DRAIN_CAPACITANCES = ("cjd", "cjswd", "cjswgd")

# gate tunnelling moves with the threshold, so the channel-less twin would not take it out, and the
# non-quasi-static and gate resistance models add charge of their own
STATIC_SWITCHES = ("igcmod", "igbmod", "trnqsmod", "acnqsmod", "rgatemod")

# the parameter that the channel-less twin shadows to move its threshold out of reach
THRESHOLD_PARAMETER = "sw_vth0_{device}"
_MODEL_VALUE = r"\s*=\s*(\{[^}]*\}|[^\s]+)"


def static_name(device: str) -> str:
    return f"{device}{STATIC_SUFFIX}"


def static_models(nominal: str) -> str:
    """The devices' subcircuits of a pruned nominal model text as static copies, to be included after it."""
    lines = nominal.splitlines(True)
    parts = [f"* static copies of {', '.join(DEVICES)}, written by odspreadbench.kit from the pruned nominal models: "
             "xpart below zero and no capacitance; include after the nominal models, whose parameters they use\n"]
    for device in DEVICES:
        text = _subcircuit(lines, device)
        text, renamed = re.subn(rf"(?m)^(\.subckt\s+|\.ends\s+){device}(?=\s)", rf"\g<1>{static_name(device)}", text)
        if renamed != 2:
            raise KitError(f"device {device}'s subcircuit has {renamed} .subckt and .ends lines to rename, expected 2")
        models = sorted(set(re.findall(r"(?m)^\.model\s+([A-Za-z_]+)\.\d+\s", text)))
        if not models:
            raise KitError(f"device {device}'s subcircuit holds no binned model")
        for model in models:
            text = re.sub(rf"(?<![A-Za-z0-9_.]){model}(?=[.\s])", f"{model}_static", text)
        count = len(re.findall(r"(?m)^\.model\s", text))
        text, parts_count = re.subn(r"(?i)(?<![A-Za-z0-9_])xpart" + _MODEL_VALUE, "xpart = -1", text)
        if parts_count != count:
            raise KitError(f"device {device}: {parts_count} of {count} models give xpart, so the static copy would keep a charge model")
        for name in STATIC_CAPACITANCES:
            text, found = re.subn(rf"(?i)(?<![A-Za-z0-9_]){name}" + _MODEL_VALUE, f"{name} = 0", text)
            if found != count:
                raise KitError(f"device {device}: {found} of {count} models give {name}, so the static copy would keep its default")
        for name in STATIC_DRAIN_CAPACITANCES:
            text = re.sub(rf"(?i)(?<![A-Za-z0-9_]){name}" + _MODEL_VALUE, f"{name} = 0", text)
        for name in STATIC_SWITCHES:
            values = re.findall(rf"(?i)(?<![A-Za-z0-9_]){name}" + _MODEL_VALUE, text)
            if len(values) != count or any(value != "0" for value in values):
                raise KitError(f"device {device}: {name} is not 0 in every one of its {count} models, so the static copy would carry "
                               "a current or charge that is not the channel's DC current")
        if not re.search(rf"(?<![A-Za-z0-9_]){THRESHOLD_PARAMETER.format(device=device)}(?![A-Za-z0-9_])", text):
            raise KitError(f"device {device}'s subcircuit does not use {THRESHOLD_PARAMETER.format(device=device)}, "
                           "so the channel-less twin could not move its threshold")
        parts.append(text)
    return "\n".join(parts)


def write_models(folder: Path, process: str = "tt", name: str = KIT) -> dict[str, Path]:
    folder.mkdir(parents=True, exist_ok=True)
    texts = {"nominal": pruned_models(process, False, name), "mismatch": pruned_models(process, True, name)}
    texts["static"] = static_models(texts["nominal"])
    written = {}
    for label, text in texts.items():
        path = folder / f"{process}_{label}.spice"
        if not path.exists() or path.read_text() != text:
            temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
            temporary.write_text(text)
            temporary.replace(path)
        written[label] = path
    return written


def write_header(path: Path, header: Header) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(asdict(header), indent=1) + "\n")
