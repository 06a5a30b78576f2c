import argparse
import math
import os
import pickle
import re
import io
import subprocess
import sys
import tarfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from osh import cdl, kit

# the study modules, each run as python -m osh.NAME. none of them imports another.
STUDIES = ("resolution", "sizing", "switch_study", "close_open", "resolver_strikes")

# the sources that the studies write ramp from rail to rail in this time, in seconds
RAMP = 50e-12

# ngspice options of runs of osh_qdff, which is not fitted. a run of it takes minutes even at reltol 1e-5.
QDFF_OPTIONS = ".option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-17"

# wire loads, in farads
INNER = 0.5e-15
LOCAL_CLOCK = 10e-15
LOCAL_CLOCKS = ("LCLK", "GCLK", "CCLK")
STORAGE_WIRE = 2e-15
LINK = 5e-15


class StudyError(RuntimeError):
    pass


def wire(cell: str, net: str) -> float:
    """The wire load of an inner net of a cell, as osh.cdl.spice takes it."""
    if cell == "osh_qcore" and net.startswith(LOCAL_CLOCKS):
        return LOCAL_CLOCK
    if cell == "osh_qcore" and (net.startswith("X6_") or re.fullmatch(r"N\d", net)):
        return STORAGE_WIRE
    if cell == "osh_qdffcore" and re.fullmatch(r"L\d", net):
        return LINK
    return INNER


# the kit's cells

def kit_spice() -> Path:
    return kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def kit_cell(name: str, path: Path = None) -> tuple:
    """(ports, body) of the kit's SPICE subcircuit of name, the body as the text between its first and last lines."""
    return cdl.subcircuit(path or kit_spice(), name)


def kit_subckt(name: str, path: Path = None) -> str:
    """The kit's SPICE subcircuit of name, with the wire load on each of its inner nets."""
    ports, body = kit_cell(name, path)
    nets = set()
    for line in body.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nets.update(words[1:4])
    inner = sorted(nets - set(ports))
    loads = "".join(f"Cwire_{net} {net} VSS {INNER:.4g}\n" for net in inner)
    return f".subckt {name} {' '.join(ports)}{body}{loads}.ends\n"


def kit_devices(name: str, path: Path = None) -> list:
    """The transistors of a kit cell from the kit's SPICE netlist that the benches simulate, as (model, width in um)."""
    _, body = kit_cell(name, path)
    found = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        given = re.search(r"\bw=(\S+)", line)
        if given is None or len(words) < 6:
            raise StudyError(f"the device line '{line}' of {name} gives no model or width")
        found.append((words[5], cdl.microns(given.group(1))))
    return found


# jobs

def run_jobs(found: list, workers: int, errors: tuple, failure, quiet=None) -> dict:
    """Every job's result, or failure(message) of the error that stopped it. A job prints its key when it ends,
    unless it did not fail and quiet(key) holds."""
    return run_waiting_jobs([(key, lambda wait, function=function: function()) for key, function in found], workers,
                            errors, failure, quiet)


def run_waiting_jobs(found: list, workers: int, errors: tuple, failure, quiet=None) -> dict:
    """As run_jobs, with function(wait) of each job, which may call wait(key) for the result of a job listed
    before it, which has started by then."""
    results, futures = {}, {}

    def one(key, function):
        try:
            results[key] = function(lambda other: futures[other].result())
        except errors as error:
            results[key] = failure(str(error))
        failed = isinstance(results[key], Exception)
        if failed or not (quiet and quiet(key)):
            print(" ".join(map(str, key)), "failed" if failed else "done", flush=True)
        return results[key]

    with ThreadPoolExecutor(workers) as pool:
        for key, function in found:
            futures[key] = pool.submit(one, key, function)
        for future in list(futures.values()):
            future.result()
    return results


def finished(name: str, report: Path, results: dict, text=None) -> int:
    """The exit code of a study that has written its report: 1 where some job failed, which the report lists."""
    print(f"wrote {report}")
    text = text or (lambda key: " ".join(map(str, key)))
    failed = [text(key) for key, value in results.items() if isinstance(value, Exception)]
    if failed:
        print(f"{name}: {len(failed)} runs failed, and the report lists them: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


def study_parser(description: str, command: str, work: Path, report: Path) -> argparse.ArgumentParser:
    """The arguments that each study on the schematic takes."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--command", default=command)
    parser.add_argument("--results", type=Path, default=Path(work) / "results.pickle")
    parser.add_argument("--report", type=Path, default=report)
    parser.add_argument("--report-only", action="store_true", help="write the report from the results of an earlier run")
    return parser


def saved_results(path: Path) -> dict:
    """The results that an earlier run of a study saved."""
    if not Path(path).is_file():
        raise StudyError(f"{path}: there is no such file")
    return pickle.loads(Path(path).read_bytes())


def save_results(path: Path, saved: dict) -> None:
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_bytes(pickle.dumps(saved))


def commit() -> str:
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if done.returncode:
        raise StudyError("the commit can't be read: " + done.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def run_cells(revision: str, folder: Path) -> Path:
    """The cells folder of the commit that made a study's runs, written below folder from git, so that a report made
    later describes the schematics that were simulated."""
    if revision.endswith(" with uncommitted changes"):
        raise StudyError(f"the runs were made at {revision}, so the schematics they simulated are not in git")
    done = subprocess.run(["git", "archive", "--format=tar", revision, "cells"], capture_output=True)
    if done.returncode:
        raise StudyError(f"git cannot give the cells of commit {revision}: {done.stderr.decode().strip()}")
    with tarfile.open(fileobj=io.BytesIO(done.stdout)) as archive:
        archive.extractall(folder, filter="data")
    return Path(folder) / "cells"


def pwl(points) -> str:
    """The points of a PWL source, each time and level written in full."""
    return " ".join(f"{float(t)!r} {float(v)!r}" for t, v in points)


# reports

def table(header, rows, widths=None) -> list:
    """A simple table of reStructuredText, each column as wide as its widest cell and at least as widths gives."""
    header, rows = list(header), [list(row) for row in rows]
    widths = [max([width, len(str(head))] + [len(str(row[place])) for row in rows])
              for place, (width, head) in enumerate(zip([0] * len(header) if widths is None else widths, header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def ps(value: float, digits: int = 1, missing: str = "n/a") -> str:
    """A time in picoseconds, or missing where there is none."""
    return missing if value is None or not math.isfinite(value) else f"{value * 1e12:.{digits}f}"


def ns(value: float, digits: int = 3) -> str:
    return f"{value * 1e9:.{digits}f}"
