import re
import shutil
from pathlib import Path

import pytest

from osh import cdl, library, liberty, spice

ROOT = Path(__file__).parent.parent
NETLISTS = ROOT / "build" / "extracted"
CELLS = {name: library.describe(name, ROOT / "cells") for name in ("osh_tg", "osh_tlce")}

# the walk of the description, with vectors 2 ns apart and 50 ps edges, and the measured edge a whole step after
# the one before it
STEP = 2.0
QUICK = 0.05

# the hold opens this long before the measured ramp begins
RELEASE = 0.2
HOLD_OHMS = 100

# the specification's rule for a table entry against a second simulation
SHARE, FLOOR = 0.05, 0.002


def ramp(slew):
    """The length in ns of a straight ramp whose 20% to 80% time is slew."""
    return slew / 0.6


def limit(table):
    """The largest difference from a table entry that the rule allows, in ns."""
    return max(SHARE * abs(table), FLOOR)


def source(pin, path, slew, vdd):
    """A PWL source of one input along the walk. Each quick edge is centred on its step, and the measured edge
    begins at its step."""
    points, level = [(0.0, path[0][pin])], path[0][pin]
    last = len(path) - 1
    for k in range(1, len(path)):
        if path[k][pin] == level:
            continue
        begin = k * STEP if k == last else k * STEP - ramp(QUICK) / 2
        points += [(begin, level), (begin + (ramp(slew) if k == last else ramp(QUICK)), path[k][pin])]
        level = path[k][pin]
    return f"v{pin.lower()} {pin.lower()} 0 pwl(" + " ".join(f"{t:.6g}n {v * vdd:.6g}" for t, v in points) + ")"


def enable_arc(cell):
    arcs = [arc for arc in cell.arcs if arc.kind == "three_state_enable"]
    if len(arcs) != 1:
        raise AssertionError(f"{cell.name} has {len(arcs)} three-state enable arcs, not one")
    return arcs[0]


def deck(cell, corner, rising, slew, load, netlist):
    """The body of a run of the enable edge whose output is held at the other rail from the operating point."""
    arc = enable_arc(cell)
    path = arc.rise if rising else arc.fall
    vdd = corner.vdd
    ports, _ = cdl.subcircuit(netlist, cell.name)
    output, clock = arc.pin.lower(), "clk"
    begin = (len(path) - 1) * STEP
    other = 0 if rising else vdd
    sense = "rise" if rising else "fall"
    clock_sense = "rise" if path[-1]["CLK"] else "fall"
    first, second = (0.2, 0.8) if rising else (0.8, 0.2)
    body = [f'.include "{Path(netlist).resolve()}"', f"xdut {' '.join(port.lower() for port in ports)} {cell.name}",
            f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0", f"cload {output} 0 {load:g}p",
            f"vrail rail 0 {other:g}", f"vhold hold 0 pwl(0 1 {begin - RELEASE - QUICK:.6g}n 1 {begin - RELEASE:.6g}n 0)",
            f"shold {output} rail hold 0 switch", f".model switch sw(vt=0.5 vh=0.1 ron={HOLD_OHMS} roff=1e15)"]
    body += [source(pin, path, slew, vdd) for pin in cell.inputs]
    body += [f".tran 0.5p {begin + ramp(slew) + 4:.6g}n 0 5p",
             f".meas tran delay trig v({clock}) val={vdd / 2:g} {clock_sense}=last targ v({output}) val={vdd / 2:g} {sense}=1 td={begin:.6g}n",
             f".meas tran first when v({output})={first * vdd:g} {sense}=1 td={begin:.6g}n",
             f".meas tran second when v({output})={second * vdd:g} {sense}=1 td={begin:.6g}n",
             ".option method=gear reltol=1e-5 abstol=1e-15 klu"]
    return "\n".join(body)


def measured(text):
    """(delay, transition) in ns from the .meas lines that ngspice printed."""
    found = {key: float(value) for key, value in re.findall(r"^\s*(delay|first|second)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    missing = {"delay", "first", "second"} - set(found)
    if missing:
        raise AssertionError(f"ngspice printed no {', '.join(sorted(missing))}")
    return found["delay"] * 1e9, (found["second"] - found["first"]) * 1e9


def table(corner, cell, rising, which, slew, load):
    """A Liberty entry of the enable arc from CLK, at a slew and load of its index."""
    group = liberty.cell_of(liberty.read(ROOT / "lib" / f"{corner.liberty}.lib"), cell.name)
    pin = enable_arc(cell).pin
    timing = [entry for output in group.get_groups("pin") if output.args[0] == pin for entry in output.get_groups("timing")
              if str(entry["related_pin"]).strip('"') == "CLK" and str(entry["timing_type"]) == "three_state_enable"]
    if len(timing) != 1:
        raise AssertionError(f"{cell.name} has {len(timing)} enable arcs from CLK to {pin} at {corner.name}")
    name = {"delay": "cell_", "transition": ""}[which] + ("rise" if rising else "fall") + ("_transition" if which == "transition" else "")
    found = timing[0].get_groups(name)
    if len(found) != 1:
        raise AssertionError(f"the enable arc of {cell.name} has no single {name} table")
    slews, loads = (list(found[0].get_array(index)[0]) for index in ("index_1", "index_2"))
    return float(found[0].get_array("values")[slews.index(slew), loads.index(load)])


@pytest.fixture(scope="module")
def netlists():
    # these cases simulate the extracted cells, which make check builds before the tests
    missing = [name for name in CELLS if not (NETLISTS / f"{name}.spice").is_file()]
    if missing or shutil.which("ngspice") is None:
        pytest.fail(f"the extracted netlists of {' '.join(missing)} or ngspice are missing; run make extract")
    return NETLISTS


@pytest.mark.parametrize("rising", [False, True], ids=["fall", "rise"])
@pytest.mark.parametrize("slew", [0.0186, 2.5074])
@pytest.mark.parametrize("corner_name", ["tt", "ss"])
@pytest.mark.parametrize("name", ["osh_tg", "osh_tlce"])
def test_enable_edge_against_the_liberty(netlists, tmp_path, name, corner_name, slew, rising):
    # the smallest load, where the charge of the cell's own nodes counts the most
    cell, corner, load = CELLS[name], spice.corner(corner_name, ROOT / "signoff" / "osh.limits.toml"), 0.001
    text = spice.run(tmp_path, corner, deck(cell, corner, rising, slew, load, netlists / f"{name}.spice"), "enable")
    delay, transition = measured(text)
    misses = []
    for which, value in (("delay", delay), ("transition", transition)):
        expected = table(corner, cell, rising, which, slew, load)
        if abs(value - expected) > limit(expected):
            misses.append(f"{which} {value * 1e3:.1f} ps against {expected * 1e3:.1f} ps in the Liberty")
    assert not misses, "; ".join(misses)


def test_limit_is_five_percent_above_40_ps():
    assert limit(0.1) == pytest.approx(0.005)
    assert limit(-0.2467) == pytest.approx(0.012335)


def test_limit_is_2_ps_below_40_ps():
    assert limit(0.02) == pytest.approx(0.002)
    assert limit(-0.0161) == pytest.approx(0.002)


def test_difference_just_past_the_limit_misses():
    assert abs(0.1051 - 0.1) > limit(0.1)
    assert abs(0.0949 - 0.1) > limit(0.1)
    assert abs(0.1049 - 0.1) <= limit(0.1)
    assert abs(0.0221 - 0.02) > limit(0.02)


def test_a_measurement_that_ngspice_did_not_print_fails():
    with pytest.raises(AssertionError, match="no second"):
        measured("delay = 1.0e-10 targ= 2e-9 trig= 1.9e-9\nfirst = 1.9e-9\n")


def test_a_garbled_measurement_fails():
    with pytest.raises(AssertionError, match="no delay"):
        measured("delay = failed\nfirst = 1.9e-9\nsecond = 2.0e-9\n")


def test_the_table_lookup_refuses_an_index_that_is_not_there():
    cell, corner = CELLS["osh_tg"], spice.corner("tt", ROOT / "signoff" / "osh.limits.toml")
    with pytest.raises(ValueError):
        table(corner, cell, True, "delay", 0.0187, 0.001)


def test_the_walk_makes_the_measured_edge_a_step_after_the_one_before():
    path = enable_arc(CELLS["osh_tg"]).rise
    # the last step is CLK rising at 6 ns over the 4.179 ns ramp of the slowest slew
    assert source("CLK", path, 2.5074, 1.2) == "vclk clk 0 pwl(0n 1.2 1.95833n 1.2 2.04167n 0 6n 0 10.179n 1.2)"
