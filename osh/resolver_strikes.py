import sys
from collections import Counter
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from osh import cdl, measure, qlat, spice, strike
from osh.measure import SETTLED, latest_crossing, settle_time
from osh.qlat import expected
from osh.strike import StrikeError
from osh.study import (INNER, LINK, LOCAL_CLOCK, QDFF_OPTIONS, RAMP, STORAGE_WIRE, StudyError, commit, finished, ns, ps,
                       run_waiting_jobs, save_results, saved_results, study_parser, table, wire)

BENCHES = Path("benches")
CELLS = Path("cells")
WORK = Path("build/resolver_strikes")
REPORT = Path("reports/resolver_strikes.rst")
DECK = "sync2.sp"

# the bench subcircuit is osh_sync2 with each resolver on its own data pin. the cell already names
# its data wires D1 to D3, so the pins are DATA1 to DATA3.
BENCH = "osh_sync2_bench"
PINS = ("DATA1", "DATA2", "DATA3")
DUT = "XDUT"

# clock in seconds. rising edge n starts at FIRST + (n - 1) PERIOD, and every ramp takes RAMP
PERIOD = 5e-9
FIRST = 1e-9

# largest time step. the runs are judged on crossings and end states, not on picoseconds of delay, so
# the step is wider than the resolution benches' 2 ps, and the error control still shortens it at every edge.
STEP = 20e-12

# the strike runs are judged against a reference run on crossings of VDD/2 and end states, so they
# integrate at reltol 1e-4, which halves their time. the split runs keep the resolution bench's 1e-5.
STRIKE_OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6"

# the resolvers of a bit lie at least 10 um apart, so each resolver output carries this wire
RESOLVER_WIRE = 5e-15

# the resolvers take the stored value at WRITE, and the slave passes it to Q at the next edge
WRITE = 2

# the split bench gives the resolvers the split at SPLIT, and they hold it across the master's close at SPLIT + 1
SPLIT = 3
SPLITS = {"old, new, new": (0, 1, 1), "new, old, old": (1, 0, 0)}
GATES = {"with gates": True, "without gates": False}
VALUES = (0, 1)

# in the strike bench the resolvers take changing data at SAMPLE, and Q shows it after SAMPLE + 1
SAMPLE = 4
DATA = {"steady 0": (0, 0), "steady 1": (1, 1), "changing": (0, 1)}
TIMINGS = ("high phase", "falling edge", "low phase", "rising edge")

# a strike across an edge starts LEAD before the edge's middle, so that its current peaks there.
# changing data ramps DATA_LEAD before the sampling edge's middle.
LEAD = 20e-12
DATA_LEAD = 1e-9

RESOLVER_NODES = ("M", "MB", "S", "SB")
LATCHES = {"master": "XMASTER", "slave": "XSLAVE"}
LATCH_OUTPUTS = {"master": ("XDUT.XCORE.L1", "XDUT.XCORE.L2", "XDUT.XCORE.L3"),
                 "slave": ("XDUT.Q1", "XDUT.Q2", "XDUT.Q3")}
WIRES = ("XDUT.D1", "XDUT.D2", "XDUT.D3")
Q = "Q"


class ResolverStrikeError(RuntimeError):
    pass


ERRORS = (ResolverStrikeError, StudyError, StrikeError, spice.SpiceError, cdl.CdlError, measure.MeasureError)


def rising(edge: int) -> float:
    """The middle of rising clock edge number edge."""
    return FIRST + (edge - 1) * PERIOD + RAMP / 2


def falling(edge: int) -> float:
    """The middle of the falling clock edge after rising edge number edge."""
    return rising(edge) + PERIOD / 2


def change(edge: int) -> float:
    """The start of a data ramp in the middle of the low phase before rising edge number edge."""
    return rising(edge) - PERIOD / 4


RELEASE = FIRST + PERIOD / 4
SPLIT_STOP = falling(SPLIT + 1) - RAMP / 2

# the strike runs start at ORIGIN from the state that a prelude run leaves there, 1 ns after the slave
# took the stored value, and end as the slave's open phase after SAMPLE ends
ORIGIN = rising(SAMPLE - 1) + 1e-9
STRIKE_STOP = falling(SAMPLE + 1) - RAMP / 2


def strike_time(timing: str) -> float:
    times = {"high phase": rising(SAMPLE - 1) + PERIOD / 4, "falling edge": falling(SAMPLE - 1) - LEAD,
             "low phase": rising(SAMPLE - 1) + 3 * PERIOD / 4, "rising edge": rising(SAMPLE) - LEAD}
    if timing not in times:
        raise ResolverStrikeError(f"there is no strike timing {timing}")
    return times[timing]


# netlists

def _instances(cell: cdl.Subckt, kind: str) -> list:
    return [instance for instance in cell.instances if instance.cell == kind]


def _pin(cells: dict, instance: cdl.Instance, port: str) -> str:
    return instance.nets[cells[instance.cell].ports.index(port)]


def resolvers(cells: dict, top: str = "osh_sync2") -> dict:
    """{g: resolver instance} of top, g taken from the clock pin CLKg that the resolver takes."""
    found = {}
    for instance in _instances(cells[top], "osh_resolver"):
        clock = _pin(cells, instance, "CLK")
        if clock not in ("CLK1", "CLK2", "CLK3") or int(clock[-1]) in found:
            raise ResolverStrikeError(f"{top}: {instance.name} takes {clock}, and each resolver must take its own of CLK1 to CLK3")
        found[int(clock[-1])] = instance
    if sorted(found) != [1, 2, 3]:
        raise ResolverStrikeError(f"{top} holds {len(found)} resolvers and not three")
    return dict(sorted(found.items()))


def bench_cells(gates: bool, cells_dir: Path = CELLS) -> dict:
    """The cells of osh_sync2 with BENCH beside them: osh_sync2 with resolver g on pin DATAg.

    Without gates, resolver g drives data wire g of the hardened core directly, and the majority gates
    are removed.
    """
    cells = cdl.read(Path(cells_dir) / "osh_sync2.cdl")
    sync2 = cells["osh_sync2"]
    if sync2.ports.count("D") != 1:
        raise ResolverStrikeError("osh_sync2 has no single pin D")
    cores = _instances(sync2, "osh_qdffcore")
    if len(cores) != 1:
        raise ResolverStrikeError(f"osh_sync2 holds {len(cores)} hardened cores and not one")
    found = resolvers(cells)
    group = {instance.name: g for g, instance in found.items()}
    data, output = (cells["osh_resolver"].ports.index(port) for port in ("D", "Q"))
    instances = []
    for instance in sync2.instances:
        if instance.cell == "osh_majority" and not gates:
            continue
        if instance.cell == "osh_resolver":
            g = group[instance.name]
            nets = list(instance.nets)
            if nets[data] != "D":
                raise ResolverStrikeError(f"osh_sync2: {instance.name} takes {nets[data]} and not D")
            nets[data] = PINS[g - 1]
            if not gates:
                nets[output] = _pin(cells, cores[0], f"D{g}")
            instance = replace(instance, nets=nets)
        instances.append(instance)
    bench = cdl.Subckt(BENCH, [pin for port in sync2.ports for pin in (PINS if port == "D" else [port])],
                       list(sync2.devices), instances)
    left = [net for net in cdl.inner_nets(bench) if net == "D"]
    if left:
        raise ResolverStrikeError("osh_sync2 uses D elsewhere than on the resolvers' data pins")
    if not gates:
        outputs = {_pin(cells, instance, "Q") for instance in found.values()}
        still = sorted(outputs & set(cdl.inner_nets(bench)))
        if still:
            raise ResolverStrikeError(f"without the majority gates {' '.join(still)} still reach another part")
    return {**cells, BENCH: bench}


def resolver_outputs(cells: dict) -> set:
    return {_pin(cells, instance, "Q") for instance in resolvers(cells, BENCH).values()}


def loads(cells: dict):
    """wire(cell, net) of osh.cdl.spice: RESOLVER_WIRE on each resolver output, and otherwise osh.study.wire."""
    outputs = resolver_outputs(cells)

    def loaded(cell: str, net: str) -> float:
        if cell == BENCH and net in outputs:
            return RESOLVER_WIRE
        return wire(cell, net)

    return loaded


def netlist(cells: dict) -> str:
    return cdl.spice(cells, BENCH, loads(cells))


def flat_nets(cells: dict, top: str = BENCH, prefix: str = DUT) -> set:
    """The flat name of every inner net below an instance prefix of top, in upper case as ngspice compares them."""
    found = set()

    def visit(name, path):
        cell = cells[name]
        found.update(f"{path}.{net}".upper() for net in cdl.inner_nets(cell))
        for instance in cell.instances:
            visit(instance.cell, f"{path}.{instance.name}")

    cdl.used(cells, top)
    visit(top, prefix)
    return found


def check_nets(cells: dict, nets) -> None:
    """Fail on any net that is neither Q nor a net of the bench, which ngspice would take as a new node."""
    known = flat_nets(cells)
    missing = [net for net in nets if net != Q and net.upper() not in known]
    if missing:
        raise ResolverStrikeError(f"the netlist of {BENCH} has no net {' '.join(missing)}")


def storage(latch: str) -> dict:
    """{flat name: short name} of the 42 storage nodes of one hardened latch."""
    return dict(zip(qlat.storage(f"{DUT}.XCORE.{LATCHES[latch]}."), qlat.storage_names()))


def pattern(latch: str, value: int) -> dict:
    levels = expected(value)
    return {net: levels[short] for net, short in storage(latch).items()}


STORAGE = tuple(net for latch in LATCHES for net in storage(latch))


def strike_nodes(cells: dict) -> tuple:
    """Each resolver's M, MB, S and SB and each majority gate output, as flat names."""
    nodes = [f"{DUT}.{instance.name}.{net}" for instance in resolvers(cells).values() for net in RESOLVER_NODES]
    return tuple(nodes + [f"{DUT}.{_pin(cells, instance, 'Y')}" for instance in _instances(cells["osh_sync2"], "osh_majority")])


# stimulus

def _pwl(vdd: float, first: int, changes, origin: float = 0.0) -> str:
    """A source that starts at level first and ramps to each (start, level) in turn, on the time base of a run
    that starts at origin."""
    level, points = first, [(0.0, first * vdd)]
    for at, value in changes:
        if at < origin < at + RAMP:
            raise ResolverStrikeError(f"a ramp at {at!r} s spans the start of the run")
        if at + RAMP <= origin:
            level, points = value, [(0.0, value * vdd)]
            continue
        points += [(at - origin, level * vdd), (at + RAMP - origin, value * vdd)]
        level = value
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise ResolverStrikeError("the changes of a source overlap")
    return "PWL(" + " ".join(f"{t!r} {v!r}" for t, v in points) + ")"


def _clock(stop: float) -> list:
    changes, edge = [], 1
    while rising(edge) - RAMP / 2 < stop:
        changes += [(rising(edge) - RAMP / 2, 1), (falling(edge) - RAMP / 2, 0)]
        edge += 1
    return changes


def _common(vdd: float, stop: float, origin: float) -> list:
    return [f"VCLK CLK VSS {_pwl(vdd, 0, _clock(stop), origin)}",
            f"VRESET RESET_B VSS {_pwl(vdd, 0, [(RELEASE, 1)], origin)}"]


def _analysis(stop: float, nets, origin: float = 0.0, keep: bool = False, options: str = QDFF_OPTIONS) -> list:
    saved = " ".join(f"v({net})" for net in nets)
    length = stop - origin
    return [options, f".tran {STEP!r} {length!r} 0 {STEP!r}", ".control", "run", "set wr_singlescale",
            f"wrdata out.txt {saved}", *(["wrnodev state.sp"] if keep else []), ".endc"]


def split_levels(value: int, split: str) -> tuple:
    return tuple(value ^ new for new in SPLITS[split])


def split_stimulus(vdd: float, value: int, split: str, nets) -> str:
    """Reset, write value with every resolver at it, then give resolver g its level of the split before SPLIT."""
    lines = _common(vdd, SPLIT_STOP, 0.0)
    for pin, level in zip(PINS, split_levels(value, split)):
        lines.append(f"V{pin} {pin} VSS {_pwl(vdd, 0, [(change(WRITE), value), (change(SPLIT), level)])}")
    return "\n".join(lines + _analysis(SPLIT_STOP, nets)) + "\n"


def strike_stimulus(vdd: float, data: str, nets, struck: tuple = None, prelude: bool = False) -> str:
    """Reset, write the first value of data, and change it before SAMPLE where data changes.

    The prelude runs from 0 to ORIGIN and keeps its last state in state.sp. The reference and the struck
    runs start from that state at ORIGIN. struck is (node, level, start) of a strike, or None. The three
    data pins are joined, so the bench is osh_sync2 as it is.
    """
    before, after = DATA[data]
    changes = [(change(WRITE), before)] + ([(rising(SAMPLE) - DATA_LEAD, after)] if after != before else [])
    stop, origin = (ORIGIN, 0.0) if prelude else (STRIKE_STOP, ORIGIN)
    lines = _common(vdd, stop, origin) + [f"VDATA1 DATA1 VSS {_pwl(vdd, 0, changes, origin)}",
                                          "VDATA2 DATA2 DATA1 0", "VDATA3 DATA3 DATA1 0"]
    if not prelude:
        lines.append(".include state.sp")
    if struck is not None:
        node, level, at = struck
        lines.append(strike.source("strike", node, level, at - origin).rstrip())
    return "\n".join(lines + _analysis(stop, nets, origin, keep=prelude, options=STRIKE_OPTIONS)) + "\n"


# runs

def waves(path: Path, nets, length: float, origin: float = 0.0) -> tuple:
    """(time, {net: volts}) of a run's wave file, which must run for length; times count from origin."""
    columns = spice.read_columns(path, len(nets))
    if columns[0][-1] < length * (1 - 1e-9):
        raise ResolverStrikeError(f"{path} ends at {columns[0][-1]!r} s and not at {length!r} s")
    return columns[0] + origin, dict(zip(nets, columns[1:]))


def simulate(folder: Path, corner, text: str, stimulus: str, nets, stop: float, origin: float = 0.0,
             start: str = None, benches_dir: Path = BENCHES) -> tuple:
    """Run the deck with this netlist and stimulus in folder. start is the state that a run from origin
    starts in, as ngspice's .ic lines."""
    deck = Path(benches_dir) / DECK
    if not deck.is_file():
        raise ResolverStrikeError(f"{deck}: there is no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.sp").write_text(text)
    (folder / "stimulus.sp").write_text(stimulus)
    if start is not None:
        (folder / "state.sp").write_text(start)
    out = folder / "out.txt"
    out.unlink(missing_ok=True)
    spice.run(folder, corner, f".param vdd={corner.vdd!r}\n{deck.read_text()}", "run")
    return waves(out, nets, stop - origin, origin)


def kept_state(folder: Path) -> str:
    """The .ic lines that the prelude in folder wrote at its end."""
    path = Path(folder) / "state.sp"
    if not path.is_file():
        raise ResolverStrikeError(f"ngspice wrote no {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not all(line.startswith(".ic v(") for line in lines):
        raise ResolverStrikeError(f"{path} holds a line that is no .ic of a node voltage")
    return "\n".join(lines) + "\n"


def _needs(waves_of: dict, nets) -> None:
    missing = [net for net in nets if net not in waves_of]
    if missing:
        raise ResolverStrikeError(f"the run holds no wave of {' '.join(missing)}")


def crossings(time, volts, vdd: float, start: float) -> tuple:
    """((time, 'rising' or 'falling'), ...) of every crossing of VDD/2 at or after start, in order."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    inside = time >= start
    found = [(float(at), direction) for direction, up in (("rising", True), ("falling", False))
             for at in measure.crossings(time[inside], volts[inside], vdd / 2, up)]
    return tuple(sorted(found))


def pulses(found: tuple) -> tuple:
    """(start, width) of each pulse: each pair of crossings that takes a wave away and back."""
    return tuple((found[k][0], found[k + 1][0] - found[k][0]) for k in range(0, len(found) - 1, 2))


def end_state(time, waves_of: dict, nets, vdd: float) -> dict:
    """{net: the rail it ends at, or None where it ends outside both bands}."""
    _needs(waves_of, nets)
    return {net: settle_time(time, waves_of[net], vdd)[0] for net in nets}


def latch_end(state: dict, latch: str, value: int) -> str:
    """'old' or 'new' against stored value, 'neither', or 'unresolved' where a node ended outside both bands."""
    nets = storage(latch)
    if any(state[net] is None for net in nets):
        return "unresolved"
    for name, held in (("old", value), ("new", 1 - value)):
        if all(state[net] == level for net, level in pattern(latch, held).items()):
            return name
    return "neither"


def voltage_at(time, volts, at: float) -> float:
    return float(np.interp(at, time, volts))


def level_at(time, volts, at: float, vdd: float, node: str) -> int:
    """The side of VDD/2 that a node is on at time at. A node within SETTLED of the supply from VDD/2 is
    switching, and a strike on it has no polarity."""
    volts = voltage_at(time, volts, at)
    if abs(volts - vdd / 2) < SETTLED * vdd:
        raise ResolverStrikeError(f"{node} is at {volts:.3f} V at {at!r} s, near VDD/2, so a strike there has no polarity")
    return int(volts > vdd / 2)


@dataclass
class Split:
    """One run of the split bench. Times are in seconds, and the crossings are those from the master's opening on."""
    corner: str
    value: int
    split: str
    gates: str
    ends: dict
    last: dict
    crossings: tuple

    @property
    def pulses(self) -> tuple:
        return pulses(self.crossings)

    @property
    def findings(self) -> list:
        found = [f"a pulse on Q of {width * 1e12:.0f} ps from {at * 1e9:.3f} ns" for at, width in self.pulses]
        found += [f"the {latch} ends {end}" for latch, end in self.ends.items() if end in ("neither", "unresolved")]
        return found


def judge_split(time, waves_of: dict, vdd: float, value: int, split: str, gates: bool) -> dict:
    """End state of each latch, last crossings of Q1 to Q3 of both latches, and Q's crossings, from the master's opening."""
    outputs = [net for latch in LATCHES for net in LATCH_OUTPUTS[latch]]
    _needs(waves_of, [Q, *WIRES, *outputs])
    levels = split_levels(value, split)
    wanted = (int(sum(levels) >= 2),) * 3 if gates else levels
    close = rising(SPLIT + 1)
    held = tuple(level_at(time, waves_of[net], close, vdd, net) for net in WIRES)
    if held != wanted:
        raise ResolverStrikeError(f"the data wires carry {held} at the master's close and not {wanted}")
    state = end_state(time, waves_of, STORAGE, vdd)
    opening = falling(SPLIT)
    inside = np.asarray(time) >= opening
    last = {net: latest_crossing(np.asarray(time)[inside], np.asarray(waves_of[net])[inside], vdd / 2)
            for net in outputs}
    return {"ends": {latch: latch_end(state, latch, value) for latch in LATCHES}, "last": last,
            "crossings": crossings(time, waves_of[Q], vdd, opening)}


def split_run(corner, value: int, split: str, gates: str, folder: Path, cells_dir: Path = CELLS) -> Split:
    cells = bench_cells(GATES[gates], cells_dir)
    nets = (Q, *LATCH_OUTPUTS["master"], *LATCH_OUTPUTS["slave"], *WIRES, *STORAGE)
    check_nets(cells, nets)
    time, found = simulate(folder, corner, netlist(cells), split_stimulus(corner.vdd, value, split, nets), nets, SPLIT_STOP)
    return Split(corner.name, value, split, gates, **judge_split(time, found, corner.vdd, value, split, GATES[gates]))


@dataclass
class Reference:
    """The unstruck run of one data case: each node's level and voltage at each strike start, Q's crossings
    from each start, the end state of the 84 storage nodes, and the state at ORIGIN that the runs start from."""
    corner: str
    data: str
    levels: dict
    volts: dict
    counts: dict
    state: dict
    start: str


def judge_reference(time, waves_of: dict, vdd: float, data: str, nodes) -> dict:
    """The reference's levels, counts and end state. A reference that does not end at its data's last value,
    or whose Q does not cross once where data changes and never where it is steady, can't judge a strike."""
    _needs(waves_of, [Q, *nodes])
    before, after = DATA[data]
    state = end_state(time, waves_of, STORAGE, vdd)
    wrong = [latch for latch in LATCHES if latch_end(state, latch, after) != "old"]
    if wrong:
        raise ResolverStrikeError(f"the reference run of {data} data does not end at {after} in the {' and '.join(wrong)}")
    levels, volts, counts = {}, {}, {}
    for timing in TIMINGS:
        at = strike_time(timing)
        levels[timing] = {node: level_at(time, waves_of[node], at, vdd, node) for node in nodes}
        volts[timing] = {node: voltage_at(time, waves_of[node], at) for node in nodes}
        counts[timing] = strike.crossing_count(time, waves_of[Q], vdd, at)
        if counts[timing] != int(before != after):
            raise ResolverStrikeError(f"in the reference run of {data} data Q crosses VDD/2 {counts[timing]} times "
                                      f"after the {timing} strike's start")
    return {"levels": levels, "volts": volts, "counts": counts, "state": state}


@dataclass
class Strike:
    """One struck run, judged against its reference. volts is the node's voltage at the strike's start in the
    reference. Crossing times are in seconds."""
    corner: str
    data: str
    timing: str
    node: str
    level: int
    volts: float
    at: float
    crossings: tuple
    expected: int
    changed: tuple

    @property
    def failed(self) -> bool:
        return len(self.crossings) != self.expected or bool(self.changed)


def judge_strike(time, waves_of: dict, vdd: float, at: float, expected_count: int, reference_state: dict) -> dict:
    """Q's crossings from the strike's start, and the storage nodes whose end differs from the reference's."""
    _needs(waves_of, [Q, *reference_state])
    count = strike.crossing_count(time, waves_of[Q], vdd, at)
    found = crossings(time, waves_of[Q], vdd, at)
    if count != len(found):
        raise ResolverStrikeError(f"Q's crossings were counted as {count} and as {len(found)}")
    state = end_state(time, waves_of, list(reference_state), vdd)
    changed = tuple(net for net, rail in reference_state.items() if state[net] != rail)
    return {"crossings": found, "expected": expected_count, "changed": changed}


def _strike_nets(cells: dict) -> tuple:
    return (Q, *strike_nodes(cells), *STORAGE)


def judge_prelude(time, waves_of: dict, vdd: float, data: str) -> None:
    """A prelude must leave every storage node of both latches and Q on the side of VDD/2 of the first value
    of its data.

    It is judged by sides and not by the 10% bands, because at ss the slave's X6 nodes are still at 89% of the
    supply when the prelude ends, 1 ns after the edge that wrote them. The reference run from its state is
    judged by the bands at its end.
    """
    before = DATA[data][0]
    _needs(waves_of, (Q, *STORAGE))
    wanted = {net: level for latch in LATCHES for net, level in pattern(latch, before).items()} | {Q: before}
    wrong = [net for net, level in wanted.items() if int(float(waves_of[net][-1]) > vdd / 2) != level]
    if wrong:
        raise ResolverStrikeError(f"the prelude of {data} data leaves {' '.join(wrong[:6])}"
                                  f"{' and more' if len(wrong) > 6 else ''} on the wrong side of VDD/2")


def reference_run(corner, data: str, folder: Path, cells_dir: Path = CELLS) -> Reference:
    """The prelude from reset to ORIGIN, and the unstruck run from its state."""
    cells = bench_cells(True, cells_dir)
    nets = _strike_nets(cells)
    check_nets(cells, nets)
    text = netlist(cells)
    time, found = simulate(Path(folder) / "prelude", corner, text, strike_stimulus(corner.vdd, data, nets, prelude=True),
                           nets, ORIGIN)
    judge_prelude(time, found, corner.vdd, data)
    start = kept_state(Path(folder) / "prelude")
    time, found = simulate(folder, corner, text, strike_stimulus(corner.vdd, data, nets), nets, STRIKE_STOP, ORIGIN, start)
    return Reference(corner.name, data, start=start, **judge_reference(time, found, corner.vdd, data, strike_nodes(cells)))


def strike_run(corner, data: str, timing: str, node: str, reference, folder: Path, cells_dir: Path = CELLS) -> Strike:
    if isinstance(reference, Exception):
        raise ResolverStrikeError(f"the reference run of {data} data at {corner.name} failed: {reference}")
    cells = bench_cells(True, cells_dir)
    nets = _strike_nets(cells)
    check_nets(cells, nets)
    if node not in reference.levels[timing]:
        raise ResolverStrikeError(f"the reference run holds no level of {node}")
    at, level = strike_time(timing), reference.levels[timing][node]
    stimulus = strike_stimulus(corner.vdd, data, nets, (node, level, at))
    time, found = simulate(folder, corner, netlist(cells), stimulus, nets, STRIKE_STOP, ORIGIN, reference.start)
    return Strike(corner.name, data, timing, node, level, reference.volts[timing][node], at,
                  **judge_strike(time, found, corner.vdd, at, reference.counts[timing], reference.state))


# jobs

def _slug(text: str) -> str:
    return text.replace(",", "").replace(" ", "_").replace(".", "_")


def jobs(corners, nodes) -> list:
    """(key, function) of every job, in the order they start.

    The longest come first. These are the reference runs with their preludes, for which the strikes
    wait, then the split runs, which start from reset, and then the strikes.
    """
    found = []
    for corner in corners:
        for data in DATA:
            found.append((("reference", corner.name, data),
                           lambda wait, c=corner, d=data: reference_run(c, d, WORK / "reference" / c.name / _slug(d))))
    for corner in corners:
        for gates in GATES:
            for value in VALUES:
                for split in SPLITS:
                    folder = WORK / "split" / corner.name / _slug(gates) / str(value) / _slug(split)
                    found.append((("split", corner.name, gates, value, split),
                                   lambda wait, c=corner, v=value, s=split, g=gates, f=folder: split_run(c, v, s, g, f)))
    for corner in corners:
        for data in DATA:
            for timing in TIMINGS:
                for node in nodes:
                    folder = WORK / "strike" / corner.name / _slug(data) / _slug(timing) / _slug(node)
                    found.append((("strike", corner.name, data, timing, node),
                                   lambda wait, c=corner, d=data, t=timing, n=node, f=folder:
                                   strike_run(c, d, t, n, wait(("reference", c.name, d)), f)))
    return found


def key_text(key) -> str:
    return " ".join(map(str, key))


def run_jobs(work, workers: int) -> dict:
    """Every job's result, or the error that stopped it. function(wait) of a job may call wait(key) for the
    result of a job listed before it, which has started by then."""
    return run_waiting_jobs(work, workers, ERRORS, ResolverStrikeError)


# report

def _timeline() -> list:
    rows = [("rising edge 1", ns(rising(1)), "the resolvers take D = 0 while RESET_B1 to RESET_B3 are low"),
            ("RESET_B released", ns(RELEASE + RAMP / 2), "D and every data wire are 0"),
            ("data ramp", ns(change(WRITE) + RAMP / 2), "D takes the stored value"),
            (f"rising edge {WRITE}", ns(rising(WRITE)), "the resolvers take the stored value"),
            (f"falling edge {WRITE}", ns(falling(WRITE)), "the master takes the stored value"),
            (f"rising edge {WRITE + 1}", ns(rising(WRITE + 1)), "the slave passes it to Q")]
    return table(("event", "time (ns)", "what happens"), rows)


def _benches_text(saved) -> list:
    return ["Benches", "-------", "",
            f"Both benches run {BENCH}, which is derived from osh_sync2 in ``cells/osh_sync2.cdl`` by osh.resolver_strikes "
            "and written by osh.cdl. In it resolver g, the one on CLKg, takes its data from its own pin DATAg, because the "
            "cell's D1 to D3 already name the data wires of the hardened core. In the form with gates the majority gates "
            "are as the cell has them. In the form without gates, resolver g drives data wire g directly and the "
            "majority gates are removed. The strike bench joins DATA1 to DATA3 with 0 V sources, so it runs osh_sync2 "
            "as it is. CLK1 to CLK3 take one clock and RESET_B1 to RESET_B3 one reset.", "",
            f"Each resolver output carries {RESOLVER_WIRE * 1e15:.0f} fF of wire, since the resolvers of a bit lie at "
            f"least 10 um apart. Every other inner net carries the loads of the resolution benches: "
            f"{INNER * 1e15:g} fF on each net inside a leaf part, {LOCAL_CLOCK * 1e15:g} fF on each "
            f"local clock, {STORAGE_WIRE * 1e15:g} fF on each X6 and N node and {LINK * 1e15:g} fF "
            "on each link between master and slave. Q carries 5 fF.", "",
            f"The clock period is {PERIOD * 1e9:g} ns with a 50% duty cycle, and every clock, reset and data ramp takes "
            f"{RAMP * 1e12:.0f} ps. The resolvers sample on the rising edge, the hardened master is open while CLK = 0 "
            "and its slave while CLK = 1. Both benches start from a defined state as follows. Times are those of the "
            "middle of each ramp.", "",
            *_timeline(),
            "A node has settled when it lies within "
            f"{SETTLED:.0%} of the supply from a rail at the end of the run, and a hardened latch ends at the old value, "
            "at the new value, in a settled state that is neither, or unresolved where one of its 42 nodes has not "
            "settled. Crossings are those of VDD/2. ngspice integrates with gear and a largest step of "
            f"{STEP * 1e12:g} ps, one thread a run, at reltol 1e-5 and vntol 1e-7 in the split bench and at reltol 1e-4 "
            "and vntol 1e-6 in the strike bench, whose runs are judged against a reference run made the same way.", ""]


def _split_rows(results, corners):
    ends, crossing_rows, findings, missing = [], [], [], 0
    close = rising(SPLIT + 1)
    for corner in corners:
        for gates in GATES:
            for value in VALUES:
                for split in SPLITS:
                    run = results.get(("split", corner, gates, value, split))
                    where = (corner, value, split, gates)
                    if run is None or isinstance(run, Exception):
                        ends.append((*where, "not run" if run is None else "failed", "", "", ""))
                        missing += 1
                        continue
                    times = ", ".join(f"{ps(at - close, 0, 'none')} {direction}" for at, direction in run.crossings) or "none"
                    widths = ", ".join(ps(width, 0, "none") for _, width in run.pulses) or "none"
                    ends.append((*where, run.ends["master"], run.ends["slave"], times, widths))
                    crossing_rows.append((*where, *(ps(run.last[net] - close, 0, "none") for latch in LATCHES
                                                    for net in LATCH_OUTPUTS[latch])))
                    findings += [f"{corner}, stored {value}, {split}, {gates}: {finding}." for finding in run.findings]
    return ends, crossing_rows, findings, missing


def _split_text(results, corners) -> list:
    ends, crossing_rows, findings, missing = _split_rows(results, corners)
    lines = ["Split bench", "-----------", "",
             f"The resolvers take the split at rising edge {SPLIT} ({ns(rising(SPLIT))} ns), from data that ramps in the "
             f"low phase before it. Their data stay split, so they take the same values again at rising edge {SPLIT + 1} "
             f"({ns(rising(SPLIT + 1))} ns), where the master closes. The master is open with the split from "
             f"{ns(falling(SPLIT))} ns, and the run ends as the following phase ends, at {ns(SPLIT_STOP)} ns. In "
             "old, new, new resolver 1 holds the stored value and resolvers 2 and 3 its complement, and in new, old, old "
             "the reverse. With the gates every data wire carries the majority of the three, and without them the "
             "wires carry the split. The bench checks the wires' levels at the close and fails a run where they are "
             "not those.", "",
             "The end states are judged at the end of the run. Crossings of Q and of Q1 to Q3 are counted from the "
             "master's opening and given in ps from the middle of the close. A pulse is a crossing of Q followed by one "
             "back.", "",
             *table(("corner", "stored", "split", "gates", "master", "slave", "crossings of Q (ps)", "pulse (ps)"), ends),
             "The last crossing of each of Q1 to Q3, in ps from the close.", "",
             *table(("corner", "stored", "split", "gates", "master Q1", "master Q2", "master Q3",
                     "slave Q1", "slave Q2", "slave Q3"), crossing_rows)]
    if findings:
        lines += ["Findings of the split bench:", "", *(f"- {finding}" for finding in findings), ""]
    else:
        lines += ["No run of the split bench that was judged gave a pulse on Q or an end state that is neither value "
                  "or unresolved.", ""]
    if missing:
        lines += [f"{missing} runs of the split bench were not judged, and the table names them.", ""]
    return lines


def _strike_counts(results, corners, nodes):
    orders = {"node": list(nodes), "timing": list(TIMINGS), "data": list(DATA), "corner": list(corners)}
    counts = {dimension: Counter() for dimension in orders}
    failures, unjudged = [], 0
    for key, result in results.items():
        if key[0] != "strike":
            continue
        _, corner, data, timing, node = key
        outcome = "not judged" if isinstance(result, Exception) else "failed" if result.failed else "passed"
        for dimension, value in zip(orders, (node, timing, data, corner)):
            counts[dimension][value, outcome] += 1
            counts[dimension][value, "runs"] += 1
        failures += [result] if outcome == "failed" else []
        unjudged += outcome == "not judged"
    return orders, counts, failures, unjudged


def _failure_line(run: Strike) -> str:
    text = (f"- {run.node} at {run.level}, {run.timing}, {run.data} data, {run.corner}: Q crossed VDD/2 "
            f"{len(run.crossings)} times from the strike against {run.expected} in the reference")
    if run.crossings:
        text += " (" + ", ".join(f"{ns(at)} ns {direction}" for at, direction in run.crossings) + ")"
    if run.changed:
        text += f", and {len(run.changed)} storage nodes ended at other levels than in the reference, " + ", ".join(run.changed[:6])
        text += " and more" if len(run.changed) > 6 else ""
    return text + "."


def _strike_text(results, corners, nodes) -> list:
    orders, counts, failures, unjudged = _strike_counts(results, corners, nodes)
    times = ", ".join(f"{timing} at {ns(strike_time(timing))} ns" for timing in TIMINGS)
    lines = ["Strike bench", "------------", "",
             f"Each strike carries {strike.CHARGE * 1e15:.0f} fC as a double exponential with time constants of "
             f"{strike.RISE * 1e12:.0f} ps and {strike.FALL * 1e12:.0f} ps, between the node and the rail of its off "
             "transistor. The node's level, and so the strike's polarity, is taken at the strike's start from the "
             "reference run of the same data and corner, which is the same run without the strike. The struck nodes are "
             "M, MB, S and SB of each resolver and each majority gate output, which are the data wires D1 to D3 of the "
             f"hardened core. These are {len(nodes)} nodes.", "",
             f"Each data case has a prelude run at each corner, from reset to {ns(ORIGIN)} ns, 1 ns after the slave took "
             "the first value of the data. ngspice writes the voltage of every node at its end, and the reference and "
             "every struck run start from that state, so that they differ only by the strike.", "",
             f"The strikes fall around rising edge {SAMPLE} ({ns(rising(SAMPLE))} ns), where the resolvers take D: {times}. "
             "A phase strike starts in the middle of its phase, and an edge strike starts "
             f"{LEAD * 1e12:.0f} ps before the edge's middle, so that its current peaks near the middle. Steady data stay "
             f"at 0 or 1 from the write on. Changing data are written as 0 and ramp to 1 at {DATA_LEAD * 1e9:g} ns "
             f"before rising edge {SAMPLE}, after every strike but the one across that edge, so that the resolvers take "
             f"the new value at the edge at or after each strike. The run ends at {ns(STRIKE_STOP)} ns, after the master's "
             f"open phase from {ns(falling(SAMPLE))} ns and the slave's from {ns(rising(SAMPLE + 1))} ns.", "",
             "A case fails when Q crosses VDD/2 a different number of times from the strike's start than in the "
             "reference, or when any of the 84 storage nodes of the hardened stage ends at another rail than in the "
             "reference or unsettled. A reference must end at its data's last value, and its Q must cross once from "
             "each strike start where the data change and never where they are steady. A run that can't be judged "
             "is not counted as passed.", ""]
    for dimension, title in (("node", "struck node"), ("timing", "timing"), ("data", "data"), ("corner", "corner")):
        values = orders[dimension]
        rows = [(value, counts[dimension][value, "runs"], counts[dimension][value, "failed"],
                 counts[dimension][value, "not judged"]) for value in values]
        lines += table((title, "runs", "failed", "not judged"), rows)
    if failures:
        lines += ["Every strike that failed:", "", *map(_failure_line, sorted(failures, key=lambda run: (
            run.corner, run.data, run.timing, run.node))), ""]
    else:
        lines += ["No strike that was judged failed." + (f" {unjudged} strikes were not judged." if unjudged else ""), ""]
    off_rail = [run for run in results.values() if isinstance(run, Strike) and off_rail_volts(run)]
    if off_rail:
        lines += ["These strikes started on a node that was more than "
                  f"{SETTLED:.0%} of the supply from its rail in the reference, and took their polarity from its side "
                  "of VDD/2:", "", *(f"- {run.node} at {run.volts:.3f} V, {run.timing}, {run.data} data, {run.corner}."
                                     for run in sorted(off_rail, key=lambda run: (run.corner, run.data, run.timing, run.node))), ""]
    return lines


def off_rail_volts(run: Strike) -> bool:
    vdd = {corner.name: corner.vdd for corner in spice.corners()}[run.corner]
    return abs(run.volts - run.level * vdd) > SETTLED * vdd


def _not_run_text(corners) -> list:
    extra = 3 * len(TIMINGS) * len(DATA) * len(corners)
    return ["Not run", "-------", "",
            "The benches run on the schematic with the wire loads above, not on an extracted netlist. Changing data are "
            "run from 0 to 1 only. The resolver outputs R1 to R3 are not struck, because a strike on S or SB of a "
            f"resolver already moves its output, and they would add {extra} runs. The clock and reset "
            "wires are not struck here, and the three clock and reset pins always switch together. The split bench "
            "holds the split through the master's open phase and its close, and does not run a split that lasts a "
            "single resolver edge.", ""]


def report(saved: dict) -> str:
    results, corners = saved["results"], [corner.name for corner in spice.corners()]
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}
    nodes = saved["nodes"]
    counts = Counter(key[0] for key in results)
    planned = Counter(key[0] for key, _ in jobs(spice.corners(), nodes))
    lines = [".. generated by make resolver-strikes (python -m osh.resolver_strikes); edit the generator, not this file", "",
             "Splits and strikes of the resolver stage", "========================================", "",
             f"The runs below were made by ``{saved['command']}`` at commit {saved['commit']}, on the CDL of that commit "
             f"with the kit's device models at {' and '.join(corners)}. They are {counts['split']} of the "
             f"{planned['split']} runs of the split bench, {counts['reference']} of the {planned['reference']} reference "
             f"runs with their preludes, and {counts['strike']} of the {planned['strike']} struck runs. Each ngspice run "
             "used one thread."
             + (f" This report was made from those runs by ``{saved['report'][1]}`` at commit {saved['report'][0]}."
                if saved.get("report") else ""), ""]
    if failed:
        lines += ["Runs that failed", "----------------", "",
                  *(f"- {key_text(key)}: {error}" for key, error in sorted(failed.items(), key=lambda item: key_text(item[0]))), ""]
    lines += _benches_text(saved)
    lines += _split_text(results, corners)
    lines += _strike_text(results, corners, nodes)
    lines += _not_run_text(corners)
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None) -> int:
    parser = study_parser("split and strike benches of the resolver stage of osh_sync2", "make resolver-strikes",
                          WORK, REPORT)
    args = parser.parse_args(argv)
    try:
        if args.report_only:
            saved = saved_results(args.results)
            saved["report"] = (commit(), "python -m osh.resolver_strikes --report-only")
        else:
            nodes = strike_nodes(bench_cells(True))
            saved = {"commit": commit(), "command": args.command, "nodes": nodes,
                     "results": run_jobs(jobs(spice.corners(), nodes), args.workers)}
            save_results(args.results, saved)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report(saved))
    except ERRORS as error:
        print(f"resolver_strikes: {error}", file=sys.stderr)
        return 1
    return finished("resolver_strikes", args.report, saved["results"], key_text)


# run through the package, so that saved results name the classes of osh.resolver_strikes and not of __main__
if __name__ == "__main__":
    from osh import resolver_strikes
    sys.exit(resolver_strikes.main())
