import math
import re
import subprocess
from pathlib import Path

import numpy as np

from osh import kit, library

LIMITS = library.LIMITS


class SpiceError(RuntimeError):
    pass


Corner = library.Corner


def corners(path: Path = LIMITS) -> list:
    try:
        return library.corners(path)
    except library.LibraryError as error:
        raise SpiceError(str(error)) from None


def corner(name: str, path: Path = LIMITS) -> Corner:
    """A corner by its name, or by the name of its Liberty file."""
    try:
        return library.corner(name, path)
    except library.LibraryError as error:
        raise SpiceError(str(error)) from None


ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command|unable to open", re.I | re.M)


def run(folder: Path, corner: Corner, body: str, name: str = "run") -> str:
    """Run one ngspice deck in folder on one thread and return its output. Any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in kit.osdi_files()]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at corner {corner.name}\n{corner.header()}{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SpiceError(f"ngspice failed on {deck}: {reason}")
    return text


def read_columns(path: Path, count: int) -> np.ndarray:
    """The columns that wrdata wrote under wr_singlescale, as rows: time first, then each vector."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not rows:
        raise SpiceError(f"{path} holds no values")
    if any(len(row) != count + 1 for row in rows):
        raise SpiceError(f"{path} does not hold {count} columns beside time on every line")
    try:
        columns = np.array(rows, float).T
    except ValueError:
        raise SpiceError(f"{path} holds a value that is no number") from None
    if not np.isfinite(columns).all():
        raise SpiceError(f"{path} holds a value that is not finite")
    return columns


VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


def values(text: str) -> dict:
    """{name: number} of every 'name = number' line that ngspice printed."""
    found = {}
    for name, value in VALUE.findall(text):
        if name in found:
            raise SpiceError(f"ngspice printed {name} more than once")
        try:
            found[name] = float(value)
        except ValueError:
            raise SpiceError(f"ngspice printed {name} = {value}, which is no number") from None
        if not math.isfinite(found[name]):
            raise SpiceError(f"ngspice printed {name} = {value}, which is not finite")
    return found
