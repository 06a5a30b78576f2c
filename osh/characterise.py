import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from osh import cdl, library, liberty, measure, spice

# the kit's own index, in ns and pF
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
QUICK = 0.05
MOST_STEP = 0.05
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16 trtol=1 klu"
# a data edge is as exact at ngspice's own trtol, which takes a third less time; three-state arcs keep trtol=1,
# since a pass gate's conductance turns within a few picoseconds
DATA_OPTIONS = OPTIONS.replace("trtol=1", "trtol=7")

# the steps of a walk are STEP_BASE apart, since the output does not move before the measured edge, and a run
# ends STEP_BASE and STEP_PER_PF for each pF of its load after that edge
STEP_BASE = 2.0
STEP_PER_PF = 60.0
SETTLE_TRIES = 3
QUIET = 1e-3

# the floating output of an enable arc is pulled to the other rail from the operating point, and released this
# long before the input ramp begins. The cell's inner nodes then start from where a driven output leaves them.
PULL_RELEASE = 0.1

# a conductance that holds the heaviest load to a rail within a few ns
PULL_SIEMENS = 0.01

# the disable delay ends where the pass current falls to this share, with the output held this far off its input
DISABLE_SHARE = 0.1
DISABLE_OFFSET = 0.02


class CharacteriseError(RuntimeError):
    pass


def ramp(slew):
    """The length of a straight input ramp whose slew between the thresholds is slew."""
    return slew / (measure.UPPER - measure.LOWER)


def pwl(start, events, vdd):
    """A PWL source from its level at 0 and (time of the middle crossing, slew, level) events, in ns."""
    points, level = [(0.0, start)], start
    for time, slew, new in sorted(events):
        if new == level:
            continue
        half = ramp(slew) / 2
        if time - half <= points[-1][0]:
            raise CharacteriseError(f"an input edge at {time:g} ns overlaps the one before it")
        points += [(time - half, level), (time + half, new)]
        level = new
    return " ".join(f"{t * 1e-9:.6e} {v * vdd:.6g}" for t, v in points)


def walk_sources(cell, path, step, slew):
    """{pin: edges} for a walk whose steps are step apart, with the last made at slew and the others at QUICK, and
    the time of the last. The last step waits half its ramp more. A bidirectional pin has a source where the walk
    sets it."""
    events = {pin: [] for pin in cell.inputs + [pin for pin in cell.inouts if pin in path[0]]}
    last = len(path) - 1
    at = last * step + ramp(slew) / 2
    for k in range(1, len(path)):
        for pin in events:
            if path[k][pin] != path[k - 1][pin]:
                events[pin].append((at if k == last else k * step, slew if k == last else QUICK, path[k][pin]))
    return events, at


class Deck:
    """One ngspice run of a cell: its sources, loads and the runs of its control block."""

    def __init__(self, cell, corner, netlist, ports):
        self.cell, self.corner, self.netlist, self.ports = cell, corner, netlist, ports
        self.lines = [f'.include "{netlist.resolve()}"', f"xdut {' '.join(port.lower() for port in ports)} {cell.name}",
                      f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
        self.control, self.saved = [], []
        self.options = OPTIONS

    def sources(self, start, events):
        for pin in events:
            self.lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pwl(start[pin], events.get(pin, []), self.corner.vdd)})")

    def probes(self, nets, currents):
        self.saved = [f"v({net.lower()})" for net in nets] + [f"i(v{source.lower()})" for source in currents]

    def tran(self, stop, out, most=MOST_STEP):
        self.control += [f"tran {most * 1e-9 / 10:.4e} {stop * 1e-9:.6e} 0 {most * 1e-9:.4e}",
                         f"wrdata {out} {' '.join(self.saved)}", "destroy all"]

    def text(self):
        return "\n".join(self.lines + [self.options, ".control", "set wr_singlescale", f"save {' '.join(self.saved)}"]
                         + self.control + ["quit", ".endc"])


@dataclass
class Job:
    """One run folder's work: a cell at a corner, one kind of measurement."""
    cell: str
    corner: str
    kind: str
    arc: int = 0
    edge: int = 0
    slew: int = 0

    @property
    def folder(self):
        return f"{self.cell}/{self.kind}-{self.arc}-{self.edge}-{self.slew}"


class Characteriser:
    def __init__(self, corner, netlists, work, cells):
        self.corner, self.netlists, self.work, self.cells = corner, netlists, Path(work), cells

    def ports(self, cell):
        path = self.netlists / f"{cell.name}.spice"
        if not path.is_file():
            raise CharacteriseError(f"{path}: there is no such file (run signoff extract)")
        try:
            ports, _ = cdl.subcircuit(path, cell.name)
        except cdl.CdlError as error:
            raise CharacteriseError(str(error)) from None
        return path, ports

    def deck(self, cell):
        return Deck(cell, self.corner, *self.ports(cell))

    def run(self, job, deck, count):
        folder = self.work / job.folder
        spice.run(folder, self.corner, deck.text(), job.kind)
        return [spice.read_columns(folder / f"out{k}.txt", len(deck.saved)) for k in range(count)]

    # delay, slew and energy of one arc edge at one input slew, over every load

    def timing(self, job):
        cell = self.cells[job.cell]
        arc = cell.arcs[job.arc]
        path = arc.rise if job.edge else arc.fall
        slew = SLEWS[job.slew]
        factor = 1
        for _ in range(SETTLE_TRIES):
            found = self._timing(cell, arc, path, job, slew, factor)
            if found is not None:
                return found
            factor *= 2
        raise CharacteriseError(f"{cell.name} {job.folder}: the output did not settle in {SETTLE_TRIES} tries")

    def _timing(self, cell, arc, path, job, slew, factor):
        """The rows of one arc edge, or None where a run did not settle with its waits multiplied by factor."""
        vdd, rising = self.corner.vdd, bool(job.edge)
        deck = self.deck(cell)
        gap = STEP_BASE * factor
        events, at = walk_sources(cell, path, gap, slew)
        deck.sources(path[0], events)
        if arc.kind == "three_state_disable":
            return self._disable(cell, arc, deck, job, at, slew)
        if arc.kind == "combinational":
            deck.options = DATA_OPTIONS
        pin = arc.pin.lower()
        deck.lines.append(f"cload {pin} 0 {LOADS[0]}p")
        if arc.kind == "three_state_enable":
            rail = 0 if rising else self.corner.vdd
            release = at - ramp(slew) / 2 - PULL_RELEASE - ramp(QUICK) / 2
            deck.lines += [f"vpull pull 0 pwl({pwl(1, [(release, QUICK, 0)], 1)})",
                           f"bpull {pin} 0 i=v(pull)*{PULL_SIEMENS:g}*(v({pin})-{rail:g})"]
        deck.probes([arc.pin] + cell.inputs, ["vdd", "vss"])
        ends = [at + ramp(slew) / 2 + (STEP_BASE + STEP_PER_PF * load) * factor for load in LOADS]
        for k, (load, end) in enumerate(zip(LOADS, ends)):
            deck.control.append(f"alter cload = {load}p")
            deck.tran(end, f"out{k}.txt")
        rows = {"delay": [], "slew": [], "energy": []}
        start = at - ramp(slew) / 2
        for load, end, data in zip(LOADS, ends, self.run(job, deck, len(LOADS))):
            time, out = data[0] * 1e9, data[1]
            before = out[time <= start]
            # the energy takes the current at the end as standing, so the supplies must be quiet by then
            quiet = all(measure.quiet(time[time >= start], current[time >= start], QUIET) for current in data[-2:])
            if not (measure.settled(before, not rising, vdd) and measure.settled(out, rising, vdd) and quiet):
                return None
            middle, slope = measure.edge(time, out, vdd, rising, start)
            rows["delay"].append(middle - at)
            rows["slew"].append(slope)
            supply = measure.charge(time, -data[-2], start - 0.05, end) * 1e-9
            ground = measure.charge(time, data[-1], start - 0.05, end) * 1e-9
            # an input charges the load of a pass gate, so only the load of an output driven from the supplies
            # is taken off
            driven = arc.pin not in cell.charged_by_input
            rows["energy"].append(vdd * (supply + ground) / 2 - driven * load * 1e-12 * vdd ** 2 / 2)
        return rows

    def _disable(self, cell, arc, deck, job, at, slew):
        """Time from the control's middle crossing until the conductance that drives the output falls below
        DISABLE_SHARE of its value.

        The output is held DISABLE_OFFSET above and then below its driven level, and the difference of the two
        currents is the conductance alone, free of what the control edges couple into the output. The slew is the
        time that the conductance takes to fall from the upper to the lower threshold's share.
        """
        # a rising disable edge leaves the output low
        level = (0 if job.edge else 1) * self.corner.vdd
        pin = arc.pin.lower()
        deck.lines.append(f"vhold {pin} 0 {level + DISABLE_OFFSET:.6g}")
        deck.probes([arc.pin] + cell.inputs, ["hold"])
        end = at + ramp(slew) / 2 + STEP_BASE
        deck.tran(end, "out0.txt")
        deck.control.append(f"alter vhold = {level - DISABLE_OFFSET:.6g}")
        deck.tran(end, "out1.txt")
        above, below = self.run(job, deck, 2)
        time = np.union1d(above[0], below[0]) * 1e9
        conductance = np.interp(time, above[0] * 1e9, above[-1]) - np.interp(time, below[0] * 1e9, below[-1])
        start = at - ramp(slew) / 2
        delay = measure.fall_below(time, conductance, start, DISABLE_SHARE) - at
        slope = (measure.fall_below(time, conductance, start, measure.LOWER)
                 - measure.fall_below(time, conductance, start, measure.UPPER))
        return {"delay": [delay] * len(LOADS), "slew": [slope] * len(LOADS)}

    # pin capacitance, from the charge of each input edge with the outputs unloaded

    def capacitance(self, job):
        cell = self.cells[job.cell]
        step, vdd = STEP_BASE, self.corner.vdd
        deck = self.deck(cell)
        events, end = walk_sources(cell, cell.tour + [cell.tour[-1]], step, QUICK)
        deck.sources(cell.tour[0], events)
        deck.probes(cell.outputs, cell.inputs)
        deck.tran(end + step, "out0.txt")
        data, = self.run(job, deck, 1)
        time = data[0] * 1e9
        found = {pin: {0: [], 1: []} for pin in cell.inputs}
        for k in range(1, len(cell.tour)):
            for n, pin in enumerate(cell.inputs):
                old, new = cell.tour[k - 1][pin], cell.tour[k][pin]
                if old != new:
                    moved = measure.charge(time, -data[1 + len(cell.outputs) + n], (k - 0.5) * step, (k + 0.5) * step) * 1e-9
                    found[pin][new].append(abs(moved) / vdd * 1e12)
        return {pin: {"fall": edges[0], "rise": edges[1]} for pin, edges in found.items()}

    def output_capacitance(self, job):
        """A three-state output that a source drives up and down in each state of cell.off."""
        cell = self.cells[job.cell]
        step, vdd = STEP_BASE, self.corner.vdd
        found = {}
        for pin in cell.three_state:
            deck = self.deck(cell)
            walk = [vector for vector in cell.off for _ in range(3)]
            events, _ = walk_sources(cell, walk, step, QUICK)
            deck.sources(walk[0], events)
            edges = [((3 * group + rank) * step, QUICK, level) for group in range(len(cell.off)) for rank, level in ((1, 1), (2, 0))]
            deck.lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pwl(0, edges, vdd)})")
            deck.probes([pin], [pin])
            deck.tran(len(walk) * step, "out0.txt")
            data, = self.run(job, deck, 1)
            time = data[0] * 1e9
            levels = {0: [], 1: []}
            for when, _, level in edges:
                moved = measure.charge(time, -data[-1], when - step / 2, when + step / 2) * 1e-9
                levels[level].append(abs(moved) / vdd * 1e12)
            found[pin] = {"fall": levels[0], "rise": levels[1]}
        return found

    # leakage of each state, as the power of every source at the operating point

    def leakage(self, job):
        cell = self.cells[job.cell]
        vdd, found = self.corner.vdd, {}
        deck = self.deck(cell)
        body = deck.lines[:1]
        prints = []
        for n, (when, (path, held)) in enumerate(cell.states.items()):
            end = path[-1]
            sources = {"vdd": vdd, "vss": 0.0} | {pin.lower(): end[pin] * vdd for pin in cell.inputs}
            body += [f".subckt state{n}", f"xdut {' '.join(port.lower() for port in deck.ports)} {cell.name}"]
            body += [f"v{net} {net} 0 {volts:g}" for net, volts in sources.items()]
            # an output that only its charge holds would drift to where the leakages balance, so a source
            # holds it at its level and stands for the charge that the leakage takes from it
            held = {f"held_{pin.lower()}": level * vdd for pin, level in held.items()}
            body += [f"v{net} {net[5:]} 0 {volts:g}" for net, volts in held.items()]
            body += [".ends", f"x{n} state{n}"]
            terms = " ".join(f"- ({volts:g}) * i(v.x{n}.v{net})" for net, volts in (sources | held).items())
            prints += [f"let power{n} = {terms}", f"print power{n}"]
        text = spice.run(self.work / job.folder, self.corner,
                         "\n".join(body + [".option klu abstol=1e-15 vntol=1e-7", ".control", "op", *prints, "quit", ".endc"]), "leakage")
        values = spice.values(text)
        for n, when in enumerate(cell.states):
            if f"power{n}" not in values:
                raise CharacteriseError(f"{cell.name}: ngspice printed no power for the state {when}")
            found[when] = values[f"power{n}"] * 1e12
        return found


def jobs(cell, corner):
    found = [Job(cell.name, corner, "capacitance"), Job(cell.name, corner, "leakage")]
    if cell.three_state:
        found.append(Job(cell.name, corner, "output"))
    for a, arc in enumerate(cell.arcs):
        for edge in (0, 1):
            found += [Job(cell.name, corner, "timing", a, edge, s) for s in range(len(SLEWS))]
    return found


def do(characteriser, job):
    return {"timing": characteriser.timing, "capacitance": characteriser.capacitance,
            "output": characteriser.output_capacitance, "leakage": characteriser.leakage}[job.kind](job)


def characterise(cells, corner, netlists, work, workers):
    """{cell: its measured figures} at one corner, of the cells described."""
    characteriser = Characteriser(corner, Path(netlists), work, {cell.name: cell for cell in cells})
    every = [job for cell in cells for job in jobs(cell, corner.name)]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: do(characteriser, job), every))
    found = {cell.name: {"timing": {}} for cell in cells}
    for job, result in zip(every, results):
        figures = found[job.cell]
        if job.kind == "timing":
            figures["timing"].setdefault((job.arc, job.edge), [None] * len(SLEWS))[job.slew] = result
        else:
            figures[job.kind] = result
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m osh.characterise")
    parser.add_argument("corner", help="a corner of the specification, by its name or its Liberty name")
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--cells-dir", type=Path, default=library.CELLS)
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--work", type=Path, default=Path("build/characterise"))
    parser.add_argument("--lef", type=Path, default=Path("lef"))
    parser.add_argument("--out", type=Path, default=Path("build/lib"))
    parser.add_argument("--workers", type=int, default=int(os.environ.get("NUM_CORES", os.cpu_count() or 1)))
    args = parser.parse_args(argv)

    try:
        cells = [library.modelled(name, args.cells_dir) for name in args.cells or library.names(args.cells_dir, modelled=True)]
    except library.LibraryError as error:
        print(f"osh.characterise: {error}", file=sys.stderr)
        return 2
    try:
        corner = spice.corner(args.corner)
        found = characterise(cells, corner, args.netlists, args.work / corner.name, max(1, args.workers))
        areas = {cell.name: liberty.lef_area(args.lef / f"{cell.name}.lef") for cell in cells}
    except (CharacteriseError, spice.SpiceError, measure.MeasureError, liberty.LibertyError) as error:
        print(f"osh.characterise: {error}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    path = args.out / f"{corner.liberty}.lib"
    path.write_text(liberty.write(corner, cells, found, areas, SLEWS, LOADS))
    print(f"osh.characterise: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
