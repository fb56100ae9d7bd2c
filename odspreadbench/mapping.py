import os
import re
import subprocess
import sys
from pathlib import Path

SCRIPT = "synth/map.ys"
LIBERTY_SCRIPT = "synth/map_liberty.ys"
LIBERTY = "liberty"

# each design, its top, the generic gates abc may use (or the library itself) and the cells that the library must hold.
# abc cannot map onto a library of fewer than three cell classes, so the ci sample's inverter takes the generic route
DESIGNS = (
    ("designs/small.v", "small", LIBERTY, {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor2_1"}),
    ("designs/aoi.v", "aoi", LIBERTY, {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor2_1"}),
    ("designs/select.v", "select", LIBERTY, {"sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__nand3_1", "sky130_fd_sc_hd__nor2_1"}),
    ("designs/chain.v", "chain", "NAND", {"sky130_fd_sc_hd__inv_1"}),
)


class MappingError(RuntimeError):
    pass


def mapped_name(root: Path, liberty: Path, top: str) -> str:
    # libraries of one corner share a file name, so the folder goes into the name too
    relative = liberty.resolve().relative_to(root.resolve()) if liberty.resolve().is_relative_to(root.resolve()) else Path(liberty.name)
    return re.sub(r"[^\w.]+", "_", str(relative.with_suffix(""))) + f".{top}.v"


def library_cells(path: Path) -> set[str]:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", path.read_text(), re.MULTILINE))


def netlist_cells(path: Path) -> dict[str, int]:
    counts: dict[str, int] = {}
    for line in path.read_text().splitlines():
        match = re.match(r"[ \t]*(\\?[\w$.]+)[ \t]+(\\?\S+)[ \t]*\([ \t]*$", line)
        if match and match.group(1) not in ("module",):
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def map_design(root: Path, liberty: Path, design: str, top: str, gates: str, out: Path) -> dict[str, int]:
    if not liberty.is_file():
        raise MappingError(f"Liberty {liberty} is missing")
    out.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(out), DESIGN=design, TOP=top, GATES=gates, TMPDIR="/tmp")
    script = LIBERTY_SCRIPT if gates == LIBERTY else SCRIPT
    result = subprocess.run(["yosys", "-q", "-c", "/dev/stdin"], input=_tcl(root, script), cwd=root, env=environment,
                            capture_output=True, text=True, check=False)
    (out.with_suffix(".yosys.txt")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not out.is_file():
        raise MappingError(f"yosys could not map {design} onto {liberty.name}: {(result.stdout + result.stderr).strip()[-800:]}")
    counts = netlist_cells(out)
    known = library_cells(liberty)
    unmapped = sorted(cell for cell in counts if cell not in known)
    if unmapped:
        raise MappingError(f"{design} on {liberty.name}: cells left unmapped: {', '.join(unmapped)}")
    if not counts:
        raise MappingError(f"{design} on {liberty.name}: the mapped netlist holds no cell")
    return counts


def _tcl(root: Path, script: str = SCRIPT) -> str:
    commands = [line.strip() for line in (root / script).read_text().splitlines() if line.strip() and not line.startswith("#")]
    return "\n".join(f"yosys {command}" for command in commands) + "\n"


def main(arguments) -> int:
    root = Path(arguments.root).resolve()
    failed = 0
    for name in arguments.libraries:
        liberty = root / name
        if not liberty.is_file():
            print(f"mapping: Liberty {name} is missing", file=sys.stderr)
            failed += 1
            continue
        present = library_cells(liberty)
        chosen = [entry for entry in DESIGNS if entry[3] <= present]
        if not chosen:
            print(f"mapping: no design maps onto the cells of {name}", file=sys.stderr)
            failed += 1
            continue
        for design, top, gates, _ in chosen:
            out = root / arguments.out / mapped_name(root, liberty, top)
            try:
                counts = map_design(root, liberty, design, top, gates, out)
            except MappingError as error:
                print(f"mapping: {error}", file=sys.stderr)
                failed += 1
                continue
            print(f"mapping: {design} on {name}: {', '.join(f'{count} {cell}' for cell, count in sorted(counts.items()))}")
    return 1 if failed else 0
