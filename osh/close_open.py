import math
import re
import sys
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from osh import cdl, measure, spice, strike
from osh.measure import latest_crossing
from osh.qlat import (ARRANGEMENTS, CELLS, CHOSEN, FIRST, LOCAL, QlatError, arrangement_cells, clocks, expected, storage,
                      storage_names)
from osh.qlat_clock import QlatClockError, clock_check, qlat_netlist
from osh.strike import StrikeError
from osh.study import (RAMP, StudyError, commit, finished, ps, pwl, run_jobs, save_results, saved_results, study_parser, table,
                       wire)

BENCHES = Path("benches")
WORK = Path("build/close_open")
REPORT = Path("reports/close_open.rst")

# the kit's fast corner, which signoff does not judge
FAST = spice.Corner("ff", "ff", 1.32, -40.0)

# wire loads in farads on each local clock net: (a net of the gates' pair, a net of the c-elements' pair, a net
# of one pair that serves both). the stated load is the other studies' 10 fF on every local clock net. in the
# uneven load the gates' branch is three times the c-elements', and one pair carries both branches.
LOADS = {"stated": (10e-15, 10e-15, 10e-15), "uneven": (15e-15, 5e-15, 20e-15)}

# stimulus, in seconds
MOST_STEP = 10e-12
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6"

# group g's clock early (negative) or late against the other two, in seconds; group 0 is no skew
SKEWS = ((0, 0.0),) + tuple((group, shift * 1e-12) for group in (1, 2, 3) for shift in (-50, -20, 20, 50))

# data sweep: the latch is open from the start and closes at EDGE. a run has resolved when every storage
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

class CloseOpenError(RuntimeError):
    pass


ERRORS = (CloseOpenError, QlatError, QlatClockError, StudyError, StrikeError, spice.SpiceError, cdl.CdlError,
          measure.MeasureError)


def wire_of(cells: dict, load: str):
    """The wire function of the load named: the local clock nets as LOADS gives them, and the rest as the
    other studies on the schematic give them."""
    if load not in LOADS:
        raise CloseOpenError(f"there is no load {load}")
    gates, elements, both = LOADS[load]
    gate_nets = {net for group in clocks(cells) for net in (group.gate_n, group.gate_p)}
    element_nets = {net for group in clocks(cells) for net in (group.element_p, group.element_n)}

    def loaded(cell, net):
        if cell == "osh_qcore" and net in gate_nets and net in element_nets:
            return both
        if cell == "osh_qcore" and net in gate_nets:
            return gates
        if cell == "osh_qcore" and net in element_nets:
            return elements
        return wire(cell, net)
    return loaded


@dataclass(frozen=True)
class Design:
    arrangement: str
    load: str
    netlist: str
    clocks: tuple
    transistors: int

    @property
    def storage(self) -> tuple:
        return storage("XCORE.")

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


_STARTS, _LOCKS, _LOCK = {}, {}, threading.Lock()


def start_of(item: Design, corner, old: int, work: Path = None) -> str:
    """The .nodeset line of operating_point, found once for each design, corner and stored value."""
    key = (item.arrangement, item.load, item.netlist, corner, old)
    with _LOCK:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _STARTS:
            folder = Path(work or WORK) / "start" / f"{item.arrangement}-{item.load}-{corner.name}-{old}"
            _STARTS[key] = operating_point(item, corner, old, folder)
        return _STARTS[key]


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
        delay = latest_crossing(time, waves["Q"], vdd / 2) - (start + RAMP / 2)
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
    return {"clock_to_q": latest_crossing(time, waves["Q"], vdd / 2) - (OPENING + RAMP / 2),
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

# the core and the output stage are the same under a rotation of the groups, so at ss and ff only CLK1 is skewed.
# tt runs the whole list, which shows how far the three groups' results agree.
ROTATED = ("ss", "ff")


def skews_at(corner: str) -> tuple:
    return tuple(skew for skew in SKEWS if corner not in ROTATED or skew[0] in (0, 1))


def clockings(corner: str) -> list:
    """(load, skew) of each sweep at a corner: the stated load without skew, and the uneven load with each skew."""
    return [("stated", (0, 0.0))] + [("uneven", skew) for skew in skews_at(corner)]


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
            for load, skew in clockings(corner):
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


def counts_of_transistors() -> dict:
    return {name: design(name, "stated").transistors for name in ARRANGEMENTS + (FIRST,)}


def main(argv=None) -> int:
    parser = study_parser("the close, the open and the reset release of osh_qlat on the schematic", "make close-open",
                          WORK, REPORT)
    parser.add_argument("--cross-check", action="store_true",
                        help="run the cross-checks into the results of an earlier run, and write the report")
    args = parser.parse_args(argv)
    try:
        if args.cross_check:
            saved = saved_results(args.results)
            saved["cross"] = {"hand": hand_gaps(), "clock": second_clock_to_q(args.results.parent), "commit": commit(),
                              "command": "python -m osh.close_open --cross-check"}
            save_results(args.results, saved)
        elif args.report_only:
            saved = saved_results(args.results)
            saved["report"] = (commit(), "python -m osh.close_open --report-only")
        else:
            saved = {"commit": commit(), "command": args.command, "transistors": counts_of_transistors(),
                     "results": run_jobs(jobs(args.results.parent), args.workers, ERRORS, CloseOpenError)}
            save_results(args.results, saved)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(saved))
    except ERRORS as error:
        print(f"close_open: {error}", file=sys.stderr)
        return 1
    return finished("close_open", args.report, saved["results"])


# figures

def summary(found: dict) -> dict:
    """The figures of one timing job: the gaps, clock-to-q, setup, hold and the window."""
    window_ = found["window"]
    return {"close_gap": min(found["clock"]["close_gap"], found["close_gap"]), "open_gap": found["clock"]["open_gap"],
            "clock_to_q": found["clock"]["clock_to_q"], "setup": window_.setup, "hold": window_.hold,
            "window": window_.window}


def timing_of(results: dict, arrangement: str, corner: str, load: str, skew: tuple, new: int) -> dict:
    found = results.get(("timing", arrangement, corner, load, skew, new))
    if found is None or isinstance(found, Exception):
        raise CloseOpenError(f"{arrangement} at {corner}, {load} load, skew {skew_text(skew)}, "
                             f"{'rising' if new else 'falling'} data: {found or 'not run'}")
    return summary(found)


def worst(figures) -> dict:
    """The worst of several cases: the least gaps, and the largest clock-to-q, setup, hold and window."""
    figures = list(figures)
    if not figures:
        raise CloseOpenError("there is no case to take the worst of")
    found = {key: min(figure[key] for figure in figures) for key in ("close_gap", "open_gap")}
    found.update({key: max(figure[key] for figure in figures) for key in ("clock_to_q", "setup", "hold", "window")})
    return found


def releases_of(results: dict, arrangement: str, corner: str, load: str) -> list:
    found = results.get(("reset", arrangement, corner, load))
    if found is None or isinstance(found, Exception):
        raise CloseOpenError(f"the reset bench of {arrangement} at {corner} with the {load} load: {found or 'not run'}")
    return found


def eligible(results: dict, arrangements=ARRANGEMENTS, corners=CORNERS) -> dict:
    """{arrangement: its largest clock-to-q} of each arrangement whose gates close before its c-elements drive in every
    case and whose every reset release passes. An arrangement with a failed or missing job is left out."""
    found = {}
    for arrangement in arrangements:
        try:
            figures = [timing_of(results, arrangement, corner, load, skew, new)
                       for corner in corners for load, skew in clockings(corner) for new in (1, 0)]
            releases = [release for corner in corners for load in LOADS
                        for release in releases_of(results, arrangement, corner, load)]
        except CloseOpenError:
            continue
        if all(figure["close_gap"] > 0 for figure in figures) and not any(release.failed for release in releases):
            found[arrangement] = max(figure["clock_to_q"] for figure in figures)
    return found


def choose(delays: dict, transistors: dict) -> str:
    """The eligible arrangement of least clock-to-q, and of fewer transistors where two are equal."""
    if not delays:
        raise CloseOpenError("no arrangement closes its gates before its c-elements drive with every release passing")
    return min(delays, key=lambda name: (delays[name], transistors[name], name))


# cross-checks

TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
CROSS_BOUND = 0.3


def kit_liberty(name: str = TYPICAL) -> Path:
    from osh import kit
    return kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / name


def kit_cell_group(cell: str, path: Path):
    """The Liberty group of one kit cell, parsed from its own block of the file."""
    from osh import liberty
    path = Path(path)
    if not path.is_file():
        raise CloseOpenError(f"{path}: there is no such file")
    text = path.read_text()
    found = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not found:
        raise CloseOpenError(f"{path} has no cell {cell}")
    depth, end = 0, found.end() - 1
    for end in range(found.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    if depth:
        raise CloseOpenError(f"{path}: the group of cell {cell} does not close")
    try:
        library = liberty.parse_liberty(f"library (kit) {{\n{text[found.start():end + 1]}\n}}\n")
    except Exception as error:
        raise CloseOpenError(f"{path}: cell {cell} cannot be read ({error})") from None
    return library.get_groups("cell")[0]


def kit_table(cell_group, pin: str, related: str, kind: str) -> tuple:
    """(values, input slews, loads) of one table of the arc from related to pin, in ns and pF."""
    for pin_group in cell_group.get_groups("pin"):
        if str(pin_group.args[0]).strip('"') != pin:
            continue
        for timing in pin_group.get_groups("timing"):
            if str(timing.get("related_pin", "")).strip('"') == related:
                tables = timing.get_groups(kind)
                if len(tables) != 1:
                    break
                return (np.asarray(tables[0].get_array("values"), float), np.ravel(tables[0].get_array("index_1")).astype(float),
                        np.ravel(tables[0].get_array("index_2")).astype(float))
    raise CloseOpenError(f"the kit's Liberty gives no {kind} from {related} to {pin}")


def pin_capacitance(cell_group, pin: str) -> float:
    for pin_group in cell_group.get_groups("pin"):
        if str(pin_group.args[0]).strip('"') == pin:
            return float(pin_group["capacitance"])
    raise CloseOpenError(f"the kit's Liberty gives no capacitance of pin {pin}")


def lookup(table: tuple, slew: float, load: float) -> float:
    """A table's value at one input slew and load, interpolated in both. A slew below the index is taken at its first
    value, since a faster edge than the table's fastest barely moves a delay; any other point outside raises."""
    values, slews, loads = table
    slew = max(slew, slews[0])
    if not (slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CloseOpenError(f"the point ({slew:.4g} ns, {load:.4g} pF) lies outside the table")
    across = [np.interp(load, loads, row) for row in values]
    return float(np.interp(slew, slews, across))


def hand_gaps(path: Path = None) -> dict:
    """The close and open gaps of the close-ordered pair at tt with the stated load, from the kit's Liberty.

    Each local clock net carries its wire, the input of the inverter that follows and the gates of the two devices
    of its group that it drives, taken at the input capacitance per micron of sg13g2_inv_1. At the close the gap is
    the fall delay of the inverter from GCLKB to CCLK. At the open it is minus the three stages from GCLK rising to
    CCLKB falling.
    """
    path = Path(path or kit_liberty())
    inverter, nand = kit_cell_group("sg13g2_inv_1", path), kit_cell_group("sg13g2_nand2_1", path)
    inverter_input = pin_capacitance(inverter, "A")
    per_micron = inverter_input / (1.12 + 0.74)
    wire = LOADS["stated"][0] * 1e12
    gclk = wire + inverter_input + 2 * 0.74 * per_micron
    gclkb = wire + inverter_input + 2 * 1.12 * per_micron
    cclk = wire + inverter_input + 2 * 1.12 * per_micron
    cclkb = wire + 2 * 0.74 * per_micron

    def stage(group, related, rising, slew, load):
        edge = "rise" if rising else "fall"
        return (lookup(kit_table(group, "Y", related, f"cell_{edge}"), slew, load),
                lookup(kit_table(group, "Y", related, f"{edge}_transition"), slew, load))

    ramp = RAMP * 1e9 * 0.6
    _, clkn_fall = stage(inverter, "A", False, ramp, pin_capacitance(nand, "A"))
    _, clkn_rise = stage(inverter, "A", True, ramp, pin_capacitance(nand, "A"))
    _, gclk_fall = stage(nand, "A", False, clkn_rise, gclk)
    _, gclkb_rise = stage(inverter, "A", True, gclk_fall, gclkb)
    close, _ = stage(inverter, "A", False, gclkb_rise, cclk)
    _, gclk_rise = stage(nand, "A", True, clkn_fall, gclk)
    first, gclkb_fall = stage(inverter, "A", False, gclk_rise, gclkb)
    second, cclk_rise = stage(inverter, "A", True, gclkb_fall, cclk)
    third, _ = stage(inverter, "A", False, cclk_rise, cclkb)
    return {"close_gap": close * 1e-9, "open_gap": -(first + second + third) * 1e-9}


def within(measured: float, other: float, bound: float = CROSS_BOUND) -> bool:
    return math.isfinite(measured) and math.isfinite(other) and abs(measured - other) <= bound * abs(other)


def second_clock_to_q(work: Path = WORK) -> dict:
    """Clock-to-q of osh_qlat at tt from benches/qlat_clock.sp, which ngspice measures by .meas on a clock train."""
    return clock_check(qlat_netlist(CELLS), spice.corner("tt"), Path(work) / "second")


# report

def skew_text(skew: tuple) -> str:
    group, shift = skew
    if group == 0:
        return "none"
    return f"CLK{group} {'early' if shift < 0 else 'late'} by {abs(shift) * 1e12:.0f} ps"


def timing_rows(results: dict, corners, keys) -> list:
    rows = []
    for arrangement in ARRANGEMENTS:
        for corner in corners:
            for load, skew in keys:
                for new in (1, 0):
                    try:
                        figure = timing_of(results, arrangement, corner, load, skew, new)
                    except CloseOpenError:
                        rows.append([arrangement, corner, load, skew_text(skew), "rise" if new else "fall"] + ["failed"] * 6)
                        continue
                    rows.append([arrangement, corner, load, skew_text(skew), "rise" if new else "fall",
                                 ps(figure["close_gap"]), ps(figure["open_gap"]), ps(figure["clock_to_q"]),
                                 ps(figure["setup"]), ps(figure["hold"]), ps(figure["window"])])
    return rows


HEADER = ["arrangement", "corner", "load", "skew", "data", "close gap", "open gap", "clock-to-q", "setup", "hold", "window"]


def report(saved: dict) -> str:
    results, transistors = saved["results"], saved["transistors"]
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}
    planned = len(jobs())
    lines = [".. generated by make close-open (python -m osh.close_open); edit the generator, not this file", "",
             "Close, open and reset release of osh_qlat", "=========================================", "",
             f"The runs below were made by ``{saved['command']}`` at commit {saved['commit']}, on the schematic of that "
             f"commit with the kit's device models at tt, ss and ff. They are {len(results)} of the {planned} jobs of the "
             "study, each ngspice run on one thread."
             + (f" This report was made from those runs by ``{saved['report'][1]}`` at commit {saved['report'][0]}."
                if saved.get("report") else ""), ""]
    if failed:
        lines += ["Jobs that failed", "----------------", "",
                  *(f"- {' '.join(map(str, key))}: {error}" for key, error in sorted(failed.items(), key=str)), ""]
    lines += _arrangement_text(transistors)
    lines += _bench_text()
    lines += _timing_text(results)
    lines += _reset_text(results)
    lines += _strike_text(results)
    lines += _choice_text(results, transistors)
    lines += _cross_text(saved)
    lines += _finding_text(results)
    lines += _not_run_text()
    return "\n".join(lines).rstrip() + "\n"


def _not_run_text() -> list:
    return ["Not run", "-------", "",
            "The study runs on the schematic with stated wire loads and not on extracted wiring, which comes with the "
            "layout of osh_qlat. The strikes on the new nodes run at tt and ss on group 1 only, and not at ff. Reset is "
            "released in the middle of a clock phase, and not near a clock edge, so the recovery and removal times of "
            "RESET_B are not measured here. The release in the master of osh_qdff while CLK = 1 and in the first stage "
            "of osh_rstsync is not run at transistor level. The setup, hold and window figures have no second bench.", ""]


def _arrangement_text(transistors: dict) -> list:
    lines = ["Arrangements", "------------", "",
             "Each group of the latch has a buffer set that makes its local clocks and its gated data LD. Three arrangements "
             "of the local clocks are benched. In each, LD is the AND of D, RESET_B and RESET_B through a delay stage, so "
             "that assertion is fast and a release in hold leaves LD at 0 until the gates have closed.", "",
             "**One pair.** The first schematic's pair, LCLK from a NAND gate of the inverted CLK and RESET_B and LCLKB from "
             "an inverter, drives the transmission gates and the clock-gated c-elements alike. At the close LCLK turns the "
             "gates' nmos off and the c-elements' pmos on at once.", "",
             "**Close-ordered pair.** The gates take GCLK and GCLKB as above. The c-elements take CCLK, an inverter of GCLKB, "
             "and CCLKB, an inverter of CCLK, so at the close CCLK falls only after GCLKB has risen. At the open the "
             "c-elements let go three stages after the gates' nmos turns on.", "",
             "**Interlocked generator.** OPEN is the NAND of the inverted CLK and RESET_B. GCLKB is the NAND of OPEN and "
             "CCLK, and GCLK its inverse. CCLKB is the NOR of OPEN and GCLK, and CCLK its inverse. Each cross-coupled "
             "gate reads the net of the other pair that switches last, so the gates open only after CCLKB has fallen "
             "and CCLK risen, and the c-elements drive only after GCLKB has risen and GCLK fallen (finding R17).", "",
             "**First schematic.** One pair, with LD the AND of D and RESET_B alone. It runs in the reset bench only, to show "
             "the release fault that the delayed LD removes (finding R18).", ""]
    rows = []
    for name in ARRANGEMENTS + (FIRST,):
        source = "cells/osh_qlat.cdl" if name == CHOSEN else f"benches/local_clocks/{name}.cdl"
        rows.append([name, source, transistors.get(name, "n/a")])
    lines += table(["arrangement", "netlist", "transistors of osh_qlat"], rows)
    return lines


def _bench_text() -> list:
    stated, uneven = LOADS["stated"], LOADS["uneven"]
    low = {name: f"{-bracket[0] * 1e12:.0f}" for name, bracket in BRACKETS.items()}
    high = {name: f"{bracket[1] * 1e12:.0f}" for name, bracket in BRACKETS.items()}
    return ["Benches", "-------", "",
            "benches/close_open.sp holds osh_qcore and the output stage osh_qvote with Q loaded by 5 fF, the three group "
            "clocks CLK1 to CLK3 apart and D and RESET_B joined. Every net inside a leaf part carries 0.5 fF of wire and "
            "every X6 and N node 2 fF. The local clock nets carry one of two loads. The stated load is "
            f"{stated[0] * 1e15:.0f} fF on every local clock net, as in the other studies on the schematic. The uneven load "
            f"is {uneven[0] * 1e15:.0f} fF on each net of the gates' pair and {uneven[1] * 1e15:.0f} fF on each net of "
            f"the c-elements' pair, and {uneven[2] * 1e15:.0f} fF on a net of one pair, which reaches both. The corners are "
            "tt (1.2 V, 25 C), ss (1.08 V, 125 C, slow resistors and capacitors) and ff (1.32 V, -40 C). Clock, data and "
            f"reset ramp from rail to rail in {RAMP * 1e12:.0f} ps. ngspice integrates with gear at reltol 1e-4 and a step "
            f"of at most {MOST_STEP * 1e12:.0f} ps, from an operating point found once for each design, corner and stored "
            "value.", "",
            "A device switches where its gate crosses VDD/2. The close gap of a group is the time from its gates being off "
            "(GCLK fallen and GCLKB risen) to the first of its c-elements' clock devices turning on (CCLK fallen or "
            "CCLKB risen). The open gap is the time from the c-elements' clock devices both being off to the first of the "
            "gates' devices turning on. Each figure is the least over the three groups, and a negative gap is an overlap.", "",
            f"**Data sweep.** The latch is open from the start with D at the old value, and CLK falls at {EDGE * 1e9:.1f} ns. "
            "D takes the new value at an offset from the closing edge of the two groups that are not skewed (negative "
            f"before it). The run ends {SETTLE * 1e9:.0f} ns after the edge and {TAIL * 1e9:.1f} ns more. It has resolved "
            f"where every one of the 42 storage nodes lies within {SETTLED:.0%} of its rail over that last "
            f"{TAIL * 1e9:.1f} ns, at the levels of one stored value. Otherwise it ends unresolved, where some node lies "
            "outside both bands, or neither, where every node is at a rail but not at one stored value. A run that takes "
            "the new value is in time where each of Q1 to Q3 and Q crosses VDD/2 once and D-to-Q is within "
            f"{PUSHOUT:.0%} of its value with D {-REFERENCE * 1e9:.0f} ns ahead, and late otherwise. A run that keeps the "
            "old value is kept where none of the outputs crosses VDD/2, and pulsed otherwise.", "",
            f"The offsets start on a grid of {GRID} points from -{low['tt']} to {high['tt']} ps at tt, -{low['ss']} to "
            f"{high['ss']} ps at ss and -{low['ff']} to {high['ff']} ps at ff. Each pair of neighbouring offsets whose runs "
            f"differ in class is then split at its middle, until every such pair lies within {RESOLUTION * 1e12:.0f} ps, "
            f"or the sweep has made {SEARCH_RUNS} runs with the reference run. Setup is minus the latest offset of the "
            "first in-time runs, hold the earliest offset of the last kept runs, and the window adds the widths of the runs "
            "of neither and unresolved offsets, each taken between the middles to its neighbours.", "",
            f"**Clock-to-q.** CLK falls at {SHUT * 1e9:.1f} ns, D takes the new value at {CHANGE * 1e9:.1f} ns and CLK "
            f"rises at {OPENING * 1e9:.1f} ns. Clock-to-q runs from the opening edge of the groups that are not skewed to "
            "Q's last crossing of VDD/2. The run gives the open gap, and the close gap with the data sweep's runs.", "",
            "**Skew.** Each of CLK1 to CLK3 in turn is early or late by 20 and 50 ps against the other two, which gives 12 "
            "skewed cases beside the case without skew, all run at tt. The core and its output stage are the same under "
            "a rotation of the groups, so at ss and ff only CLK1 is skewed, in 4 cases. Every skewed case runs with the "
            "uneven load, and the case without skew with both loads.", "",
            f"**Reset.** The latch holds 1. RESET_B falls at {ASSERT * 1e9:.1f} ns and rises at {RELEASE * 1e9:.1f} ns, "
            f"both while CLK is 1 (open) or both after CLK has fallen at {HELD * 1e9:.1f} ns (hold), with D at 1 or at 0. "
            "The latch must read 0 before the release. After a release in hold it must stay at 0, and after a release in "
            "the open phase it must take D, with each output crossing VDD/2 no more often than that asks.", ""]


def _timing_text(results: dict) -> list:
    lines = ["Close, open and timing", "----------------------", "",
             "All figures are in ps. The data column names the new value's edge. Without skew, at both loads:", ""]
    lines += table(HEADER, timing_rows(results, CORNERS, [("stated", (0, 0.0)), ("uneven", (0, 0.0))]))
    lines += ["With skew, at the uneven load, the worst of the skewed cases of each arrangement, corner and data edge "
              "(the least gaps, and the largest clock-to-q, setup, hold and window), 12 at tt and 4 at ss and ff:", ""]
    rows = []
    for arrangement in ARRANGEMENTS:
        for corner in CORNERS:
            for new in (1, 0):
                try:
                    figure = worst(timing_of(results, arrangement, corner, "uneven", skew, new) for skew in skews_at(corner)[1:])
                except CloseOpenError:
                    rows.append([arrangement, corner, "rise" if new else "fall"] + ["failed"] * 6)
                    continue
                rows.append([arrangement, corner, "rise" if new else "fall", ps(figure["close_gap"]), ps(figure["open_gap"]),
                             ps(figure["clock_to_q"]), ps(figure["setup"]), ps(figure["hold"]), ps(figure["window"])])
    lines += table(["arrangement", "corner", "data"] + HEADER[5:], rows)
    lines += symmetry_text(results)
    lines += ["Every skewed case:", ""]
    rows = []
    for corner in CORNERS:
        rows += timing_rows(results, [corner], [("uneven", skew) for skew in skews_at(corner)[1:]])
    lines += table(HEADER, sorted(rows, key=lambda row: (ARRANGEMENTS.index(row[0]), CORNERS.index(row[1]))))
    return lines


def symmetry(results: dict) -> dict:
    """{figure: the largest difference at tt between the three groups skewed alike}, over arrangements and edges."""
    found = {}
    for arrangement in ARRANGEMENTS:
        for new in (1, 0):
            for shift in sorted({skew[1] for skew in SKEWS[1:]}):
                figures = [timing_of(results, arrangement, "tt", "uneven", (group, shift), new) for group in (1, 2, 3)]
                for key in figures[0]:
                    spread = max(figure[key] for figure in figures) - min(figure[key] for figure in figures)
                    found[key] = max(found.get(key, 0.0), spread)
    return found


NAMES = {"close_gap": "close gap", "open_gap": "open gap", "clock_to_q": "clock-to-q", "setup": "setup", "hold": "hold",
         "window": "window"}


def symmetry_text(results: dict) -> list:
    try:
        found = symmetry(results)
    except CloseOpenError as error:
        return [f"The three groups at tt cannot be compared: {error}.", ""]
    return ["At tt, where each of the three clocks is skewed in turn, the figures of the three groups skewed alike differ "
            "by at most " + ", ".join(f"{ps(value)} ps in {NAMES[key]}" for key, value in found.items()) + ". Clock-to-q "
            "differs most, since the inverting majority gate of the output stage stacks its three inputs in different "
            "places.", ""]


def release_text(release) -> str:
    if not release.cleared:
        return "not cleared"
    if not release.failed:
        return "passes"
    moved = [net for net, count in release.counts.items() if count]
    return f"ends {release.ending}" + (f", {' '.join(moved)} crossed" if moved else "")


def _reset_text(results: dict) -> list:
    lines = ["Reset release", "-------------", "",
             "Each entry gives the outcome of one release. The last column is the highest voltage of any X6 node after the "
             "release in hold with D = 1, the case of finding R18.", ""]
    rows = []
    for arrangement in ARRANGEMENTS + (FIRST,):
        for corner in CORNERS:
            for load in LOADS:
                try:
                    found = {(release.phase, release.data): release for release in releases_of(results, arrangement, corner, load)}
                except CloseOpenError:
                    rows.append([arrangement, corner, load] + ["failed"] * 5)
                    continue
                rows.append([arrangement, corner, load] + [release_text(found[key]) for key in
                                                           (("hold", 1), ("hold", 0), ("open", 1), ("open", 0))]
                            + [f"{found['hold', 1].peak:.3f} V"])
    lines += table(["arrangement", "corner", "load", "hold, D = 1", "hold, D = 0", "open, D = 1", "open, D = 0", "X6 peak"], rows)
    return lines


def _strike_text(results: dict) -> list:
    lines = ["Strikes on the new nodes", "------------------------", "",
             f"The chosen arrangement ({CHOSEN}) at the stated load is struck with {strike.CHARGE * 1e15:.0f} fC, as the "
             "specification's strike, on each node of group 1 that the first schematic's buffer set lacks: "
             + ", ".join(STRUCK) + ". Groups 2 and 3 are rotations of group 1 in the core and are not struck. Each node is "
             "struck from the level that it holds at the strike in the run without one. In hold the latch has closed on "
             f"the stored value at {EDGE * 1e9:.1f} ns, D takes the other value and the strike comes 1 ns later. Across "
             "the close, D holds the stored value and the strike comes at the start of the closing edge. Across the open, "
             "the latch holds the stored value, D takes the other one while it is closed, and the strike comes at the start "
             "of the opening edge. Q is watched from the strike to the end of the run, and must not cross VDD/2 in hold or "
             f"across the close and must cross once across the open. The latch must end at its value "
             f"{strike.RECOVERY * 1e9:.0f} ns after the strike.", ""]
    rows, misses = [], []
    for corner in ("tt", "ss"):
        for timing in TIMINGS:
            for value in (0, 1):
                found = results.get(("strike", corner, timing, value))
                if found is None or isinstance(found, Exception):
                    rows.append([corner, timing, value, "failed", ""])
                    continue
                struck = [outcome for outcome in found if outcome.node]
                bad = [outcome for outcome in struck if outcome.failed]
                misses += [(corner, timing, value, outcome) for outcome in bad]
                rows.append([corner, timing, value, len(struck), len(bad)])
    lines += table(["corner", "timing", "stored", "strikes", "misses"], rows)
    if misses:
        lines += ["Misses:", ""] + [f"- {corner}, {timing}, stored {value}: {outcome.node} struck from {outcome.level} ends "
                                     f"{outcome.ending} with the outputs crossing {outcome.counts} times"
                                     for corner, timing, value, outcome in misses] + [""]
    return lines


def _choice_text(results: dict, transistors: dict) -> list:
    delays = eligible(results)
    lines = ["Choice", "------", "",
             "An arrangement is eligible where its gates are off before its c-elements drive at every close of every case "
             "(a close gap above 0) and every reset release passes. Of those, the one of least clock-to-q over all cases "
             "is chosen, and of two equal, the one of fewer transistors.", ""]
    rows = []
    for arrangement in ARRANGEMENTS:
        try:
            figures = [timing_of(results, arrangement, corner, load, skew, new)
                       for corner in CORNERS for load, skew in clockings(corner) for new in (1, 0)]
            least = ps(min(figure["close_gap"] for figure in figures))
            slowest = ps(max(figure["clock_to_q"] for figure in figures))
        except CloseOpenError:
            least = slowest = "failed"
        rows.append([arrangement, least, slowest, transistors.get(arrangement, "n/a"),
                     "yes" if arrangement in delays else "no"])
    lines += table(["arrangement", "least close gap", "largest clock-to-q", "transistors", "eligible"], rows)
    try:
        chosen = choose(delays, transistors)
    except CloseOpenError as error:
        return lines + [f"{error}.", ""]
    lines += [f"The rule chooses {chosen}."
              + (" cells/osh_qlat.cdl holds it." if chosen == CHOSEN else
                 f" cells/osh_qlat.cdl holds {CHOSEN}, which the rule does not choose."), ""]
    return lines


def _cross_text(saved: dict) -> list:
    lines = ["Cross-checks", "------------", ""]
    cross = saved.get("cross")
    results = saved["results"]
    if not cross:
        return lines + ["The cross-checks were not run.", ""]
    try:
        figures = [timing_of(results, CHOSEN, "tt", "stated", (0, 0.0), new) for new in (1, 0)]
        clock = [results[("timing", CHOSEN, "tt", "stated", (0, 0.0), new)]["clock"]["clock_to_q"] for new in (1, 0)]
    except (CloseOpenError, KeyError, TypeError) as error:
        return lines + [f"The cross-checks cannot be made: {error}.", ""]
    hand, second = cross["hand"], cross["clock"]
    measured = {"close_gap": min(figure["close_gap"] for figure in figures),
                "open_gap": min(figure["open_gap"] for figure in figures)}
    rows = [["close gap", ps(measured["close_gap"]), ps(hand["close_gap"]), "hand estimate from the kit's Liberty",
             "yes" if within(measured["close_gap"], hand["close_gap"]) else "no"],
            ["open gap", ps(measured["open_gap"]), ps(hand["open_gap"]), "hand estimate from the kit's Liberty",
             "yes" if within(measured["open_gap"], hand["open_gap"]) else "no"],
            ["clock-to-q, Q rising", ps(clock[0]), ps(second["rise"]), "benches/qlat_clock.sp by .meas",
             "yes" if within(clock[0], second["rise"]) else "no"],
            ["clock-to-q, Q falling", ps(clock[1]), ps(second["fall"]), "benches/qlat_clock.sp by .meas",
             "yes" if within(clock[1], second["fall"]) else "no"]]
    lines += [f"The figures of the chosen arrangement at tt with the stated load and no skew are set against a second way, "
              f"each within {CROSS_BOUND:.0%}. The hand estimate takes the delay and output transition of "
              "sg13g2_inv_1 and sg13g2_nand2_1 from the kit's typical Liberty (1.2 V, 25 C) stage by stage, from CLK's "
              f"ramp of {RAMP * 1e12:.0f} ps (20 to 80% in {RAMP * 0.6 * 1e12:.0f} ps). Each local clock net carries its "
              "wire, the input of the kit inverter and the gates of the group's two devices that it drives, at the input "
              "capacitance per micron of sg13g2_inv_1. The second clock-to-q bench drives osh_qlat with its joined pins "
              f"from a clock train at tt, made by ``{cross['command']}`` at commit {cross['commit']}.", ""]
    lines += table(["figure", "this study", "second way", "second way from", "within"], rows)
    return lines


ORDER = {"in time": 0, "late": 1, "neither": 2, "unresolved": 2, "pulsed": 3, "kept": 4}


def _finding_text(results: dict) -> list:
    lines = ["Findings", "--------", ""]
    found = []
    for key, value in sorted(results.items(), key=str):
        if key[0] != "timing" or isinstance(value, Exception):
            continue
        _, arrangement, corner, load, skew, new = key
        case = f"{arrangement} at {corner}, {load} load, skew {skew_text(skew)}, {'rising' if new else 'falling'} data"
        points = value["points"]
        bad = [point for point in points if point.kind in ("neither", "unresolved")]
        if bad and arrangement == CHOSEN:
            found.append(f"{case}: the runs at offsets {', '.join(ps(point.offset) for point in bad)} ps end "
                         f"{' or '.join(sorted({point.kind for point in bad}))}, a window of {ps(value['window'].window)} ps.")
        kinds = [ORDER[point.kind] for point in points]
        if any(b < a for a, b in zip(kinds, kinds[1:])):
            found.append(f"{case}: the classes along the offset do not follow in order "
                         f"({', '.join(point.kind for point in points)}).")
        if value["window"].open_intervals:
            found.append(f"{case}: the sweep spent its {SEARCH_RUNS} runs with {value['window'].open_intervals} pairs of "
                         f"neighbouring offsets more than {RESOLUTION * 1e12:.0f} ps apart still differing.")
    if not found:
        found = ["The chosen arrangement has no run that ends neither or unresolved, and every sweep found its classes in order."]
    return lines + [f"- {line}" if not line.startswith("The chosen") else line for line in found] + [""]


# run through the package, so that saved results name the classes of osh.close_open and not of __main__
if __name__ == "__main__":
    from osh import close_open
    sys.exit(close_open.main())
