import shutil
from pathlib import Path

import numpy as np
import pytest

from osh import characterise, library, spice

ROOT = Path(__file__).parent.parent
NETLISTS = ROOT / "build" / "extracted"
CELLS = {name: library.describe(name, ROOT / "cells") for name in library.names(ROOT / "cells", modelled=True)}



def test_ramp_centred_on_its_crossing():
    # a 60 ps slew between 20 and 80% is a 100 ps ramp, centred on 1 ns
    points = [float(word) for word in characterise.pwl(0, [(1.0, 0.06, 1)], 1.2).split()]
    assert points == pytest.approx([0, 0, 0.95e-9, 0, 1.05e-9, 1.2])


def test_overlapping_edges_refused():
    with pytest.raises(characterise.CharacteriseError, match="overlaps"):
        characterise.pwl(0, [(1.0, 0.6, 1), (1.5, 0.6, 0)], 1.2)


def test_edges_just_apart_accepted():
    # each ramp is 1 ns long, so edges 1.001 ns apart do not touch
    assert characterise.pwl(0, [(1.0, 0.6, 1), (2.001, 0.6, 0)], 1.2)


def test_walk_makes_the_last_step_at_the_slew():
    events, last = characterise.walk_sources(CELLS["osh_ce2"], [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 1}], 3.0, 0.2)
    assert last == 6.0
    assert events == {"A": [(6.0, 0.2, 1)], "B": [(3.0, characterise.QUICK, 1)]}


def test_every_arc_walk_ends_in_its_edge():
    for cell in CELLS.values():
        for arc in cell.arcs:
            for path in (arc.rise, arc.fall):
                moved = [pin for pin in cell.inputs if path[-1][pin] != path[-2][pin]]
                assert set(moved) == set(arc.senses), (cell.name, arc.kind)


def test_missing_netlist_fails(tmp_path):
    work = characterise.Characteriser(spice.corner("tt", ROOT / "signoff" / "osh.limits.toml"), tmp_path, tmp_path / "work", CELLS)
    with pytest.raises(characterise.CharacteriseError, match="no such file"):
        work.deck(CELLS["osh_ce2"])


def test_netlist_without_the_cell_fails(tmp_path):
    (tmp_path / "osh_ce2.spice").write_text("* nothing\n.subckt other A Y\n.ends\n")
    work = characterise.Characteriser(spice.corner("tt", ROOT / "signoff" / "osh.limits.toml"), tmp_path, tmp_path / "work", CELLS)
    with pytest.raises(characterise.CharacteriseError, match="has no subcircuit osh_ce2"):
        work.deck(CELLS["osh_ce2"])


def test_unknown_cell_refused():
    assert characterise.main(["tt", "osh_nokit"]) == 2


@pytest.fixture
def tt(tmp_path):
    # these cases simulate the extracted cells, which make check builds before the tests
    missing = [name for name in CELLS if not (NETLISTS / f"{name}.spice").is_file()]
    if missing or shutil.which("ngspice") is None:
        pytest.fail(f"the extracted netlists of {' '.join(missing)} or ngspice are missing; run make extract")
    return characterise.Characteriser(spice.corner("tt", ROOT / "signoff" / "osh.limits.toml"), NETLISTS, tmp_path, CELLS)


@pytest.mark.parametrize("tries, settles", [(4, False), (5, True)])
def test_settling_search_stops_at_its_count(tt, monkeypatch, tries, settles):
    # a 0.5 ns wait, doubled after each try, lets 0.3 pF settle and the supplies fall quiet only on the
    # fifth try at 8 ns, and the energy then lies near the table's, which waits 20 ns
    monkeypatch.setattr(characterise, "LOADS", (0.3,))
    monkeypatch.setattr(characterise, "STEP_BASE", 0.5)
    monkeypatch.setattr(characterise, "STEP_PER_PF", 0.0)
    monkeypatch.setattr(characterise, "SETTLE_TRIES", tries)
    job = characterise.Job("osh_ce2", "tt", "timing", 0, 0, 0)
    if settles:
        found = characterise.do(tt, job)
        assert found["delay"][0] == pytest.approx(1.247, rel=0.01)
        assert found["energy"][0] == pytest.approx(2.79e-15, rel=0.05)
    else:
        with pytest.raises(characterise.CharacteriseError, match="did not settle in 4 tries"):
            characterise.do(tt, job)


def conductance_threshold(tt, level):
    """The gate voltage at which the pass conductance is a tenth of its value with the gate fully on, from a DC sweep."""
    vdd, offset = tt.corner.vdd, characterise.DISABLE_OFFSET
    path, ports = tt.ports(CELLS["osh_tg"])
    body = [f'.include "{path.resolve()}"', f"xdut {' '.join(port.lower() for port in ports)} osh_tg",
            f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"va a 0 {level * vdd}", "vclk clk 0 0", "bclkb clkb 0 v=" + f"{vdd}-v(clk)",
            f"vhold y 0 {level * vdd + offset}", ".control", "set wr_singlescale",
            f"dc vclk 0 {vdd} 0.002", "wrdata above.txt i(vhold)", f"alter vhold = {level * vdd - offset}",
            f"dc vclk 0 {vdd} 0.002", "wrdata below.txt i(vhold)", "quit", ".endc"]
    spice.run(tt.work / "sweep", tt.corner, "\n".join(body), "sweep")
    above, below = (spice.read_columns(tt.work / "sweep" / name, 1) for name in ("above.txt", "below.txt"))
    gate, conductance = above[0], np.abs(above[1] - below[1])
    return float(np.interp(0.1 * conductance[-1], conductance, gate))


@pytest.mark.parametrize("edge", [0, 1])
def test_disable_delay_against_a_dc_sweep(tt, edge):
    # at the slowest slew the gates move so slowly that the conductance follows its DC curve, so the
    # delay is the time the straight ramp takes from its middle to the DC threshold
    job = characterise.Job("osh_tg", "tt", "timing", 2, edge, len(characterise.SLEWS) - 1)
    delay = characterise.do(tt, job)["delay"][0]
    vdd, slew = tt.corner.vdd, characterise.SLEWS[-1]
    hand = (vdd / 2 - conductance_threshold(tt, 1 - edge)) / vdd * characterise.ramp(slew)
    assert delay == pytest.approx(hand, rel=0.1, abs=0.002)


def test_three_state_capacitance_against_ac(tt):
    # small-signal capacitance of Y at mid-rail with the gate off, beside the charge over the full swing
    found = characterise.do(tt, characterise.Job("osh_tg", "tt", "output"))["Y"]
    vdd = tt.corner.vdd
    path, ports = tt.ports(CELLS["osh_tg"])
    body = [f'.include "{path.resolve()}"', f"xdut {' '.join(port.lower() for port in ports)} osh_tg",
            f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "va a 0 0", "vclk clk 0 0", f"vclkb clkb 0 {vdd}",
            f"vy y 0 dc {vdd / 2} ac 1", ".control", "ac lin 1 1e6 1e6", "let farads = -imag(i(vy)) / (2 * 3.14159265 * 1e6)",
            "print farads", "quit", ".endc"]
    small = spice.values(spice.run(tt.work / "ac", tt.corner, "\n".join(body), "ac"))["farads"] * 1e12
    large = float(np.mean(found["rise"] + found["fall"]))
    assert large == pytest.approx(small, rel=0.25)
