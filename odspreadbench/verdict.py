import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path


def sha256(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def library_name(root: Path, path: Path) -> str:
    path = (root / path).resolve()
    return str(path.relative_to(root)) if path.is_relative_to(root) else str(path)


def library_hashes(root: Path, names: list[str]) -> dict[str, str]:
    root = Path(root).resolve()
    return {library_name(root, Path(name)): sha256(root / name) for name in names if (root / name).is_file()}


def verdict(passed: bool, reason: str) -> dict:
    return {"passed": bool(passed), "reason": reason}


def write_json(path: Path, data: dict) -> None:
    # the record is renamed into place, so a reader never sees half of it
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.tmp")
    temporary.write_text(json.dumps(data, indent=1) + "\n")
    temporary.replace(path)


# files that a command writes and that do not make its run one of uncommitted changes; the
# device stage rewrites both parameter files, which every other command reads as inputs
OUTPUTS = ("reports", "lib")
DEVICE_OUTPUTS = OUTPUTS + ("cells/corners.toml", "cells/mismatch.toml")


def run_name(root: Path, generated: tuple[str, ...] = OUTPUTS) -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=False).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."] + [f":!{path}" for path in generated],
                             cwd=root, capture_output=True, text=True, check=False).stdout.strip()
    return f"python -m odspreadbench {' '.join(sys.argv[1:])} on commit {commit}" + (" with uncommitted changes" if changed else "")


def one_line(error) -> str:
    """An error message on one line, its own line breaks turned into semicolons."""
    return "; ".join(line.strip() for line in str(error).splitlines() if line.strip())


class PendingError(ValueError):
    pass


def pending_rows(path: Path, prefixes: tuple[str, ...]) -> dict[str, str]:
    """Rows of the pending list whose key starts with one of the prefixes and a colon, with their reasons."""
    if not Path(path).is_file():
        raise PendingError(f"pending list {path} is missing")
    rows = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith(tuple(f"{prefix}:" for prefix in prefixes)):
            rows[words[0]] = words[1] if len(words) > 1 else ""
    return rows
