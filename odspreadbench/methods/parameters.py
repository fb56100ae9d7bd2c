import hashlib
import math
import tomllib
from pathlib import Path

from ..characterise import DEVICE_MODELS

MISMATCH = Path("cells") / "mismatch.toml"
KIT_PREFIX = "sky130_fd_pr__"
DEVICE_TYPES = tuple(model[len(KIT_PREFIX):] for model in DEVICE_MODELS)

# a_vt in mV um; one given in V um or uV um lies a thousand times outside
A_VT_LOW = 1.0
A_VT_HIGH = 100.0


class ParameterError(ValueError):
    pass


def _positive(path: Path, label: str, value) -> float:
    # toml's true reads as a Python bool, which float() takes as 1
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{path}: {label} is not a number: {value!r}")
    number = float(value)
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
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    if not isinstance(entries, list):
        raise ParameterError(f"{path}: threshold is not a list of [[threshold]] entries")
    values = {}
    for number, entry in enumerate(entries, start=1):
        device = entry.get("device") if isinstance(entry, dict) else None
        if not isinstance(device, str) or not device:
            raise ParameterError(f"{path}: threshold entry {number} names no device")
        if device not in DEVICE_TYPES:
            raise ParameterError(f"{path}: threshold entry {number} names device {device}, not one of {', '.join(DEVICE_TYPES)}")
        if device in values:
            raise ParameterError(f"{path}: device {device} has two threshold entries")
        a_vt = _positive(path, f"a_vt of {device}", entry.get("a_vt"))
        if not A_VT_LOW <= a_vt <= A_VT_HIGH:
            raise ParameterError(f"{path}: a_vt of {device} is {entry['a_vt']!r} mV um, outside {A_VT_LOW:g} to {A_VT_HIGH:g} mV um")
        values[device] = 1e-3 * a_vt
    if not values:
        raise ParameterError(f"{path} holds no threshold entry")
    missing = [device for device in DEVICE_TYPES if device not in values]
    if missing:
        raise ParameterError(f"{path} holds no threshold entry for {', '.join(missing)}")
    return values


def mismatch_sha256(root: Path, path: Path = MISMATCH) -> str:
    """SHA-256 of the mismatch parameters, which the records of the cell runs and the sigma check carry."""
    path = Path(root) / path
    if not path.is_file():
        raise ParameterError(f"mismatch parameters {path} are missing; make device writes them")
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()
    except OSError as error:
        raise ParameterError(f"mismatch parameters {path} do not read: {error}") from error


def device_type(model: str) -> str:
    """nfet_01v8 or pfet_01v8 from the kit's model name."""
    if not model.startswith(KIT_PREFIX):
        raise ParameterError(f"model {model} is not one of the kit's sky130_fd_pr devices")
    return model[len(KIT_PREFIX):]
