import math
import tomllib
from pathlib import Path

MISMATCH = Path("cells") / "mismatch.toml"


class ParameterError(ValueError):
    pass


def _positive(path: Path, label: str, value) -> float:
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{path}: {label} is not a number: {value!r}") from error
    if not math.isfinite(number) or not number > 0:
        raise ParameterError(f"{path}: {label} must be a positive number, got {value!r}")
    return number


def read_threshold(root: Path, path: Path = MISMATCH) -> dict[str, float]:
    """A_VT of each device type in V um, as the device stage fitted it."""
    path = Path(root) / path
    if not path.is_file():
        raise ParameterError(f"mismatch parameters {path} are missing; make device writes them")
    try:
        entries = tomllib.loads(path.read_text()).get("threshold", [])
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from error
    values = {}
    for number, entry in enumerate(entries, start=1):
        device = entry.get("device")
        if not isinstance(device, str) or not device:
            raise ParameterError(f"{path}: threshold entry {number} names no device")
        if device in values:
            raise ParameterError(f"{path}: device {device} has two threshold entries")
        values[device] = 1e-3 * _positive(path, f"a_vt of {device}", entry.get("a_vt"))
    if not values:
        raise ParameterError(f"{path} holds no threshold entry")
    return values


def device_type(model: str) -> str:
    """nfet_01v8 or pfet_01v8 from the kit's model name."""
    prefix = "sky130_fd_pr__"
    if not model.startswith(prefix):
        raise ParameterError(f"model {model} is not one of the kit's sky130_fd_pr devices")
    return model[len(prefix):]
