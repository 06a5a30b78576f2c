import math
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from osh import cdl, measure, spice
from osh.measure import SETTLED, end_state, latest_crossing
from osh.qlat import DFRBP_STORAGE, qdff_storage
from osh.study import (QDFF_OPTIONS, RAMP, StudyError, commit, finished, kit_subckt, ps, run_jobs, save_results, saved_results,
                       study_parser, table, wire)

BENCHES = Path("benches")
CELLS = Path("cells")
WORK = Path("build/resolution")
REPORT = Path("reports/resolution.rst")

# stimulus, in seconds
BRACKET = (-150e-12, 250e-12)
STEPS = 45
DECADES = tuple(range(0, -10, -1))
MOST_STEP = 2e-12

# the hardened flop runs for about a minute, so its search stops near 1e-6 ps
QDFF_STEPS = 29
QDFF_DECADES = tuple(range(0, -6, -1))

# the plain flops are fitted down to 1e-9 ps from the balance point, which needs reltol 1e-6: at 1e-5 the
# runs lost their order near 1e-3 ps. osh_qdff is not fitted, and a run of it takes minutes at 1e-5.
OPTIONS = ".option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-8 chgtol=1e-17"

# a run that has not settled at its end is repeated this many times, each twice as long
LONGER = 2

# tau is fitted only on a run of at least FIT_LEAST decades whose steps each lie within
# FIT_SPREAD of the run's median step
FIT_SPREAD = 0.15
FIT_LEAST = 4

# a step of less than this a decade is below the resolution of the runs, so it ends a run
FIT_LEAST_STEP = 1e-12

# the second way: the master pair started from its balanced state, held off it by these voltages
GROWTH_OFFSETS = (1e-3, 1e-6)
GROWTH_STEPS = 40
SECOND_WAY = 0.2

# setup is the data-to-clock offset at which clock-to-q is this much above its value at the reference offset
PUSHOUT = 0.1
SETUP_STEPS = 12
SETUP_LEAST = 0.0

SECONDS_PER_YEAR = 365.25 * 24 * 3600

# clock and data rates of the mean time between failures, in hertz; data rates count transitions
RATES = ((400e6, 100e6), (200e6, 50e6), (100e6, 10e6))
BITS = 8
RESOLVERS_PER_BIT = 3


class ResolutionError(RuntimeError):
    pass


ERRORS = (ResolutionError, StudyError, spice.SpiceError, cdl.CdlError, measure.MeasureError)


@dataclass(frozen=True)
class Bench:
    """One device under test: its deck, the nets it is judged on and its clocking."""
    name: str
    deck: str
    outputs: tuple
    storage: tuple
    first: float
    edge: float
    stop: float
    netlist: str = ""
    pair: tuple = ()
    steps: int = STEPS
    decades: tuple = DECADES
    reference: float = 400e-12
    options: str = OPTIONS


@dataclass
class Run:
    offset: float
    outcome: str
    resolved: float = math.nan
    crossings: dict = field(default_factory=dict)
    unsettled: tuple = ()


def resolver_netlist(widths: dict = None, cells_dir: Path = CELLS) -> str:
    """osh_resolver and osh_majority from the CDL, with the named devices of osh_resolver at other widths."""
    widths = widths or {}
    cells = cdl.read(Path(cells_dir) / "osh_resolver.cdl")
    resolver = cells["osh_resolver"]
    if unknown := sorted(set(widths) - {device.name for device in resolver.devices}):
        raise ResolutionError(f"osh_resolver has no device {' '.join(unknown)}")
    resolver = replace(resolver, devices=[replace(device, params={**device.params, "w": widths.get(device.name, device.params["w"])})
                                          for device in resolver.devices])
    cells = {**cells, "osh_resolver": resolver}
    return cdl.spice(cells, ["osh_resolver", "osh_majority"], wire)


def benches(cells_dir: Path = CELLS, widths: dict = None) -> dict:
    qdff = cdl.spice(cdl.read(Path(cells_dir) / "osh_qdff.cdl"), "osh_qdff", wire)
    return {
        "resolver": Bench("resolver", "resolver.sp", ("Q", "Y"), ("XDUT.M", "XDUT.MB", "XDUT.S", "XDUT.SB"),
                          0.5e-9, 1.5e-9, 3.5e-9, resolver_netlist(widths, cells_dir), ("XDUT.M", "XDUT.MB")),
        "dfrbp": Bench("dfrbp", "dfrbp.sp", ("Q",), DFRBP_STORAGE,
                       0.5e-9, 1.5e-9, 3.5e-9, kit_subckt("sg13g2_dfrbp_1"), ("XDUT.net6", "XDUT.net4")),
        "qdff": Bench("qdff", "qdff.sp", ("Q", "XDUT.Q1", "XDUT.Q2", "XDUT.Q3"), qdff_storage("XDUT"),
                      1.0e-9, 3.5e-9, 8.5e-9, qdff, steps=QDFF_STEPS, decades=QDFF_DECADES, reference=1e-9,
                      options=QDFF_OPTIONS),
    }


def stimulus(bench: Bench, vdd: float, old: int, offset: float, stop: float, nets: tuple) -> str:
    """Sources, analysis and output of one run. CLK takes the old value at the first edge and samples at bench.edge."""
    half = (bench.edge - bench.first) / 2
    clock = [(0, 0), (bench.first, 0), (bench.first + RAMP, vdd), (bench.first + half, vdd),
             (bench.first + half + RAMP, 0), (bench.edge, 0), (bench.edge + RAMP, vdd)]
    start = bench.edge - offset
    if start <= bench.first + half + RAMP:
        raise ResolutionError(f"a data edge {offset * 1e12:.4g} ps before the sampling edge falls outside the open phase")
    low, high = (vdd, 0.0) if old else (0.0, vdd)
    data = [(0, low), (start, low), (start + RAMP, high)]

    def pwl(points):
        return " ".join(f"{t!r} {v!r}" for t, v in points)

    saved = " ".join(f"v({net})" for net in nets)
    return (f"VCLK CLK VSS PWL({pwl(clock)})\nVD D VSS PWL({pwl(data)})\n{bench.options}\n"
            f".tran {MOST_STEP!r} {stop!r} 0 {MOST_STEP!r}\n"
            f".control\nrun\nset wr_singlescale\nwrdata out.txt {saved}\n.endc\n")


def judge(columns, nets: tuple, outputs: tuple, vdd: float, edge: float, patterns: dict) -> Run:
    """Judge one run: its end state against the old and new patterns, and the time every net has settled."""
    state, times = end_state(columns, nets, vdd)
    crossings = {net: latest_crossing(columns[0], columns[1 + nets.index(net)], vdd / 2) - edge for net in outputs}
    unsettled = tuple(net for net in nets if state[net] is None)
    if unsettled:
        return Run(math.nan, "unresolved", math.nan, crossings, unsettled)
    outcome = next((name for name, pattern in patterns.items() if pattern == state), "neither")
    return Run(math.nan, outcome, max(times.values()) - edge, crossings)


class Resolution:
    """The resolution bench of one device under test at one corner, for one data edge."""

    name = "resolution"

    def __init__(self, bench: Bench, corner, old: int, folder: Path, benches_dir: Path = BENCHES):
        self.bench, self.corner, self.old, self.folder = bench, corner, old, Path(folder)
        deck = Path(benches_dir) / bench.deck
        if not deck.is_file():
            raise ResolutionError(f"{deck}: there is no such file")
        self.deck = deck.read_text()
        self.nets = bench.outputs + bench.storage
        self.patterns = {}
        self.runs = []
        # times of a run: its resolution is counted from reference, and a longer run doubles its time from origin
        self.reference, self.origin, self.first_stop = bench.edge + RAMP / 2, bench.edge, bench.stop

    def stimulus(self, offset: float, stop: float) -> str:
        return stimulus(self.bench, self.corner.vdd, self.old, offset, stop, self.nets)

    def simulate(self, offset: float, stop: float) -> np.ndarray:
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "netlist.sp").write_text(self.bench.netlist)
        (self.folder / "stimulus.sp").write_text(self.stimulus(offset, stop))
        out = self.folder / "out.txt"
        out.unlink(missing_ok=True)
        spice.run(self.folder, self.corner, f".param vdd={self.corner.vdd!r}\n{self.deck}", self.name)
        return spice.read_columns(out, len(self.nets))

    def sample(self, offset: float) -> Run:
        stop = self.first_stop
        for _ in range(LONGER + 1):
            run = judge(self.simulate(offset, stop), self.nets, self.bench.outputs, self.corner.vdd, self.reference, self.patterns)
            if run.outcome != "unresolved":
                break
            stop = self.origin + 2 * (stop - self.origin)
        run.offset = offset
        self.runs.append(run)
        return run

    def learn(self, ends: tuple = BRACKET) -> dict:
        """The end states of runs at the two ends of the search, the old value's first. Gives the two runs."""
        found = {}
        for name, offset in zip(("old", "new"), ends):
            columns = self.simulate(offset, self.first_stop)
            state, _ = end_state(columns, self.nets, self.corner.vdd)
            if None in state.values():
                unsettled = " ".join(net for net, rail in state.items() if rail is None)
                raise ResolutionError(f"{self.bench.name}: {unsettled} had not settled at the end of the run at {offset:.4g}, "
                                      "an end of the search")
            self.patterns[name] = state
            found[name] = judge(columns, self.nets, self.bench.outputs, self.corner.vdd, self.reference, {name: state})
            found[name].offset = offset
        if self.patterns["old"] == self.patterns["new"]:
            raise ResolutionError(f"{self.bench.name}: the runs at both ends of the search end in one state")
        return found


def bisect(sample, low: float, high: float, steps: int):
    """(balance point, the width left, an unresolved run or None) after at most steps halvings.

    sample(offset) gives 'old' at low and 'new' at high. The search stops early at an unresolved run.
    """
    for _ in range(steps):
        middle = (low + high) / 2
        run = sample(middle)
        if run.outcome == "new":
            high = middle
        elif run.outcome == "old":
            low = middle
        else:
            return middle, high - low, run
    return (low + high) / 2, high - low, None


def fit(offsets, times):
    """(tau, intercept, first index, last index) of the longest exponential run, or None.

    times[k] is the resolution time at distance offsets[k] from the balance point, offsets falling by
    decades. Each step of the run must reach FIT_LEAST_STEP and lie within FIT_SPREAD of the run's median step.
    """
    offsets, times = np.asarray(offsets, float), np.asarray(times, float)
    if len(offsets) != len(times):
        raise ResolutionError("a fit needs one time for each offset")
    if np.any(offsets <= 0):
        raise ResolutionError("a fit needs offsets above zero")
    steps = np.diff(times)
    best = None
    for first in range(len(steps)):
        for last in range(first + FIT_LEAST, len(steps) + 1):
            run = steps[first:last]
            if not np.all(np.isfinite(run)) or np.any(run < FIT_LEAST_STEP):
                break
            middle = float(np.median(run))
            if np.all(np.abs(run - middle) <= FIT_SPREAD * middle) and (best is None or last - first > best[1] - best[0]):
                best = (first, last)
    if best is None:
        return None
    first, last = best
    x = np.log(offsets[first:last + 1])
    slope, intercept = np.polyfit(x, times[first:last + 1], 1)
    return -float(slope), float(intercept), first, last


def hold_stimulus(vdd: float, nets: tuple, held: dict, stop: float, options: str = OPTIONS) -> str:
    """The clock held high, so the master holds, with the pair started where held gives it."""
    saved = " ".join(f"v({net})" for net in nets)
    return "\n".join([f"VCLK CLK VSS {vdd!r}", "VD D VSS 0", options,
                      ".ic " + " ".join(f"v({net})={value!r}" for net, value in held.items()),
                      f".tran {MOST_STEP!r} {stop!r} 0 {MOST_STEP!r}",
                      ".control", "run", "set wr_singlescale", f"wrdata out.txt {saved}", ".endc"]) + "\n"


class Growth(Resolution):
    """tau the second way, on the master pair in hold with no clock or data edge.

    The first node of the pair is held at a level while the operating point is found, and then let go.
    The level that divides the two ends is found by bisection, and tau follows from the time the
    pair takes to resolve from two small offsets above it.
    """

    name = "growth"

    def __init__(self, bench: Bench, corner, folder: Path, benches_dir: Path = BENCHES):
        super().__init__(bench, corner, 0, folder, benches_dir)
        self.reference, self.origin, self.first_stop = 0.0, 0.0, bench.stop - bench.edge

    def stimulus(self, level: float, stop: float) -> str:
        return hold_stimulus(self.corner.vdd, self.nets, {self.bench.pair[0]: level}, stop, self.bench.options)

    def tau(self) -> dict:
        ends = (0.2 * self.corner.vdd, 0.8 * self.corner.vdd)
        self.learn(ends)
        level, width, stuck = bisect(self.sample, *ends, GROWTH_STEPS)
        if stuck is not None:
            raise ResolutionError(f"{self.bench.name}: started at {level!r} V the pair ended {stuck.outcome}")
        times = []
        for offset in GROWTH_OFFSETS:
            run = self.sample(level + offset)
            if run.outcome != "new":
                raise ResolutionError(f"{self.bench.name}: started {offset:g} V above balance the pair ended {run.outcome}")
            times.append(run.resolved)
        tau = (times[1] - times[0]) / math.log(GROWTH_OFFSETS[0] / GROWTH_OFFSETS[1])
        return {"level": level, "width": width, "times": times, "tau": tau}


def setup_search(sample, reference: float, steps: int = SETUP_STEPS):
    """(setup, clock-to-q at the reference offset): the least offset whose clock-to-q stays within PUSHOUT of the
    reference's. sample(offset) gives clock-to-q, or nan where the flop did not take the new value."""
    nominal = sample(reference)
    if not math.isfinite(nominal):
        raise ResolutionError(f"the flop did not take the new value with data {reference * 1e12:.4g} ps before the clock")
    low, high = SETUP_LEAST, reference
    if math.isfinite(late := sample(low)) and late <= (1 + PUSHOUT) * nominal:
        return low, nominal
    for _ in range(steps):
        middle = (low + high) / 2
        delay = sample(middle)
        if math.isfinite(delay) and delay <= (1 + PUSHOUT) * nominal:
            high = middle
        else:
            low = middle
    return high, nominal


class Setup(Resolution):
    """The setup time of a flop for one data edge, from the push-out of its clock-to-q."""

    def clock_to_q(self, offset: float) -> float:
        columns = self.simulate(offset, self.first_stop)
        run = judge(columns, self.nets, self.bench.outputs, self.corner.vdd, self.reference, self.patterns)
        if run.outcome != "new":
            return math.nan
        return run.crossings[self.bench.outputs[0]]

    def search(self) -> dict:
        self.learn()
        setup, nominal = setup_search(self.clock_to_q, self.bench.reference)
        return {"setup": setup, "clock_to_q": nominal}


# widths tried for the resolver, as multiples of the kit's single-device widths: the master pair (MP1, MN1 forward,
# MP3, MN3 feedback) and the feedback's clock devices (MP2, MN2)
PAIR = ("MP1", "MN1", "MP3", "MN3")
CLOCK = ("MP2", "MN2")
CANDIDATES = ((1, 1), (2, 2), (3, 3), (4, 4), (2, 4), (3, 6), (4, 8))
CLOSE_TO_BEST = 0.05


def candidate(pair: int, clock: int) -> dict:
    scales = {**{name: pair for name in PAIR}, **{name: clock for name in CLOCK}}
    return {name: f"{(1120 if name.startswith('MP') else 740) * scale}n" for name, scale in scales.items()}


def label(pair: int, clock: int) -> str:
    return f"resolver{pair}-{clock}"


def cdl_candidate(cells_dir: Path = CELLS):
    """The candidate that the CDL holds, or None where its loop is not one of them."""
    devices = {device.name: device.params["w"] for device in cdl.read(Path(cells_dir) / "osh_resolver.cdl")["osh_resolver"].devices}
    for pair, clock in CANDIDATES:
        if all(round(cdl.microns(devices[name]), 6) == round(cdl.microns(width), 6) for name, width in candidate(pair, clock).items()):
            return pair, clock
    return None


def choose(worst: dict) -> tuple:
    """The candidate of least width whose worst tau lies within CLOSE_TO_BEST of the least worst tau.

    worst maps (pair, clock) to tau. The width counts the forward and feedback devices at the pair's scale and
    the clock devices at theirs.
    """
    if not worst:
        raise ResolutionError("no candidate has a fitted tau")
    least = min(worst.values())
    close = [widths for widths, tau in worst.items() if tau <= (1 + CLOSE_TO_BEST) * least]
    return min(close, key=lambda widths: (2 * widths[0] + widths[1], widths))


EDGES = {"rising": 0, "falling": 1}


def study_edge(bench: Bench, corner, old: int, folder: Path) -> dict:
    """Balance point, sweep and fits of one device for one data edge."""
    bench_run = Resolution(bench, corner, old, folder)
    nominal = bench_run.learn()["new"]
    balance, width, stuck = bisect(bench_run.sample, *BRACKET, bench.steps)
    sides = {}
    for side, sign in (("new", 1), ("old", -1)):
        runs = [bench_run.sample(balance + sign * 10.0 ** k * 1e-12) for k in bench.decades]
        sides[side] = {"runs": runs}
    return {"balance": balance, "width": width, "stuck": stuck, "sides": sides, "nominal": nominal.resolved,
            "count": len(bench_run.runs)}


def side_fit(result: dict, side: str):
    """The fit of one side of study_edge's result, on the runs that ended at that side's value."""
    runs = result["sides"][side]["runs"]
    offsets = [10.0 ** k * 1e-12 for k in DECADES[:len(runs)]]
    return fit(offsets, [run.resolved if run.outcome == side else math.nan for run in runs])


def jobs(corners, candidates=CANDIDATES) -> list:
    """(key, function) pairs; the hardened flop's runs come first, because each takes the longest."""
    found = []
    for corner in corners:
        found.append((("edge", "qdff", corner.name, "rising"), lambda c=corner: _edge("qdff", c, 0)))
    for corner in corners:
        for edge, old in EDGES.items():
            found.append((("setup", "qdff", corner.name, edge), lambda c=corner, o=old: _setup("qdff", c, o)))
    for corner in corners:
        for edge, old in EDGES.items():
            found.append((("edge", "dfrbp", corner.name, edge), lambda c=corner, o=old: _edge("dfrbp", c, o)))
            for pair, clock in candidates:
                found.append((("edge", label(pair, clock), corner.name, edge),
                              lambda c=corner, o=old, w=(pair, clock): _edge("resolver", c, o, w)))
    for corner in corners:
        for edge, old in EDGES.items():
            found.append((("setup", "dfrbp", corner.name, edge), lambda c=corner, o=old: _setup("dfrbp", c, o)))
        found.append((("growth", "dfrbp", corner.name), lambda c=corner: _growth("dfrbp", c)))
        for pair, clock in candidates:
            found.append((("growth", label(pair, clock), corner.name), lambda c=corner, w=(pair, clock): _growth("resolver", c, w)))
    return found


def _folder(*parts) -> Path:
    return WORK.joinpath(*map(str, parts))


def _bench(name: str, widths: tuple = None) -> Bench:
    return benches(widths=candidate(*widths) if widths else None)[name]


def _edge(name, corner, old, widths=None):
    return study_edge(_bench(name, widths), corner, old, _folder("edge", label(*widths) if widths else name, corner.name, old))


def _setup(name, corner, old):
    return Setup(_bench(name), corner, old, _folder("setup", name, corner.name, old)).search()


def _growth(name, corner, widths=None):
    return Growth(_bench(name, widths), corner, _folder("growth", label(*widths) if widths else name, corner.name)).tau()


def run_all(corners, workers: int, candidates=CANDIDATES) -> dict:
    """Every job's result, or the error that stopped it, keyed as jobs() names it."""
    return run_jobs(jobs(corners, candidates), workers, ERRORS, ResolutionError)


def main(argv=None) -> int:
    parser = study_parser("resolution of the resolver, sg13g2_dfrbp_1 and osh_qdff on the schematic", "make resolution",
                          WORK, REPORT)
    args = parser.parse_args(argv)
    try:
        if args.report_only:
            saved = saved_results(args.results)
            saved["report"] = (commit(), "python -m osh.resolution --report-only")
        else:
            saved = {"commit": commit(), "command": args.command, "results": run_all(spice.corners(), args.workers)}
            save_results(args.results, saved)
        args.report.write_text(report(saved))
    except ERRORS as error:
        print(f"resolution: {error}", file=sys.stderr)
        return 1
    return finished("resolution", args.report, saved["results"])




def sides_of(results: dict, device: str, corner: str) -> list:
    """(edge, tau, intercept) of every fitted side of a device at a corner; a side without a fit fails."""
    found = []
    for edge in EDGES:
        result = results.get(("edge", device, corner, edge))
        if result is None:
            raise ResolutionError(f"the results hold no run of {device} at {corner} for a {edge} data edge")
        if isinstance(result, Exception):
            raise ResolutionError(f"{device} at {corner}, {edge} data edge: {result}")
        for side in result["sides"]:
            fitted = side_fit(result, side)
            if fitted is None:
                raise ResolutionError(f"{device} at {corner}, {edge} data edge, {side} side: the resolution time is not exponential")
            tau, intercept, _, _ = fitted
            found.append((edge, tau, intercept))
    return found


def worst_tau(sides) -> float:
    return max(tau for _, tau, _ in sides)


def rate(sides, clock: float, data: float, resolution: float) -> float:
    """Unresolved samples a second for one site: each side's window at the resolution time, data edges split evenly
    between the edges."""
    if not sides:
        raise ResolutionError("a failure rate needs at least one fitted side")
    edges = {edge for edge, _, _ in sides}
    return sum(clock * data / len(edges) * math.exp((intercept - resolution) / tau) for _, tau, intercept in sides)


def mtbf_years(sides, clock: float, data: float, resolution: float, sites: int) -> float:
    return 1 / (sites * rate(sides, clock, data, resolution)) / SECONDS_PER_YEAR


def years(value: float) -> str:
    if value >= 1e6:
        return f"{value:.2e}"
    if value >= 1:
        return f"{value:,.0f}"
    return f"{value:.3g}"


def report(saved: dict) -> str:
    results, corners = saved["results"], [corner.name for corner in spice.corners()]
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}
    lines = [".. generated by make resolution (python -m osh.resolution); edit the generator, not this file", "",
             "Resolution on the schematic", "===========================", "",
             f"The runs below were made by ``{saved['command']}`` at commit {saved['commit']}, "
             "on the CDL of that commit and sg13g2_dfrbp_1 from the kit's SPICE netlist, with the kit's device models at "
             f"{' and '.join(corners)}. Each ngspice run used one thread."
             + (f" The fits and this report were made from those runs by ``{saved['report'][1]}`` at commit {saved['report'][0]}."
                if saved.get("report") else ""), ""]
    if failed:
        lines += ["Runs that failed", "----------------", "",
                  *(f"- {' '.join(key)}: {error}" for key, error in sorted(failed.items())), ""]
    lines += ["Departure from the specification", "--------------------------------", "",
              "The specification names the quadruple-node-upset latch as the storage element of both stages of osh_sync2. "
              "The first stage is hardened by triplication and voting instead: three resolver flops on separate clock wires, "
              "each data wire of the hardened stage driven by its own majority gate of the three. The grouped latch does not "
              "settle exponentially near its balance point, as the section on osh_qdff below shows, so it cannot serve as a "
              "synchroniser's first stage.", ""]
    lines += _design_text()
    lines += _tau_text(results, corners)
    lines += _choice_text(results, corners)
    lines += _second_way_text(results, corners)
    lines += _qdff_text(results, corners)
    lines += _setup_text(results, corners)
    lines += _mtbf_text(results, corners)
    return "\n".join(lines).rstrip() + "\n"


def _design_text() -> list:
    return ["Benches", "-------", "",
            "Each device is clocked once to take the old value, and the sampling edge comes 1 ns later (2.5 ns for "
            f"osh_qdff). The clock stays high after that edge. Clock and data ramp from rail to rail in {RAMP * 1e12:.0f} ps, and the offset of a data edge is "
            "the time by which its ramp starts before the clock's. A run is judged on every storage node and every output. "
            f"A node has settled once it stays within {SETTLED:.0%} of the supply from a rail, and the resolution time of a "
            "run is the time from the middle of the clock ramp to the last node's settling. A run that has not settled at its "
            f"end is repeated up to {LONGER} times, each twice as long, and is then reported as unresolved. A run ends at the "
            "old value, at the new value, or in a settled state that is neither. ngspice integrates with gear at reltol "
            "1e-6 and vntol 1e-8, which keeps the order of the runs down to the smallest offset, and osh_qdff, which is not "
            "fitted, at reltol 1e-5 and vntol 1e-7.", "",
            f"The balance point is found by bisection of the offset, at most {STEPS} steps from a bracket of "
            f"{BRACKET[0] * 1e12:.0f} to {BRACKET[1] * 1e12:.0f} ps ({QDFF_STEPS} steps for osh_qdff). Runs are then made at "
            "offsets a decade apart on both sides of it, from 1 ps down to "
            f"1e{DECADES[-1]} ps (1e{QDFF_DECADES[-1]} ps for osh_qdff). On each side tau is fitted to the resolution time "
            "against the logarithm of the offset, by least squares, over the longest run of at least "
            f"{FIT_LEAST} decade steps that each lie within {FIT_SPREAD:.0%} of the run's median step. A side without "
            "such a run is not exponential and is not fitted.", "",
            "Every net inside a leaf part carries 0.5 fF of wire, including the inner nets of sg13g2_dfrbp_1. In osh_qdff "
            "each local clock net carries 10 fF, each X6 and N node 2 fF, and each link wire between master and slave 5 fF. "
            "The resolver drives one input of each of the three majority gates of its bit and 5 fF of wire. "
            "sg13g2_dfrbp_1 drives the D input of a second sg13g2_dfrbp_1 and 2 fF.", "",
            "The window T_w of one data edge is the sum of the windows of its two sides. A data edge that is nearer "
            "the balance point than T_w exp(-S/tau) is still unresolved S after the flop's resolution time at an "
            f"offset of {BRACKET[1] * 1e12:.0f} ps, which is given as t_n.", ""]


def _tau_rows(results, device, corner):
    rows = []
    for edge in EDGES:
        result = results.get(("edge", device, corner, edge))
        if result is None or isinstance(result, Exception):
            rows.append((device, corner, edge, "failed", "", "", "", ""))
            continue
        for side in result["sides"]:
            fitted = side_fit(result, side)
            if fitted is None:
                rows.append((device, corner, edge, side, "not exponential", "", ps(result["nominal"], 0), ""))
                continue
            tau, intercept, first, last = fitted
            span = f"1e{DECADES[first]} to 1e{DECADES[last]}"
            rows.append((device, corner, edge, side, ps(tau), span, ps(result["nominal"], 0),
                         ps(math.exp((intercept - result["nominal"]) / tau), 2)))
    return rows


def _tau_text(results, corners) -> list:
    rows = []
    for device in ["dfrbp", *(label(*widths) for widths in CANDIDATES)]:
        for corner in corners:
            rows += _tau_rows(results, device, corner)
    return ["Resolution time constant", "------------------------", "",
            "resolverP-C is osh_resolver with its master pair at P times the kit's single-device widths (nmos 0.74 um, "
            "pmos 1.12 um) and the feedback's clock devices at C times. The side is the value that the runs of that side end at. The fitted span "
            "is in ps from the balance point.", "",
            *table(("device", "corner", "data edge", "side", "tau (ps)", "fitted span (ps)", "t_n (ps)", "window (ps)"), rows)]


def _worst(results, device, corner):
    try:
        return worst_tau(sides_of(results, device, corner))
    except ResolutionError:
        return math.nan


def worst_over(taus) -> float:
    """The largest of a candidate's taus at the corners, or nan where one corner has no fit."""
    taus = list(taus)
    return max(taus) if taus and all(math.isfinite(tau) for tau in taus) else math.nan


def _choice_text(results, corners) -> list:
    dfrbp = {corner: _worst(results, "dfrbp", corner) for corner in corners}
    chosen = choose_from(results, corners)
    rows = []
    for widths in CANDIDATES:
        taus = [_worst(results, label(*widths), corner) for corner in corners]
        rows.append((label(*widths), *(f"{1.12 * k:.2f} / {0.74 * k:.2f}" for k in widths), *map(ps, taus),
                     *(f"{tau / dfrbp[corner]:.2f}" if math.isfinite(tau) and math.isfinite(dfrbp[corner]) else "n/a"
                       for tau, corner in zip(taus, corners))))
    held = cdl_candidate()
    lines = ["Choice of the resolver's loop", "-----------------------------", "",
             "Each candidate's tau is the largest of its fitted sides at that corner. The ratio is to sg13g2_dfrbp_1's "
             f"tau at the same corner ({', '.join(f'{ps(dfrbp[c])} ps at {c}' for c in corners)}). The specification's "
             "target for the resolver is a ratio of at most 0.4 at each corner.", "",
             *table(("candidate", "pair pmos / nmos (um)", "clock pmos / nmos (um)", *(f"tau at {c} (ps)" for c in corners),
                     *(f"ratio at {c}" for c in corners)), rows),
             f"The candidate of least width whose worst tau lies within {CLOSE_TO_BEST:.0%} of the least is {label(*chosen)}. "]
    if held == chosen:
        lines[-1] += "cells/osh_resolver.cdl holds it."
    else:
        lines[-1] += f"cells/osh_resolver.cdl holds {'another loop' if held is None else label(*held)}, which is a finding of this run."
    met = [c for c in corners if math.isfinite(dfrbp[c]) and _worst(results, label(*chosen), c) <= 0.4 * dfrbp[c]]
    missed = [c for c in corners if c not in met]
    lines += ["", "The target is met at " + " and ".join(met) + "." if not missed else
              "The target is not met at " + " and ".join(missed) + (", and is met at " + " and ".join(met) if met else "") + ".", ""]
    return lines


def _second_way_text(results, corners) -> list:
    rows, misses = [], []
    for device in ["dfrbp", *(label(*widths) for widths in CANDIDATES)]:
        for corner in corners:
            growth = results.get(("growth", device, corner))
            first = _worst(results, device, corner)
            if growth is None or isinstance(growth, Exception):
                rows.append((device, corner, ps(first), "failed", ""))
                continue
            if not math.isfinite(first):
                rows.append((device, corner, "not fitted", ps(growth["tau"]), "not compared"))
                continue
            difference = growth["tau"] / first - 1
            rows.append((device, corner, ps(first), ps(growth["tau"]), f"{difference:+.0%}"))
            if abs(difference) > SECOND_WAY:
                misses.append(f"{device} at {corner}")
    lines = ["Second way", "----------", "",
             "tau is measured a second way on the master pair alone, with the clock held high and no data edge. One node of "
             "the pair is held at a level while the operating point is found and then let go. The level that divides the two "
             f"ends is found by bisection in {GROWTH_STEPS} steps, and runs started {GROWTH_OFFSETS[0]:g} V and "
             f"{GROWTH_OFFSETS[1]:g} V above it give tau as the difference of their resolution times over "
             f"ln({GROWTH_OFFSETS[0] / GROWTH_OFFSETS[1]:g}). The bound is {SECOND_WAY:.0%}.", "",
             *table(("device", "corner", "first way (ps)", "second way (ps)", "difference"), rows)]
    compared = [row for row in rows if row[-1] not in ("not compared", "")]
    lines += [("Every device that has a fit agrees within the bound." if not misses else
               "Outside the bound: " + ", ".join(misses) + ". These are findings of this run.")
              + f" {len(compared)} of {len(rows)} pairs were compared.", ""]
    return lines


def _qdff_text(results, corners) -> list:
    lines = ["osh_qdff at its starting sizes", "------------------------------", "",
             "osh_qdff is benched for a rising data edge. Its resolution is judged on all 84 storage nodes of its two "
             "latches and on Q1 to Q3 and Q.", ""]
    for corner in corners:
        result = results.get(("edge", "qdff", corner, "rising"))
        if result is None or isinstance(result, Exception):
            lines += [f"At {corner} the bench failed: {result}.", ""]
            continue
        stuck = result["stuck"]
        text = (f"At {corner} the bisection stopped after {result['count']} runs in all, at an offset of "
                f"{result['balance'] * 1e12:.9f} ps with {result['width'] * 1e12:.3g} ps left. ")
        if stuck is not None:
            text += (f"It stopped early, because the run at that offset ended {stuck.outcome}"
                     + (f" with {len(stuck.unsettled)} nets not settled" if stuck.unsettled else "") + ". ")
        lines += [text, ""]
        rows = []
        for side, values in result["sides"].items():
            for k, run in zip(DECADES, values["runs"]):
                crossing = run.crossings.get("Q", math.nan)
                rows.append((side, f"1e{k}", run.outcome, ps(run.resolved, 0), ps(crossing, 0), len(run.unsettled)))
            fitted = side_fit(result, side)
            rows.append((side, "fit", "not exponential" if fitted is None else f"tau {ps(fitted[0])} ps", "", "", ""))
        lines += table(("side", "offset (ps)", "end", "resolved (ps)", "last crossing of Q (ps)", "nets not settled"), rows)
    return lines


def _setup_of(results, device, corner):
    found = [results.get(("setup", device, corner, edge)) for edge in EDGES]
    if any(value is None or isinstance(value, Exception) for value in found):
        return math.nan
    return max(value["setup"] for value in found)


def _setup_text(results, corners) -> list:
    rows = []
    for device in ("qdff", "dfrbp"):
        for corner in corners:
            for edge in EDGES:
                value = results.get(("setup", device, corner, edge))
                if value is None or isinstance(value, Exception):
                    rows.append((device, corner, edge, "failed", ""))
                else:
                    rows.append((device, corner, edge, ps(value["setup"]), ps(value["clock_to_q"], 0)))
    return ["Setup time", "----------", "",
            f"Setup is the least data-to-clock offset at which clock-to-q stays within {PUSHOUT:.0%} of its value at an "
            "offset of 400 ps (1 ns for osh_qdff), found by bisection in "
            f"{SETUP_STEPS} steps. Clock-to-q is measured to Q's middle crossing. osh_qdff stands for the hardened stage of "
            "osh_sync2, whose three data wires switch together.", "",
            *table(("device", "corner", "data edge", "setup (ps)", "clock-to-q (ps)"), rows)]


def _mtbf_text(results, corners) -> list:
    rows, worked = [], None
    for corner in corners:
        try:
            resolver = sides_of(results, label(*choose_from(results, corners)), corner)
            dfrbp = sides_of(results, "dfrbp", corner)
        except ResolutionError as error:
            rows.append((corner, "", "", f"failed: {error}", "", "", ""))
            continue
        hard, plain = _setup_of(results, "qdff", corner), _setup_of(results, "dfrbp", corner)
        for clock, data in RATES:
            period = 1 / clock
            values = [mtbf_years(resolver, clock, data, period - hard, RESOLVERS_PER_BIT),
                      mtbf_years(resolver, clock, data, period - hard, RESOLVERS_PER_BIT * BITS),
                      mtbf_years(dfrbp, clock, data, period - plain, 1),
                      mtbf_years(dfrbp, clock, data, period - plain, BITS)]
            rows.append((corner, f"{clock / 1e6:.0f}", f"{data / 1e6:.0f}", *map(years, values)))
            if corner == corners[-1] and clock == RATES[0][0]:
                worked = (corner, clock, data, period, hard, resolver, values[1])
    lines = ["Mean time between failures", "--------------------------", "",
             "The resolution time S of osh_sync2 is the clock period less the setup time of the hardened stage, and that "
             "of two sg13g2_dfrbp_1 in series is the period less the second flop's setup time. Each is counted from the "
             "middle of the clock ramp, the larger setup of the two data edges is used, and the resolver's own resolution "
             "time includes its majority gate's output. Every resolver is a failure site, so one bit of osh_sync2 has 3 and "
             "the bank 24, against 1 and 8 for the plain flops. The data rate counts transitions, split evenly between "
             "rising and falling edges. The figures are in years.", "",
             *table(("corner", "clock (MHz)", "data (MHz)", "osh_sync2 bit", "bank of 8", "dfrbp_1 pair, bit", "dfrbp_1 pairs, 8 bits"), rows)]
    if worked:
        corner, clock, data, period, hard, sides, tabled = worked
        resolution = period - hard
        edge, tau, intercept = max(sides, key=lambda side: math.exp((side[2] - resolution) / side[1]))
        at_one_ps = intercept - tau * math.log(1e-12)
        window = math.exp((intercept - resolution) / tau)
        hand = 1 / (RESOLVERS_PER_BIT * BITS * clock * data / 2 * window) / SECONDS_PER_YEAR
        lines += [f"Worked by hand for the bank at {corner}, {clock / 1e6:.0f} MHz and {data / 1e6:.0f} MHz. S is "
                  f"{period * 1e12:.0f} ps less {ps(hard)} ps, or {ps(resolution)} ps. The side with the most failures at S "
                  f"has tau = {ps(tau)} ps ({edge} data edge), and its line gives a resolution time of {ps(at_one_ps)} ps at "
                  f"an offset of 1 ps. A data edge within 1 ps x exp(-({ps(resolution)} - {ps(at_one_ps)}) / {ps(tau)}) = "
                  f"{window:.3g} s of the balance point is then still unresolved at S. With 24 sites, the clock rate and "
                  f"half the data rate on that edge, failures come at 24 x {clock:.3g} x {data / 2:.3g} x {window:.3g} a "
                  f"second, or one in {hand:.3g} years. The table's {years(tabled)} years sums all four sides, and this "
                  f"side alone gives {hand / tabled:.2f} times it.", ""]
    return lines


def choose_from(results, corners) -> tuple:
    """The choice among the candidates that have a fit at every corner."""
    worst = {widths: worst_over(_worst(results, label(*widths), corner) for corner in corners) for widths in CANDIDATES}
    return choose({widths: tau for widths, tau in worst.items() if math.isfinite(tau)})


# run through the package, so that saved results name the classes of osh.resolution and not of __main__
if __name__ == "__main__":
    from osh import resolution
    sys.exit(resolution.main())
