import re
from dataclasses import dataclass, field
from pathlib import Path


class CdlError(ValueError):
    pass


SUBCKT = re.compile(r"^\.SUBCKT\s+(\S+)[^\n]*\n.*?^\.ENDS[^\n]*\n?", re.M | re.S | re.I)


def blocks(text: str) -> dict:
    """{name: match} of each subcircuit's text, from its .SUBCKT line to its .ENDS line."""
    return {match.group(1): match for match in SUBCKT.finditer(text)}


def subcircuit(path: Path, name: str) -> tuple:
    """(ports, body) of the subcircuit name in a SPICE or CDL file, the body as the text between its header and its
    .ENDS line."""
    path = Path(path)
    if not path.is_file():
        raise CdlError(f"{path}: there is no such file")
    found = blocks(path.read_text()).get(name)
    if found is None:
        raise CdlError(f"{path} has no subcircuit {name}")
    text = found.group(0)
    lines = text.split("\n")
    header = 1
    while header < len(lines) and lines[header].startswith("+"):
        header += 1
    ports = " ".join([lines[0]] + [line[1:] for line in lines[1:header]]).split()[2:]
    start = len("\n".join(lines[:header]))
    end = text.lower().rindex("\n.ends") + 1
    return ports, text[start:end]


def splice(text: str, edits) -> str:
    """text with each (start, end, new) edit in place of text[start:end]; an insertion goes before a replacement
    that starts at the same place."""
    out, place = [], 0
    for start, end, new in sorted(edits):
        out += [text[place:start], new]
        place = end
    return "".join(out + [text[place:]])


@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    params: dict


@dataclass
class Instance:
    name: str
    cell: str
    nets: list


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def _lines(text: str, source: str):
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CdlError(f"{source}:{number}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
            continue
        joined.append((number, line))
    return joined


def parse(text: str, source: str = "<cdl>", folder: Path = None, above: tuple = (), done: set = None) -> dict:
    """The subcircuits of text and of the files it includes.

    A file that two includes name is read at the first, so that two cells may share a file of parts.
    """
    cells = {}
    done = set() if done is None else done
    current = None
    for number, line in _lines(text, source):
        words = line.split()
        head = words[0].upper()
        where = f"{source}:{number}"
        if head == ".SUBCKT":
            if current is not None:
                raise CdlError(f"{where}: .SUBCKT {words[1] if len(words) > 1 else ''} inside {current.name}")
            if len(words) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            current = Subckt(words[1], words[2:])
        elif head == ".ENDS":
            if current is None:
                raise CdlError(f"{where}: .ENDS outside a subcircuit")
            if current.name in cells:
                raise CdlError(f"{where}: {current.name} is defined twice")
            cells[current.name] = current
            current = None
        elif head == ".INCLUDE":
            if current is not None or len(words) != 2:
                raise CdlError(f"{where}: .INCLUDE needs one file and must stand outside a subcircuit")
            if folder is None:
                raise CdlError(f"{where}: .INCLUDE in a text that was not read from a file")
            for name, subckt in read(folder / words[1].strip("'\""), above, done).items():
                if name in cells:
                    raise CdlError(f"{where}: {name} is defined twice")
                cells[name] = subckt
        elif current is None:
            if head in (".GLOBAL", ".PARAM", ".END"):
                continue
            raise CdlError(f"{where}: statement outside a subcircuit: {line}")
        elif head.startswith("M"):
            positional = [w for w in words[1:] if "=" not in w]
            if len(positional) != 5:
                raise CdlError(f"{where}: a MOS line needs drain, gate, source, bulk and model: {line}")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            drain, gate, source_net, bulk, model = positional
            current.devices.append(Device(words[0], model, drain, gate, source_net, bulk, params))
        elif head.startswith("X"):
            nets = [w for w in words[1:] if "=" not in w and w != "/"]
            if len(nets) < 1:
                raise CdlError(f"{where}: an instance needs a cell: {line}")
            current.instances.append(Instance(words[0], nets[-1], nets[:-1]))
        else:
            raise CdlError(f"{where}: unknown statement: {line}")
    if current is not None:
        raise CdlError(f"{source}: .SUBCKT {current.name} has no .ENDS")
    if not cells:
        raise CdlError(f"{source}: no subcircuit")
    return cells


def read(path: Path, above: tuple = (), done: set = None) -> dict:
    path = Path(path)
    done = set() if done is None else done
    if not path.is_file():
        raise CdlError(f"{path}: there is no such file")
    if path.resolve() in above:
        raise CdlError(f"{path}: includes itself")
    if path.resolve() in done:
        return {}
    done.add(path.resolve())
    return parse(path.read_text(), str(path), path.parent, above + (path.resolve(),), done)


RAILS = ("VDD", "VSS")


def microns(value: str) -> float:
    """A CDL length, such as 1.12u or 740.00n, in microns."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)([unp]?)", value.lower())
    if not match:
        raise CdlError(f"{value} is not a length")
    return float(match.group(1)) * {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}[match.group(2)]


def used(cells: dict, tops) -> list:
    """The names of each top and every subcircuit below them, each after the ones it uses."""
    order, seen = [], set()

    def visit(name, path):
        if name in path:
            raise CdlError(f"{name} contains itself")
        if name in seen:
            return
        if name not in cells:
            raise CdlError(f"{path[-1] if path else 'the netlist'} uses {name}, which is not defined")
        for instance in cells[name].instances:
            visit(instance.cell, path + (name,))
            ports = cells[instance.cell].ports
            if len(instance.nets) != len(ports):
                raise CdlError(f"{name}: {instance.name} gives {len(instance.nets)} nets to {instance.cell}, "
                               f"which has {len(ports)} ports")
        seen.add(name)
        order.append(name)

    for top in [tops] if isinstance(tops, str) else tops:
        visit(top, ())
    return order


def spice(cells: dict, tops, wire=None) -> str:
    """The subcircuits below each top as an ngspice netlist, each transistor an instance of the kit's device subcircuit.

    wire(cell, net) gives the capacitance in farads from each inner net of a subcircuit to VSS.
    """
    lines = []
    for name in used(cells, tops):
        cell = cells[name]
        lines.append(f".subckt {name} {' '.join(cell.ports)}")
        for device in cell.devices:
            params = " ".join(f"{key}={value}" for key, value in device.params.items())
            lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} {params}")
        for instance in cell.instances:
            lines.append(f"{instance.name} {' '.join(instance.nets)} {instance.cell}")
        if wire is not None:
            for net in inner_nets(cell):
                farads = wire(name, net)
                if farads:
                    lines.append(f"Cwire_{net} {net} VSS {farads:.4g}")
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def inner_nets(cell: Subckt) -> list:
    nets = []
    for device in cell.devices:
        nets += [device.drain, device.gate, device.source]
    for instance in cell.instances:
        nets += instance.nets
    ports = set(cell.ports) | set(RAILS)
    return sorted({net for net in nets if net not in ports})
