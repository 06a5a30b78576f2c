import re
from pathlib import Path

from osh import cdl, spice
from osh.study import wire

BENCHES = Path("benches")


class QlatClockError(RuntimeError):
    pass


def qlat_netlist(folder: Path) -> str:
    """osh_qlat from the CDL in folder, with the wire loads of the studies on the schematic."""
    return cdl.spice(cdl.read(Path(folder) / "osh_qlat.cdl"), "osh_qlat", wire)


def clock_check(netlist: str, corner, folder: Path, benches_dir: Path = BENCHES) -> dict:
    """Clock-to-q of the osh_qlat in netlist from benches/qlat_clock.sp, which measures it by ngspice's own .meas
    on a clock train."""
    deck = Path(benches_dir) / "qlat_clock.sp"
    if not deck.is_file():
        raise QlatClockError(f"{deck}: there is no such file")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "netlist.sp").write_text(netlist)
    text = spice.run(folder, corner, f".param vdd={corner.vdd!r}\n{deck.read_text()}", "clock")
    return measured(text, deck)


def measured(text: str, deck) -> dict:
    """The two clock-to-q figures that ngspice's .meas printed, each once."""
    found = {}
    for edge in ("rise", "fall"):
        lines = re.findall(rf"^clock_to_q_{edge}\s*=\s*(\S+)\s+targ=", text, re.M)
        if len(lines) != 1:
            raise QlatClockError(f"{deck} printed clock_to_q_{edge} {len(lines)} times, not once")
        try:
            found[edge] = float(lines[0])
        except ValueError:
            raise QlatClockError(f"{deck} printed clock_to_q_{edge} = {lines[0]}, which is no number") from None
    return found
