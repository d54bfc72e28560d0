"""Runs ngspice on a deck in a folder of its own and reads the `name = number` figures it prints.

A run that exits with an error or a signal, prints nothing, or prints a
figure that does not parse is an error, never an empty or zero result.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

KIT_NGSPICE = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT_NGSPICE / "models"

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpiceError(RuntimeError):
    pass


def corner_lines(corner="tt", temp=27.0):
    """Model and temperature lines for the kit's thin-oxide MOS at a corner."""
    if corner not in ("tt", "ss", "ff", "sf", "fs"):
        raise SpiceError(f"unknown corner {corner!r}")
    return [f".lib {MODELS / 'cornerMOSlv.lib'} mos_{corner}", f".temp {temp}"]


def passive_lines(res="typ", cap="typ"):
    """Model lines for the kit's resistors and capacitors, each at its own corner."""
    for part, corner in (("res", res), ("cap", cap)):
        if corner not in ("typ", "bcs", "wcs"):
            raise SpiceError(f"unknown {part} corner {corner!r}")
    return [f".lib {MODELS / 'cornerRES.lib'} res_{res}", f".lib {MODELS / 'cornerCAP.lib'} cap_{cap}"]


def prepare(folder):
    """Makes a run folder with the kit's .spiceinit, which loads the OSDI models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = KIT_NGSPICE / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"the kit's .spiceinit is missing under PDK_ROOT ({source})")
    shutil.copy(source, folder / ".spiceinit")
    return folder


def run(deck_text, folder, names, timeout=600):
    """Runs one deck in batch mode and returns the figures named in names."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = prepare(folder)
    (folder / "run.sp").write_text(deck_text)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice did not finish in {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "run.out").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}")
    return figures(log, names)


def figures(log, names):
    """Reads `name = number` lines; every name must appear and parse as a finite number."""
    if not log.strip():
        raise SpiceError("ngspice printed nothing")
    if re.search(r"^\s*(Error|ERROR)\b", log, re.MULTILINE):
        raise SpiceError("ngspice reported an error")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            text = match.group(2)
            if not NUMBER.match(text):
                raise SpiceError(f"{match.group(1)} = {text} does not parse as a number")
            value = float(text)
            if not math.isfinite(value):
                raise SpiceError(f"{match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def agree(first, second, tolerance):
    """True where two figures lie within a relative tolerance of the larger one."""
    for value in (first, second, tolerance):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"cannot compare {first!r} and {second!r} within {tolerance!r}")
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    scale = max(abs(first), abs(second))
    if scale == 0:
        return True
    return abs(first - second) <= tolerance * scale
