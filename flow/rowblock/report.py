import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from osh import kit as process, leaf, library, placer  # noqa: E402

OFFSETS = range(7)
# unmirrored, flipped as in every other row, mirrored, and both
ORIENTATIONS = ("R0", "MX", "MY", "R180")
# kit cells of the block that stand in for no row cell
KIT_CELLS = ("sg13g2_dfrbp_1",)


class ReportError(RuntimeError):
    pass


def read_log(path: Path) -> dict:
    """Figures of one run of flow.tcl."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    text = path.read_text()
    found = {
        "utilisation": re.search(r"^rowblock: utilisation (\S+) of a core of (\S+) by (\S+) um$", text, re.M),
        "routing": re.search(r"^rowblock: detailed routing took (\S+) s on (\d+) threads$", text, re.M),
        "flow": re.search(r"^rowblock: the flow took (\S+) s$", text, re.M),
        "wire": re.findall(r"^Total wire length = (\d+) um\.$", text, re.M),
        "vias": re.findall(r"^Total number of vias = (\d+)\.$", text, re.M),
    }
    missing = [name for name, value in found.items() if not value]
    if missing:
        raise ReportError(f"{path} has no {', '.join(missing)} line; did the flow finish?")

    # violations after each iteration of detailed routing
    route = text[text.index("Start 0th optimization iteration"):] if "Start 0th optimization iteration" in text else ""
    violations = [int(count) for count in re.findall(r"Number of violations = (\d+)\.", route)]
    if not violations or violations[-1] != 0:
        raise ReportError(f"{path} does not end detailed routing at zero violations")
    return {
        "utilisation": float(found["utilisation"][1]),
        "core": (float(found["utilisation"][2]), float(found["utilisation"][3])),
        "iterations": violations.index(0) + 1,
        "violations": violations,
        "wire": int(found["wire"][-1]),
        "vias": int(found["vias"][-1]),
        "routing": float(found["routing"][1]),
        "threads": int(found["routing"][2]),
        "flow": float(found["flow"][1]),
    }


def def_wiring(text: str) -> tuple:
    """Wire length in um and the via count of the routed nets, counted from the DEF."""
    body = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not body or not units:
        raise ReportError("the DEF has no NETS section or no units")
    length = vias = 0
    for path in re.split(r"\+ ROUTED|\bNEW\b", body[1])[1:]:
        path = path.split(";")[0]
        x = y = None
        points = []
        for point, word in re.findall(r"\(([^)]*)\)|\b(RECT|Via\w*|TopVia\w*|VIA\w*)\b", path):
            if word == "RECT":
                break
            if word:
                vias += 1
                continue
            parts = point.split()
            if len(parts) < 2:
                raise ReportError(f"unreadable DEF point ({point})")
            x = x if parts[0] == "*" else int(parts[0])
            y = y if parts[1] == "*" else int(parts[1])
            if x is None or y is None:
                raise ReportError(f"DEF path starts at ({point})")
            points.append((x, y))
        length += sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points, points[1:]))
    return length / int(units[1]), vias


def def_utilisation(text: str, sizes: dict, fills: tuple = ("sg13g2_fill_1", "sg13g2_fill_2")) -> float:
    """Cell area over the area of the rows, from the DEF and the LEF sizes in nm."""
    rows = re.findall(r"^ROW \S+ \S+ \S+ \S+ \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+) ;", text, re.M)
    body = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not rows or not body:
        raise ReportError("the DEF has no ROW or no COMPONENTS section")
    height = process.ROW_HEIGHT
    core = sum(int(across) * int(up) * int(step) * height for across, up, step, _ in rows)
    used = 0
    for master in re.findall(r"^\s*- \S+ (\S+)", body[1], re.M):
        if master in fills:
            continue
        if master not in sizes:
            raise ReportError(f"no LEF size of {master}")
        used += sizes[master][0] * sizes[master][1]
    return used / core


def cross_check(run: dict, definition: Path, sizes: dict) -> None:
    """The figures of the log against those counted from the DEF."""
    if not definition.is_file():
        raise ReportError(f"{definition} is missing")
    text = definition.read_text()
    length, vias = def_wiring(text)
    utilisation = def_utilisation(text, sizes)
    if abs(length - run["wire"]) > 1 or vias != run["vias"]:
        raise ReportError(f"{definition}: {length:.0f} um and {vias} vias in the DEF, {run['wire']} um and {run['vias']} in the log")
    if abs(utilisation - run["utilisation"]) > 0.001:
        raise ReportError(f"{definition}: utilisation {utilisation:.4f} from the DEF, {run['utilisation']} in the log")


def read_lef(text: str) -> dict:
    """Metal1 shapes of the signal pins of each macro, in nm."""
    macros = {}
    for macro in re.finditer(r"^MACRO (\S+)$(.*?)^END \1$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", macro[2], re.M)
        if not size:
            raise ReportError(f"macro {macro[1]} has no SIZE")
        pins = {}
        for pin in re.finditer(r"^  PIN (\S+)$(.*?)^  END \1$", macro[2], re.M | re.S):
            if not re.search(r"USE (SIGNAL|CLOCK) ;", pin[2]):
                continue
            rects, layer = [], None
            for line in pin[2].splitlines():
                if found := re.match(r"\s*LAYER (\S+) ;", line):
                    layer = found[1]
                elif found := re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line):
                    if layer == "Metal1":
                        rects.append(tuple(round(float(value) * 1000) for value in found.groups()))
            pins[pin[1]] = rects
        if pins:
            macros[macro[1]] = (round(float(size[1]) * 1000), pins)
    if not macros:
        raise ReportError("the LEF has no macro with a signal pin")
    return macros


def kit_rules(macros: dict) -> dict:
    """How many of the kit's signal pins and cells meet the pin rules of the row cells."""
    pins = landing = cells = own = 0
    for width, shapes in macros.values():
        lines = {name: leaf.landing_lines(rects, width) if rects else set() for name, rects in shapes.items()}
        pins += len(lines)
        landing += sum(1 for found in lines.values() if found)
        cells += 1
        own += leaf.own_lines({name: found for name, found in lines.items() if found})
    return {"pins": pins, "landing": landing, "cells": cells, "own": own}


def read_access(text: str) -> dict:
    counts = {}
    for line in text.splitlines():
        if line.startswith("access "):
            parts = line.split()
            if len(parts) != 4 or not parts[3].isdigit():
                raise ReportError(f"unreadable line from access.py: {line}")
            if (parts[1], parts[2]) in counts:
                raise ReportError(f"access.py printed {parts[1]} {parts[2]} twice")
            counts[(parts[1], parts[2])] = int(parts[3])
    if not counts:
        raise ReportError("access.py printed no access point")
    return counts


def spread(runs: list) -> dict:
    """Least and most count of each pin over the runs, each of which must name every pin."""
    pins = set().union(*runs) if runs else set()
    short = sorted(f"{cell} {pin}" for cell, pin in pins if any((cell, pin) not in run for run in runs))
    if not runs or short:
        raise ReportError(f"access.py left out {', '.join(short) or 'every pin'} in some runs")
    return {pin: (min(run[pin] for run in runs), max(run[pin] for run in runs)) for pin in sorted(pins, key=lambda pin: list(runs[0]).index(pin))}


def probe(cells: list, orientation: str, offset: int, root: Path, lef: Path = None) -> dict:
    """The access points of each pin of one instance of each cell at one placement, from access.py."""
    with tempfile.TemporaryDirectory() as folder:
        environment = dict(os.environ, ACCESS_CELLS=" ".join(cells), ACCESS_OFFSET=str(offset),
                           ACCESS_ORIENTATION=orientation, ACCESS_FOLDER=folder)
        if lef is not None:
            environment["ACCESS_LEF"] = str(lef)
        run = subprocess.run(["openroad", "-python", "-exit", "-no_init", "flow/rowblock/access.py"],
                             cwd=root, env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        raise ReportError(f"access.py failed at offset {offset}, {orientation}: {run.stderr[-400:]}")
    return read_access(run.stdout)


def access(cells: list, root: Path) -> dict:
    """Least and most access points of each pin over every placement on the platform's tracks."""
    return spread([probe(cells, orientation, offset, root) for orientation in ORIENTATIONS for offset in OFFSETS])


def row_cells(folder: Path) -> dict:
    """{row cell: the kit cell that stands in for it} of every row cell that has a description."""
    return {cell: library.describe(cell, folder).stand_in[0] for cell in library.names(folder, "row")}


def left_open(folder: Path) -> dict:
    """{row cell: its signal pins that the kit cell standing in for it leaves open}, for the cells that have any."""
    found = {}
    for cell in library.names(folder, "row"):
        description = library.describe(cell, folder)
        mapped = description.stand_in[1]
        pins = [pin.name for pin in description.pins if pin.role not in ("power", "ground") and pin.name not in mapped]
        if pins:
            found[cell] = pins
    return found


def kept(open_pins: dict) -> str:
    """How many of the block's nets the kit-cell block keeps."""
    if not open_pins:
        return "with every net kept"
    parts = [f"{library.listing(pins)} of {cell}" for cell, pins in open_pins.items()]
    return f"with every net kept but at {library.listing(parts)}, which its kit cell leaves open"


def places(stand_ins: dict) -> str:
    """'A in place of B and C in place of D' for {row cell: kit cell}."""
    return library.listing([f"{kit} in place of {cell}" for cell, kit in stand_ins.items()])


def write(ours: dict, kit: dict, points: dict, rules: dict, stand_ins: dict, command: str, commit: str,
          open_pins: dict) -> str:
    lines = [
        ".. generated by flow/rowblock/report.py; edit the generator, not this file",
        "",
        "Row-cell block against the kit's cells",
        "======================================",
        "",
        f"Made by ``{command}`` at commit {commit}.",
        "",
        "Routing",
        "-------",
        "",
        "Both blocks are the netlist of flow/rowblock/netlist.py, placed and routed by flow/rowblock/flow.tcl "
        f"on the platform's tracks. The kit-cell block has {places(stand_ins)}, {kept(open_pins)}. The wire length, "
        "the via count and the utilisation "
        "were counted again from each block's DEF and agree with the router's figures.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Row cells",
        "     - Kit cells",
    ]
    rows = [
        ("Core (um)", lambda run: f"{run['core'][0]:.2f} by {run['core'][1]:.2f}"),
        ("Utilisation", lambda run: f"{run['utilisation']:.3f}"),
        ("Iterations to zero violations", lambda run: str(run["iterations"])),
        ("Violations after each iteration", lambda run: ", ".join(map(str, run["violations"]))),
        ("Wire length (um)", lambda run: str(run["wire"])),
        ("Vias", lambda run: str(run["vias"])),
        ("Detailed routing (s)", lambda run: f"{run['routing']:.0f} on {run['threads']} threads"),
        ("Whole flow (s)", lambda run: f"{run['flow']:.0f}"),
    ]
    for name, show in rows:
        lines += [f"   * - {name}", f"     - {show(ours)}", f"     - {show(kit)}"]
    lines += [
        "",
        "Pin access",
        "----------",
        "",
        "Each cell was placed alone at the seven offsets of the site grid against the platform's "
        "0.42 um Metal2 tracks, unmirrored, flipped as in every other row, mirrored and both, and OpenROAD's "
        "pin_access counted the access points of each signal pin. The table gives the least and the most count over "
        "the 28 placements. A placement at which OpenROAD finds no valid pattern of access points counts 0 on "
        "every pin of the cell.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        "     - Pin",
        "     - Least",
        "     - Most",
    ]
    for (cell, pin), (least, most) in points.items():
        lines += [f"   * - {cell}", f"     - {pin}", f"     - {least}", f"     - {most}"]
    lines += [
        "",
        "Pin rules in the kit's cells",
        "----------------------------",
        "",
        f"Of the {rules['pins']} signal pins in the kit's LEF, {rules['landing']} hold a Via1 landing on an "
        f"interior site line. In {rules['own']} of the {rules['cells']} cells with signal pins, the pins that hold "
        f"one can each have a line of their own. In the other {rules['cells'] - rules['own']}, two pins share their only line "
        "at different heights.",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="flow/rowblock/report.py")
    parser.add_argument("--ours", type=Path, default=Path("build/block/flow.log"))
    parser.add_argument("--kit", type=Path, default=Path("build/kitblock/flow.log"))
    parser.add_argument("--cells", nargs="+", help="row cells whose pin access is counted (default: every row cell)")
    parser.add_argument("--output", type=Path, default=Path("reports/rowblock.rst"))
    parser.add_argument("--command", default="make rowblock-report NUM_CORES=2")
    args = parser.parse_args(argv)
    root = Path(__file__).resolve().parent.parent.parent
    try:
        stand_ins = row_cells(root / library.CELLS)
        open_pins = left_open(root / library.CELLS)
        cells = args.cells or list(stand_ins)
        ours, kit = read_log(args.ours), read_log(args.kit)
        macros = placer.read_lef([process.stdcell_lef()] + sorted(Path("build/lef").glob("osh_*.lef")))
        sizes = {name: (macro.width, macro.height) for name, macro in macros.items()}
        for run, log in ((ours, args.ours), (kit, args.kit)):
            cross_check(run, log.parent / "6_final.def", sizes)
        points = access(cells + list(dict.fromkeys(list(stand_ins.values()) + list(KIT_CELLS))), root)
        rules = kit_rules(read_lef(process.stdcell_lef().read_text()))
        commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (ReportError, library.LibraryError, placer.PlacerError, subprocess.CalledProcessError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(write(ours, kit, points, rules, stand_ins, args.command, commit, open_pins))
    print(f"report.py: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
