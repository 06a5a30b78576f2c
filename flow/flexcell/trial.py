import argparse
import json
import subprocess
import sys
import time
import traceback
from dataclasses import dataclass
from importlib import metadata
from pathlib import Path

from c4m.flexcell import StdCellCanvas, factory
from c4m.pdk.ihpsg13g2 import pdkmaster as kit
from pdkmaster.design import library
from pdkmaster.io.klayout import export2db, merge

from counts import CountError, by_rule, read_report

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
from osh.study import StudyError, commit  # noqa: E402

BUILD = Path("build/flexcell")
HEIGHT = 3.78
GRID = 0.48
# the least device widths of the kit's own canvas in c4m-pdk-ihpsg13g2
NMOS_MIN_W = PMOS_MIN_W = 0.78
PACKAGES = ("PDKMaster", "c4m-flexcell", "c4m-pdk-ihpsg13g2", "klayout")


@dataclass(frozen=True)
class Setting:
    name: str
    vss_rail: float
    vdd_rail: float
    well_edge: float
    about: str


# c4m-flexcell draws each rail inside the cell from its edge, and the NWell from well_edge to the top.
# doc/fallback.rst gives no figure for the wider rails, so they are the clean setting's rails on the
# kit's NWell edge, and the two settings differ in the NWell edge alone.
SETTINGS = (
    Setting("kit_row", 0.44, 0.44, 1.75, "the kit's rail width and NWell edge"),
    Setting("wide_rails", 1.12, 1.00, 1.75, "wider rails on the kit's NWell edge"),
    Setting("clean_pair", 1.12, 1.00, 1.95, "the setting on which the inverter and nand2 were clean"),
)

# the default library of c4m-flexcell, less its gallery, which only places the other cells side by side.
# The library leaves out tie_diff and tie_poly of one site where they do not fit; they are tried here all the same.
CELLS = (
    ("fill", "fill", {}),
    ("tie", "fill", {"well_tie": True}),
    ("tie_diff", "fill", {"well_tie": True, "max_diff": True}),
    ("tie_poly", "fill", {"well_tie": True, "max_poly": True}),
    *((f"{kind}_w{width}", "fill", {"width": width} | extra) for width in (2, 4) for kind, extra in (
        ("fill", {}),
        ("tie", {"well_tie": True}),
        ("tie_diff", {"well_tie": True, "max_diff": True}),
        ("tie_poly", {"well_tie": True, "max_poly": True}),
    )),
    ("diode_w1", "diode", {}),
    ("zero_x1", "zero", {}),
    ("one_x1", "one", {}),
    ("zeroone_x1", "zeroone", {}),
    ("decap_w0", "decap", {}),
    *((f"inv_x{drive}", "inv", {"drive": drive}) for drive in (0, 1, 2, 4)),
    *((f"buf_x{drive}", "buf", {"drive": drive}) for drive in (1, 2, 4)),
    *((f"nand{inputs}_x{drive}", "nand", {"inputs": inputs, "drive": drive}) for inputs in (2, 3, 4) for drive in (0, 1)),
    *((f"and{inputs}_x1", "and_", {"inputs": inputs, "drive": 1}) for inputs in (2, 3, 4)),
    *((f"nor{inputs}_x{drive}", "nor", {"inputs": inputs, "drive": drive}) for inputs in (2, 3, 4) for drive in (0, 1)),
    *((f"or{inputs}_x1", "or_", {"inputs": inputs, "drive": 1}) for inputs in (2, 3, 4)),
    ("mux2_x1", "mux", {}),
    *((f"and21nor_x{drive}", "and21nor", {"drive": drive}) for drive in (0, 1)),
    *((f"or21nand_x{drive}", "or21nand", {"drive": drive}) for drive in (0, 1)),
    ("xor2_x0", "xor", {"inverted": False, "drive": 0}),
    ("nexor2_x0", "xor", {"inverted": True, "drive": 0}),
    *((f"nsnrlatch_x{drive}", "nsnrlatch", {"drive": drive}) for drive in (0, 1)),
    ("dff_x1", "dff", {"drive": 1}),
    ("dffnr_x1", "dffnr", {"drive": 1}),
)


def first_line(error: Exception) -> str:
    """The error's first line, or for a bare assertion the place that raised it."""
    lines = str(error).strip().splitlines()
    if lines:
        return f"{type(error).__name__}: {lines[0]}"
    place = traceback.extract_tb(error.__traceback__)[-1]
    return f"{type(error).__name__} at {Path(place.filename).name}:{place.lineno}"


def draw(setting: Setting, folder: Path) -> tuple:
    """Write one GDS for each cell that c4m-flexcell draws on setting: (cells drawn, {cell not drawn: error})."""
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    primitives = kit.tech.primitives
    canvas = StdCellCanvas(
        tech=kit.tech,
        nmos=primitives["sg13g2_lv_nmos"], nmos_min_w=NMOS_MIN_W,
        pmos=primitives["sg13g2_lv_pmos"], pmos_min_w=PMOS_MIN_W,
        cell_height=HEIGHT, cell_horplacement_grid=GRID,
        m1_vssrail_width=setting.vss_rail, m1_vddrail_width=setting.vdd_rail,
        well_edge_height=setting.well_edge,
    )
    cells = library.RoutingGaugeLibrary(name=f"flexcell_{setting.name}", tech=kit.tech, routinggauge=canvas.routinggauge)
    maker = factory.StdCellFactory(lib=cells, cktfab=kit.cktfab, layoutfab=kit.layoutfab, canvas=canvas)

    drawn, not_drawn = [], {}
    for name, method, arguments in CELLS:
        try:
            cell = getattr(maker, method)(**arguments)
            merge(cell)
            layout = export2db(cell, gds_layers=kit.gds_layers, textgds_layers=kit.textgds_layers, add_pin_label=True)
        except Exception as error:
            not_drawn[name] = first_line(error)
            continue
        if cell.name != name:
            raise RuntimeError(f"c4m-flexcell named the cell {name} {cell.name}")
        layout.cell(name).write(str(folder / f"{name}.gds"))
        drawn.append(name)
    return drawn, not_drawn


def configure(setting: Setting, folder: Path, drawn: list) -> Path:
    """The signoff configuration that lists the drawn cells of setting."""
    names = ", ".join(f'"{name}"' for name in drawn)
    path = folder / f"flexcell_{setting.name}.toml"
    path.write_text(
        'kind = "cells"\n'
        'kit = "ihp-sg13g2"\n'
        f'name = "flexcell_{setting.name}"\n'
        "\n"
        "# c4m-flexcell writes no LEF here, so each cell is checked alone\n"
        "[library]\n"
        f"cells = [{names}]\n"
        f'layout = "{folder}/{{cell}}.gds"\n'
        "row = false\n"
    )
    return path


def run_drc(setting: Setting, config: Path, drawn: list, cores: int) -> dict:
    """{cell: {rule: markers}} from signoff's drc check of config. signoff exits 1 when a cell fails, and 2 when
    it can't read the configuration."""
    report = Path("build/signoff") / f"flexcell_{setting.name}" / "report.json"
    # a report left by an earlier run must not be read as this one's
    report.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "run", str(config), "--only", "drc", "-j", str(cores)], capture_output=True, text=True)
    (config.parent / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise CountError(f"signoff exited {done.returncode} on {config}; see {config.parent / 'signoff.log'}")
    return read_report(report, drawn)


def table(header: list, rows: list) -> list:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {value}" for value in row[1:]]
    return lines + [""]


def write(results: dict, command: str, revision: str, seconds: float) -> str:
    names = [f"{name} {metadata.version(name)}" for name in PACKAGES]
    lines = [
        "Trial of c4m-flexcell",
        "=====================",
        "",
        f"Made by ``{command}`` at commit {revision} in {seconds:.0f} s, with {', '.join(names[:-1])} and {names[-1]}. "
        f"Each cell is {HEIGHT} um high on a {GRID} um grid, with NMOS at least {NMOS_MIN_W} um and PMOS at least "
        f"{PMOS_MIN_W} um wide, and is checked alone by signoff's drc check.",
        "",
    ]
    lines += table(["Setting", "VSS rail (um)", "VDD rail (um)", "NWell edge (um)", "Cells drawn", "Cells clean"], [
        [setting.name, f"{setting.vss_rail:.2f}", f"{setting.vdd_rail:.2f}", f"{setting.well_edge:.2f}",
         f"{len(found)} of {len(CELLS)}", sum(not rules for rules in found.values())]
        for setting, (found, _) in results.items()])

    # markers by rule, with the cells that have them
    totals = {setting: by_rule(found) for setting, (found, _) in results.items()}
    rules = sorted({rule for counted in totals.values() for rule in counted}, key=str.lower)
    lines += ["Each entry gives the markers that the kit's deck reports for a rule, and in brackets the cells that have them.", ""]
    lines += table(["Rule"] + [setting.name for setting in results], [
        [rule] + [f"{totals[setting][rule][1]} ({totals[setting][rule][0]})" if rule in totals[setting] else "0"
                  for setting in results]
        for rule in rules])

    for setting, (found, _) in results.items():
        clean = [name for name, rules in found.items() if not rules]
        lines += [f"Clean on {setting.name}: {', '.join(clean) if clean else 'none'}.", ""]

    failures = {}
    for setting, (_, not_drawn) in results.items():
        for name, error in not_drawn.items():
            failures.setdefault((setting.name, error), []).append(name)
    if failures:
        lines += ["c4m-flexcell raised an error on the cells below, which were not drawn.", ""]
        lines += table(["Setting", "Error", "Cells"], [
            [setting, f"``{error}``", ", ".join(cells)] for (setting, error), cells in failures.items()])
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="flow/flexcell/trial.py")
    parser.add_argument("--cores", type=int, default=2, help="cores for each signoff run")
    parser.add_argument("--command", default="make flexcell-trial NUM_CORES=2")
    parser.add_argument("--settings", nargs="+", choices=[setting.name for setting in SETTINGS], help="default: every setting")
    args = parser.parse_args(argv)
    start = time.monotonic()
    chosen = [setting for setting in SETTINGS if not args.settings or setting.name in args.settings]

    results = {}
    try:
        revision = commit()
        for setting in chosen:
            folder = BUILD / setting.name
            drawn, not_drawn = draw(setting, folder)
            print(f"trial.py: {setting.name}: drew {len(drawn)} of {len(CELLS)} cells at {time.monotonic() - start:.0f} s")
            found = run_drc(setting, configure(setting, folder, drawn), drawn, args.cores) if drawn else {}
            print(f"trial.py: {setting.name}: checked at {time.monotonic() - start:.0f} s")
            (folder / "counts.json").write_text(json.dumps({"markers": found, "not_drawn": not_drawn}, indent=1) + "\n")
            results[setting] = (found, not_drawn)
    except (CountError, StudyError) as error:
        print(f"trial.py: {error}", file=sys.stderr)
        return 1

    text = write(results, args.command, revision, time.monotonic() - start)
    (BUILD / "results.rst").write_text(text)
    print(text)
    print(f"trial.py: wrote {BUILD / 'results.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
