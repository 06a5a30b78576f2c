import argparse
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from osh import cdl, library, liberty, measure, spice
from osh.statetable import StatetableError, Table, Walker

# each step settles and is then pulled through PULL_OHMS towards the rail opposite its expected level, so that a
# floating output moves past the middle while a driven one stays near its rail
SETTLE_NS = 4.0
PULL_NS = 12.0
PULL_OHMS = 1e6
EDGE_NS = 0.05
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17 klu"


class LogicError(RuntimeError):
    pass


@dataclass
class Expected:
    """The level of each output after a step, as the Liberty gives it, and the outputs left floating."""
    levels: dict
    floating: set


def walk_of(description):
    """The bench's vectors: every arc's walks and the tour, without those that drive a bidirectional pin."""
    vectors = []
    for arc in description.arcs:
        vectors += arc.fall + arc.rise
    vectors += description.tour
    return [vector for vector in vectors if not set(vector) & set(description.inouts)]


def liberty_model(path, name):
    """(Table or None, {pin: function}, {pin: three_state}) of a cell in a Liberty file."""
    try:
        cell = liberty.cell_of(liberty.read(path), name)
    except liberty.LibertyError as error:
        raise LogicError(f"{path}: {error}") from None
    table = None
    for group in cell.get_groups("statetable"):
        inputs, nodes = (str(argument).strip('"') for argument in group.args)
        table = Table(inputs, nodes, str(group["table"]).strip('"'))
    functions, conditions = {}, {}
    for pin in cell.get_groups("pin"):
        if pin.get("function") is not None:
            functions[str(pin.args[0])] = str(pin["function"]).strip('"')
        if pin.get("three_state") is not None:
            conditions[str(pin.args[0])] = str(pin["three_state"]).strip('"')
    if not functions:
        raise LogicError(f"{path}: {name} has no pin with a function")
    return table, functions, conditions


def expected(model, vectors):
    """What the Liberty says after each vector, and the rail that each three-state output is pulled to in it, the
    other one from its level once the step has settled. A floating output ends at the rail it is pulled to."""
    table, functions, conditions = model
    walker = Walker(table, functions, conditions)
    found, targets = [], []
    for vector in vectors:
        levels, floating = walker.step(vector)
        if unknown := sorted(pin for pin in conditions if levels[pin] is None):
            raise LogicError(f"the Liberty leaves {' '.join(unknown)} at no level under {vector}")
        targets.append({pin: 1 - levels[pin] for pin in conditions})
        for pin in floating:
            walker.outputs[pin] = targets[-1][pin]
        levels, _ = walker.step(vector)
        found.append(Expected(levels, floating))
    return found, targets


def pwl(levels, vdd):
    """A PWL text of one level for each step, with an edge of EDGE_NS at each step's start."""
    step = SETTLE_NS + PULL_NS
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points += [(k * step, levels[k - 1]), (k * step + EDGE_NS, levels[k])]
    return " ".join(f"{t * 1e-9:.6e} {v * vdd:.6g}" for t, v in points)


def deck(description, corner, netlist, ports, vectors, targets):
    step = SETTLE_NS + PULL_NS
    lines = [f'.include "{Path(netlist).resolve()}"', f"xdut {' '.join(port.lower() for port in ports)} {description.name}",
             f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
    for pin in description.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({pwl([vector[pin] for vector in vectors], corner.vdd)})")
    enable = [(0.0, 0)]
    for k in range(len(vectors)):
        enable += [(k * step + SETTLE_NS, 0), (k * step + SETTLE_NS + EDGE_NS, 1), ((k + 1) * step - EDGE_NS, 1),
                   ((k + 1) * step, 0)]
    lines.append(f"vpull pull 0 pwl({' '.join(f'{t * 1e-9:.6e} {v}' for t, v in enable)})")
    for pin in sorted({pin for target in targets for pin in target}):
        name = pin.lower()
        lines.append(f"vtarget_{name} target_{name} 0 pwl({pwl([target[pin] for target in targets], corner.vdd)})")
        lines.append(f"bpull_{name} {name} 0 i=v(pull)*(v({name})-v(target_{name}))/{PULL_OHMS:g}")
    saved = [f"v({pin.lower()})" for pin in description.outputs]
    lines += [OPTIONS, ".control", "set wr_singlescale", f"save {' '.join(saved)}",
              f"tran {EDGE_NS * 1e-9 / 5:.4e} {len(vectors) * step * 1e-9:.6e} 0 {0.1e-9:.4e}",
              f"wrdata out.txt {' '.join(saved)}", "quit", ".endc"]
    return "\n".join(lines), len(saved)


def ends(time, columns, count):
    """The value of each column at the end of each step."""
    step = SETTLE_NS + PULL_NS
    at = [(k + 1) * step - 2 * EDGE_NS for k in range(count)]
    if time[-1] < at[-1]:
        raise LogicError(f"the run ends at {time[-1]:g} ns, before its last step at {at[-1]:g} ns")
    return np.array([[np.interp(t, time, column) for t in at] for column in columns])


def judge(level, expected_level, floated, vdd, share=measure.SETTLED):
    """Whether a measured level agrees: within share of the expected rail, or past the middle towards it where the
    output floats and is pulled there."""
    if expected_level is None:
        return True
    if floated:
        return level >= vdd / 2 if expected_level else level <= vdd / 2
    return level >= vdd * (1 - share) if expected_level else level <= vdd * share


def verilog_levels(description, path, vectors, work):
    """The Verilog model's outputs after each vector, as characters 0 1 x z."""
    work.mkdir(parents=True, exist_ok=True)
    inputs, outputs = description.inputs, description.outputs
    lines = ["`timescale 1ns/1ps", "module bench;", f"  reg {', '.join(inputs)};", f"  wire {', '.join(outputs)};",
             f"  {description.name} dut ({', '.join(f'.{pin}({pin})' for pin in inputs + outputs)});", "  initial begin"]
    for vector in vectors:
        lines.append("    " + " ".join(f"{pin} = 1'b{vector[pin]};" for pin in inputs)
                     + f" #10 $display(\"LEVELS {' '.join(['%b'] * len(outputs))}\", {', '.join(outputs)});")
    lines += ["    $finish;", "  end", "endmodule", ""]
    (work / "bench.v").write_text("\n".join(lines))
    if shutil.which("iverilog") is None:
        raise LogicError("iverilog is not on PATH")
    compiled = subprocess.run(["iverilog", "-o", "bench.vvp", "bench.v", str(Path(path).resolve())], cwd=work,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog refused {path}: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=work, capture_output=True, text=True)
    found = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("LEVELS")]
    if run.returncode != 0 or len(found) != len(vectors) or any(len(row) != len(outputs) for row in found):
        raise LogicError(f"the Verilog bench of {description.name} printed {len(found)} steps of {len(vectors)}")
    return [dict(zip(outputs, row)) for row in found]


def compare(description, vectors, wanted, measured, verilog, vdd):
    """The disagreements, one line each, of ngspice and the Verilog model with the Liberty. The Verilog model has no
    charge, so it gives z on a floating output and x on what that output drives."""
    found = []
    for k, (vector, expectation) in enumerate(zip(vectors, wanted)):
        where = f"step {k + 1} ({' '.join(f'{pin}={level}' for pin, level in vector.items())})"
        for n, pin in enumerate(description.outputs):
            level = expectation.levels[pin]
            floated = pin in expectation.floating
            if not judge(measured[n][k], level, floated, vdd):
                state = "floats and is pulled to" if floated else "is driven to"
                found.append(f"{where}: {pin} is {measured[n][k]:.3f} V in ngspice, and the Liberty says it {state} {level}")
            model = verilog[k][pin]
            if floated:
                allowed = {"z"}
            elif expectation.floating:
                allowed = {str(level), "x"}
            else:
                allowed = {str(level)}
            if model not in allowed:
                said = "floats" if floated else f"is {level}"
                found.append(f"{where}: {pin} is {model} in Verilog, and the Liberty says it {said}")
    return found


def bench(name, corner_name, netlists, lib, verilog, work, cells_dir=library.CELLS):
    description = library.modelled(name, cells_dir)
    corner = spice.corner(corner_name)
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise LogicError(f"{netlist}: there is no such file (run signoff extract)")
    try:
        ports, _ = cdl.subcircuit(netlist, name)
    except cdl.CdlError as error:
        raise LogicError(str(error)) from None
    vectors = walk_of(description)
    try:
        model = liberty_model(lib, name)
        wanted, targets = expected(model, vectors)
    except StatetableError as error:
        raise LogicError(f"{lib}: {error}") from None
    text, count = deck(description, corner, netlist, ports, vectors, targets)
    folder = Path(work) / corner.name / name
    spice.run(folder, corner, text, "logic")
    data = spice.read_columns(folder / "out.txt", count)
    measured = ends(data[0] * 1e9, data[1:], len(vectors))
    levels = verilog_levels(description, verilog, vectors, folder / "verilog")
    return len(vectors), compare(description, vectors, wanted, measured, levels, corner.vdd)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m osh.logic", description="the logic of a cell on its extracted "
                                     "netlist and in its Verilog model, against its Liberty")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--netlists", type=Path, default=Path("build/extracted"))
    parser.add_argument("--lib", type=Path, help="default: the corner's Liberty in build/lib")
    parser.add_argument("--verilog", type=Path, help="default: the cell's model in build/verilog")
    parser.add_argument("--work", type=Path, default=Path("build/logic"))
    parser.add_argument("--cells-dir", type=Path, default=library.CELLS)
    args = parser.parse_args(argv)
    try:
        corner = spice.corner(args.corner)
        lib = args.lib or Path("build/lib") / f"{corner.liberty}.lib"
        verilog = args.verilog or Path("build/verilog") / f"{args.cell}.v"
        steps, found = bench(args.cell, corner.name, args.netlists, lib, verilog, args.work, args.cells_dir)
    except (LogicError, library.LibraryError, liberty.LibertyError, spice.SpiceError, measure.MeasureError) as error:
        print(f"osh.logic: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"osh.logic: {args.cell} {corner.name} {line}")
    if found:
        print(f"osh.logic: {args.cell} at {corner.name}: {len(found)} disagreements in {steps} steps", file=sys.stderr)
        return 1
    print(f"osh.logic: {args.cell} at {corner.name}: ngspice and Verilog agree with the Liberty in all {steps} steps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
