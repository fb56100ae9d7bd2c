import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "sky130_fd_sc_hd__inv_1.spice"

DECK = """* inv_1 against delvto, {title}
.include "{models}"
.include "{netlist}"
.temp 25
vpwr vpwr 0 {vdd}
vin in 0 pulse(0 {vdd} 10p {ramp:.6g}n {ramp:.6g}n 2n 5n)
xdut in 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1
cload out 0 {load:.6g}p
.control
{runs}
.endc
.end
"""


def run_inverter(folder: Path, models: Path, vdd: float, slew: float, load: float, runs: list[str], title: str, netlist: Path = NETLIST) -> str:
    """ngspice output of inv_1 driven by a ramp whose 20 to 80 % time is the slew (ns), into a load (pF), with its own control lines."""
    text = DECK.format(title=title, models=models, netlist=netlist, vdd=vdd, ramp=slew / 0.6, load=load, runs="\n".join(runs))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, check=True).stdout


def operating_points(title: str, models: Path, supply: float, temperature: float, lines: list[str], runs: list[str], static: Path | None = None) -> str:
    """A deck of devices between a drain source vd and a gate source vg, with its own control lines of operating points."""
    includes = [f'.include "{path}"' for path in (models, static) if path is not None]
    return "\n".join([f"* {title}", *includes, f".temp {temperature}", f"vdd vdd 0 {supply}", "vd d 0 0", "vg g 0 0",
                      *lines, ".control", "set numdgt=15", *runs, ".endc", ".end"])
