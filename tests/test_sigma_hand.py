import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from odspreadbench import kit

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "lib" / "odspreadbench__tt_025C_1v80.lib"
SLEW, LOAD = 0.0531329, 0.00952062

# kit sigma of delvto, by hand from sw_mm_vth0 with the kit's width and length factors:
# nfet 3.356 mV um / sqrt(0.65 * 0.15) * 1.4187 * 1.3419 * 1.5734, pfet 5.856 mV um / sqrt(1.0 * 0.15)
SIGMA_N = 3.356e-3 / np.sqrt(0.65 * 0.15) * (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.65 + 0.965) * (0.001 * 56 / (0.65 * 0.15) + 0.999)
SIGMA_P = 5.856e-3 / np.sqrt(1.0 * 0.15)
STEP = 5e-3

DECK = """* inv_1 delay against delvto
.include "{models}"
.include "{netlist}"
.temp 25
vpwr vpwr 0 1.8
vin in 0 pulse(0 1.8 10p {ramp} {ramp} 2n 5n)
xdut in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1
cload out 0 {load}
.control
{runs}
.endc
.end
"""


def _delays(tmp_path: Path) -> dict[str, float]:
    models = kit.write_models(tmp_path / "models")["nominal"]
    runs = []
    for name, device, shift in (("base", "xn", 0), ("np", "xn", STEP), ("nm", "xn", -STEP), ("pp", "xp", STEP), ("pm", "xp", -STEP)):
        model = "nfet" if device == "xn" else "pfet"
        runs += [
            "alter @m.xdut.xn.msky130_fd_pr__nfet_01v8[delvto] = 0",
            "alter @m.xdut.xp.msky130_fd_pr__pfet_01v8[delvto] = 0",
            f"alter @m.xdut.{device}.msky130_fd_pr__{model}_01v8[delvto] = {shift}",
            "tran 0.02p 4.5n 0 0.1p",
            f"meas tran f_{name} trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1",
            f"meas tran r_{name} trig v(in) val=0.9 fall=1 targ v(out) val=0.9 rise=1",
        ]
    text = DECK.format(models=models, netlist=ROOT / "cells" / "sky130_fd_sc_hd__inv_1.spice",
                       ramp=f"{SLEW / 0.6:.6g}n", load=f"{LOAD:.6g}p", runs="\n".join(runs))
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "deck.sp").write_text(text)
    output = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    values = {name: float(value) for name, value in re.findall(r"^([fr]_\w+)\s*=\s*(\S+)", output, re.MULTILINE)}
    assert len(values) == 10, output[-2000:]
    return values


def _sigma(library, table: str, sigma_type: str) -> float:
    cell = library.get_group("cell", "sky130_fd_sc_hd__inv_1")
    timing = cell.get_group("pin", "Y").get_groups("timing")[0]
    group = [group for group in timing.get_groups(table) if str(group["sigma_type"]).strip('"') == sigma_type][0]
    index_1 = list(group.get_array("index_1")[0])
    index_2 = list(group.get_array("index_2")[0])
    return float(group.get_array("values")[index_1.index(SLEW), index_2.index(LOAD)])


def test_inv_1_delay_sigma_against_linear_sensitivities(tmp_path):
    """The written sigma at one grid point against sensitivities from a second simulation, times the kit's sigma."""
    delays = _delays(tmp_path)
    expected = {}
    for edge in ("f", "r"):
        slope_n = (delays[f"{edge}_np"] - delays[f"{edge}_nm"]) / (2 * STEP)
        slope_p = (delays[f"{edge}_pp"] - delays[f"{edge}_pm"]) / (2 * STEP)
        expected[edge] = np.hypot(slope_n * SIGMA_N, slope_p * SIGMA_P) / 1e-9

    library = parse_liberty(LIBRARY.read_text())
    for edge, table in (("f", "ocv_sigma_cell_fall"), ("r", "ocv_sigma_cell_rise")):
        written = (_sigma(library, table, "early") + _sigma(library, table, "late")) / 2
        assert written == pytest.approx(expected[edge], rel=0.2), (edge, written, expected[edge])

    # the fall edge leans on the small nfet, so a swapped edge would show
    assert expected["f"] > 1.5 * expected["r"]
    assert SIGMA_N == pytest.approx(32.2e-3, rel=0.01)
