from osh import switch
from osh.qlat import QlatError, clocks, expected, flat_name, storage_names
from osh.switch import HIGH, LOW, OSCILLATES, RECOVERS, STABLE, UNDECIDED, UNIT_DELAY, WRONG, SwitchError

STEPS = 200
STATE_CAP = 1_000_000
OUTCOMES = (RECOVERS, WRONG, OSCILLATES, UNDECIDED)


def rotate(short: str, turns: int = 1) -> str:
    if short.startswith("N"):
        return f"N{(int(short[1]) - 1 + turns) % 6 + 1}"
    return f"T{(int(short[1]) - 1 + turns) % 6 + 1}.{short.split('.')[1]}"


def inverse(value: int) -> int:
    return 1 - value


def group_nets(cells: dict) -> tuple:
    """The local clocks of groups 1 to 3 and the gated data net of each group, the input of its first
    transmission gate in osh_qcore."""
    try:
        found = clocks(cells)
    except QlatError as error:
        raise SwitchError(str(error)) from None
    gates = {instance.name: instance for instance in cells["osh_qcore"].instances}
    return found, [gates[f"XG{2 * group - 1}"].nets[0] for group in (1, 2, 3)]


class Latch:
    """osh_qlat (or its core) read from the CDL, or from the cells given, written through its pins, and held.
    The gated data nets are driven nets, and the local clocks are state nets."""

    def __init__(self, path, top: str = "osh_qlat", cells: dict = None):
        self.top = top
        cells = switch.read(path) if cells is None else cells
        ports, self.switches = switch.flatten(cells, top)
        self.prefix = "XCORE/" if top == "osh_qlat" else ""
        self.clocks, loads = group_nets(cells)
        self.loads = [self.prefix + net for net in loads]
        if top == "osh_qlat":
            self.groups = {"D": ["D"], "CLK": ["CLK"], "RESET_B": ["RESET_B"]}
            self.outputs = ["Q"]
        else:
            self.groups = {pin: [f"{pin}{g}" for g in (1, 2, 3)] for pin in ("D", "CLK", "RESET_B")}
            self.outputs = ["Q1", "Q2", "Q3"]
        inputs = [pin for pins in self.groups.values() for pin in pins]
        for pin in inputs + self.outputs:
            if pin not in ports:
                raise SwitchError(f"{top} has no pin {pin}")
        self.inputs = inputs
        self.short = storage_names()
        self.storage = [flat_name(name, self.prefix) for name in self.short]
        nets = {net for s in self.switches for net in (s.gate, s.drain, s.source)}
        for net in self.storage:
            if net not in nets:
                raise SwitchError(f"there is no storage node {net} in the netlist")
        # the output buffers only follow the storage nodes, so the studies leave them out
        inner = switch.feeding(self.switches, self.storage, inputs)
        clock_nets = [self.prefix + net for group in self.clocks for net in group.nets()]
        self.network = switch.Network(inner, {pin: None for pin in inputs}, named=self.storage + clock_nets, driven=self.loads)

    def pins(self, **levels) -> dict:
        return {net: value for pin, value in levels.items() for net in self.groups[pin]}

    def settle(self, vector, inputs: dict) -> bytearray:
        vector = bytearray(vector)
        for net, value in inputs.items():
            vector[self.network.index[net]] = value
        outcome, vector, _ = self.network.unit_delay(vector, STEPS)
        if outcome != STABLE:
            raise SwitchError(f"{self.top} does not settle with {inputs} ({outcome})")
        return vector

    def write(self, value: int, vector=None) -> bytearray:
        """Write value through D with a clock pulse, from the vector given or from every net unknown."""
        vector = self.network.vector({}) if vector is None else vector
        vector = self.settle(vector, self.pins(D=value, CLK=HIGH, RESET_B=HIGH))
        return self.settle(vector, self.pins(D=value, CLK=LOW, RESET_B=HIGH))

    def level(self, vector):
        """level(net) of a local net of osh_qcore in the vector."""
        return lambda net: vector[self.network.index[self.prefix + net]]

    def levels(self, vector) -> dict:
        return dict(zip(self.short, (vector[self.network.index[net]] for net in self.storage)))

    def hold(self, vector) -> tuple:
        """The hold network about a written vector, and the stored state in it."""
        values = self.network.read(vector, self.network.names)
        network = switch.hold_network(self.network.switches, values, self.inputs, self.storage)
        return network, network.vector({net: values[net] for net in network.state_names})


class Study:
    """The hold network of osh_qlat at both stored values, with its rotations and the complement."""

    def __init__(self, latch: Latch):
        self.latch = latch
        stored, networks = {}, {}
        for value in (LOW, HIGH):
            written = latch.write(value, latch.write(inverse(value)))
            levels = latch.levels(written)
            if levels != expected(value):
                wrong = [name for name in latch.short if levels[name] != expected(value)[name]]
                raise SwitchError(f"writing {value} leaves {', '.join(wrong)} at other levels than the stored value's")
            networks[value], stored[value] = latch.hold(written)
        zero, one = networks[LOW], networks[HIGH]
        if zero.sources != one.sources or [s.name for s in zero.switches] != [s.name for s in one.switches]:
            raise SwitchError("the hold networks of the two stored values differ, so the complement is no symmetry")
        self.network = zero
        self.stored = stored
        self.index = [zero.index[net] for net in latch.storage]
        turn = [latch.short.index(rotate(short)) for short in latch.short]
        self.flips = switch.Flips(zero, stored, latch.storage, STEPS, STATE_CAP, turn, complement=True)
        self.fights = switch.fights(zero)

    def name(self, net: str) -> str:
        return self.latch.short[self.latch.storage.index(net)]

    def sweep(self, size: int, semantics: str) -> switch.Sweep:
        return self.flips.sweep(size, semantics)

    def trace(self, value: int, names: list) -> tuple:
        """Unit-delay outcome of a flip, and every node that is wrong at some step."""
        nodes = [self.latch.short.index(name) for name in names]
        vector = self.flips.start(value, nodes)
        stored = self.stored[value]
        wrong, touched = set(names), self.network.touched(self.index[i] for i in nodes)
        for _ in range(STEPS):
            touched = self.network.step(vector, touched)
            wrong |= {self.latch.short[i] for i, place in enumerate(self.index) if vector[place] != stored[place]}
            if not touched:
                break
        return self.flips.judge(UNIT_DELAY, value, nodes)[0], wrong


def count_rows(sweeps: list) -> list:
    rows = []
    for sweep in sweeps:
        for value in (LOW, HIGH):
            counts = [sweep.outcomes[value, outcome] for outcome in OUTCOMES]
            rows.append([sweep.size, value, sweep.semantics, sum(counts)] + counts)
    return rows
