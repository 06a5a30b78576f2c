import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from osh import cdl, kit
from osh.statetable import Machine, Node, StatetableError

CELLS = Path("cells")
LIMITS = Path("signoff/osh.limits.toml")

KINDS = ("row", "block")
DIRECTIONS = ("input", "output", "inout")
ROLES = ("data", "clock", "output", "power", "ground")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
SENSES = ("positive_unate", "negative_unate")

# process names of the kit's Liberty files
PROCESSES = {"tt": "typ", "ss": "slow", "ff": "fast"}


class LibraryError(ValueError):
    pass


# corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"

    def header(self) -> str:
        folder = kit.models_dir()
        diode = self.process if self.process in ("ss", "ff") else "tt"
        sections = [("MOSlv", f"mos_{self.process}"), ("MOShv", f"mos_{self.process}"), ("RES", f"res_{self.res}"),
                    ("CAP", f"cap_{self.cap}"), ("HBT", "hbt_typ"), ("DIO", f"dio_{diode}")]
        lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections]
        lines += [f".include {folder}/sg13g2_bondpad.lib", f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        return "\n".join(lines) + "\n"

    @property
    def liberty(self) -> str:
        """The Liberty name in the kit's manner, such as osh_typ_1p20V_25C."""
        if self.process not in PROCESSES:
            raise LibraryError(f"corner {self.name}: the process {self.process} has no name in the kit's Liberty files")
        volts = f"{self.vdd:.2f}".replace(".", "p")
        degrees = f"{self.temp:g}".replace("-", "m").replace(".", "p")
        return f"osh_{PROCESSES[self.process]}_{volts}V_{degrees}C"


def corners(path: Path = LIMITS) -> list:
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"{path}: there is no such file")
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from None
    if not entries:
        raise LibraryError(f"{path} names no corner")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise LibraryError(f"{path}: the corners are not an array of tables ([[corner]])")
    names = [entry.get("name") for entry in entries]
    if twice := sorted({name for name in names if names.count(name) > 1}):
        raise LibraryError(f"{path} names the corner {' '.join(map(str, twice))} more than once")
    found = []
    for entry in entries:
        missing = {"name", "process", "vdd", "temp"} - entry.keys()
        if missing:
            raise LibraryError(f"{path}: a corner lacks {' '.join(sorted(missing))}")
        numbers = [entry[key] for key in ("vdd", "temp")]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
            raise LibraryError(f"{path}: corner {entry['name']} gives vdd and temp as {numbers}, which are not both numbers")
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            entry.get("res", "typ"), entry.get("cap", "typ")))
    return found


def corner(name: str, path: Path = LIMITS) -> Corner:
    """A corner by its name, or by the name of its Liberty file."""
    for entry in corners(path):
        if name in (entry.name, entry.liberty):
            return entry
    raise LibraryError(f"{path} has no corner {name}")


# cell descriptions

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    role: str
    complement: str = ""


@dataclass(frozen=True)
class Arc:
    pin: str
    senses: dict
    kind: str
    rise: list
    fall: list


@dataclass
class Description:
    name: str
    title: str
    kind: str
    pins: list
    function: dict
    arcs: list
    tour: list
    states: dict
    body: str
    stand_in: tuple
    drawing: str = ""
    statetable: tuple = ()
    machine: object = None
    three_state: dict = field(default_factory=dict)
    charged_by_input: list = field(default_factory=list)
    off: list = field(default_factory=list)
    primitive: str = ""
    structure: str = ""
    paragraphs: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    @property
    def inputs(self) -> list:
        return [pin.name for pin in self.pins if pin.direction == "input"]

    @property
    def outputs(self) -> list:
        """The pins that the cell drives, bidirectional ones whose role is output among them."""
        return [pin.name for pin in self.pins
                if pin.direction == "output" or pin.name in self.inouts and pin.role == "output"]

    @property
    def inouts(self) -> list:
        """The bidirectional signal pins."""
        return [pin.name for pin in self.pins if pin.direction == "inout" and pin.role not in ("power", "ground")]

    @property
    def ports(self) -> list:
        return [pin.name for pin in self.pins]

    @property
    def complements(self) -> dict:
        return {pin.name: pin.complement for pin in self.pins if pin.complement}

    @property
    def modelled(self) -> bool:
        """Whether the description gives the logic, arcs and Verilog body that the views are made from."""
        return bool(self.function)

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise LibraryError(f"{self.name} has no pin {name}")


def names(folder: Path = CELLS, kind: str = None, modelled: bool = False) -> list:
    """The cells that have a description, of one kind or of every kind, and with modelled only those whose
    description gives their logic."""
    found = sorted(path.stem for path in Path(folder).glob("*.toml"))
    if kind is not None:
        found = [name for name in found if describe(name, folder).kind == kind]
    if modelled:
        found = [name for name in found if describe(name, folder).modelled]
    return found


def modelled(name: str, folder: Path = CELLS) -> Description:
    """The description of a cell whose Liberty and Verilog can be made, for it gives the cell's logic."""
    description = describe(name, folder)
    if not description.modelled:
        raise LibraryError(f"{name} is drawn, but its description gives no logic to model it by "
                           f"({Path(folder) / name}.toml)")
    return description


def describe(name: str, folder: Path = CELLS) -> Description:
    """The description of a cell, from NAME.toml beside NAME.cdl, with its pins in the order of the CDL ports."""
    folder = Path(folder)
    path = folder / f"{name}.toml"
    if not path.is_file():
        raise LibraryError(f"{name} has no description ({path})")
    try:
        entry = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LibraryError(f"{path}: {error}") from None
    where = str(path)
    try:
        return _description(name, entry, where, folder)
    except (KeyError, TypeError, AttributeError) as error:
        raise LibraryError(f"{where}: an entry is missing or of the wrong type ({error})") from None


def _description(name, entry, where, folder):
    known = {"title", "kind", "drawing", "pin", "logic", "arc", "characterisation", "verilog", "stand_in", "datasheet"}
    if unknown := sorted(set(entry) - known):
        raise LibraryError(f"{where}: unknown key {' '.join(unknown)}")
    kind = _choice(entry["kind"], KINDS, "kind", where)
    try:
        subckt = cdl.read(folder / f"{name}.cdl").get(name)
    except cdl.CdlError as error:
        raise LibraryError(f"{where}: {error}") from None
    if subckt is None:
        raise LibraryError(f"{where}: {folder / name}.cdl has no subcircuit {name}")

    pins = {}
    for item in entry["pin"]:
        pin = Pin(item["name"], _choice(item["direction"], DIRECTIONS, "direction", where),
                  _choice(item["role"], ROLES, "role", where), item.get("complement", ""))
        if pin.name in pins:
            raise LibraryError(f"{where}: the pin {pin.name} is given twice")
        pins[pin.name] = pin
    if differ := sorted(set(pins) ^ set(subckt.ports)):
        raise LibraryError(f"{where}: the pins differ from the ports of {name} in its CDL: {' '.join(differ)}")
    ordered = [pins[port] for port in subckt.ports]
    for pin in ordered:
        if pin.complement and pin.complement not in pins:
            raise LibraryError(f"{where}: the pin {pin.name} is the complement of {pin.complement}, which is no pin")
    inputs = [pin.name for pin in ordered if pin.direction == "input"]
    inouts = [pin.name for pin in ordered if pin.direction == "inout" and pin.role not in ("power", "ground")]
    outputs = [pin.name for pin in ordered if pin.direction == "output" or pin.name in inouts and pin.role == "output"]

    # a cell that is drawn before it is characterised has none of its model
    model = ("logic", "arc", "characterisation", "verilog")
    given = [key for key in model if key in entry]
    if given and len(given) < len(model):
        raise LibraryError(f"{where}: the description gives {' '.join(given)} without "
                           f"{' '.join(key for key in model if key not in given)}")
    if not given:
        return _drawn(name, kind, entry, ordered, where)

    logic = entry["logic"]
    function = dict(logic["function"])
    if sorted(function) != sorted(outputs):
        raise LibraryError(f"{where}: the function names {' '.join(sorted(function)) or 'no pin'}, and the outputs are "
                           f"{' '.join(outputs)}")
    statetable, machine = (), None
    if "nodes" in logic:
        nodes = [Node(node, rule["high"], rule["low"]) for node, rule in logic["nodes"].items()]
        try:
            machine = Machine(inputs, nodes)
            statetable = (" ".join(machine.read()), " ".join(machine.names), machine.table())
        except StatetableError as error:
            raise LibraryError(f"{where}: {error}") from None
    three_state = dict(logic.get("three_state", {}))
    if stray := sorted(set(three_state) - set(outputs)):
        raise LibraryError(f"{where}: the three-state condition of {' '.join(stray)}, which is no output")

    def vectors(rows, what):
        found = []
        for row in rows:
            vector = {}
            for word in row.split():
                pin, equals, level = word.partition("=")
                if not equals or pin not in inputs + inouts or level not in ("0", "1") or pin in vector:
                    raise LibraryError(f"{where}: {what} has the vector '{row}', which does not set each input once to 0 "
                                       f"or 1")
                vector[pin] = int(level)
            if sorted(pin for pin in vector if pin in inputs) != sorted(inputs):
                raise LibraryError(f"{where}: {what} has the vector '{row}', which does not set every input")
            found.append(vector)
        # a source drives a bidirectional pin for a whole walk or not at all
        for pin in inouts:
            if len({pin in vector for vector in found}) > 1:
                raise LibraryError(f"{where}: {what} drives {pin} in some vectors and not in others")
        return found

    arcs = []
    for number, item in enumerate(entry["arc"]):
        what = f"arc {number + 1}"
        if item["pin"] not in outputs:
            raise LibraryError(f"{where}: {what} ends on {item['pin']}, which is no output")
        senses = dict(item["senses"])
        if not senses or any(pin not in inputs + inouts or pin == item["pin"] or sense not in SENSES
                             for pin, sense in senses.items()):
            raise LibraryError(f"{where}: {what} has the senses {senses}, which are not unate senses of inputs")
        arcs.append(Arc(item["pin"], senses, _choice(item["kind"], TIMING_TYPES, "timing type", where),
                        vectors(item["rise"], what), vectors(item["fall"], what)))

    measured = entry["characterisation"]
    states = {}
    for item in measured["state"]:
        held = dict(item.get("held", {}))
        if any(pin not in outputs or level not in (0, 1) for pin, level in held.items()):
            raise LibraryError(f"{where}: the state {item['when']} holds {held}, which is not outputs at 0 or 1")
        states[item["when"]] = (vectors(item["path"], f"state {item['when']}"), held)

    charged = list(measured.get("charged_by_input", []))
    if stray := sorted(set(charged) - set(outputs)):
        raise LibraryError(f"{where}: {' '.join(stray)} is charged by an input, and is no output")

    verilog = entry["verilog"]
    datasheet = entry.get("datasheet", {})
    return Description(
        name=name, title=entry["title"], kind=kind, pins=ordered, function=function, arcs=arcs,
        tour=vectors(measured["tour"], "the tour"), states=states, body=verilog["body"],
        stand_in=_stand_in(entry, ordered, where), drawing=entry.get("drawing", ""), statetable=statetable,
        machine=machine, three_state=three_state, charged_by_input=charged,
        off=vectors(measured.get("off", []), "the off states"),
        primitive=verilog.get("primitive", ""), structure=datasheet.get("structure", ""),
        paragraphs=list(datasheet.get("function", [])), notes=list(datasheet.get("figures", [])))


def _drawn(name, kind, entry, pins, where):
    if "datasheet" in entry:
        raise LibraryError(f"{where}: the description gives a datasheet and no logic")
    return Description(name=name, title=entry["title"], kind=kind, pins=pins, function={}, arcs=[], tour=[],
                       states={}, body="", stand_in=_stand_in(entry, pins, where), drawing=entry.get("drawing", ""))


def _stand_in(entry, pins, where):
    """(kit cell, {pin: kit pin}), with the signal pins that the kit cell has no place for left open."""
    stand_in = entry["stand_in"]
    mapped, left = dict(stand_in["pins"]), list(stand_in.get("open", []))
    signals = [pin.name for pin in pins if pin.role not in ("power", "ground")]
    if sorted(list(mapped) + left) != sorted(signals):
        raise LibraryError(f"{where}: the stand-in {stand_in['cell']} does not map or leave open each signal pin once")
    if stray := sorted(set(stand_in) - {"cell", "pins", "open"}):
        raise LibraryError(f"{where}: unknown key {' '.join(stray)} in the stand-in")
    return stand_in["cell"], mapped


def listing(words: list) -> str:
    """Words joined in prose, as 'A, B and C'."""
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def _choice(value, allowed, what, where):
    if value not in allowed:
        raise LibraryError(f"{where}: the {what} {value} is not one of {', '.join(allowed)}")
    return value


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m osh.library", description="the cells and corners of the library")
    parser.add_argument("list", choices=("cells", "libraries", "library"))
    parser.add_argument("corner", nargs="?", help="with library, the corner whose Liberty name is printed")
    parser.add_argument("--kind", choices=KINDS)
    parser.add_argument("--modelled", action="store_true", help="with cells, only those whose logic is described")
    parser.add_argument("--cells-dir", type=Path, default=CELLS)
    args = parser.parse_args(argv)
    try:
        if args.list == "cells":
            found = names(args.cells_dir, args.kind, args.modelled)
            for name in found:
                describe(name, args.cells_dir)
        elif args.list == "libraries":
            found = [entry.liberty for entry in corners()]
        else:
            if args.corner is None:
                parser.error("library needs a corner")
            found = [corner(args.corner).liberty]
    except LibraryError as error:
        print(f"osh.library: {error}", file=sys.stderr)
        return 1
    print(" ".join(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
