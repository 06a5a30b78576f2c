import math
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from osh import cdl, measure, spice, strike
from osh.measure import end_state, latest_crossing
from osh.qlat import DFRBP_STORAGE, expected, qdff_storage, storage, storage_names
from osh.qlat_clock import QlatClockError, clock_check, qlat_netlist
from osh.strike import StrikeError
from osh.study import (RAMP, StudyError, commit, finished, kit_devices, kit_subckt, ps, pwl, run_cells, run_jobs,
                       save_results, saved_results, study_parser, table, wire)
from osh.switch import UNIT_DELAY, SwitchError
from osh.switch_latch import Latch, Study, count_rows

BENCHES = Path("benches")
CELLS = Path("cells")
WORK = Path("build/sizing")
REPORT = Path("reports/sizing.rst")

# candidates, as multiples of the kit's single-device widths (pmos 1.12 um, nmos 0.74 um): the
# clock-gated c-element that drives X6, and the inverter of each tlce from X6 to its output
CANDIDATES = ((1, 1), (1.5, 1), (2, 1), (1, 2), (2, 2))
PMOS, NMOS = 1.12, 0.74
DRIVER = "osh_cgce2"
TLCE = "osh_tlce"

# a step of 2 ps at most made each run four times as long, and moved the recovery times of two
# strikes at tt by 3 ps
MOST_STEP = 10e-12
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-12 vntol=1e-6"

# strikes: D changes while the latch is open, it closes, and the strike comes 2 ns into the hold
WRITE = 0.3e-9
CLOSE = 1.3e-9
STRIKE_AT = CLOSE + RAMP + 2e-9
STRIKE_STOP = STRIKE_AT + strike.RECOVERY + 1e-9

# timing: the edge that closes the latch or clocks the flop, and the search brackets about it
EDGE = 1.5e-9
TIMING_STOP = EDGE + 2.5e-9
# the reference offset lies well beyond the setup of the slowest candidate at ss (about 330 ps), so that
# the delay that setup is pushed out from is not pushed out itself
REFERENCE = 1e-9
SETUP_BRACKET = (-300e-12, REFERENCE)
HOLD_BRACKET = (-300e-12, 400e-12)
SEARCH_STEPS = 11
PUSHOUT = 0.1

# a candidate is chosen among those within this share of the least clock-to-q
CLOSE_TO_BEST = 0.1

# the cross-checks hold their figure to this share of the other way's
CHARGE_BOUND = 0.02
CLOCK_BOUND = 0.05


class SizingError(RuntimeError):
    pass


ERRORS = (SizingError, StudyError, QlatClockError, StrikeError, measure.MeasureError, spice.SpiceError, cdl.CdlError,
          SwitchError)


def label(driver: float, inverter: float) -> str:
    return f"driver{driver:g}-inverter{inverter:g}"


def width(model: str, scale: float) -> str:
    microns = round((PMOS if "pmos" in model else NMOS) * scale * 100) / 100
    return f"{microns:.2f}u" if microns >= 1 else f"{microns * 1000:.2f}n"


def inverter_name(scale: float) -> str:
    return "osh_inv" if scale == 1 else f"osh_inv_{scale:g}".replace(".", "p")


def _scaled(block: str, scale: float) -> str:
    def one(line):
        words = line.split()
        if not words or words[0][0] not in "Mm":
            return line
        if len(words) < 6:
            raise SizingError(f"the device line '{line}' is short of its model")
        return re.sub(r"\bw=\S+", f"w={width(words[5], scale)}", line)
    return "\n".join(one(line) for line in block.split("\n"))


def sized(text: str, driver: float, inverter: float) -> str:
    """The text of osh_qlat.cdl with the clock-gated c-element and the tlce's inverter at the scales given.

    Every width of osh_cgce2 is set from the kit's single-device width of its type. The tlce's inverter is
    osh_inv at scale 1, and otherwise a subcircuit of its own after osh_inv, named for its scale.
    """
    blocks = cdl.blocks(text)
    for name in (DRIVER, TLCE, "osh_inv"):
        if name not in blocks:
            raise SizingError(f"osh_qlat.cdl has no subcircuit {name}")
    name = inverter_name(inverter)
    tlce = blocks[TLCE].group(0)
    if not re.search(r"^XI1[ \t]", tlce, re.M):
        raise SizingError(f"{TLCE} has no inverter XI1")
    edits = [(blocks[DRIVER].start(), blocks[DRIVER].end(), _scaled(blocks[DRIVER].group(0), driver)),
             (blocks[TLCE].start(), blocks[TLCE].end(), re.sub(r"^(XI1[ \t].*[ \t])\S+$", rf"\g<1>{name}", tlce, flags=re.M))]
    if name != "osh_inv":
        inverter_text = _scaled(blocks["osh_inv"].group(0).replace("osh_inv", name, 1), inverter)
        if name in blocks:
            edits.append((blocks[name].start(), blocks[name].end(), inverter_text))
        else:
            end = blocks["osh_inv"].end()
            edits.append((end, end, "\n" + inverter_text))
    return cdl.splice(text, edits)


def tlce_source(cells_dir: Path = CELLS) -> Path:
    """The CDL that holds the TLCE, its driver and its inverter.

    That is osh_tlce.cdl, and osh_qlat.cdl in the commits before the TLCE had a file of its own, which the report
    still reads for the runs made there.
    """
    for name in ("osh_tlce.cdl", "osh_qlat.cdl"):
        path = Path(cells_dir) / name
        if path.is_file() and TLCE in cdl.blocks(path.read_text()):
            return path
    raise SizingError(f"no CDL in {cells_dir} holds the subcircuit {TLCE}")


def sized_cells(driver: float, inverter: float, cells_dir: Path, folder: Path) -> Path:
    """folder with a copy of every CDL of cells_dir, the one that holds the TLCE at the candidate's widths."""
    source = tlce_source(cells_dir)
    folder.mkdir(parents=True, exist_ok=True)
    for path in Path(cells_dir).glob("*.cdl"):
        shutil.copyfile(path, folder / path.name)
    (folder / source.name).write_text(sized(source.read_text(), driver, inverter))
    return folder


def candidate_folder(driver: float, inverter: float, cells_dir: Path = CELLS, work: Path = WORK) -> Path:
    """A cells folder with osh_qlat.cdl at the candidate's widths beside the CDL it includes."""
    return sized_cells(driver, inverter, cells_dir, Path(work) / label(driver, inverter) / "cells")


def devices(cells: dict, top: str) -> list:
    """Every transistor below top, flattened, as (model, width in um)."""
    if top not in cells:
        raise SizingError(f"there is no subcircuit {top}")
    found = [(device.model, cdl.microns(device.params["w"])) for device in cells[top].devices]
    for instance in cells[top].instances:
        found += devices(cells, instance.cell)
    return found


@dataclass(frozen=True)
class Device:
    name: str
    deck: str
    netlist: str
    storage: tuple
    latch: bool


def qlat_device(folder: Path) -> Device:
    return Device("osh_qlat", "qlat.sp", qlat_netlist(folder), storage("XDUT.XCORE."), True)


def qdff_device(folder: Path) -> Device:
    cells = cdl.read(Path(folder) / "osh_qdff.cdl")
    return Device("osh_qdff", "qdff.sp", cdl.spice(cells, "osh_qdff", wire), qdff_storage("XDUT"), False)


def dfrbp_device() -> Device:
    return Device("sg13g2_dfrbp_1", "dfrbp.sp", kit_subckt("sg13g2_dfrbp_1"), DFRBP_STORAGE, False)


def voltages(nets) -> tuple:
    return tuple(f"v({net})" for net in nets)


def simulate(device: Device, corner, folder: Path, sources: str, vectors: tuple, stop: float, benches_dir: Path = BENCHES):
    """Run the device's deck with these sources, and give the time and each of the vectors saved."""
    deck = Path(benches_dir) / device.deck
    if not deck.is_file():
        raise SizingError(f"{deck}: there is no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.sp").write_text(device.netlist)
    (folder / "stimulus.sp").write_text(f"{sources}{OPTIONS}\n.tran {MOST_STEP!r} {stop!r} 0 {MOST_STEP!r}\n"
                                        f".control\nrun\nset wr_singlescale\nwrdata out.txt {' '.join(vectors)}\n.endc\n")
    out = folder / "out.txt"
    out.unlink(missing_ok=True)
    spice.run(folder, corner, f".param vdd={corner.vdd!r}\n{deck.read_text()}", "bench")
    return spice.read_columns(out, len(vectors))


# strikes

def strike_sources(vdd: float, value: int) -> str:
    """D writes value over its complement while the latch is open, and CLK closes it."""
    old, new = (0.0, vdd) if value else (vdd, 0.0)
    clock = [(0, vdd), (CLOSE, vdd), (CLOSE + RAMP, 0.0)]
    data = [(0, old), (WRITE, old), (WRITE + RAMP, new)]
    return f"VCLK CLK VSS PWL({pwl(clock)})\nVD D VSS PWL({pwl(data)})\n"


def node_levels(device: Device, value: int) -> dict:
    return dict(zip(device.storage, (expected(value)[short] for short in storage_names())))


def strike_case(device: Device, corner, value: int, node: str, folder: Path) -> strike.Outcome:
    """One strike on node with value stored, or the unstruck run where node is empty."""
    levels = node_levels(device, value)
    if node and node not in levels:
        raise SizingError(f"{device.name} has no storage node {node}")
    sources = strike_sources(corner.vdd, value)
    if node:
        sources += strike.source("STRIKE", node, levels[node], STRIKE_AT)
    nets = ("Q",) + device.storage
    columns = simulate(device, corner, folder, sources, voltages(nets), STRIKE_STOP)
    waves = dict(zip(nets, columns[1:]))
    outcome = strike.judge(columns[0], waves, levels, {"Q": value}, corner.vdd, STRIKE_AT, node)
    if not node and outcome.failed:
        raise SizingError(f"{device.name} at {corner.name} does not hold {value} without a strike: "
                          f"{' '.join(outcome.late or outcome.moved)} off their levels")
    return outcome


def charge_check(device: Device, corner, folder: Path) -> dict:
    """The charge of one strike, integrated from the current that the sense source carried."""
    node = device.storage[storage_names().index("T1.X6")]
    level = node_levels(device, 1)[node]
    sources = strike_sources(corner.vdd, 1) + strike.source("STRIKE", node, level, STRIKE_AT, sense=True)
    columns = simulate(device, corner, folder, sources, ("i(VSTRIKE)",), STRIKE_STOP)
    return {"node": node, "charge": strike.injected(columns[0], columns[1]), "nominal": strike.CHARGE}


# timing

def clock_points(vdd: float, latch: bool) -> list:
    """The latch is open from the start and closes at EDGE. The flop takes the old value at a first edge and
    samples at EDGE.

    The first edge comes at 0.1 ns, because osh_qdff at ss takes 0.76 ns to pass it to Q, and a later Q would
    fall inside the window in which the hold search counts Q's crossings.
    """
    if latch:
        return [(0, vdd), (EDGE, vdd), (EDGE + RAMP, 0.0)]
    first = 0.1e-9
    return [(0, 0.0), (first, 0.0), (first + RAMP, vdd), (first + 0.5e-9, vdd), (first + 0.5e-9 + RAMP, 0.0),
            (EDGE, 0.0), (EDGE + RAMP, vdd)]


def opening_points(vdd: float) -> list:
    """The latch closes early, and reopens at EDGE after D has changed."""
    return [(0, vdd), (EDGE - 1e-9, vdd), (EDGE - 1e-9 + RAMP, 0.0), (EDGE, 0.0), (EDGE + RAMP, vdd)]


def data_points(vdd: float, old: int, changes: list) -> list:
    """D from old, ramping to the other level at each time in changes."""
    points, level = [(0, vdd * old)], old
    for at in changes:
        points += [(at, vdd * level), (at + RAMP, vdd * (1 - level))]
        level = 1 - level
    return points


class Timing:
    """Clock-to-q, setup and hold of one device at one corner for one new value."""

    def __init__(self, device: Device, corner, new: int, folder: Path):
        self.device, self.corner, self.new, self.folder = device, corner, new, Path(folder)
        self.nets = ("Q",) + device.storage
        self.patterns = {}
        self.count = 0

    def run(self, clock: list, changes: list):
        vdd = self.corner.vdd
        sources = f"VCLK CLK VSS PWL({pwl(clock)})\nVD D VSS PWL({pwl(data_points(vdd, 1 - self.new, changes))})\n"
        self.count += 1
        return simulate(self.device, self.corner, self.folder, sources, voltages(self.nets), TIMING_STOP)

    def state(self, columns) -> str:
        state, _ = end_state(columns, self.nets, self.corner.vdd)
        if None in state.values():
            return "unresolved"
        return next((name for name, pattern in self.patterns.items() if pattern == state), "neither")

    def setup_run(self, offset: float):
        return self.run(clock_points(self.corner.vdd, self.device.latch), [EDGE - offset])

    def learn(self):
        """The end states with D changing long before and long after the edge."""
        for name, offset in (("new", REFERENCE), ("old", -REFERENCE)):
            state, _ = end_state(self.setup_run(offset), self.nets, self.corner.vdd)
            if None in state.values():
                raise SizingError(f"{self.device.name} at {self.corner.name}: the run with D {offset * 1e12:+.0f} ps "
                                  "from the edge has not settled")
            self.patterns[name] = state
        if self.patterns["new"] == self.patterns["old"]:
            raise SizingError(f"{self.device.name}: D before and after the edge end in one state")

    def delay(self, columns, start: float) -> float:
        return latest_crossing(columns[0], columns[1], self.corner.vdd / 2) - start

    def setup_delay(self, offset: float) -> float:
        """D-to-q of the latch or clock-to-q of the flop, or nan where the new value was not taken."""
        columns = self.setup_run(offset)
        if self.state(columns) != "new":
            return math.nan
        start = EDGE - offset + RAMP / 2 if self.device.latch else EDGE + RAMP / 2
        return self.delay(columns, start)

    def clock_to_q(self) -> float:
        if not self.device.latch:
            return self.setup_delay(REFERENCE)
        columns = self.run(opening_points(self.corner.vdd), [EDGE - 0.5e-9])
        if self.state(columns) != "new":
            raise SizingError(f"{self.device.name} at {self.corner.name} did not open to the new value")
        return self.delay(columns, EDGE + RAMP / 2)

    def holds(self, after: float) -> bool:
        """Whether the device keeps the new value, with Q switching only as it must, when D leaves it after the edge."""
        vdd = self.corner.vdd
        before = 0.3e-9 if self.device.latch else EDGE - 0.45e-9
        columns = self.run(clock_points(vdd, self.device.latch), [before, EDGE + after])
        window = EDGE - 0.4e-9
        crossings = strike.crossing_count(columns[0], columns[1], vdd, window)
        return self.state(columns) == "new" and crossings == (0 if self.device.latch else 1)

    def measure(self) -> dict:
        self.learn()
        nominal = self.setup_delay(REFERENCE)
        if not math.isfinite(nominal):
            raise SizingError(f"{self.device.name} did not take the new value {REFERENCE * 1e12:.0f} ps before the edge")
        setup = search(lambda offset: within(self.setup_delay(offset), nominal), *SETUP_BRACKET, SEARCH_STEPS)
        hold = search(self.holds, *HOLD_BRACKET, SEARCH_STEPS)
        return {"clock_to_q": self.clock_to_q(), "nominal": nominal, "setup": setup, "hold": hold, "runs": self.count}


def within(delay: float, nominal: float) -> bool:
    return math.isfinite(delay) and delay <= (1 + PUSHOUT) * nominal


def search(passes, fail: float, good: float, steps: int) -> float:
    """The least value that passes, by bisection between one that fails and one that passes.

    Either end that does not behave as named raises, since the bracket then does not hold the limit.
    """
    if not passes(good):
        raise SizingError(f"the search fails at {good * 1e12:.1f} ps, the end that must pass")
    if passes(fail):
        raise SizingError(f"the search passes at {fail * 1e12:.1f} ps, the end that must fail")
    for _ in range(steps):
        middle = (fail + good) / 2
        if passes(middle):
            good = middle
        else:
            fail = middle
    return good


# the switch-level sweep

def switch_sweep(folder: Path) -> list:
    """Counts of the one- to four-node sweep in unit delay on the candidate's CDL, as the report's rows."""
    study = Study(Latch(Path(folder) / "osh_qlat.cdl"))
    return count_rows([study.sweep(size, UNIT_DELAY) for size in range(1, 5)])


# jobs

def _folder(*parts) -> Path:
    return WORK.joinpath(*map(str, parts))


def prepare(candidates=CANDIDATES, cells_dir: Path = CELLS, work: Path = WORK) -> dict:
    """{widths: (cells folder, osh_qlat)} of each candidate, written before any job runs."""
    found = {}
    for widths in candidates:
        folder = candidate_folder(*widths, cells_dir=cells_dir, work=work)
        found[widths] = (folder, qlat_device(folder))
    return found


def jobs(corners, prepared: dict) -> list:
    """(key, function) pairs of the candidates, the longest first."""
    found = []
    for widths, (_, device) in prepared.items():
        for corner in corners:
            for new in (1, 0):
                found.append((("timing", label(*widths), corner.name, new),
                              lambda d=device, c=corner, n=new, f=_folder("timing", label(*widths), corner.name, new):
                              Timing(d, c, n, f).measure()))
    for widths, (folder, device) in prepared.items():
        for corner in corners:
            for value in (0, 1):
                for node in ("",) + device.storage:
                    found.append((("strike", label(*widths), corner.name, value, node),
                                  lambda d=device, c=corner, v=value, n=node, f=_folder("strike", label(*widths), corner.name,
                                                                                         value, node or "none"):
                                  strike_case(d, c, v, n, f)))
        found.append((("switch", label(*widths)), lambda f=folder: switch_sweep(f)))
    if corners:
        widths, (_, device) = next(iter(prepared.items()))
        found.append((("charge", label(*widths), corners[0].name),
                      lambda d=device, c=corners[0]: charge_check(d, c, _folder("charge", c.name))))
    return found


def flop_jobs(corners, folder: Path) -> list:
    """The timing of osh_qdff at the widths in folder and of sg13g2_dfrbp_1."""
    found = []
    for name, device in (("qdff", qdff_device(folder)), ("dfrbp", dfrbp_device())):
        for corner in corners:
            for new in (1, 0):
                found.append((("timing", name, corner.name, new),
                              lambda d=device, c=corner, n=new, f=_folder("timing", name, corner.name, new):
                              Timing(d, c, n, f).measure()))
    return found


def chosen_jobs(corners, folder: Path) -> list:
    """The flops at the chosen widths, and the second clock-to-q bench."""
    qlat = qlat_device(folder)
    found = flop_jobs(corners, folder)
    for corner in corners:
        found.append((("clock", corner.name), lambda c=corner: clock_check(qlat.netlist, c, _folder("clock", c.name))))
    return found


# figures

def strikes_of(results: dict, name: str, corner: str) -> list:
    """The outcomes of the 84 strikes of one candidate at one corner; a missing or failed run fails."""
    found = []
    for value in (0, 1):
        for node in storage("XDUT.XCORE."):
            outcome = results.get(("strike", name, corner, value, node))
            if outcome is None:
                raise SizingError(f"the results hold no strike of {name} at {corner} on {node} with {value} stored")
            if isinstance(outcome, Exception):
                raise SizingError(f"{name} at {corner}, {node} with {value} stored: {outcome}")
            found.append(outcome)
    return found


def timing_of(results: dict, name: str, corner: str) -> dict:
    """The worst of both new values: the larger clock-to-q, setup and hold."""
    found = []
    for new in (1, 0):
        value = results.get(("timing", name, corner, new))
        if value is None or isinstance(value, Exception):
            raise SizingError(f"{name} at {corner}, new value {new}: {value or 'not run'}")
        found.append(value)
    return {key: max(value[key] for value in found) for key in ("clock_to_q", "setup", "hold")}


def total_width(cells: dict, top: str) -> float:
    return sum(width for _, width in devices(cells, top))


def eligible(results: dict, corners: list, candidates=CANDIDATES) -> dict:
    """{widths: worst clock-to-q over the corners} of every candidate that recovers from every strike at every
    corner with Q unmoved, loses no recovery in the switch-level sweep, and has a timing at every corner."""
    found = {}
    for widths in candidates:
        sweep = results.get(("switch", label(*widths)))
        try:
            outcomes = [outcome for corner in corners for outcome in strikes_of(results, label(*widths), corner)]
            delays = [timing_of(results, label(*widths), corner)["clock_to_q"] for corner in corners]
        except SizingError:
            continue
        if sweep is None or isinstance(sweep, Exception) or any(row[3] != row[4] for row in sweep):
            continue
        if not any(outcome.failed for outcome in outcomes):
            found[widths] = max(delays)
    return found


def choose(delays: dict, widths: dict) -> tuple:
    """The candidate of least transistor width whose clock-to-q lies within CLOSE_TO_BEST of the least."""
    if not delays:
        raise SizingError("no candidate recovers from every strike with a timing at every corner")
    least = min(delays.values())
    close = [key for key, delay in delays.items() if delay <= (1 + CLOSE_TO_BEST) * least]
    return min(close, key=lambda key: (widths[key], key))


def quiet(key) -> bool:
    return key[0] == "strike"


def main(argv=None) -> int:
    parser = study_parser("sizing of the hardened latch on the schematic", "make sizing", WORK, REPORT)
    parser.add_argument("--flops", action="store_true",
                        help="run the flops' timing again at the chosen widths, into the results of an earlier run")
    args = parser.parse_args(argv)
    try:
        corners = spice.corners()
        if args.report_only or args.flops:
            saved = saved_results(args.results)
        if args.report_only:
            saved["report"] = (commit(), "python -m osh.sizing --report-only")
        if not (args.report_only or args.flops):
            saved = {"commit": commit(), "command": args.command}
            saved["results"] = run_jobs(jobs(corners, prepare()), args.workers, ERRORS, SizingError, quiet)
            save_results(args.results, saved)
        if args.flops:
            saved["flops"] = (commit(), f"python -m osh.sizing --flops --workers {args.workers}")
        if not args.report_only:
            chosen = chosen_folder(saved["results"], corners)
            if chosen is None:
                found = []
            else:
                found = flop_jobs(corners, chosen) if args.flops else chosen_jobs(corners, chosen)
            saved["results"].update(run_jobs(found, args.workers, ERRORS, SizingError, quiet))
            save_results(args.results, saved)
        args.report.write_text(report(saved))
    except ERRORS as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return finished("sizing", args.report, saved["results"])


def chosen_folder(results: dict, corners) -> Path:
    """The cells folder of the chosen candidate, or None with the reason kept in results where none can be chosen."""
    prepared = prepare()
    try:
        chosen = choose(eligible(results, [corner.name for corner in corners]), widths_of(prepared))
    except SizingError as error:
        results[("choice",)] = error
        return None
    return prepared[chosen][0]


def widths_of(prepared: dict) -> dict:
    """{widths: total transistor width of osh_qlat in um} of each candidate, from its CDL."""
    return {widths: total_width(cdl.read(folder / "osh_qlat.cdl"), "osh_qlat") for widths, (folder, _) in prepared.items()}


def short(node: str) -> str:
    """The storage node's name in the latch, such as N1 or T1.X6."""
    return storage_names()[storage("XDUT.XCORE.").index(node)] if node in storage("XDUT.XCORE.") else node


def cdl_candidate(cells_dir: Path = CELLS):
    """The candidate whose widths cells/osh_qlat.cdl holds, or None."""
    source = tlce_source(cells_dir)
    text = source.read_text()
    held = cdl.parse(text, source.name, Path(cells_dir))
    for widths in CANDIDATES:
        other = cdl.parse(sized(text, *widths), source.name, Path(cells_dir))
        if devices(held, TLCE) == devices(other, TLCE):
            return widths
    return None


def report(saved: dict) -> str:
    results, corners = saved["results"], [corner.name for corner in spice.corners()]
    failed = {key: value for key, value in results.items() if isinstance(value, Exception)}
    lines = [".. generated by make sizing (python -m osh.sizing); edit the generator, not this file", "",
             "Sizing of the hardened latch", "============================", "",
             f"The runs below were made by ``{saved['command']}`` at commit {saved['commit']}, on osh_qlat and osh_qdff "
             "from the CDL of that commit at each candidate's widths, and sg13g2_dfrbp_1 from the kit's SPICE netlist, "
             f"with the kit's device models at {' and '.join(corners)}. Each ngspice run used one thread."
             + (f" This report was written from those runs by ``{saved['report'][1]}`` at commit {saved['report'][0]}."
                if saved.get("report") else ""), ""]
    if failed:
        lines += ["Runs that failed", "----------------", "",
                  *(f"- {' '.join(map(str, key))}: {error}" for key, error in sorted(failed.items(), key=str)), ""]
    lines += _bench_text()
    with tempfile.TemporaryDirectory(prefix="osh-sizing-") as folder:
        cells_dir = run_cells(saved["commit"], Path(folder))
        widths = _candidate_widths(cells_dir)
        lines += _candidate_text(widths)
        lines += _timing_text(results, corners)
        lines += _strike_text(results, corners)
        lines += _switch_text(results)
        lines += _choice_text(results, corners, widths)
        lines += _flop_text(results, corners, widths, saved.get("flops"), cells_dir)
    lines += _check_text(results, corners, widths)
    return "\n".join(lines).rstrip() + "\n"


def _candidate_widths(cells_dir: Path) -> dict:
    found = {}
    for widths in CANDIDATES:
        with tempfile.TemporaryDirectory(prefix="osh-sizing-") as folder:
            sized_folder = sized_cells(*widths, cells_dir, Path(folder))
            found[widths] = devices(cdl.read(sized_folder / "osh_qlat.cdl"), "osh_qlat")
    return found


def _bench_text() -> list:
    return ["Benches", "-------", "",
            "Every net inside a leaf part carries 0.5 fF of wire, each local clock net of osh_qlat 10 fF, each X6 and N "
            "node 2 fF, and Q 5 fF. sg13g2_dfrbp_1 drives the D input of a second sg13g2_dfrbp_1 and 2 fF. Clock and data "
            f"ramp from rail to rail in {RAMP * 1e12:.0f} ps. ngspice integrates with gear at reltol 1e-4 and a step of at "
            f"most {MOST_STEP * 1e12:.0f} ps.", "",
            "In the strike bench osh_qlat starts transparent, D writes the stored value over its complement, and CLK "
            "closes the latch. The strike comes 2 ns into the hold. It is a double-exponential current of "
            f"{strike.CHARGE * 1e15:.0f} fC with time constants of {strike.RISE * 1e12:.0f} ps and "
            f"{strike.FALL * 1e12:.0f} ps between the node and the rail of its off transistor, which is VSS for a node at 1 "
            "and VDD for a node at 0. The 42 storage nodes at 2 stored values give 84 cases. A case recovers when all 42 "
            f"nodes are within {strike.SETTLED:.0%} of their rails at their stored levels {strike.RECOVERY * 1e9:.0f} ns "
            "after the strike and stay so to the end of the run, 1 ns later. Q moves when it reaches the other side of "
            "VDD/2 at any time after the strike. The recovery time is the last time after the strike at which any "
            "storage node is outside its band. A run without a strike must hold the stored value, or the bench fails.", "",
            "In the timing bench the latch is transparent while CLK = 1. Clock-to-q is measured from the opening edge "
            "of CLK to Q, with D changed 0.5 ns before. Setup is the least time before the closing edge at which D may "
            f"change and still reach Q within {PUSHOUT:.0%} of its D-to-q with D changed {REFERENCE * 1e12:.0f} ps before. "
            "Hold is the least time "
            "after the closing edge at which D may change back with the latch keeping the new value on all 42 nodes and Q "
            "not crossing VDD/2. A negative hold lets D change before the edge. The flops take the old value at a first "
            "edge at 0.1 ns and are measured the same way about their sampling edge, with clock-to-q in place of D-to-q, "
            "and their Q crosses VDD/2 once at that edge. Each "
            f"search is a bisection of {SEARCH_STEPS} steps, between {SETUP_BRACKET[0] * 1e12:.0f} and "
            f"{SETUP_BRACKET[1] * 1e12:.0f} ps for setup and between {HOLD_BRACKET[0] * 1e12:.0f} and "
            f"{HOLD_BRACKET[1] * 1e12:.0f} ps for hold. A run that ends with a storage node between its bands fails. "
            "Each figure is the larger of the two data edges.", ""]


def _candidate_text(widths: dict) -> list:
    rows = []
    for key, found in widths.items():
        rows.append((label(*key), f"{PMOS * key[0]:.2f} / {NMOS * key[0]:.2f}", f"{PMOS * key[1]:.2f} / {NMOS * key[1]:.2f}",
                     len(found), f"{sum(w for _, w in found):.1f}"))
    try:
        kit_cell = kit_devices("sg13g2_dfrbp_1")
        kit_row = [f"sg13g2_dfrbp_1 has {len(kit_cell)} transistors and {sum(w for _, w in kit_cell):.1f} um of width."]
    except (StudyError, cdl.CdlError) as error:
        kit_row = [f"The width of sg13g2_dfrbp_1 can't be read: {error}."]
    return ["Candidates", "----------", "",
            "driverD-inverterI is osh_qlat with every device of the clock-gated C-element that drives X6 at D times the "
            "kit's single-device widths (pmos 1.12 um, nmos 0.74 um), and the inverter of each TLCE from X6 to its output "
            "at I times. The C-elements, the transmission gates, the buffer sets and the output stage keep their widths. "
            "Widths are in um, and the total is the sum of the widths of every transistor of osh_qlat.", "",
            *table(("candidate", "X6 driver pmos / nmos", "inverter pmos / nmos", "transistors", "total width"), rows),
            *kit_row, ""]


def _timing_rows(results, name, corner):
    try:
        worst = timing_of(results, name, corner)
    except SizingError as error:
        return [(name, corner, "failed", "", "", "")]
    nominal = max(results[("timing", name, corner, new)]["nominal"] for new in (1, 0))
    return [(name, corner, ps(worst["clock_to_q"]), ps(nominal), ps(worst["setup"]), ps(worst["hold"]))]


def _timing_text(results, corners) -> list:
    rows = []
    for widths in CANDIDATES:
        for corner in corners:
            rows += _timing_rows(results, label(*widths), corner)
    return ["Timing of the latch", "-------------------", "",
            f"The latch closes at {EDGE * 1e9:g} ns. D-to-q is measured with D changed {REFERENCE * 1e12:.0f} ps before "
            "the closing edge. "
            "Figures are in ps.", "",
            *table(("candidate", "corner", "clock-to-q", "D-to-q", "setup", "hold"), rows)]


def _strike_text(results, corners) -> list:
    rows, misses = [], []
    for widths in CANDIDATES:
        for corner in corners:
            try:
                outcomes = strikes_of(results, label(*widths), corner)
            except SizingError as error:
                rows.append((label(*widths), corner, "failed", "", "", ""))
                continue
            worst = strike.worst(outcomes)
            rows.append((label(*widths), corner, sum(o.recovered for o in outcomes), sum(bool(o.moved) for o in outcomes),
                         ps(worst.recovery, 0), f"{short(worst.node)} at {worst.level}"))
            misses += [(label(*widths), corner, o) for o in outcomes if o.failed]
    lines = ["Single-node strikes", "-------------------", "",
             "Each candidate is struck on each of its 42 storage nodes at both stored values. The worst case is the one "
             "whose Q moved, then one that did not recover, then the one with the longest recovery time, and the node "
             "named with it holds the level given.", "",
             *table(("candidate", "corner", "recovered of 84", "Q moved", "longest recovery (ps)", "worst node"), rows)]
    if misses:
        lines += ["These strikes did not recover or moved Q. Each is a finding of this run.", "",
                  *(f"- {name} at {corner}, {short(o.node)} holding {o.level}: "
                    + ("not recovered" + (f" ({', '.join(short(n) for n in o.late)} off their bands)" if o.late else "")
                       if not o.recovered else "recovered")
                    + (", and Q moved" if o.moved else "") for name, corner, o in misses), ""]
    else:
        lines += ["Every strike of every candidate recovered, and none moved Q.", ""]
    return lines


def _switch_text(results) -> list:
    rows, lost = [], []
    for widths in CANDIDATES:
        found = results.get(("switch", label(*widths)))
        if found is None or isinstance(found, Exception):
            rows.append((label(*widths), "failed", "", "", ""))
            continue
        for size in range(1, 5):
            mine = [row for row in found if row[0] == size]
            cases, recover = sum(row[3] for row in mine), sum(row[4] for row in mine)
            rows.append((label(*widths), size, cases, recover, cases - recover))
            if cases != recover:
                lost.append(f"{label(*widths)} with {size} flipped nodes")
    return ["Switch-level sweep", "------------------", "",
            "The sweep of reports/switch_model.rst (one to four flipped nodes, unit delay, both stored values) was run on "
            "each candidate's CDL. The switch-level model has no widths, so it sees only the connections, which the "
            "candidates share.", "",
            *table(("candidate", "flipped", "cases", "recover", "lost"), rows),
            ("No candidate loses a recovery." if not lost else "These lose a recovery, a finding of this run: " + ", ".join(lost) + "."),
            ""]


def _choice_text(results, corners, widths) -> list:
    totals = {key: sum(w for _, w in found) for key, found in widths.items()}
    delays = eligible(results, corners)
    lines = ["Choice", "------", "",
             "A candidate may be chosen when it recovers from all 84 strikes at every corner without moving Q, loses no "
             "recovery in the switch-level sweep and has its timing at every corner. Of those, the one of least total "
             f"width whose worst clock-to-q lies within {CLOSE_TO_BEST:.0%} of the least is chosen. The critical charge of "
             "each node is not measured here, so a margin above 100 fC does not weigh in the choice."]
    try:
        chosen = choose(delays, totals)
    except SizingError as error:
        return lines + ["", f"No candidate can be chosen: {error}.", ""]
    held = cdl_candidate()
    lines[-1] += (f" The choice is {label(*chosen)}, with a worst clock-to-q of {ps(delays[chosen])} ps and "
                  f"{totals[chosen]:.1f} um of width. ")
    lines[-1] += ("cells/osh_qlat.cdl holds it." if held == chosen else
                  f"cells/osh_qlat.cdl holds {'other widths' if held is None else label(*held)}, which is a finding of this run.")
    return lines + [""]


def _flop_text(results, corners, widths, saved_flops=None, cells_dir: Path = CELLS) -> list:
    rows = []
    for corner in corners:
        for name, title in (("qdff", "osh_qdff"), ("dfrbp", "sg13g2_dfrbp_1")):
            try:
                worst = timing_of(results, name, corner)
            except SizingError:
                rows.append((title, corner, "failed", "", ""))
                continue
            rows.append((title, corner, ps(worst["clock_to_q"]), ps(worst["setup"]), ps(worst["hold"])))
    try:
        with tempfile.TemporaryDirectory(prefix="osh-sizing-") as folder:
            chosen = candidate_folder(*_chosen(results, corners, widths), cells_dir=cells_dir, work=Path(folder))
            qdff = devices(cdl.read(chosen / "osh_qdff.cdl"), "osh_qdff")
        kit_cell = kit_devices("sg13g2_dfrbp_1")
        size = (f"At the chosen widths osh_qdff has {len(qdff)} transistors and {sum(w for _, w in qdff):.1f} um of width, "
                f"against {len(kit_cell)} and {sum(w for _, w in kit_cell):.1f} um for sg13g2_dfrbp_1.")
    except (SizingError, StudyError, cdl.CdlError) as error:
        size = f"The widths of osh_qdff can't be given: {error}."
    return ["The hardened flop against the kit's", "-----------------------------------", "",
            "osh_qdff at the chosen widths and sg13g2_dfrbp_1 are measured on the timing bench about the rising edge of "
            "CLK" + (f", by ``{saved_flops[1]}`` at commit {saved_flops[0]}" if saved_flops else "") + ". Figures are in ps.", "",
            *table(("cell", "corner", "clock-to-q", "setup", "hold"), rows), size, ""]


def _chosen(results, corners, widths):
    totals = {key: sum(w for _, w in found) for key, found in widths.items()}
    return choose(eligible(results, corners), totals)


def _check_text(results, corners, widths) -> list:
    lines = ["Cross-checks", "------------", ""]
    charge = next((value for key, value in results.items() if key[0] == "charge"), None)
    if charge is None or isinstance(charge, Exception):
        lines += [f"The charge check failed: {charge}.", ""]
    else:
        share = charge["charge"] / charge["nominal"] - 1
        lines += [f"A strike on {short(charge['node'])} holding 1 was run with a 0 V source in series, and the integral of "
                  f"its current over the run is {charge['charge'] * 1e15:.2f} fC against {charge['nominal'] * 1e15:.0f} fC, "
                  f"{share:+.2%} ({'within' if abs(share) <= CHARGE_BOUND else 'outside'} the bound of {CHARGE_BOUND:.0%}).", ""]
    rows = []
    try:
        chosen = label(*_chosen(results, corners, widths))
    except SizingError:
        chosen = None
    for corner in corners:
        found = results.get(("clock", corner))
        for new, edge in ((1, "rise"), (0, "fall")):
            timing = results.get(("timing", chosen, corner, new))
            first = timing["clock_to_q"] if isinstance(timing, dict) else math.nan
            second = found[edge] if isinstance(found, dict) else math.nan
            difference = second / first - 1 if math.isfinite(first) and math.isfinite(second) else math.nan
            rows.append((corner, edge, ps(first), ps(second),
                         "n/a" if not math.isfinite(difference) else
                         f"{difference:+.1%}" + ("" if abs(difference) <= CLOCK_BOUND else ", outside the bound")))
    lines += ["Clock-to-q of the chosen latch is measured a second time by benches/qlat_clock.sp, which clocks it with a "
              "pulse train and measures with ngspice's own .meas, against the timing bench's PWL sources and crossings "
              f"found in Python. The bound is {CLOCK_BOUND:.0%}. Figures are in ps.", "",
              *table(("corner", "Q edge", "timing bench", "second bench", "difference"), rows)]
    return lines


# run through the package, so that saved results name the classes of osh.sizing and not of __main__
if __name__ == "__main__":
    from osh import sizing
    sys.exit(sizing.main())
