import argparse
import itertools
import random
import re
import shutil
import subprocess
import sys
import tempfile
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from osh import cdl, qlat, switch
from osh.qlat import QlatError, expected
from osh.study import StudyError, commit, table
from osh.switch import EVERY_ORDER, HIGH, LOW, RECOVERS, STABLE, UNDECIDED, UNIT_DELAY, UNKNOWN, SwitchError
from osh.switch_latch import STATE_CAP, STEPS, Latch, Study, count_rows, group_nets, inverse

INTERLOCK_CAP = 100_000
SEED = 20231
RANDOM_WRITES = 20_000
PAPER_CASES = [
    ("case 1, four primary nodes", ["N1", "N2", "N3", "N4"]),
    ("case 2, one internal and three primary", ["N1", "N2", "N3", "T5.X3"]),
    ("case 3, two internal and two primary", ["T5.X2", "T5.X3", "N1", "N2"]),
    ("case 4, three internal and one primary", ["T5.X1", "T5.X2", "T5.X3", "N1"]),
]
FAULT = Path("tests/faults/tlce_input_cut.patch")

# cases of the skew study in which a storage node became unknown with the first schematic's one local clock pair,
# from reports/switch_model.rst as made at that commit
FIRST_SCHEMATIC_UNKNOWN = 16_142
FIRST_SCHEMATIC_COMMIT = "8219cb5"


def overlap(clocks, level) -> bool:
    """Whether a group's gates conduct while a clock device of its clock-gated c-elements is on, with level(net)
    giving each of its local clock nets."""
    gates = level(clocks.gate_n) == HIGH or level(clocks.gate_p) == LOW
    elements = level(clocks.element_p) == LOW or level(clocks.element_n) == HIGH
    return gates and elements


def write_order(study: Study) -> tuple:
    """The storage nodes in an order in which a write reaches them, and the nodes that each waits for."""
    network, latch = study.network, study.latch
    waits = {}
    for short, net in zip(latch.short, latch.storage):
        if short.endswith(".X6"):
            waits[short] = []
            continue
        component = network.component_of[net]
        waits[short] = [latch.short[latch.storage.index(n)] for n in component.inputs if n in latch.storage]
    order, placed = [], set()
    while len(order) < len(waits):
        ready = [name for name in latch.short if name not in placed and all(w in placed for w in waits[name])]
        if not ready:
            raise SwitchError("the write has no order: its waits form a loop")
        order += ready
        placed.update(ready)
    return order, waits


def partial_writes(study: Study):
    """Every set of nodes that a write of the other value can have reached when the latch closes, with the
    nodes given in the write's order. Each set is given once for its orbit of rotations."""
    order, waits = write_order(study)
    position = {name: place for place, name in enumerate(study.latch.short)}

    def grow(place, chosen):
        if place == len(order):
            nodes = tuple(sorted(position[name] for name in chosen))
            images = study.flips.images(nodes)
            if min(images) == nodes:
                yield nodes, len(set(images))
            return
        name = order[place]
        yield from grow(place + 1, chosen)
        if all(w in chosen for w in waits[name]):
            yield from grow(place + 1, chosen | {name})

    yield from grow(0, frozenset())


@dataclass
class LateWrite:
    cases: int = 0
    canonical: int = 0
    ends: Counter = field(default_factory=Counter)
    others: Counter = field(default_factory=Counter)
    undriven: Counter = field(default_factory=Counter)
    seconds: float = 0.0


def ending(value: int, outcome: str, levels: dict) -> tuple:
    """How a run ends from a stored value, given the levels of the storage nodes: old value, new value, every
    node unknown, neither (with the nodes off the old value, u for unknown), or the outcome if it did not settle."""
    if outcome != STABLE:
        return outcome, ""
    old = expected(value)
    if all(levels[name] == old[name] for name in old):
        return "old value", ""
    if all(levels[name] == inverse(old[name]) for name in old):
        return "new value", ""
    if all(level == UNKNOWN for level in levels.values()):
        return "every node unknown", ""
    off = [f"{name}=u" if level == UNKNOWN else name for name, level in levels.items() if level != old[name]]
    return "neither", " ".join(off)


def held_levels(study: Study, vector) -> dict:
    return dict(zip(study.latch.short, (vector[place] for place in study.index)))


def late_writes(study: Study) -> LateWrite:
    """Close the latch on every partial write of the other value, in unit delay."""
    result, began, value = LateWrite(), time.process_time(), LOW
    for nodes, orbit in partial_writes(study):
        vector = study.flips.start(value, nodes)
        touched = study.network.touched(study.index[i] for i in nodes) if nodes else []
        outcome, vector, _ = study.network.unit_delay(vector, STEPS, touched)
        end, off = ending(value, outcome, held_levels(study, vector))
        result.canonical += 1
        result.cases += 2 * orbit
        result.ends[end] += 2 * orbit
        if off:
            result.others[off] += 2 * orbit
        for net in study.network.undriven(vector):
            result.undriven[study.latch.short[study.latch.storage.index(net)]] += 2 * orbit
    result.seconds = time.process_time() - began
    return result


def random_writes(study: Study, count: int, seed: int) -> Counter:
    """Close the latch on sets of nodes drawn at random, each node at the other value with even odds. A score
    to set beside the design review's figure, not a gate."""
    draw, ends = random.Random(seed), Counter()
    for _ in range(count):
        nodes = [i for i in range(len(study.index)) if draw.random() < 0.5]
        vector = study.flips.start(LOW, nodes)
        outcome, vector, _ = study.network.unit_delay(vector, STEPS)
        ends[ending(LOW, outcome, held_levels(study, vector))[0]] += 1
    return ends


@dataclass
class Skew:
    cases: int = 0
    ends: Counter = field(default_factory=Counter)
    causes: Counter = field(default_factory=Counter)
    others: Counter = field(default_factory=Counter)
    undriven: Counter = field(default_factory=Counter)
    seconds: float = 0.0


def first_unknown(core: Latch, before, after) -> str:
    """Where a step first makes a storage node unknown, and whether that is an X6 node whose group's gates still
    conducted while a clock device of its clock-gated c-elements was on, so that both drove X6 at once."""
    network = core.network
    for name, net in zip(core.short, core.storage):
        place = network.index[net]
        if after[place] == UNKNOWN and before[place] != UNKNOWN:
            if not name.endswith(".X6"):
                return name
            if overlap(core.clocks[(int(name[1]) - 1) // 2], core.level(before)):
                return "an X6 node while its group's gates passed data and its c-elements drove"
            return f"{name}, with its group's gates or c-elements off"
    return None


def skewed_writes(core: Latch, arrivals=range(4, 6), closes=range(13)) -> Skew:
    """A marginal sample with skew between the three groups, in unit delay. The open core holds one value,
    data wire g changes to the other at step arrivals[g], and clock g falls at step closes[g]."""
    result, began, network = Skew(), time.process_time(), core.network
    clocks, wires = core.groups["CLK"], core.groups["D"]
    for value in (LOW, HIGH):
        opened = core.settle(core.write(value), core.pins(D=value, CLK=HIGH, RESET_B=HIGH))
        for arrive in itertools.product(arrivals, repeat=3):
            for close in itertools.product(closes, repeat=3):
                events = {}
                for wire, step in zip(wires, arrive):
                    events.setdefault(step, []).append((wire, inverse(value)))
                for clock, step in zip(clocks, close):
                    events.setdefault(step, []).append((clock, LOW))
                vector, touched, causes = bytearray(opened), [], []

                def watch(before, after):
                    causes.append(first_unknown(core, before, after))

                for step in range(max(events) + 1):
                    for net, level in events.get(step, []):
                        vector[network.index[net]] = level
                        touched = touched + network.touched([network.index[net]])
                    before = bytes(vector)
                    touched = network.step(vector, touched)
                    watch(before, vector)
                outcome, vector, _ = network.unit_delay(vector, STEPS, touched, watch)
                cause = next(filter(None, causes), None)
                if cause:
                    result.causes[value, cause] += 1
                end, off = ending(value, outcome, core.levels(vector))
                if off:
                    result.others[off] += 1
                result.cases += 1
                result.ends[end] += 1
                held = set(network.undriven(vector))
                for short, net in zip(core.short, core.storage):
                    if net in held:
                        result.undriven[short] += 1
    result.seconds = time.process_time() - began
    return result


OVERLAPS = "overlaps"
HOLDS = "holds"

# each change of the interlock check: its name, CLK and RESET_B before it, and the pin that changes
CHANGES = (
    ("close", (HIGH, HIGH), "CLK"),
    ("open", (LOW, HIGH), "CLK"),
    ("reset assertion with CLK = 0", (LOW, HIGH), "RESET_B"),
    ("reset assertion with CLK = 1", (HIGH, HIGH), "RESET_B"),
    ("reset release with CLK = 0", (LOW, LOW), "RESET_B"),
    ("reset release with CLK = 1", (HIGH, LOW), "RESET_B"),
)


@dataclass
class Interlock:
    arrangement: str
    change: str
    result: str = HOLDS
    data: int = None
    order: list = None
    states: int = 0


def buffer_set(cells: dict, group: int) -> tuple:
    """The network of one group's buffer set in osh_qcore, its pins and its local clocks. The output buffer,
    which only follows X6, is left out."""
    _, switches = switch.flatten(cells, "osh_qcore")
    clocks, loads = group_nets(cells)
    clocks, load = clocks[group - 1], loads[group - 1]
    pins = {pin: f"{pin}{group}" for pin in ("D", "CLK", "RESET_B")}
    own = [s for s in switches if s.name.startswith(f"XB{group}/")]
    if not own:
        raise SwitchError(f"osh_qcore has no buffer set XB{group}")
    kept = switch.feeding(own, list(clocks.nets()) + [load], list(pins.values()))
    network = switch.Network(kept, dict.fromkeys(pins.values()), named=list(clocks.nets()) + [load])
    for net in pins.values():
        if net not in network.index:
            raise SwitchError(f"the buffer set XB{group} does not read {net}")
    return network, pins, clocks


def interlock(arrangement: str, group: int = 1, cap: int = INTERLOCK_CAP) -> list:
    """For each change of CHANGES, whether some order of firing of the buffer set of the group, in the arrangement
    named, reaches a state in which the group's gates conduct while a clock device of its c-elements is on. Each
    change starts from the settled state with D at 0 and with D at 1. A start whose search reaches the cap
    without an overlap makes the change undecided."""
    try:
        cells = qlat.arrangement_cells(arrangement)
    except (QlatError, cdl.CdlError) as error:
        raise SwitchError(str(error)) from None
    network, pins, clocks = buffer_set(cells, group)

    def wanted(vector):
        level = dict(zip(clocks.nets(), (vector[network.index[net]] for net in clocks.nets())))
        if UNKNOWN in level.values():
            raise SwitchError(f"a local clock of the buffer set of {arrangement} becomes unknown")
        return overlap(clocks, level.get)

    found = []
    for change, (clock, reset), pin in CHANGES:
        result = Interlock(arrangement, change)
        for data in (LOW, HIGH):
            levels = {pins["D"]: data, pins["CLK"]: clock, pins["RESET_B"]: reset}
            outcome, vector, _ = network.unit_delay(network.vector(levels), STEPS)
            if outcome != STABLE or UNKNOWN in vector[:network.size]:
                raise SwitchError(f"the buffer set of {arrangement} does not settle with {levels} ({outcome})")
            vector[network.index[pins[pin]]] = inverse(levels[pins[pin]])
            order, states, capped = switch.EveryOrder(network, vector, cap).search(vector, wanted)
            result.states += states
            if order is not None and result.result != OVERLAPS:
                result.result, result.data, result.order = OVERLAPS, data, order
            elif capped and result.result == HOLDS:
                result.result = UNDECIDED
        found.append(result)
    return found


def interlocks(cap: int = INTERLOCK_CAP) -> list:
    """The interlock check of group 1 in every arrangement of the close and open study."""
    return [result for name in qlat.ARRANGEMENTS for result in interlock(name, cap=cap)]


def interlock_faults(results: list) -> list:
    """What fails CI: an undecided change, or an overlap at the close of the chosen arrangement."""
    chosen = qlat.CHOSEN
    faults = [f"{item.arrangement}, {item.change}: undecided" for item in results if item.result == UNDECIDED]
    faults += [f"{item.arrangement}, close: the gates conduct while a c-element drives" for item in results
               if item.arrangement == chosen and item.change == "close" and item.result == OVERLAPS]
    return faults


def planted(root: Path, patch: Path, folder: Path) -> Path:
    """A copy of the project's cells with a planted fault applied, in folder."""
    shutil.copytree(root / "cells", folder / "cells")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "--quiet", "-i", str(patch.resolve())],
                          cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise SwitchError(f"{patch} does not apply to {root / 'cells'}: {done.stdout}{done.stderr}".strip())
    return folder / "cells" / "osh_qlat.cdl"


@dataclass
class Fault:
    after_write: dict = field(default_factory=dict)
    misses: dict = field(default_factory=dict)


def fault_cases(path: Path) -> Fault:
    """Single flips of a latch with a planted fault, started from the stored pattern of the sound latch,
    in both semantics. Also gives the nodes that a write from the other value leaves off that pattern."""
    latch, result = Latch(path), Fault()
    stored, networks = {}, {}
    for value in (LOW, HIGH):
        written = latch.write(value, latch.write(inverse(value)))
        levels = latch.levels(written)
        result.after_write[value] = [name for name in latch.short if levels[name] != expected(value)[name]]
        for name, net in zip(latch.short, latch.storage):
            written[latch.network.index[net]] = expected(value)[name]
        outcome, written, _ = latch.network.unit_delay(written, STEPS)
        if outcome != STABLE or latch.levels(written) != expected(value):
            raise SwitchError(f"the stored pattern of {value} does not hold in {path}")
        networks[value], stored[value] = latch.hold(written)
    if networks[LOW].sources != networks[HIGH].sources:
        raise SwitchError(f"the hold networks of {path} differ between the stored values")
    flips = switch.Flips(networks[LOW], stored, latch.storage, STEPS, STATE_CAP)
    for semantics in (UNIT_DELAY, EVERY_ORDER):
        found = flips.sweep(1, semantics).findings
        result.misses[semantics] = [(latch.short[latch.storage.index(nodes[0])], value, outcome)
                                    for nodes, value, _, outcome in found]
    return result


COUNT_HEADER = ["flipped", "stored", "semantics", "cases", "recover", "end wrong", "oscillate", "undecided"]
COUNT_WIDTHS = [7, 6, 11, 7, 7, 9, 9, 9]


def count_lines(sweeps: list) -> list:
    return table(COUNT_HEADER, count_rows(sweeps), COUNT_WIDTHS)[3:-2]


def wire_case(core: Latch, value: int, wires: list, orders: bool) -> tuple:
    """Hold the data wires of the open core at the levels given for a whole phase, then close it. Gives the
    unit-delay end, and with orders the ends of every order of firing from the close (None at the cap) and
    whether some order loops."""
    stored = core.write(value, core.write(inverse(value)))
    data = dict(zip(core.groups["D"], wires))
    opened = core.settle(stored, data | core.pins(CLK=HIGH, RESET_B=HIGH))
    vector = bytearray(opened)
    for net, level in (data | core.pins(CLK=LOW, RESET_B=HIGH)).items():
        vector[core.network.index[net]] = level
    outcome, settled, _ = core.network.unit_delay(vector, STEPS)
    first = ending(value, outcome, core.levels(settled))[0]
    if not orders:
        return first, None, False
    ends, loops = switch.EveryOrder(core.network, settled, STATE_CAP).ends(vector)
    if ends is None:
        return first, None, loops
    return first, sorted({ending(value, STABLE, core.levels(end))[0] for end in ends.values()}), loops


def wire_cases(core: Latch) -> list:
    """(old, new, new) and (unknown, new, new) on the three data wires in every order, at both stored values."""
    found = []
    for value in (LOW, HIGH):
        for odd in (value, UNKNOWN):
            for place in range(3):
                wires = [inverse(value)] * 3
                wires[place] = odd
                found.append((value, wires) + wire_case(core, value, wires, orders=True))
    return found


def seconds(value: float) -> str:
    return f"{value:.1f} s" if value < 600 else f"{value / 60:.0f} min"


def names(nodes) -> str:
    return ", ".join(nodes)


def level_name(value) -> str:
    return "u" if value == UNKNOWN else str(value)


def check_report(lines: list, path: Path) -> list:
    """The lines of the table of flips that the committed report lacks."""
    if not path.is_file():
        raise SwitchError(f"{path}: there is no such report")
    text = path.read_text().splitlines()
    if "Flips in hold" not in text:
        raise SwitchError(f"{path}: the report has no section Flips in hold")
    return [line for line in lines if line not in text]


def listed(text: str, nodes: str, semantics: str) -> bool:
    """Whether a table row of the report lists this set of nodes under this semantics."""
    return any(re.match(rf"{re.escape(nodes)}\s{{2,}}{semantics}\s", line) for line in text.splitlines())


def run_ci(path: Path) -> int:
    began = time.process_time()
    study = Study(Latch(Path("cells/osh_qlat.cdl")))
    sweeps = [study.sweep(size, UNIT_DELAY) for size in range(1, 5)]
    lines = count_lines(sweeps)
    print("\n".join(table(COUNT_HEADER, count_rows(sweeps), COUNT_WIDTHS)))
    for sweep in sweeps:
        print(f"{sweep.size} flipped nodes in unit delay: {sweep.canonical} sets run for {sweep.cases} cases, {seconds(sweep.seconds)}")
    missing = check_report(lines, path)
    failing = [finding for sweep in sweeps for finding in sweep.findings]
    text = path.read_text()
    unlisted = [finding for finding in failing if not listed(text, names(study.name(net) for net in finding[0]), UNIT_DELAY)]
    print(f"switch-level sweep: {seconds(time.process_time() - began)} of one core")
    began = time.process_time()
    locks = interlocks()
    print("\n".join(interlock_table(locks)))
    print(f"interlock of the local clocks: {seconds(time.process_time() - began)} of one core")
    faults = interlock_faults(locks)
    for fault in faults:
        print(f"interlock of the local clocks: {fault}", file=sys.stderr)
    for line in missing:
        print(f"{path} does not give this line of the sweep: {line}", file=sys.stderr)
    for nodes, value, orbit, outcome in unlisted:
        print(f"a case that does not recover is not listed in {path}: {names(study.name(n) for n in nodes)} "
              f"at stored {value} ({outcome})", file=sys.stderr)
    return 1 if missing or unlisted or faults else 0


def report(path: Path, command: str):
    root = Path.cwd()
    made_at = commit()
    clock = {}

    def timed(name, work):
        began = time.process_time()
        result = work()
        clock[name] = time.process_time() - began
        print(f"{name}: {seconds(clock[name])}", flush=True)
        return result

    latch = Latch(root / "cells" / "osh_qlat.cdl")
    study = timed("hold network and symmetries", lambda: Study(latch))
    sweeps = [timed(f"{size} flipped nodes, {semantics}", lambda size=size, semantics=semantics: study.sweep(size, semantics))
              for semantics in (UNIT_DELAY, EVERY_ORDER) for size in range(1, 5)]
    paper = []
    for title, nodes in PAPER_CASES:
        outcome, wrong = study.trace(LOW, nodes)
        orders = study.flips.judge(EVERY_ORDER, LOW, [latch.short.index(name) for name in nodes])[0]
        paper.append((title, nodes, outcome, orders, sorted(wrong - set(nodes), key=latch.short.index)))
    inside = [f"T1.X{level}" for level in range(1, 7)]
    case5 = Counter()
    for nodes in itertools.combinations(inside, 4):
        places = [latch.short.index(name) for name in nodes]
        case5[study.flips.judge(UNIT_DELAY, LOW, places)[0], study.flips.judge(EVERY_ORDER, LOW, places)[0]] += 1

    smallest = {}
    for semantics in (UNIT_DELAY, EVERY_ORDER):
        five = timed(f"5 flipped nodes, {semantics}", lambda semantics=semantics: study.sweep(5, semantics))
        smallest[semantics] = [five]
        if not five.findings and semantics == UNIT_DELAY:
            smallest[semantics].append(timed(f"6 flipped nodes, {semantics}", lambda: study.sweep(6, semantics)))

    late = timed("partial writes", lambda: late_writes(study))
    drawn = timed("random writes", lambda: random_writes(study, RANDOM_WRITES, SEED))
    core = Latch(root / "cells" / "osh_qlat.cdl", "osh_qcore")
    skew = timed("skewed writes", lambda: skewed_writes(core))
    locks = timed("interlock of the local clocks", interlocks)
    wires = timed("data wires", lambda: wire_cases(core))
    with tempfile.TemporaryDirectory(prefix="osh-switch-") as folder:
        fault = timed("planted fault", lambda: fault_cases(planted(root, root / FAULT, Path(folder))))

    text = write_report(latch, study, sweeps, paper, case5, smallest, late, drawn, skew, wires, locks, fault, clock, command,
                        made_at)
    path.write_text(text)
    print(f"wrote {path}")


def write_report(latch, study, sweeps, paper, case5, smallest, late, drawn, skew, wires, locks, fault, clock, command,
                 made_at) -> str:
    out = [f".. generated by {command} (python -m osh.switch_study); edit the generator, not this file", "",
           "Switch-level model of osh_qlat", "==============================", ""]
    out += [f"This report was made by ``{command}`` at commit {made_at}. The model reads ``cells/osh_qlat.cdl`` at "
            f"transistor level ({len(latch.switches)} transistors) and treats each transistor as a switch. A net with a path "
            "to VDD or VSS through conducting switches is driven to that rail, a net with paths to both is unknown, and a net "
            "with neither keeps its value. A gate at an unknown level may or may not conduct. Charge sharing and the "
            "strengths of devices are not modelled, so two devices that drive a net to opposite rails make it unknown. "
            "For this reason the model cannot show a DICE cell recovering from a single flip, and ``tests/test_switch.py`` "
            "lists that case as a miss. The gated data net LD of each group is a driven net. It takes its value from its "
            "own inverter, one unit after the inverter's input, and the transmission gates read it as a source, so the X6 "
            "nodes do not drive it back. In hold, "
            + ("no storage node of osh_qlat can be driven both ways, for any binary values of its inputs, which the study "
               "checks on every node." if not study.fights else
               f"these storage nodes of osh_qlat can be driven both ways: {names(study.name(n) for n in study.fights)}."), ""]
    out += ["The latch is written through its pins, first with the other value and then with the stored one, and held with "
            "CLK = 0 and RESET_B = 1. Each write leaves all 42 storage nodes at the levels of the stored value. In hold, the "
            f"nets that no storage node can change keep their values, which leaves {study.network.size} state nets, the "
            "42 storage nodes. Two semantics are run. In unit delay every net steps together, and a case that returns to an "
            f"earlier state oscillates. In every order one excited net fires at a time, and a case recovers only if no order "
            "loops and every order ends in the stored state. Outcomes of explored states are shared between the cases. A "
            f"case that exceeds {STEPS} steps or {STATE_CAP:,} new states is undecided, never recovered.", ""]
    out += ["Rotations of the six TLCEs and the complement of the stored value are symmetries of the hold network. Each is "
            "checked before a sweep on every ternary value of the inputs of every storage node, and the sweeps then run "
            "one set of each orbit with stored value 0 and count it for all sets of the orbit at both stored values. A unit "
            "test holds the counts of one and two flipped nodes equal to a sweep that uses no symmetry.", ""]

    out += ["Flips in hold", "-------------", "",
            "Every set of 1, 2, 3 and 4 of the 42 storage nodes is flipped at both stored values.", ""]
    out += table(COUNT_HEADER, count_rows(sweeps), COUNT_WIDTHS)
    failing = [(sweep, finding) for sweep in sweeps for finding in sweep.findings]
    if failing:
        out += ["These cases do not recover and are listed findings.", ""]
        out += table(["flipped nodes", "semantics", "sets", "outcome"],
                     [[names(study.name(n) for n in nodes), sweep.semantics, 2 * orbit, outcome]
                      for sweep, (nodes, value, orbit, outcome) in failing], [20, 11, 5, 10])
    else:
        out += ["Every case recovers in both semantics, so the sweep gives no finding.", ""]

    out += ["Claim of the paper", "------------------", "",
            "Section III.A of \"Design of a Novel Latch with Quadruple-Node-Upset Recovery for Harsh Radiation Hardness\" "
            "(ITC-Asia 2023) claims that the latch recovers from any upset of up to four nodes. The sweep above agrees for "
            "this wiring in both semantics. The paper argues from five cases, and the table gives each with stored value 0. "
            "The last column lists the nodes, other than those flipped, that are wrong at some step in unit delay.", ""]
    rows = [[title, names(nodes), outcome, orders, names(wrong) or "none"] for title, nodes, outcome, orders, wrong in paper]
    out += table(["case", "flipped nodes", "unit delay", "every order", "also wrong on the way"], rows, [10, 10, 10, 11, 20])
    five = ", ".join(f"{count} {'recover' if pair == (RECOVERS, RECOVERS) else 'end ' + pair[0] + ' / ' + pair[1]}"
                     for pair, count in sorted(case5.items()))
    out += [f"The paper's case 5 flips four internal nodes of one TLCE without naming them. All 15 sets of four of "
            f"X1 to X6 of T1 were run in both semantics ({five}).", ""]
    out += ["In case 1 the paper says that errors reach X4 and X5 of TLCE3. In this wiring neither X4 nor X5 of T3 is wrong "
            "at any step, as the last column shows, and the case still recovers.", ""]

    out += ["Smallest failing sets", "---------------------", ""]
    rows, listed = [], []
    for semantics, runs in smallest.items():
        for sweep in runs:
            failed = sum(count for (value, outcome), count in sweep.outcomes.items() if outcome != RECOVERS)
            rows.append([sweep.size, semantics, sweep.cases, failed, sweep.canonical, seconds(sweep.seconds)])
            listed += [(sweep, finding) for finding in sweep.findings]
    out += table(["flipped", "semantics", "cases", "fail", "sets run", "CPU time"], rows, [7, 11, 8, 6, 8, 8])
    out += smallest_text(study, smallest, listed)

    out += ["Late write", "----------", ""]
    out += late_text(study, late, drawn, skew, wires)

    out += ["Interlock of the local clocks", "-----------------------------", ""]
    out += interlock_text(locks)

    out += ["Planted fault tlce_input_cut", "----------------------------", ""]
    out += fault_text(fault)

    out += ["Run time", "--------", "",
            "CPU time of one core for each part of the study. CI runs the sweeps of one to four flipped nodes in unit "
            "delay again through ``make switch-ci``, and fails if their counts differ from this report's.", ""]
    out += table(["part", "CPU time"], [[name, seconds(value)] for name, value in clock.items()], [30, 8])
    return "\n".join(out).rstrip() + "\n"


def smallest_text(study, smallest, listed) -> list:
    out = []
    unit = smallest[UNIT_DELAY]
    if not unit[0].findings:
        out += ["No set of five nodes fails in unit delay, so the search goes on to six nodes in unit delay.", ""]
    every = smallest[EVERY_ORDER][0]
    if every.findings:
        kinds = Counter(outcome for _, _, _, outcome in every.findings)
        out += [f"{len(every.findings)} sets of five nodes, each standing for its orbit of rotations and the complement, "
                "do not recover in every order ("
                + ", ".join(f"{count} {outcome}" for outcome, count in kinds.most_common())
                + "), so no set of six is searched in that semantics. They are listed findings.", ""]
    elif every.outcomes:
        out += ["No set of five nodes fails in every order either. Six nodes were not searched in every order, which "
                "is beyond the budget of the study.", ""]
    if listed:
        out += table(["flipped nodes", "semantics", "sets", "outcome"],
                     [[names(study.name(n) for n in nodes), sweep.semantics, 2 * orbit, outcome]
                      for sweep, (nodes, value, orbit, outcome) in listed], [30, 11, 4, 10])
    return out


def by_node(study, counts: Counter) -> str:
    return ", ".join(f"{name} ({counts[name]})" for name in study.latch.short if name in counts)


def late_text(study, late, drawn, skew, wires) -> list:
    out = ["A marginal sample leaves part of the latch at the new value when CLK falls. The study closes the latch on "
           "such states in four ways.", ""]
    out += [f"**Partial writes.** While the latch is open, a node can take the new value only after the nodes that drive "
            f"it have. Every set of nodes that a write can have reached when the latch closes is run, at every level and "
            f"for every order in which the three groups' gates write their X6 nodes ({late.cases:,} sets at both stored "
            f"values, {late.canonical:,} run). The latch is then closed on all groups at once and settled in unit delay.", ""]
    out += table(["end", "sets", "share"], [[end, count, f"{100 * count / late.cases:.2f}%"] for end, count in late.ends.most_common()],
                 [12, 10, 6])
    if late.others:
        out += ["The end states that are neither stored value are these, each given by the nodes that are not at the old "
                "value (u for unknown).", ""]
        out += table(["nodes off the old value", "sets"], [[state, count] for state, count in late.others.most_common()], [40, 6])
    if late.undriven:
        out += ["Nodes left undriven in those end states, with the number of sets that leave each so: "
                + by_node(study, late.undriven) + ".", ""]
    out += [f"**Random states.** As a score beside the design review's figure, {sum(drawn.values()):,} sets with each node "
            f"at the new value with even odds (seed {SEED}) were closed in unit delay: "
            + ", ".join(f"{count} {end}" for end, count in drawn.most_common()) + ". Most of these states cannot arise from "
            "a write.", ""]
    out += [f"**Skew between the groups.** The open core (``osh_qcore``, with its three groups' clock and data pins apart) "
            "holds one value. Data wire g takes the other value at step 4 or 5, and clock g falls at any step from 0 to 12, "
            f"with the buffers of each group in the run. This gives {skew.cases:,} cases at both stored values, run in unit "
            "delay.", ""]
    out += table(["end", "cases"], [[end, count] for end, count in skew.ends.most_common()], [20, 6])
    if skew.others:
        out += ["The end states that are neither stored value, other than every node unknown, are these, each given by "
                "the nodes that are not at the old value (u for unknown).", ""]
        out += table(["nodes off the old value", "cases"], [[state, count] for state, count in skew.others.most_common()], [40, 5])
    if skew.undriven:
        out += ["Nodes left undriven at the end, with the number of cases: " + by_node(study, skew.undriven) + ".", ""]
    unknown = sum(skew.causes.values())
    found = (f"A storage node becomes unknown in {unknown:,} cases of this run" if unknown else
             "No storage node becomes unknown in any case of this run")
    out += ["The step in which a storage node first becomes unknown is found in every case. Where a group's gates still "
            "conduct while a clock device of its clock-gated c-elements is already on, the gates pass the data while the "
            "c-elements drive, and the two drive X6 at once. The model has no strengths and makes X6 unknown, and the "
            f"unknown can spread through the loop. {found}. The first schematic, with one local clock pair for the gates "
            f"and the c-elements, gave {FIRST_SCHEMATIC_UNKNOWN:,} such cases when ``make switch`` was run at commit "
            f"{FIRST_SCHEMATIC_COMMIT}. That run read LD in zero delay together with the X6 nodes, as the model did then.", ""]
    if skew.causes:
        out += ["The table gives where a storage node first becomes unknown, with the cases counted by stored value.", ""]
        out += table(["stored", "first unknown", "cases"],
                     [[value, cause, count] for (value, cause), count in sorted(skew.causes.items())], [6, 30, 5])
    out += ["**Data wires held apart.** The open core holds its three data wires at (old, new, new) or (unknown, new, new) "
            "for a whole phase, with the odd wire in each place, and is then closed. The close is run in unit delay and in "
            f"every order, the clock buffers included (more than {STATE_CAP:,} states is given as the cap).", ""]
    rows = []
    for value, levels, first, ends, loops in wires:
        every = "cap reached" if ends is None else "; ".join(ends)
        rows.append([value, " ".join(level_name(x) for x in levels), first, every + (", and may loop" if loops else "")])
    out += table(["stored", "wires", "unit delay", "every order"], rows, [6, 5, 10, 11])
    return out


def interlock_table(locks) -> list:
    rows = []
    for item in locks:
        example = "" if item.order is None else f"D = {item.data}: " + " ".join(f"{net}={level}" for net, level in item.order)
        rows.append([item.arrangement, item.change, item.result, item.states, example])
    return table(["arrangement", "change", "result", "states", "example"], rows, [11, 6, 8, 6, 7])


def interlock_text(locks) -> list:
    chosen = qlat.CHOSEN
    out = ["Each group's buffer set drives the local clocks of its two transmission gates and of its two clock-gated "
           "c-elements, whose nets are read from the first gate and the first TLCE of the group in osh_qcore. The gates "
           "conduct while their nmos clock is 1 or their pmos clock is 0, and the c-elements drive while their pmos clock "
           "is 0 or their nmos clock is 1. The check takes the buffer set of group 1 in each arrangement, settles it with D "
           "at 0 and at 1 and with CLK and RESET_B at their levels before a change, applies the change, and fires the "
           "excited nets one at a time in every order. A change overlaps if some order reaches a state in which the gates "
           "conduct while a clock device of the c-elements is on. A start that reaches more than "
           f"{INTERLOCK_CAP:,} states without an overlap makes its change undecided.", ""]
    out += [f"``{chosen}`` is the arrangement of ``cells/osh_qlat.cdl``. ``one_pair`` drives the gates and the c-elements "
            "from one local clock pair, as the first schematic did, and ``generator`` is an interlocked non-overlapping "
            "generator. Both are kept in ``benches/local_clocks/``. The states column counts the states reached from both "
            "starts. The example is one shortest order that reaches an overlap, from the level of D given, with each fired "
            "net and the level it takes.", ""]
    out += interlock_table(locks)
    out += ["A reset release in hold closes the gates as a close does, and a reset assertion in hold opens them as an "
            "open does. With CLK = 1 a change of RESET_B leaves the local clocks as they are. An overlap at an opening "
            "costs delay but no wrong value, since the gates alone drive X6 once the c-elements let go. An overlap at a "
            "closing lets the c-elements fight the gates' data, which the skew study under Late write counts for the first "
            "schematic. CI runs the check again through ``make switch-ci`` and fails if a change is undecided or if the "
            f"close of ``{chosen}`` overlaps.", ""]
    return out


def fault_text(fault) -> list:
    out = ["The patch ``tests/faults/tlce_input_cut.patch`` ties input A of T1 to VSS in place of N3. The study applies "
           "it to a copy of ``cells/`` and flips each of the 42 nodes at both stored values, starting from the stored "
           "pattern of the sound latch. The strike bench is to find the same misses.", ""]
    rows = []
    for semantics, misses in fault.misses.items():
        rows.append([semantics, len(misses), names(f"{name} at {value}" for name, value, _ in misses) or "none"])
    out += table(["semantics", "misses of 84", "nodes and stored value"], rows, [11, 12, 30])
    for value, wrong in fault.after_write.items():
        if wrong:
            out += [f"A write of {value} over {inverse(value)} in the faulty latch leaves {names(wrong)} off the stored "
                    f"pattern before any strike. A strike bench that writes {inverse(value)} and then {value} therefore "
                    "finds every case of that stored value wrong, and one that starts from the stored pattern finds the "
                    "misses above.", ""]
    return out


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="switch-level study of osh_qlat")
    parser.add_argument("--ci", action="store_true", help="run the 1- to 4-node sweep in unit delay and compare it with the report")
    parser.add_argument("--report", type=Path, default=Path("reports/switch_model.rst"))
    parser.add_argument("--command", default="make switch")
    args = parser.parse_args(argv)
    try:
        if args.ci:
            return run_ci(args.report)
        report(args.report, args.command)
    except (SwitchError, StudyError) as error:
        print(f"switch_study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
