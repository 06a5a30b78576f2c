import itertools
import time
from collections import Counter, defaultdict, deque
from dataclasses import dataclass, field

from osh import cdl, kit

LOW, HIGH, UNKNOWN = 0, 1, 2
KINDS = {kit.NMOS: "n", kit.PMOS: "p"}
RAILS = {"VDD": HIGH, "VSS": LOW}

# outcomes of a case
STABLE = "stable"
RECOVERS = "recovers"
WRONG = "ends wrong"
OSCILLATES = "oscillates"
UNDECIDED = "undecided"


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Switch:
    name: str
    kind: str
    gate: str
    drain: str
    source: str


def flatten(cells: dict, top: str) -> tuple:
    if top not in cells:
        raise SwitchError(f"the netlist has no subcircuit {top}")
    switches = []

    def expand(name, nets, prefix, above):
        if name in above:
            raise SwitchError(f"{name} holds itself")
        subckt = cells[name]
        if len(nets) != len(subckt.ports):
            raise SwitchError(f"{prefix.rstrip('/')}: {name} has {len(subckt.ports)} ports and the instance gives {len(nets)}")
        local = dict(zip(subckt.ports, nets))

        def net(word):
            return local[word] if word in local else prefix + word

        for device in subckt.devices:
            kind = KINDS.get(device.model)
            if kind is None:
                raise SwitchError(f"{prefix}{device.name}: {device.model} is not a transistor of the kit ({', '.join(KINDS)})")
            switches.append(Switch(prefix + device.name, kind, net(device.gate), net(device.drain), net(device.source)))
        for instance in subckt.instances:
            if instance.cell not in cells:
                raise SwitchError(f"{prefix}{instance.name}: there is no subcircuit {instance.cell}")
            expand(instance.cell, [net(word) for word in instance.nets], f"{prefix}{instance.name}/", above + (name,))

    ports = cells[top].ports
    for rail in RAILS:
        if rail not in ports:
            raise SwitchError(f"{top} has no port {rail}")
    expand(top, ports, "", ())
    if not switches:
        raise SwitchError(f"{top} holds no transistor")
    return ports, switches


def read(path) -> dict:
    try:
        return cdl.read(path)
    except cdl.CdlError as error:
        raise SwitchError(str(error)) from None


def load(path, top: str) -> tuple:
    return flatten(read(path), top)


def conducts(kind: str, gate: int) -> int:
    if gate == UNKNOWN:
        return UNKNOWN
    return HIGH if (gate == HIGH) == (kind == "n") else LOW


def complement(value: int) -> int:
    return value if value == UNKNOWN else 1 - value


class Component:
    """Nets joined by transistor channels. Its state nets take their next values from the gates, the
    sources and their own present values."""

    def __init__(self, network, switches, own):
        self.switches = switches
        self.own_names = tuple(own)
        self.own = tuple(network.index[net] for net in own)
        fixed = set(network.sources) | set(network.aliases)
        self.sources = sorted({net for s in switches for net in (s.drain, s.source) if net in fixed})
        self.inputs = sorted({s.gate for s in switches} | set(self.sources))
        self.reads = list(dict.fromkeys(network.aliases.get(net, net) for net in self.inputs))
        self.key = tuple(network.index[net] for net in self.inputs) + self.own
        self.memo = {}

    def evaluate(self, vector) -> tuple:
        return self.answer(vector)[0]

    def floating(self, vector) -> tuple:
        return self.answer(vector)[1]

    def answer(self, vector) -> tuple:
        key = bytes(vector[i] for i in self.key)
        found = self.memo.get(key)
        if found is None:
            found = self.memo[key] = self.solve(key)
        return found

    def solve(self, key) -> tuple:
        read = dict(zip(self.inputs, key))
        edges = defaultdict(list)
        for s in self.switches:
            state = conducts(s.kind, read[s.gate])
            if state != LOW:
                edges[s.drain].append((s.source, state))
                edges[s.source].append((s.drain, state))

        def reach(starts, definite):
            found, waiting = set(), list(starts)
            while waiting:
                for other, state in edges[waiting.pop()]:
                    if (state == HIGH or not definite) and other not in found and other not in self.sources:
                        found.add(other)
                        waiting.append(other)
            return found

        highs = [net for net in self.sources if read[net] == HIGH]
        lows = [net for net in self.sources if read[net] == LOW]
        unknowns = [net for net in self.sources if read[net] == UNKNOWN]
        up_sure, down_sure = reach(highs, True), reach(lows, True)
        up, down = reach(highs + unknowns, False), reach(lows + unknowns, False)
        result, floating = [], []
        for net, old in zip(self.own_names, key[len(self.inputs):]):
            if net in up_sure and net not in down:
                value = HIGH
            elif net in down_sure and net not in up:
                value = LOW
            elif net not in up and net not in down:
                value = old
            elif net not in down:
                value = HIGH if old == HIGH else UNKNOWN
            elif net not in up:
                value = LOW if old == LOW else UNKNOWN
            else:
                value = UNKNOWN
            result.append(value)
            floating.append(net not in up and net not in down)
        return tuple(result), tuple(floating)


def channel_groups(switches, sources) -> dict:
    """{net: the first net of its group}, for nets joined by channels without passing a source."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for s in switches:
        for net in (s.drain, s.source):
            if net not in sources:
                find(net)
        if s.drain not in sources and s.source not in sources:
            parent[find(s.drain)] = find(s.source)
    return {net: find(net) for net in list(parent)}


class Network:
    """Transistors as switches. A source holds the value that it is given. Every other net that is a gate,
    or is named, is a state net: driven high, driven low, unknown where both, kept where neither.

    A driven net is a named net that takes its value from its own driver alone. A channel that joins it to
    another state net passes its present value as a source would, so that it steps one unit after its
    driver's inputs and is not driven back through the channel."""

    def __init__(self, switches, sources: dict, named=(), driven=()):
        self.switches = list(switches)
        self.sources = dict(sources) | dict(RAILS)
        named = list(named) + [net for net in driven if net not in named]
        nets = sorted({net for s in self.switches for net in (s.gate, s.drain, s.source)} | set(named) | set(self.sources))
        gates = {s.gate for s in self.switches}
        self.state_names = [net for net in nets if net not in self.sources and (net in gates or net in named)]
        # state nets come first, so that the head of a vector is the state
        self.names = self.state_names + [net for net in nets if net not in self.state_names]
        self.index = {net: place for place, net in enumerate(self.names)}
        for s in self.switches:
            if s.drain in self.sources and s.source in self.sources:
                raise SwitchError(f"{s.name} joins two sources, {s.drain} and {s.source}")
        for net in driven:
            if net in self.sources:
                raise SwitchError(f"{net} is a source, so it can't be a driven net")

        # a pass channel sees an alias of the driven net, which the grouping takes for a source and which reads
        # the driven net's place in the vector. the space in its name keeps it apart from the nets of a netlist.
        self.aliases, wired, state = {}, [], set(self.state_names)
        for s in self.switches:
            ends = [s.drain, s.source]
            for place, (end, other) in enumerate([(s.drain, s.source), (s.source, s.drain)]):
                if end in driven and other in state and other != end:
                    ends[place] = f"{end} pass"
                    self.aliases[ends[place]] = end
            if all(end in self.aliases for end in ends):
                raise SwitchError(f"{s.name} joins two driven nets, {s.drain} and {s.source}")
            wired.append(s if ends == [s.drain, s.source] else Switch(s.name, s.kind, s.gate, *ends))
        self.index.update({alias: self.index[net] for alias, net in self.aliases.items()})

        fixed = set(self.sources) | set(self.aliases)
        group = channel_groups(wired, fixed)
        members, owners = defaultdict(list), defaultdict(list)
        for s in wired:
            members[group[s.drain if s.drain not in fixed else s.source]].append(s)
        for net in self.state_names:
            if net in group:
                owners[group[net]].append(net)
        self.components = [Component(self, members[root], owners[root]) for root in sorted(owners)]
        self.component_of = {net: c for c in self.components for net in c.own_names}
        self.fanout = defaultdict(list)
        for component in self.components:
            for i in component.key:
                self.fanout[i].append(component)
        self.size = len(self.state_names)

    def vector(self, values: dict) -> bytearray:
        vector = bytearray([UNKNOWN]) * len(self.names)
        for net, value in (self.sources | values).items():
            if net not in self.index:
                raise SwitchError(f"there is no net {net}")
            if value is not None:
                vector[self.index[net]] = value
        return vector

    def read(self, vector, nets) -> dict:
        return {net: vector[self.index[net]] for net in nets}

    def moves(self, vector, components=None) -> list:
        found = []
        for component in self.components if components is None else components:
            for i, value in zip(component.own, component.evaluate(vector)):
                if vector[i] != value:
                    found.append((i, value))
        return found

    def undriven(self, vector) -> list:
        """State nets with no path to any source."""
        return [net for c in self.components for net, free in zip(c.own_names, c.floating(vector)) if free]

    def touched(self, indices) -> list:
        found = {}
        for i in indices:
            for component in self.fanout[i]:
                found[id(component)] = component
        return list(found.values())

    def step(self, vector, components=None) -> list:
        """One unit-delay step in place. Gives the components that the moves touched."""
        moves = self.moves(vector, components)
        for i, value in moves:
            vector[i] = value
        return self.touched(i for i, _ in moves)

    def unit_delay(self, vector, steps: int, components=None, watch=None) -> tuple:
        """Every state net steps together. Gives (stable, oscillates or undecided, the last vector, the steps).
        watch, if given, is called with the vector before and after each step."""
        vector = bytearray(vector)
        seen = {bytes(vector[:self.size])}
        for step in range(steps):
            before = bytes(vector) if watch else None
            components = self.step(vector, components)
            if watch:
                watch(before, vector)
            if not components:
                return STABLE, vector, step
            key = bytes(vector[:self.size])
            if key in seen:
                return OSCILLATES, vector, step + 1
            seen.add(key)
        return (UNDECIDED if self.moves(vector, components) else STABLE), vector, steps


class EveryOrder:
    """Every order of firing, one excited state net at a time. A start recovers when no order can loop and
    every order ends in the stored state. The outcome of each explored state is kept and shared between
    starts, and a start that explores more new states than the cap is undecided."""

    def __init__(self, network: Network, stored, cap: int):
        self.network = network
        self.size = network.size
        self.stored = bytes(stored[:self.size])
        self.cap = cap
        self.records = {}

    def moves(self, vector) -> dict:
        return dict(self.network.moves(vector))

    def fire(self, vector: bytes, moves: dict, i: int) -> tuple:
        """The state after net i fires, and its moves. Only the components that read net i are evaluated again."""
        after = bytearray(vector)
        after[i] = moves[i]
        following = dict(moves)
        del following[i]
        for component in self.network.fanout[i]:
            for j, value in zip(component.own, component.evaluate(after)):
                if after[j] != value:
                    following[j] = value
                else:
                    following.pop(j, None)
        return bytes(after), following

    def successors(self, vector: bytes, moves: dict):
        for i in moves:
            yield self.fire(vector, moves, i)

    def judge(self, start) -> tuple:
        """(outcome, new states explored, the state that ends wrong or closes a loop, or None)."""
        start = bytes(start)
        key = start[:self.size]
        if key in self.records:
            return self.records[key], 0, None
        stack, on_stack, explored = [], set(), 1

        def fail(outcome, vector):
            for state, _ in stack:
                self.records[state[:self.size]] = outcome
            return outcome, explored, vector

        moves = self.moves(start)
        if not moves:
            outcome = RECOVERS if key == self.stored else WRONG
            self.records[key] = outcome
            return outcome, explored, None if outcome == RECOVERS else start
        stack.append((start, self.successors(start, moves)))
        on_stack.add(key)
        while stack:
            state, rest = stack[-1]
            after = next(rest, None)
            if after is None:
                stack.pop()
                on_stack.discard(state[:self.size])
                self.records[state[:self.size]] = RECOVERS
                continue
            after, moves = after
            key = after[:self.size]
            if key in on_stack:
                return fail(OSCILLATES, after)
            known = self.records.get(key)
            if known == RECOVERS:
                continue
            if known is not None:
                return fail(known, after)
            explored += 1
            if explored > self.cap:
                return UNDECIDED, explored, None
            if not moves:
                if key != self.stored:
                    self.records[key] = WRONG
                    return fail(WRONG, after)
                self.records[key] = RECOVERS
                continue
            stack.append((after, self.successors(after, moves)))
            on_stack.add(key)
        return RECOVERS, explored, None

    def search(self, start, wanted) -> tuple:
        """A state that some order of firing reaches from start and for which wanted(vector) holds. Gives the
        shortest order that reaches it, as [(net, value)], or None, the number of states reached, and whether
        the search stopped at the cap, in which case None decides nothing."""
        start = bytes(start)
        if wanted(start):
            return [], 1, False
        parents = {start[:self.size]: None}
        waiting = deque([(start, self.moves(start))])
        while waiting:
            vector, moves = waiting.popleft()
            for i in moves:
                after, following = self.fire(vector, moves, i)
                key = after[:self.size]
                if key in parents:
                    continue
                parents[key] = (vector[:self.size], i, moves[i])
                if wanted(after):
                    order = []
                    while parents[key] is not None:
                        key, i, value = parents[key]
                        order.append((self.network.state_names[i], value))
                    return order[::-1], len(parents), False
                if len(parents) > self.cap:
                    return None, len(parents), True
                waiting.append((after, following))
        return None, len(parents), False

    def ends(self, start) -> tuple:
        """Every end state that some order reaches, as {state: vector}, and whether some order can loop.
        The ends are None when more states than the cap are reached."""
        start = bytes(start)
        done, on_stack, ends, loops = set(), {start[:self.size]}, {}, False
        moves = self.moves(start)
        if not moves:
            return {start[:self.size]: start}, False
        stack = [(start, self.successors(start, moves))]
        while stack:
            vector, rest = stack[-1]
            after = next(rest, None)
            if after is None:
                stack.pop()
                on_stack.discard(vector[:self.size])
                done.add(vector[:self.size])
                continue
            after, moves = after
            key = after[:self.size]
            if key in on_stack:
                loops = True
                continue
            if key in done:
                continue
            if len(done) + len(on_stack) >= self.cap:
                return None, loops
            if not moves:
                ends[key] = after
                done.add(key)
                continue
            stack.append((after, self.successors(after, moves)))
            on_stack.add(key)
        return ends, loops


def hold_network(switches, values: dict, sources, storage) -> Network:
    """The network of the storage nodes about a settled state. Every net that no storage node can change keeps
    its settled value and becomes a source, and the transistors that such nets hold off are left out. Nets
    that only follow the storage nodes (output buffers) are left out as well."""
    nets = {net for s in switches for net in (s.gate, s.drain, s.source)}
    fixed = set(RAILS) | set(sources)
    for net in storage:
        if net not in nets:
            raise SwitchError(f"there is no storage node {net} in the netlist")
        if net in fixed:
            raise SwitchError(f"{net} is a rail or an input, not a storage node")

    # nets that a flip of the storage nodes can change
    changing = set(storage)
    while True:
        live = [s for s in switches if s.gate in changing or conducts(s.kind, values.get(s.gate, UNKNOWN)) != LOW]
        group = channel_groups(live, fixed)
        marked = {group[net] for net in changing if net in group}
        marked |= {group[net] for s in live if s.gate in changing for net in (s.drain, s.source) if net in group}
        grown = changing | {net for net, root in group.items() if root in marked}
        if grown == changing:
            break
        changing = grown

    # nets from which a storage node can be changed
    drives = defaultdict(set)
    inside = [s for s in live if s.drain in changing or s.source in changing]
    for s in inside:
        for end in (s.drain, s.source):
            if end in changing:
                drives[end].add(s.gate)
                drives[end].update(net for net in (s.drain, s.source) if net in changing)
    feeding, waiting = set(storage), list(storage)
    while waiting:
        for net in drives[waiting.pop()]:
            if net in changing and net not in feeding:
                feeding.add(net)
                waiting.append(net)
    gates = {s.gate for s in switches}
    for net in sorted(feeding - set(storage)):
        if net in gates:
            raise SwitchError(f"{net} changes with the storage nodes and drives one of them back, "
                              f"so it holds state, but it is not a storage node")

    kept = [s for s in inside if s.drain in feeding or s.source in feeding]
    held = {net: values.get(net, UNKNOWN) for s in kept for net in (s.gate, s.drain, s.source) if net not in feeding}
    return Network(kept, held, named=storage)


def feeding(switches, targets, sources) -> list:
    """The transistors through which a net can change a target net: output buffers are left out."""
    wanted, waiting = set(targets), list(targets)
    by_end = defaultdict(list)
    for s in switches:
        for end in (s.drain, s.source):
            if end not in sources and end not in RAILS:
                by_end[end].append(s)
    kept = {}
    while waiting:
        for s in by_end[waiting.pop()]:
            kept[s.name] = s
            for net in (s.gate, s.drain, s.source):
                if net not in wanted and net not in sources and net not in RAILS:
                    wanted.add(net)
                    waiting.append(net)
    return [s for s in switches if s.name in kept]


def fights(network: Network) -> list:
    """State nets that some binary values of their inputs drive to both rails at once."""
    found = set()
    for component in network.components:
        free = [n for n in component.reads if n not in network.sources]
        free += [n for n in component.own_names if n not in free]
        if len(free) > 16:
            raise SwitchError(f"{component.own_names[0]} has {len(free)} inputs, too many to try every value")
        vector = network.vector({})
        for values in itertools.product((LOW, HIGH), repeat=len(free)):
            for net, value in zip(free, values):
                vector[network.index[net]] = value
            found.update(net for net, value in zip(component.own_names, component.evaluate(vector)) if value == UNKNOWN)
    return sorted(found)


def check_symmetry(network: Network, mapping: dict, invert: bool = False):
    """Raise unless the mapping of state nets, with every value complemented if invert is set, leaves the
    next value of every state net unchanged, for every ternary value of its inputs and its own value."""
    if set(mapping) != set(network.state_names) or set(mapping.values()) != set(network.state_names):
        raise SwitchError("a symmetry must map the state nets onto themselves")
    flip = complement if invert else (lambda value: value)
    for net, image in mapping.items():
        here, there = network.component_of[net], network.component_of[image]
        free = [n for n in here.reads if n not in network.sources]
        free += [n for n in here.own_names if n not in free]
        wanted = {n for n in there.reads if n not in network.sources} | set(there.own_names)
        if {mapping[n] for n in free} != wanted:
            raise SwitchError(f"the symmetry maps the inputs of {net} onto other nets than those of {image}")
        if len(free) > 10:
            raise SwitchError(f"{net} has {len(free)} inputs, too many to check a symmetry on every value")
        one, two = network.vector({}), network.vector({})
        for values in itertools.product((LOW, HIGH, UNKNOWN), repeat=len(free)):
            for n, value in zip(free, values):
                one[network.index[n]] = value
                two[network.index[mapping[n]]] = flip(value)
            before = dict(zip(here.own_names, here.evaluate(one)))[net]
            after = dict(zip(there.own_names, there.evaluate(two)))[image]
            if flip(before) != after:
                raise SwitchError(f"the symmetry fails at {net} for {dict(zip(free, values))}")


@dataclass
class Sweep:
    size: int
    semantics: str
    cases: int = 0
    canonical: int = 0
    outcomes: Counter = field(default_factory=Counter)
    findings: list = field(default_factory=list)
    seconds: float = 0.0
    states: int = 0


UNIT_DELAY = "unit delay"
EVERY_ORDER = "every order"


class Flips:
    """Sets of storage nodes flipped in a held state, judged in unit delay or in every order of firing.
    turn, a permutation of the storage nodes, generates the rotations that are used as symmetries; with
    complement set, the stored values are each other's complement and only the first is run."""

    def __init__(self, network: Network, stored: dict, storage: list, steps: int, cap: int,
                 turn: list = None, complement: bool = False):
        self.network = network
        self.stored = {value: bytes(vector) for value, vector in stored.items()}
        self.storage = list(storage)
        self.index = [network.index[net] for net in storage]
        self.steps = steps
        self.turn = turn
        self.complement = complement
        self.orders = {value: EveryOrder(network, vector, cap) for value, vector in self.stored.items()}
        if turn is not None:
            check_symmetry(network, {net: storage[turn[i]] for i, net in enumerate(storage)})
            for vector in self.stored.values():
                if any(vector[self.index[turn[i]]] != vector[self.index[i]] for i in range(len(storage))):
                    raise SwitchError("the rotation moves a stored state, so it is no symmetry of the flips")
        if complement:
            if sorted(self.stored) != [LOW, HIGH]:
                raise SwitchError("the complement needs both stored values")
            check_symmetry(network, {net: net for net in storage}, invert=True)
            head = network.size
            if bytes(complement_of(self.stored[LOW][:head])) != self.stored[HIGH][:head]:
                raise SwitchError("the stored states are not each other's complement")

    def images(self, nodes: tuple) -> list:
        found, current = [tuple(sorted(nodes))], tuple(nodes)
        if self.turn is None:
            return found
        while True:
            current = tuple(self.turn[i] for i in current)
            image = tuple(sorted(current))
            if current == tuple(nodes):
                return found
            found.append(image)

    def canonical(self, size: int):
        """Each set that is least among its images, with the number of sets in its orbit."""
        for nodes in itertools.combinations(range(len(self.storage)), size):
            images = self.images(nodes)
            if min(images) == nodes:
                yield nodes, len(set(images))

    def start(self, value: int, nodes) -> bytearray:
        vector = bytearray(self.stored[value])
        for i in nodes:
            vector[self.index[i]] = complement(vector[self.index[i]])
        return vector

    def judge(self, semantics: str, value: int, nodes) -> tuple:
        """(outcome, states explored) of one set."""
        vector = self.start(value, nodes)
        if semantics == UNIT_DELAY:
            touched = self.network.touched(self.index[i] for i in nodes)
            outcome, vector, _ = self.network.unit_delay(vector, self.steps, touched)
            if outcome == STABLE:
                outcome = RECOVERS if vector[:self.network.size] == self.stored[value][:self.network.size] else WRONG
            return outcome, 0
        if semantics == EVERY_ORDER:
            outcome, explored, _ = self.orders[value].judge(vector)
            return outcome, explored
        raise SwitchError(f"there is no semantics {semantics!r}")

    def sweep(self, size: int, semantics: str) -> Sweep:
        result = Sweep(size, semantics)
        began = time.process_time()
        values = [LOW] if self.complement else sorted(self.stored)
        for nodes, orbit in self.canonical(size):
            result.canonical += 1
            for value in values:
                outcome, explored = self.judge(semantics, value, nodes)
                result.states += explored
                for counted in ([LOW, HIGH] if self.complement else [value]):
                    result.cases += orbit
                    result.outcomes[counted, outcome] += orbit
                if outcome != RECOVERS:
                    result.findings.append(([self.storage[i] for i in nodes], value, orbit, outcome))
        result.seconds = time.process_time() - began
        return result


def complement_of(values) -> bytes:
    return bytes(complement(value) for value in values)
