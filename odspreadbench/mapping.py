import os
import re
import subprocess
import sys
from pathlib import Path

SCRIPT = "synth/map.ys"


class MappingError(RuntimeError):
    pass


def library_cells(path: Path) -> set[str]:
    return set(re.findall(r"^\s*cell\s*\(\s*\"?([\w$]+)\"?\s*\)", path.read_text(), re.MULTILINE))


def netlist_cells(path: Path) -> dict[str, int]:
    counts: dict[str, int] = {}
    body = re.sub(r"//.*", "", path.read_text())
    for cell in re.findall(r"^\s*(\\?\S+)\s+\\?\S+\s*\(", body, re.MULTILINE):
        if cell in ("module", "input", "output", "wire", "assign", "endmodule"):
            continue
        counts[cell] = counts.get(cell, 0) + 1
    return counts


def map_design(root: Path, liberty: Path, out: Path) -> dict[str, int]:
    if not liberty.is_file():
        raise MappingError(f"Liberty {liberty} is missing")
    out.parent.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(out), TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-c", "/dev/stdin"], input=_tcl(root), cwd=root, env=environment,
                            capture_output=True, text=True, check=False)
    (out.with_suffix(".yosys.txt")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not out.is_file():
        raise MappingError(f"yosys could not map onto {liberty.name}: {(result.stdout + result.stderr).strip()[-800:]}")
    counts = netlist_cells(out)
    known = library_cells(liberty)
    unmapped = sorted(cell for cell in counts if cell not in known)
    if unmapped:
        raise MappingError(f"{liberty.name}: cells left unmapped: {', '.join(unmapped)}")
    if not counts:
        raise MappingError(f"{liberty.name}: the mapped netlist holds no cell")
    return counts


def _tcl(root: Path) -> str:
    commands = [line.strip() for line in (root / SCRIPT).read_text().splitlines() if line.strip() and not line.startswith("#")]
    return "\n".join(f"yosys {command}" for command in commands) + "\n"


def main(arguments) -> int:
    root = Path(arguments.root).resolve()
    failed = 0
    for name in arguments.libraries:
        liberty = root / name
        out = root / arguments.out / f"{liberty.stem}.v"
        try:
            counts = map_design(root, liberty, out)
        except MappingError as error:
            print(f"mapping: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"mapping: {liberty.name}: {', '.join(f'{count} {cell}' for cell, count in sorted(counts.items()))}")
    return 1 if failed else 0
