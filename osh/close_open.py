import math
import pickle
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from osh import cdl, measure, resolution, spice, strike
from osh.resolution import ResolutionError
from osh.strike import StrikeError
from osh.switch_study import commit, expected, flat_name, storage_names

BENCHES = Path("benches")
LOCAL = BENCHES / "local_clocks"
CELLS = Path("cells")
WORK = Path("build/close_open")
REPORT = Path("reports/close_open.rst")

# the arrangement that cells/osh_qlat.cdl holds, and the others, each a bench netlist under benches/local_clocks
ARRANGEMENTS = ("one_pair", "close_ordered", "generator")
CHOSEN = "close_ordered"

# the group of the first schematic, one pair with LD gated by RESET_B alone, run only in the reset bench
FIRST = "first_schematic"

# the kit's fast corner, which signoff does not judge
FAST = spice.Corner("ff", "ff", 1.32, -40.0)

# wire loads in farads on each local clock net: (a net of the gates' pair, a net of the c-elements' pair, a net
# of one pair that serves both). the stated load is the other studies' 10 fF on every local clock net. in the
# uneven load the gates' branch is three times the c-elements', and one pair carries both branches.
LOADS = {"stated": (10e-15, 10e-15, 10e-15), "uneven": (15e-15, 5e-15, 20e-15)}

# stimulus, in seconds; ramps run from rail to rail
RAMP = 50e-12
MOST_STEP = 10e-12
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6"

# group g's clock early (negative) or late against the other two, in seconds; group 0 is no skew
SKEWS = ((0, 0.0),) + tuple((group, shift * 1e-12) for group in (1, 2, 3) for shift in (-50, -20, 20, 50))

# data sweep: the latch is open from the start and closes at EDGE. A run has resolved when every storage
# node lies within SETTLED of its rail from EDGE + SETTLE to the end of the run, TAIL later.
EDGE = 1.2e-9
SETTLE = 2e-9
TAIL = 0.5e-9
SETTLED = 0.1
# the data edge, from the closing edge, at which the reference d-to-q is taken, and the push-out of setup
REFERENCE = -1.0e-9
PUSHOUT = 0.1
# brackets of the data edge about the closing edge at each corner, the grid over them, the least step of
# the search, and its count of runs
BRACKETS = {"tt": (-450e-12, 300e-12), "ss": (-700e-12, 450e-12), "ff": (-350e-12, 250e-12)}
GRID = 7
RESOLUTION = 2e-12
SEARCH_RUNS = 40

# clock-to-q: the latch closes at SHUT, D changes at CHANGE, and it opens at OPENING
SHUT = 0.3e-9
CHANGE = 1.2e-9
OPENING = 1.8e-9
CLOCK_STOP = OPENING + SETTLE + TAIL

# reset: the latch holds 1, RESET_B falls at ASSERT and rises at RELEASE, both in one clock phase
HELD = 0.4e-9
ASSERT = 0.8e-9
RELEASE = ASSERT + 2e-9
RESET_STOP = RELEASE + SETTLE + TAIL

# strikes on the new nodes of the chosen buffer set
STRIKE_HOLD = EDGE + 1e-9
STRIKE_STOP = EDGE + 1e-9 + strike.RECOVERY + TAIL

CLASSES = ("in time", "late", "neither", "unresolved", "pulsed", "kept")


class CloseOpenError(RuntimeError):
    pass


ERRORS = (CloseOpenError, StrikeError, ResolutionError, spice.SpiceError, cdl.CdlError, measure.MeasureError)


# netlists

SUBCKT = re.compile(r"^\.SUBCKT\s+(\S+)[^\n]*\n.*?^\.ENDS[^\n]*\n?", re.M | re.S | re.I)


def replaced(text: str, parts: str) -> str:
    """text with every subcircuit that parts defines in place of its own, and the others put before osh_qgroup."""
    ours = {match.group(1): match for match in SUBCKT.finditer(text)}
    if "osh_qgroup" not in ours:
        raise CloseOpenError("osh_qlat.cdl has no subcircuit osh_qgroup")
    edits = []
    for match in SUBCKT.finditer(parts):
        name = match.group(1)
        if name in ours:
            edits.append((ours[name].start(), ours[name].end(), match.group(0)))
        else:
            start = ours["osh_qgroup"].start()
            edits.append((start, start, match.group(0) + "\n"))
    if not edits:
        raise CloseOpenError("the arrangement defines no subcircuit")
    out, place = [], 0
    for start, end, new in sorted(edits, key=lambda edit: (edit[0], edit[1] > edit[0])):
        out += [text[place:start], new]
        place = end
    return "".join(out + [text[place:]])


def arrangement_cells(name: str, cells_dir: Path = CELLS, local: Path = LOCAL) -> dict:
    """The subcircuits of osh_qlat.cdl, with the buffer sets of the arrangement named."""
    path = Path(cells_dir) / "osh_qlat.cdl"
    text = path.read_text()
    if name != CHOSEN:
        parts = Path(local) / f"{name}.cdl"
        if not parts.is_file():
            raise CloseOpenError(f"{parts}: there is no such file")
        text = replaced(text, parts.read_text())
    return cdl.parse(text, str(path), Path(cells_dir))


@dataclass(frozen=True)
class Clocks:
    """The local clock nets of one group: the gates' nmos and pmos, and the c-elements' pmos and nmos."""
    gate_n: str
    gate_p: str
    element_p: str
    element_n: str

    def nets(self) -> tuple:
        return tuple(dict.fromkeys((self.gate_n, self.gate_p, self.element_p, self.element_n)))


def clocks(cells: dict) -> list:
    """The local clocks of groups 1 to 3, read from the first gate and tlce of each group in osh_qcore."""
    core = cells.get("osh_qcore")
    if core is None:
        raise CloseOpenError("there is no subcircuit osh_qcore")
    by_name = {instance.name: instance for instance in core.instances}
    found = []
    for group in (1, 2, 3):
        gate, tlce = by_name.get(f"XG{2 * group - 1}"), by_name.get(f"XT{2 * group - 1}")
        if gate is None or tlce is None:
            raise CloseOpenError(f"osh_qcore has no gate XG{2 * group - 1} or tlce XT{2 * group - 1}")
        found.append(Clocks(gate.nets[2], gate.nets[3], tlce.nets[5], tlce.nets[6]))
    return found


def wire_of(cells: dict, load: str):
    """The wire function of the load named: the local clock nets as LOADS gives them, and the rest as the
    other studies on the schematic give them."""
    if load not in LOADS:
        raise CloseOpenError(f"there is no load {load}")
    gates, elements, both = LOADS[load]
    gate_nets = {net for group in clocks(cells) for net in (group.gate_n, group.gate_p)}
    element_nets = {net for group in clocks(cells) for net in (group.element_p, group.element_n)}

    def wire(cell, net):
        if cell == "osh_qcore" and net in gate_nets and net in element_nets:
            return both
        if cell == "osh_qcore" and net in gate_nets:
            return gates
        if cell == "osh_qcore" and net in element_nets:
            return elements
        return resolution.wire(cell, net)
    return wire


@dataclass(frozen=True)
class Design:
    arrangement: str
    load: str
    netlist: str
    clocks: tuple
    transistors: int

    @property
    def storage(self) -> tuple:
        return tuple(flat_name(short, "XCORE.").replace("/", ".") for short in storage_names())

    def clock_nets(self) -> tuple:
        return tuple(dict.fromkeys(f"XCORE.{net}" for group in self.clocks for net in group.nets()))


def transistors(cells: dict, top: str) -> int:
    cell = cells[top]
    return len(cell.devices) + sum(transistors(cells, instance.cell) for instance in cell.instances)


def design(arrangement: str, load: str, cells_dir: Path = CELLS, local: Path = LOCAL) -> Design:
    cells = arrangement_cells(arrangement, cells_dir, local)
    netlist = cdl.spice(cells, ["osh_qcore", "osh_qvote"], wire_of(cells, load))
    return Design(arrangement, load, netlist, tuple(clocks(cells)), transistors(cells, "osh_qlat"))


# runs

def pwl(points) -> str:
    return " ".join(f"{float(t)!r} {float(v)!r}" for t, v in points)


def level_points(vdd: float, start: int, changes) -> list:
    """A wave from start, ramping to the other level at each time in changes."""
    points, level = [(0.0, vdd * start)], start
    for at in changes:
        points += [(at, vdd * level), (at + RAMP, vdd * (1 - level))]
        level = 1 - level
    return points


def clock_sources(vdd: float, changes, skew: tuple, resets=()) -> str:
    """CLK1 to CLK3 from 1, each changing at the times given, with the skewed group's changes moved, and RESET_B
    from 1, changing at the times in resets."""
    group, shift = skew
    lines = [f"VRESET RESET_B VSS PWL({pwl(level_points(vdd, 1, resets))})"]
    for g in (1, 2, 3):
        moved = [at + (shift if g == group else 0.0) for at in changes]
        lines.append(f"VCLK{g} CLK{g} VSS PWL({pwl(level_points(vdd, 1, moved))})")
    return "\n".join(lines) + "\n"


def deck_text(benches_dir: Path = BENCHES) -> str:
    deck = Path(benches_dir) / "close_open.sp"
    if not deck.is_file():
        raise CloseOpenError(f"{deck}: there is no such file")
    return deck.read_text()


SOLUTION = re.compile(r"^(\S+)\s+(-?\d[\d.eE+-]*)\s*$", re.M)


def solution(text: str) -> dict:
    """{node: volts} of the initial transient solution that ngspice printed."""
    _, found, rest = text.partition("Initial Transient Solution")
    if not found:
        raise CloseOpenError("ngspice printed no initial transient solution")
    table = rest.split("\n\n\n")[0]
    nodes = {}
    for name, volts in SOLUTION.findall(table):
        if "#" not in name and name not in ("vdd", "vss"):
            nodes[name] = float(volts)
    if not nodes:
        raise CloseOpenError("the initial transient solution holds no node")
    return nodes


def operating_point(item: Design, corner, old: int, folder: Path, benches_dir: Path = BENCHES) -> str:
    """A .nodeset line with every node of the open latch that holds old, so that each run of the sweep starts
    from it. Without it ngspice steps gmin and then the sources, which takes longer than most runs."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.sp").write_text(item.netlist)
    vdd = corner.vdd
    sources = "".join(f"VCLK{g} CLK{g} VSS {vdd!r}\n" for g in (1, 2, 3))
    sources += f"VD D VSS {vdd * old!r}\nVRESET RESET_B VSS {vdd!r}\n"
    (folder / "stimulus.sp").write_text(f"{sources}{OPTIONS}\n.tran 1e-12 1e-12\n.print tran v(Q)\n")
    text = spice.run(folder, corner, f".param vdd={vdd!r}\n{deck_text(benches_dir)}", "start")
    nodes = solution(text)
    return ".nodeset " + " ".join(f"v({name})={volts:.6g}" for name, volts in nodes.items()) + "\n"


_STARTS, _LOCK = {}, threading.Lock()


def start_of(item: Design, corner, old: int, work: Path = None) -> str:
    """The operating point of operating_point, found once for each design, corner and value."""
    key = (item.arrangement, item.load, item.netlist, corner, old)
    with _LOCK:
        lock = _STARTS.setdefault(key, threading.Lock())
    with lock:
        if not isinstance(_STARTS.get((key, "text")), str):
            folder = Path(work or WORK) / "start" / f"{item.arrangement}-{item.load}-{corner.name}-{old}"
            _STARTS[(key, "text")] = operating_point(item, corner, old, folder)
        return _STARTS[(key, "text")]


def simulate(item: Design, corner, folder: Path, sources: str, nets: tuple, stop: float, start: str = "",
             benches_dir: Path = BENCHES):
    """Run benches/close_open.sp on the design with these sources from the start given, and give the time and the
    voltage of each net."""
    deck = deck_text(benches_dir)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.sp").write_text(item.netlist)
    vectors = " ".join(f"v({net})" for net in nets)
    (folder / "stimulus.sp").write_text(f"{sources}{start}{OPTIONS}\n.tran {MOST_STEP!r} {stop!r} 0 {MOST_STEP!r}\n"
                                        f".control\nrun\nset wr_singlescale\nwrdata out.txt {vectors}\n.endc\n")
    out = folder / "out.txt"
    out.unlink(missing_ok=True)
    spice.run(folder, corner, f".param vdd={corner.vdd!r}\n{deck}", "bench")
    columns = spice.read_columns(out, len(nets))
    return columns[0], dict(zip(nets, columns[1:]))


OUTPUTS = ("Q", "Q1", "Q2", "Q3")


def watched(item: Design) -> tuple:
    return OUTPUTS + item.storage + item.clock_nets()


# judging

def ending(time, waves: dict, storage: tuple, vdd: float, start: float) -> str:
    """'1' or '0' where every storage node lies within SETTLED of the rail of that stored value from start to the end
    of the run, 'unresolved' where some node leaves its band after start, and 'neither' otherwise."""
    time = np.asarray(time, float)
    if time.size < 2 or time[-1] <= start:
        raise CloseOpenError(f"the run ends before {start * 1e9:.3g} ns, where it is judged")
    missing = [net for net in storage if net not in waves]
    if missing:
        raise CloseOpenError(f"the run holds no wave of {' '.join(missing)}")
    after = time >= start
    levels = []
    for net in storage:
        volts = np.asarray(waves[net], float)[after]
        if volts.max() <= SETTLED * vdd:
            levels.append(0)
        elif volts.min() >= (1 - SETTLED) * vdd:
            levels.append(1)
        else:
            return "unresolved"
    shorts = storage_names()
    for value in (1, 0):
        if all(level == expected(value)[short] for level, short in zip(levels, shorts)):
            return str(value)
    return "neither"


def crossings(time, waves: dict, vdd: float, start: float) -> dict:
    """{output: how many times it crosses VDD/2 at or after start}."""
    missing = [net for net in OUTPUTS if net not in waves]
    if missing:
        raise CloseOpenError(f"the run holds no wave of {' '.join(missing)}")
    return {net: strike.crossing_count(time, waves[net], vdd, start) for net in OUTPUTS}


def edge_time(time, volts, level: float, rising: bool, after: float, before: float) -> float:
    """The first crossing of level in the direction given between after and before."""
    found = measure.crossings(np.asarray(time, float), np.asarray(volts, float), level, rising)
    found = found[(found >= after) & (found <= before)]
    if found.size == 0:
        raise CloseOpenError(f"a local clock does not cross {level:.3g} V {'upwards' if rising else 'downwards'} "
                             f"between {after * 1e9:.3g} and {before * 1e9:.3g} ns")
    return float(found[0])


def gap(time, waves: dict, groups, vdd: float, closing: bool, after: float, before: float) -> float:
    """The least gap over the groups between the gates turning off and the c-elements driving at a close, or
    between the c-elements letting go and the gates turning on at an open. A device switches where its gate
    crosses VDD/2. Negative is an overlap."""
    least = math.inf
    for group in groups:
        read = {net: waves[f"XCORE.{net}"] for net in group.nets() if f"XCORE.{net}" in waves}
        if len(read) != len(group.nets()):
            raise CloseOpenError(f"the run holds no wave of the local clocks {' '.join(group.nets())}")
        half = vdd / 2

        def at(net, rising):
            return edge_time(time, read[net], half, rising, after, before)
        if closing:
            gates_off = max(at(group.gate_n, False), at(group.gate_p, True))
            elements_on = min(at(group.element_p, False), at(group.element_n, True))
            least = min(least, elements_on - gates_off)
        else:
            elements_off = max(at(group.element_p, True), at(group.element_n, False))
            gates_on = min(at(group.gate_n, True), at(group.gate_p, False))
            least = min(least, gates_on - elements_off)
    return least


# the data sweep

@dataclass(frozen=True)
class Case:
    arrangement: str
    corner: str
    load: str
    skew: tuple
    new: int

    def label(self) -> str:
        group, shift = self.skew
        skew = "none" if group == 0 else f"clock{group}{shift * 1e12:+.0f}ps"
        return f"{self.arrangement}-{self.corner}-{self.load}-{skew}-{'rise' if self.new else 'fall'}"


@dataclass
class Point:
    offset: float
    ending: str
    kind: str
    delay: float = math.nan
    close_gap: float = math.nan


def classify(ending_: str, new: int, counts: dict, delay: float, nominal: float) -> str:
    """The class of one run of the sweep.

    'in time': the new value, every output crossing VDD/2 once, within the push-out of the nominal d-to-q.
    'late': the new value otherwise. 'neither' and 'unresolved' as the ending. 'pulsed': the old value with
    some output crossing. 'kept': the old value with no output crossing.
    """
    if ending_ == str(new):
        once = all(count == 1 for count in counts.values())
        return "in time" if once and math.isfinite(delay) and delay <= (1 + PUSHOUT) * nominal else "late"
    if ending_ == str(1 - new):
        return "kept" if not any(counts.values()) else "pulsed"
    if ending_ in ("neither", "unresolved"):
        return ending_
    raise CloseOpenError(f"there is no ending {ending_}")


@dataclass
class Window:
    """What the sweep found along the data edge's offset from the closing edge (negative: before)."""
    setup: float
    hold: float
    window: float
    changes: int
    open_intervals: int


def window(points) -> Window:
    """Setup, hold and the width of the offsets that end neither or unresolved, from the points of a sweep.

    Setup is minus the offset of the last point of the first run of 'in time' points, and hold the offset of the
    first point of the last run of 'kept' points. The window adds, for each run of neither or unresolved points,
    the distance between the midpoints to its neighbours on either side.
    """
    points = sorted(points, key=lambda point: point.offset)
    if not points:
        raise CloseOpenError("a sweep holds no point")
    if points[0].kind != "in time" or points[-1].kind != "kept":
        raise CloseOpenError(f"the sweep begins {points[0].kind} and ends {points[-1].kind}, so its bracket does not hold "
                             "setup and hold")
    first = next(i for i, point in enumerate(points) if point.kind != "in time")
    last = max(i for i, point in enumerate(points) if point.kind != "kept")
    width, i = 0.0, 0
    while i < len(points):
        if points[i].kind in ("neither", "unresolved"):
            j = i
            while j + 1 < len(points) and points[j + 1].kind in ("neither", "unresolved"):
                j += 1
            left = (points[i - 1].offset + points[i].offset) / 2
            right = (points[j].offset + points[j + 1].offset) / 2
            width += right - left
            i = j + 1
        else:
            i += 1
    changes = sum(a.kind != b.kind for a, b in zip(points, points[1:]))
    unsplit = sum(a.kind != b.kind and b.offset - a.offset > RESOLUTION for a, b in zip(points, points[1:]))
    return Window(-points[first - 1].offset, points[last + 1].offset, width, changes, unsplit)


class Sweep:
    """The data sweep of one case: a grid over the corner's bracket, then the midpoint of every pair of
    neighbouring points of different classes, until each such pair lies within RESOLUTION or the runs are spent."""

    def __init__(self, item: Design, corner, case: Case, folder: Path):
        self.item, self.corner, self.case, self.folder = item, corner, case, Path(folder)
        self.nets = watched(item)
        self.runs = 0
        self.nominal = math.nan

    def run(self, offset: float) -> tuple:
        vdd, new = self.corner.vdd, self.case.new
        sources = clock_sources(vdd, [EDGE], self.case.skew)
        sources += f"VD D VSS PWL({pwl(level_points(vdd, 1 - new, [EDGE + offset]))})\n"
        self.runs += 1
        start = start_of(self.item, self.corner, 1 - new, self.folder.parent.parent)
        return simulate(self.item, self.corner, self.folder, sources, self.nets, EDGE + SETTLE + TAIL, start)

    def point(self, offset: float) -> Point:
        time, waves = self.run(offset)
        vdd = self.corner.vdd
        start = EDGE + offset
        end = ending(time, waves, self.item.storage, vdd, EDGE + SETTLE)
        counts = crossings(time, waves, vdd, start)
        delay = resolution.last_crossing(time, waves["Q"], vdd / 2) - (start + RAMP / 2)
        close_gap = gap(time, waves, self.item.clocks, vdd, True, EDGE - 0.1e-9, EDGE + 1e-9)
        kind = classify(end, self.case.new, counts, delay, self.nominal if math.isfinite(self.nominal) else delay)
        return Point(offset, end, kind, delay, close_gap)

    def measure(self) -> dict:
        reference = self.point(REFERENCE)
        if reference.kind != "in time":
            raise CloseOpenError(f"{self.case.label()}: with D {REFERENCE * 1e12:.0f} ps before the edge the run "
                                 f"ends {reference.kind}")
        self.nominal = reference.delay
        low, high = BRACKETS[self.case.corner]
        points = {float(offset): self.point(float(offset)) for offset in np.linspace(low, high, GRID)}
        while self.runs < SEARCH_RUNS:
            ordered = sorted(points.values(), key=lambda point: point.offset)
            split = [(a, b) for a, b in zip(ordered, ordered[1:]) if a.kind != b.kind and b.offset - a.offset > RESOLUTION]
            if not split:
                break
            for a, b in split:
                if self.runs >= SEARCH_RUNS:
                    break
                middle = round((a.offset + b.offset) / 2 / 1e-15) * 1e-15
                points[middle] = self.point(middle)
        found = window(list(points.values()))
        return {"window": found, "points": sorted(points.values(), key=lambda point: point.offset),
                "nominal": self.nominal, "close_gap": min(point.close_gap for point in points.values()),
                "runs": self.runs}


# clock-to-q and the gap at the open

def clock_run(item: Design, corner, case: Case, folder: Path) -> dict:
    """The latch closes on the old value, D changes while it is closed, and it opens: clock-to-q and both gaps."""
    vdd, new = corner.vdd, case.new
    sources = clock_sources(vdd, [SHUT, OPENING], case.skew)
    sources += f"VD D VSS PWL({pwl(level_points(vdd, 1 - new, [CHANGE]))})\n"
    start = start_of(item, corner, 1 - new, Path(folder).parent.parent)
    time, waves = simulate(item, corner, folder, sources, watched(item), CLOCK_STOP, start)
    end = ending(time, waves, item.storage, vdd, OPENING + SETTLE)
    if end != str(new):
        raise CloseOpenError(f"{case.label()}: the latch opened to {end}, not to {new}")
    counts = crossings(time, waves, vdd, CHANGE)
    if any(count != 1 for count in counts.values()):
        raise CloseOpenError(f"{case.label()}: the outputs crossed VDD/2 {counts} times after D changed, not once")
    return {"clock_to_q": resolution.last_crossing(time, waves["Q"], vdd / 2) - (OPENING + RAMP / 2),
            "close_gap": gap(time, waves, item.clocks, vdd, True, SHUT - 0.1e-9, CHANGE),
            "open_gap": gap(time, waves, item.clocks, vdd, False, OPENING - 0.1e-9, OPENING + 1e-9)}


# reset

@dataclass
class Release:
    phase: str
    data: int
    cleared: bool
    ending: str
    counts: dict
    failed: bool
    peak: float = math.nan


def reset_run(item: Design, corner, phase: str, data: int, folder: Path) -> Release:
    """The latch holds 1, and RESET_B falls and rises again in one clock phase with D at data.

    In the open phase the latch must take D after the release, and in hold it must stay at 0. Any output that
    crosses VDD/2 after the release more often than that fails, as does an ending that is not the one expected.
    """
    if phase not in ("open", "hold"):
        raise CloseOpenError(f"there is no clock phase {phase}")
    vdd = corner.vdd
    changes = [] if phase == "open" else [HELD]
    sources = clock_sources(vdd, changes, (0, 0.0), [ASSERT, RELEASE])
    sources += f"VD D VSS PWL({pwl(level_points(vdd, 1, [] if data else [HELD + 0.2e-9]))})\n"
    start = start_of(item, corner, 1, Path(folder).parent.parent)
    time, waves = simulate(item, corner, folder, sources, watched(item), RESET_STOP, start)
    cleared = ending(time[time <= RELEASE], {net: volts[time <= RELEASE] for net, volts in waves.items()},
                     item.storage, vdd, RELEASE - 0.2e-9) == "0"
    end = ending(time, waves, item.storage, vdd, RELEASE + SETTLE)
    counts = crossings(time, waves, vdd, RELEASE)
    want = data if phase == "open" else 0
    failed = end != str(want) or any(count != want for count in counts.values())
    after = time >= RELEASE
    peak = max(float(np.asarray(volts)[after].max()) for net, volts in waves.items() if ".X6_" in net)
    return Release(phase, data, cleared, end, counts, failed or not cleared, peak)


# strikes on the new nodes of the chosen buffer set

# the nets of group 1 that the first schematic's buffer set lacks: the c-elements' pair, the delayed reset and
# the inner nets of its delay stage, and the third stack net of the data gate. groups 2 and 3 are rotations of
# group 1 in the core, so their nodes are not struck.
STRUCK = ("XCORE.CCLK1", "XCORE.CCLKB1", "XCORE.XB1.RD", "XCORE.XB1.XR1.net1", "XCORE.XB1.XR1.net2",
          "XCORE.XB1.XR1.net3", "XCORE.XB1.XN2.net2")
TIMINGS = ("hold", "close", "open")


@dataclass
class Struck:
    node: str
    level: int
    ending: str
    counts: dict
    failed: bool


def strike_plan(corner, timing: str, value: int) -> tuple:
    """(sources, strike time, stop, the value the latch must end at, Q's crossings after the strike).

    hold: the latch closes on value at EDGE, D takes the other value, and the strike comes 1 ns later.
    close: D holds value while the latch closes at EDGE, with the strike at the start of the clock edge.
    open: the latch closes on value at SHUT, D takes the other value at CHANGE, and the strike comes at the start
    of the opening edge.
    """
    vdd = corner.vdd
    if timing == "hold":
        sources = clock_sources(vdd, [EDGE], (0, 0.0))
        sources += f"VD D VSS PWL({pwl(level_points(vdd, value, [EDGE + 0.5e-9]))})\n"
        return sources, STRIKE_HOLD, STRIKE_STOP, value, 0
    if timing == "close":
        sources = clock_sources(vdd, [EDGE], (0, 0.0))
        sources += f"VD D VSS PWL({pwl(level_points(vdd, value, []))})\n"
        return sources, EDGE, EDGE + strike.RECOVERY + TAIL, value, 0
    if timing == "open":
        sources = clock_sources(vdd, [SHUT, OPENING], (0, 0.0))
        sources += f"VD D VSS PWL({pwl(level_points(vdd, value, [CHANGE]))})\n"
        return sources, OPENING, OPENING + strike.RECOVERY + TAIL, 1 - value, 1
    raise CloseOpenError(f"there is no strike timing {timing}")


def strike_runs(item: Design, corner, timing: str, value: int, folder: Path, nodes=STRUCK) -> list:
    """The run without a strike, then one strike of the specification's charge on each node, each node struck
    from the level it holds at the strike in the run without one. Q must cross VDD/2 as often as the timing
    asks from the strike on, and the latch must end at its value RECOVERY after the strike."""
    sources, at, stop, want, moves = strike_plan(corner, timing, value)
    vdd = corner.vdd
    start = start_of(item, corner, value, Path(folder).parent)
    nets = watched(item) + tuple(net for net in nodes if net not in watched(item))
    time, waves = simulate(item, corner, Path(folder) / "none", sources, nets, stop, start)
    levels = {}
    for node in nodes:
        levels[node] = int(np.interp(at, time, waves[node]) >= vdd / 2)
    found = []
    for node in ("",) + tuple(nodes):
        if node:
            struck = sources + strike.source("STRIKE", node, levels[node], at)
            time, waves = simulate(item, corner, Path(folder) / node.replace(".", "_"), struck, watched(item), stop, start)
        end = ending(time, waves, item.storage, vdd, at + strike.RECOVERY)
        counts = crossings(time, waves, vdd, at)
        failed = end != str(want) or counts["Q"] != moves
        if not node and (failed or any(count != moves for count in counts.values())):
            raise CloseOpenError(f"{item.arrangement} at {corner.name}, {timing} with {value}: the run without a strike "
                                 f"ends {end} with the outputs crossing {counts} times")
        found.append(Struck(node, levels.get(node, -1), end, counts, failed))
    return found


# jobs

def clockings() -> list:
    """(load, skew) of each sweep: the stated load without skew, and the uneven load with every skew."""
    return [("stated", (0, 0.0))] + [("uneven", skew) for skew in SKEWS]


def corner_of(name: str):
    return FAST if name == FAST.name else spice.corner(name)


CORNERS = ("ss", "tt", "ff")


def _folder(work: Path, *parts) -> Path:
    return Path(work).joinpath(*map(str, parts))


def timing_job(case: Case, work: Path) -> dict:
    item = design(case.arrangement, case.load)
    corner = corner_of(case.corner)
    folder = _folder(work, "sweep", case.label())
    found = {"clock": clock_run(item, corner, case, folder / "clock" / "run")}
    found.update(Sweep(item, corner, case, folder / "sweep" / "run").measure())
    return found


def reset_job(arrangement: str, corner_name: str, load: str, work: Path) -> list:
    item = design(arrangement, load)
    corner = corner_of(corner_name)
    folder = _folder(work, "reset", f"{arrangement}-{corner_name}-{load}")
    return [reset_run(item, corner, phase, data, folder / "runs" / f"{phase}{data}")
            for phase in ("hold", "open") for data in (1, 0)]


def strike_job(corner_name: str, timing: str, value: int, work: Path) -> list:
    item = design(CHOSEN, "stated")
    return strike_runs(item, corner_of(corner_name), timing, value,
                       _folder(work, "strike", f"{corner_name}-{timing}-{value}"))


def jobs(work: Path = WORK) -> list:
    """(key, function) pairs, the longest first."""
    found = []
    for corner in CORNERS:
        for arrangement in ARRANGEMENTS:
            for load, skew in clockings():
                for new in (1, 0):
                    case = Case(arrangement, corner, load, skew, new)
                    found.append((("timing", arrangement, corner, load, skew, new),
                                  lambda c=case: timing_job(c, work)))
    for corner in ("tt", "ss"):
        for timing in TIMINGS:
            for value in (0, 1):
                found.append((("strike", corner, timing, value), lambda c=corner, t=timing, v=value: strike_job(c, t, v, work)))
    for arrangement in ARRANGEMENTS + (FIRST,):
        for corner in CORNERS:
            for load in LOADS:
                found.append((("reset", arrangement, corner, load),
                              lambda a=arrangement, c=corner, l=load: reset_job(a, c, l, work)))
    return found


def run_jobs(found: list, workers: int) -> dict:
    results = {}

    def one(key, function):
        try:
            results[key] = function()
        except ERRORS as error:
            results[key] = CloseOpenError(str(error))
        print(" ".join(map(str, key)), "failed" if isinstance(results[key], Exception) else "done", flush=True)

    with ThreadPoolExecutor(workers) as pool:
        for future in [pool.submit(one, key, function) for key, function in found]:
            future.result()
    return results


def counts_of_transistors() -> dict:
    return {name: design(name, "stated").transistors for name in ARRANGEMENTS + (FIRST,)}


def main(argv=None) -> int:
    parser = resolution.study_parser("the close, the open and the reset release of osh_qlat on the schematic",
                                     "make close-open", WORK, REPORT)
    args = parser.parse_args(argv)
    try:
        if args.report_only:
            saved = resolution.saved_results(args.results)
            saved["report"] = (commit(), "python -m osh.close_open --report-only")
        else:
            saved = {"commit": commit(), "command": args.command, "transistors": counts_of_transistors(),
                     "results": run_jobs(jobs(args.results.parent), args.workers)}
            args.results.parent.mkdir(parents=True, exist_ok=True)
            args.results.write_bytes(pickle.dumps(saved))
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(saved))
    except ERRORS as error:
        print(f"close_open: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.report}")
    failed = [" ".join(map(str, key)) for key, value in saved["results"].items() if isinstance(value, Exception)]
    if failed:
        print(f"close_open: {len(failed)} jobs failed, and the report lists them: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def report(saved: dict) -> str:
    raise CloseOpenError("the report is not written yet")


# run through the package, so that saved results name the classes of osh.close_open and not of __main__
if __name__ == "__main__":
    from osh import close_open
    sys.exit(close_open.main())
