"""What a model parameter set was made from."""

import hashlib
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]

# files the block runs of both rates read besides cells/*.spice
OTHER_SOURCES = ("benches/package.spice", "benches/rate2g.spice", "benches/rate3g2.spice", "layout/tia.py")

# scripts that write and measure the block-run decks
RUN_SOURCES = (
    "benches/model.py",
    "python/quelor/clockruns.py",
    "python/quelor/coderuns.py",
    "python/quelor/frontend.py",
    "python/quelor/modelrun.py",
    "python/quelor/picode.py",
    "python/quelor/slicerruns.py",
    "python/quelor/spacingruns.py",
    "python/quelor/spicerun.py",
    "python/quelor/stimulus.py",
    "python/quelor/supplyruns.py",
)

# committed parameter sets of each rate, and the target that writes them
SETS = {"params": "make params", "params32": "make params32"}

LABEL = "# sources sha256"
PATTERN = re.compile(r"# sources sha256 ([0-9a-f]{64})")


class ProvenanceError(Exception):
    pass


def source_paths(root=None):
    """Every netlist, script and layout script behind a parameter set, relative to root, sorted."""
    root = pathlib.Path(root or ROOT)
    cells = [path.relative_to(root).as_posix() for path in (root / "cells").glob("*.spice")]
    if not cells:
        raise ProvenanceError(f"no netlists in {root / 'cells'}")
    return sorted([*cells, *OTHER_SOURCES, *RUN_SOURCES])


def digest(root=None, paths=None):
    """SHA-256 over each file's relative path, length and contents, in sorted order."""
    root = pathlib.Path(root or ROOT)
    names = source_paths(root) if paths is None else sorted(paths)
    if not names:
        raise ProvenanceError("no source files to hash")
    hasher = hashlib.sha256()
    for name in names:
        path = root / name
        if not path.is_file():
            raise ProvenanceError(f"{name} is missing under {root}")
        contents = path.read_bytes()
        hasher.update(f"{name}\n{len(contents)}\n".encode())
        hasher.update(contents)
    return hasher.hexdigest()


def header(root=None):
    """The comment line a parameter set carries; the model's reader skips it."""
    return f"{LABEL} {digest(root)}"


def recorded(text, what="parameter set"):
    """The hash that a parameter set's text records."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(LABEL)]
    if not lines:
        raise ProvenanceError(f"{what} records no '{LABEL}' line")
    if len(lines) > 1:
        raise ProvenanceError(f"{what} records {len(lines)} '{LABEL}' lines")
    match = PATTERN.fullmatch(lines[0])
    if not match:
        raise ProvenanceError(f"{what}: garbled line {lines[0]!r}")
    return match.group(1)


def staleness(path, root=None):
    """Why the parameter set at path no longer matches the files under root, or None."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ProvenanceError(f"{path} is missing")
    made_from = recorded(path.read_text(), str(path))
    present = digest(root)
    if made_from == present:
        return None
    target = SETS.get(path.parent.name, "make params")
    return (f"{path} was made from sources {made_from[:12]}, the present files hash to {present[:12]}; "
            f"run {target}")
