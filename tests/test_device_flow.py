import ast
from pathlib import Path

import numpy as np
import pytest

from odspreadbench.device import flow

BOUND = 4.0 / np.sqrt(2.0 * 1499)


def _row(ratio, geometry="nfet_01v8 0.65x0.15"):
    return {"geometry": geometry, "drawn": 0.0322 * ratio, "kit": 0.0322}


def test_kit_check_just_inside_and_just_past_the_bound():
    assert flow.kit_check([_row(1 + BOUND - 1e-6), _row(1 - BOUND + 1e-6)]) == []
    assert len(flow.kit_check([_row(1 + BOUND + 1e-6)])) == 1
    assert len(flow.kit_check([_row(1 - BOUND - 1e-6)])) == 1
    assert BOUND == pytest.approx(0.0731, abs=1e-4)


def test_kit_check_names_the_failing_geometry_in_either_order():
    rows = [_row(1.0, "pfet_01v8 1x0.15"), _row(0.5, "nfet_01v8 0.42x0.15")]
    for order in (rows, rows[::-1]):
        failures = flow.kit_check(order)
        assert len(failures) == 1 and failures[0].startswith("nfet_01v8 0.42x0.15")


def test_kit_check_refuses_missing_figures():
    with pytest.raises(flow.DeviceError):
        flow.kit_check([])
    with pytest.raises(flow.DeviceError, match="no drawn"):
        flow.kit_check([{"geometry": "nfet_01v8 0.65x0.15", "drawn": None, "kit": 0.0322}])


def _imports(path: Path) -> set[str]:
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            found.add("." * node.level + (node.module or ""))
            found.update("." * node.level + (node.module + "." if node.module else "") + alias.name for alias in node.names)
        elif isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
    return found


# the device layer takes only the kit reader, the ngspice runner and the statistics from the package
BELOW_DEVICE = {"..", "..kit", "..spice", "..stats"}


def test_device_modules_import_nothing_above_them():
    package = Path(flow.__file__).parent
    for path in sorted(package.glob("*.py")):
        above = [name for name in _imports(path) if name.startswith("odspreadbench")
                 or (name.startswith("..") and name not in BELOW_DEVICE)
                 or name in {".series", ".supply"}]
        assert not above, f"{path.name} imports {above}"


def test_import_rule_catches_an_upward_import(tmp_path):
    for line in ("from ..series import study", "from .. import flow", "from ..corners import supply", "import odspreadbench.methods.injection"):
        path = tmp_path / "probe.py"
        path.write_text(line + "\n")
        found = _imports(path)
        assert any(name.startswith("odspreadbench") or (name.startswith("..") and name not in BELOW_DEVICE) for name in found), line
