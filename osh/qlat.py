from dataclasses import dataclass
from pathlib import Path

from osh import cdl

CELLS = Path("cells")
LOCAL = Path("benches/local_clocks")
TLCES = range(1, 7)

# the arrangement that cells/osh_qlat.cdl holds, and the others, each a bench netlist under benches/local_clocks
ARRANGEMENTS = ("one_pair", "close_ordered", "generator")
CHOSEN = "close_ordered"

# the group of the first schematic, one pair with LD gated by RESET_B alone, run only in the reset bench
FIRST = "first_schematic"

# the master and slave pairs of sg13g2_dfrbp_1 in the kit's SPICE netlist
DFRBP_STORAGE = ("XDUT.net6", "XDUT.net4", "XDUT.net5", "XDUT.net2")


class QlatError(ValueError):
    pass


# storage nodes

def storage_names() -> list:
    """The short names of the 42 storage nodes of osh_qlat, N1 to N6 and then X1 to X6 of each TLCE."""
    names = [f"N{k}" for k in TLCES]
    for k in TLCES:
        names += [f"T{k}.X{level}" for level in range(1, 7)]
    return names


def flat_name(short: str, prefix: str) -> str:
    """The name of a storage node in osh_qcore's netlist, below prefix."""
    if short.startswith("N"):
        return f"{prefix}{short}"
    tlce, level = short[1], short.split(".")[1]
    return f"{prefix}X6_{tlce}" if level == "X6" else f"{prefix}XT{tlce}/{level}"


def expected(value: int) -> dict:
    """The levels of the 42 nodes that hold a stored value."""
    levels = {}
    for name in storage_names():
        level = name.split(".")[-1]
        levels[name] = 1 - value if name.startswith("N") or level in ("X4", "X5") else value
    return levels


def storage(prefix: str) -> tuple:
    """The storage nodes of one osh_qcore below prefix, as ngspice names them."""
    return tuple(flat_name(short, prefix).replace("/", ".") for short in storage_names())


def qdff_storage(prefix: str) -> tuple:
    """The storage nodes of the master and then the slave of the osh_qdff instance prefix."""
    return storage(f"{prefix}.XCORE.XMASTER.") + storage(f"{prefix}.XCORE.XSLAVE.")


# local clocks

def replaced(text: str, parts: str) -> str:
    """text with every subcircuit that parts defines in place of its own, and the others put before osh_qgroup."""
    ours = cdl.blocks(text)
    if "osh_qgroup" not in ours:
        raise QlatError("osh_qlat.cdl has no subcircuit osh_qgroup")
    edits = []
    for match in cdl.blocks(parts).values():
        name = match.group(1)
        if name in ours:
            edits.append((ours[name].start(), ours[name].end(), match.group(0)))
        else:
            start = ours["osh_qgroup"].start()
            edits.append((start, start, match.group(0) + "\n"))
    if not edits:
        raise QlatError("the arrangement defines no subcircuit")
    return cdl.splice(text, edits)


def arrangement_cells(name: str, cells_dir: Path = CELLS, local: Path = LOCAL) -> dict:
    """The subcircuits of osh_qlat.cdl, with the buffer sets of the arrangement named."""
    path = Path(cells_dir) / "osh_qlat.cdl"
    text = path.read_text()
    if name != CHOSEN:
        parts = Path(local) / f"{name}.cdl"
        if not parts.is_file():
            raise QlatError(f"{parts}: there is no such file")
        text = replaced(text, parts.read_text())
    return cdl.parse(text, str(path), Path(cells_dir))


@dataclass(frozen=True)
class Clocks:
    """The local clock nets of one group: the gates' nmos and pmos, and the c-elements' pmos and nmos."""
    gate_n: str
    gate_p: str
    element_p: str
    element_n: str

    def nets(self) -> tuple:
        return tuple(dict.fromkeys((self.gate_n, self.gate_p, self.element_p, self.element_n)))


def clocks(cells: dict) -> list:
    """The local clocks of groups 1 to 3, read from the first gate and tlce of each group in osh_qcore."""
    core = cells.get("osh_qcore")
    if core is None:
        raise QlatError("there is no subcircuit osh_qcore")
    by_name = {instance.name: instance for instance in core.instances}
    found = []
    for group in (1, 2, 3):
        gate, tlce = by_name.get(f"XG{2 * group - 1}"), by_name.get(f"XT{2 * group - 1}")
        if gate is None or tlce is None:
            raise QlatError(f"osh_qcore has no gate XG{2 * group - 1} or tlce XT{2 * group - 1}")
        found.append(Clocks(gate.nets[2], gate.nets[3], tlce.nets[5], tlce.nets[6]))
    return found
