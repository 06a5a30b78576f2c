import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")
LEVELS = {0: "L", 1: "H"}
# binary operators, loosest first
BINDING = ("|", "^", "&")


class StatetableError(ValueError):
    pass


@dataclass(frozen=True)
class Node:
    """An internal node that goes high while high is true, low while low is true, and holds otherwise."""
    name: str
    high: str
    low: str


class Expression:
    """A Boolean expression in Liberty's notation: ! & | ^, parentheses, names, 0 and 1."""

    def __init__(self, text):
        self.text = text
        self.tokens = []
        for name, constant, other in TOKEN.findall(text):
            if other and other.strip():
                if other not in "!&|^()":
                    raise StatetableError(f"the expression '{text}' holds '{other}', which is no operator")
                self.tokens.append(other)
            elif name or constant:
                self.tokens.append(name or int(constant))
        if not self.tokens:
            raise StatetableError("an expression is empty")
        self.position = 0
        self.tree = self._chain()
        if self.position != len(self.tokens):
            raise StatetableError(f"the expression '{text}' does not end where it should")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise StatetableError(f"the expression '{self.text}' ends too early")
        self.position += 1
        return token

    def _chain(self, rank=0):
        """Terms joined by the operator of this rank, whose terms bind tighter: | then ^ then &."""
        if rank == len(BINDING):
            return self._single()
        terms = [self._chain(rank + 1)]
        while self._peek() == BINDING[rank]:
            self._take()
            terms.append(self._chain(rank + 1))
        return (BINDING[rank], terms) if len(terms) > 1 else terms[0]

    def _single(self):
        token = self._take()
        if token == "!":
            return ("!", [self._single()])
        if token == "(":
            inner = self._chain()
            if self._take() != ")":
                raise StatetableError(f"the expression '{self.text}' has an unclosed parenthesis")
            return inner
        if token in ("&", "|", "^", ")"):
            raise StatetableError(f"the expression '{self.text}' has '{token}' where a term should be")
        return token

    @property
    def names(self):
        found, stack = set(), [self.tree]
        while stack:
            item = stack.pop()
            if isinstance(item, str):
                found.add(item)
            elif isinstance(item, tuple):
                stack += item[1]
        return found

    def value(self, levels):
        """The expression's level under {name: 0 or 1}, or None where a name it needs is unknown."""
        def walk(item):
            if isinstance(item, int):
                return item
            if isinstance(item, str):
                if item not in levels:
                    raise StatetableError(f"the expression '{self.text}' names {item}, which has no level")
                return levels[item]
            operator, terms = item
            values = [walk(term) for term in terms]
            if operator == "!":
                return None if values[0] is None else 1 - values[0]
            if operator == "&":
                return 0 if 0 in values else (None if None in values else 1)
            if operator == "|":
                return 1 if 1 in values else (None if None in values else 0)
            return None if None in values else sum(values) % 2
        return walk(self.tree)


class Nodes:
    """Internal nodes that step on from their present levels, as a Machine or a Table says."""

    def settle(self, inputs, present):
        """The nodes' levels once they stop moving, which a loop without end refuses."""
        state = {name: present.get(name) for name in self.names}
        for _ in range(2 * len(self.names) + 2):
            following = self.next(inputs, state)
            if following == state:
                return state
            state = following
        raise StatetableError(f"the nodes do not settle under {inputs}")


class Machine(Nodes):
    """Nodes that each follow their own high and low conditions on the inputs and the nodes' present levels."""

    def __init__(self, inputs, nodes):
        self.inputs = list(inputs)
        self.nodes = list(nodes)
        self.names = [node.name for node in self.nodes]
        if twice := sorted({name for name in self.inputs + self.names if (self.inputs + self.names).count(name) > 1}):
            raise StatetableError(f"{' '.join(twice)} is named more than once among the inputs and nodes")
        self.rules = {}
        for node in self.nodes:
            high, low = Expression(node.high), Expression(node.low)
            if stray := sorted((high.names | low.names) - set(self.inputs) - set(self.names)):
                raise StatetableError(f"the node {node.name} depends on {' '.join(stray)}, which is neither an input "
                                      f"nor a node")
            self.rules[node.name] = (high, low)

    def next(self, inputs, present):
        """{node: level} one step on, None where a node is unknown."""
        levels = dict(inputs) | dict(present)
        found = {}
        for name, (high, low) in self.rules.items():
            up, down = high.value(levels), low.value(levels)
            if up == 1 and down == 1:
                raise StatetableError(f"the node {name} is told to go both high and low at {levels}")
            if up == 1:
                found[name] = 1
            elif down == 1:
                found[name] = 0
            elif up == 0 and down == 0:
                found[name] = present.get(name)
            else:
                found[name] = None
        return found

    def support(self):
        """The inputs and the nodes whose present level some rule reads, in the order of inputs and then nodes."""
        read = set()
        for high, low in self.rules.values():
            read |= high.names | low.names
        return [name for name in self.inputs + self.names if name in read]

    def rows(self):
        """The statetable rows as (inputs, present nodes, next nodes) strings, merged where they can be."""
        support = self.support()
        rows = {}
        for levels in itertools.product((0, 1), repeat=len(support)):
            given = dict(zip(support, levels))
            targets = []
            for name, (high, low) in self.rules.items():
                up, down = high.value(given), low.value(given)
                if up == 1 and down == 1:
                    raise StatetableError(f"the node {name} is told to go both high and low at {given}")
                targets.append("H" if up == 1 else "L" if down == 1 else "N")
            cube = tuple(LEVELS[given[name]] if name in given else "-" for name in self.read() + self.names)
            rows[cube] = tuple(targets)
        width = len(self.read())
        return [(" ".join(cube[:width]), " ".join(cube[width:]), " ".join(targets))
                for cube, targets in _merged(rows).items()]

    def read(self):
        """The inputs that some rule reads, which head the statetable."""
        support = self.support()
        return [name for name in self.inputs if name in support]

    def table(self):
        return ", ".join(f"{inputs} : {present} : {following}" for inputs, present, following in self.rows())


def _merged(rows):
    """Rows whose cubes differ in one place and whose targets agree, joined under a don't-care there."""
    changed = True
    while changed:
        changed = False
        for cube, targets in sorted(rows.items()):
            for place, level in enumerate(cube):
                if level != "L":
                    continue
                other = cube[:place] + ("H",) + cube[place + 1:]
                if rows.get(other) == targets:
                    del rows[cube], rows[other]
                    rows[cube[:place] + ("-",) + cube[place + 1:]] = targets
                    changed = True
                    break
            if changed:
                break
    return dict(sorted(rows.items(), key=lambda item: [("L", "H", "-").index(level) for level in item[0]]))


class Walker:
    """The outputs of a cell step by step. An output that a vector sets is driven by that source, and a floating
    one keeps its level, which a caller may set where something outside moves it."""

    def __init__(self, machine, functions, three_state):
        self.machine = machine
        self.expressions = {pin: Expression(text) for pin, text in functions.items()}
        self.conditions = {pin: Expression(text) for pin, text in three_state.items()}
        self.present = {name: None for name in machine.names} if machine else {}
        self.outputs = {pin: None for pin in functions}

    def step(self, vector):
        """(outputs, floating) after one vector: each output's level, None where it is unknown, and the outputs
        that nothing drives."""
        inputs = {pin: level for pin, level in vector.items() if pin not in self.expressions}
        if self.machine:
            self.present = self.machine.settle({name: inputs.get(name) for name in self.machine.inputs}, self.present)
        for _ in range(len(self.expressions) + 1):
            levels = inputs | self.present | self.outputs
            following, floating = {}, set()
            for pin, expression in self.expressions.items():
                off = self.conditions[pin].value(levels) if pin in self.conditions else 0
                if pin in vector:
                    following[pin] = vector[pin]
                elif off != 0:
                    floating.add(pin)
                    following[pin] = self.outputs[pin] if off == 1 else None
                else:
                    following[pin] = expression.value(levels)
            if following == self.outputs:
                return dict(self.outputs), floating
            self.outputs = following
        raise StatetableError(f"the outputs do not settle under {vector}")


def walk(machine, functions, three_state, path):
    """[(outputs, floating)] after each vector of a walk."""
    walker = Walker(machine, functions, three_state)
    return [walker.step(vector) for vector in path]


class Table(Nodes):
    """A Liberty statetable read back from its text, which steps as a Machine does."""

    def __init__(self, inputs, nodes, text):
        self.inputs, self.names = inputs.split(), nodes.split()
        self.rows = []
        for entry in text.split(","):
            fields = [part.split() for part in entry.split(":")]
            if (len(fields) != 3 or len(fields[0]) != len(self.inputs) or len(fields[1]) != len(self.names)
                    or len(fields[2]) != len(self.names)
                    or any(level not in "LH-" for level in fields[0] + fields[1]) or any(level not in "LHN" for level in fields[2])):
                raise StatetableError(f"the statetable row '{entry.strip()}' cannot be read")
            self.rows.append(fields)

    def next(self, inputs, present):
        """The nodes one step on. An unknown level is tried both ways, and a node that the two ways leave apart is
        unknown."""
        unknown = [name for name in self.inputs + self.names if (inputs | present).get(name) is None]
        results = []
        for levels in itertools.product((0, 1), repeat=len(unknown)):
            tried = dict(zip(unknown, levels))
            known = {name: tried.get(name, inputs.get(name)) for name in self.inputs}
            now = {name: tried.get(name, present.get(name)) for name in self.names}
            results.append(self._next(known, now))
        return {name: results[0][name] if all(result[name] == results[0][name] for result in results) else None
                for name in self.names}

    def _next(self, inputs, present):
        found = None
        for given, now, following in self.rows:
            levels = [inputs.get(name) for name in self.inputs] + [present.get(name) for name in self.names]
            if all(want == "-" or level == "LH".index(want) for want, level in zip(given + now, levels)):
                result = {name: present.get(name) if target == "N" else "LH".index(target)
                          for name, target in zip(self.names, following)}
                if found is not None and found != result:
                    raise StatetableError(f"two statetable rows disagree at {inputs} {present}")
                found = result
        if found is None:
            return {name: None for name in self.names}
        return found
