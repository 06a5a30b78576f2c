import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from osh import kit

LIMITS = Path("signoff/osh.limits.toml")


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def header(self) -> str:
        folder = kit.models_dir()
        diode = self.process if self.process in ("ss", "ff") else "tt"
        sections = [("MOSlv", f"mos_{self.process}"), ("MOShv", f"mos_{self.process}"), ("RES", f"res_{self.res}"),
                    ("CAP", f"cap_{self.cap}"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}")]
        lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections]
        lines += [f".include {folder}/sg13g2_bondpad.lib", f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        return "\n".join(lines) + "\n"


def corners(path: Path = LIMITS) -> list:
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: there is no such file")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise SpiceError(f"{path}: {error}") from None
    if not entries:
        raise SpiceError(f"{path} names no corner")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SpiceError(f"{path}: the corners are not an array of tables ([[corner]])")
    names = [entry.get("name") for entry in entries]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise SpiceError(f"{path} names the corner {' '.join(map(str, twice))} more than once")
    found = []
    for entry in entries:
        missing = {"name", "process", "vdd", "temp"} - entry.keys()
        if missing:
            raise SpiceError(f"{path}: a corner lacks {' '.join(sorted(missing))}")
        numbers = [entry[key] for key in ("vdd", "temp")]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise SpiceError(f"{path}: corner {entry['name']} gives vdd and temp as {numbers}, which are not both numbers")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ")))
    return found


def corner(name: str, path: Path = LIMITS) -> Corner:
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise SpiceError(f"{path} has no corner {name}")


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
