"""Runs of the C++ model program and the parameter file it reads."""

import pathlib
import re
import resource
import subprocess

from quelor import frontend, provenance
from quelor.spicerun import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = ROOT / "build" / "model" / "quelor_model"


def cpu_seconds():
    """CPU time of this process and every child it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figures_of(text, what):
    """The `name = number` lines of a program's output; any other line is an error."""
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match:
            raise BenchError(f"{what} printed a line that is not a figure: {line.strip()!r}")
        if match.group(1) in figures:
            raise BenchError(f"{what} printed {match.group(1)} twice")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise BenchError(f"{what}: {line.strip()!r} is not a number") from error
    return figures


def number_text(value):
    """A figure as the model printed it: whole numbers without a decimal point."""
    return str(int(value)) if float(value).is_integer() and abs(value) < 1e15 else f"{value:.6g}"


def run(mode, arguments=(), want=(), program=MODEL):
    """Figures of one model run; it must exit 0 and print every name in want."""
    if not pathlib.Path(program).exists():
        raise BenchError(f"{program} is not built (make model)")
    result = subprocess.run([str(program), mode, *map(str, arguments)], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    what = f"quelor_model {mode}"
    if result.returncode != 0:
        raise BenchError(f"{what} exited {result.returncode}: {result.stderr.strip()[-400:]}")
    figures = figures_of(result.stdout, what)
    missing = [name for name in want if name not in figures]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")
    return figures


def write_parameters(items, paths, source="schematic", rate="2", notes=None):
    """The parameter file of items, written to every path; the first path is returned."""
    title, rest = frontend.parameter_text(items, source, rate, notes).split("\n", 1)
    text = f"{title}\n{provenance.header()}\n{rest}"
    for path in paths:
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return pathlib.Path(paths[0])


def read_parameters(path, keys):
    """The numbers of each key in a parameter file, as lists; every key must be there once."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] not in keys:
            continue
        if words[0] in found:
            raise BenchError(f"{path}:{number}: {words[0]} given twice")
        try:
            found[words[0]] = [float(word) for word in words[1:]]
        except ValueError as error:
            raise BenchError(f"{path}:{number}: {words[0]}: {error}") from error
        if not found[words[0]]:
            raise BenchError(f"{path}:{number}: {words[0]} has no value")
    missing = [key for key in keys if key not in found]
    if missing:
        raise BenchError(f"{path}: no {', '.join(missing)}")
    return found
