import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from osh import characterise, library, liberty, spice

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
    # the last step waits half of its own ramp more, so that it starts a whole step after the one before
    assert last == pytest.approx(6.0 + 0.2 / 0.6 / 2)
    assert events == {"A": [(last, 0.2, 1)], "B": [(3.0, characterise.QUICK, 1)]}


def test_a_walk_that_sets_a_bidirectional_pin_drives_it():
    cell = CELLS["osh_tlce"]
    arc = next(arc for arc in cell.arcs if "X6" in arc.senses)
    events, _ = characterise.walk_sources(cell, arc.rise, 3.0, 0.2)
    assert events["X6"] == [(pytest.approx(3.0 + 0.2 / 0.6 / 2), 0.2, 0)]
    other = next(arc for arc in cell.arcs if "A" in arc.senses)
    assert "X6" not in characterise.walk_sources(cell, other.rise, 3.0, 0.2)[0]


def test_every_arc_walk_ends_in_its_edge():
    for cell in CELLS.values():
        for arc in cell.arcs:
            for path in (arc.rise, arc.fall):
                moved = [pin for pin in cell.inputs + cell.inouts if pin in path[-1] and path[-1][pin] != path[-2][pin]]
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


def characteriser(corner, work):
    # these cases simulate the extracted cells, which make check builds before the tests
    missing = [name for name in CELLS if not (NETLISTS / f"{name}.spice").is_file()]
    if missing or shutil.which("ngspice") is None:
        pytest.fail(f"the extracted netlists of {' '.join(missing)} or ngspice are missing; run make extract")
    return characterise.Characteriser(spice.corner(corner, ROOT / "signoff" / "osh.limits.toml"), NETLISTS, work, CELLS)


@pytest.fixture
def tt(tmp_path):
    return characteriser("tt", tmp_path)


@pytest.mark.parametrize("tries, settles", [(5, False), (6, True)])
def test_settling_search_stops_at_its_count(tt, monkeypatch, tries, settles):
    # a 0.5 ns wait, doubled after each try, lets 0.3 pF settle and the supplies fall quiet only on the
    # sixth try at 16 ns, and the energy then lies near the table's, which waits 20 ns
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
        with pytest.raises(characterise.CharacteriseError, match="did not settle in 5 tries"):
            characterise.do(tt, job)


class Captured(Exception):
    pass


def deck_of(tt, monkeypatch, job):
    """The text of the deck that a job would run."""
    seen = []

    def capture(self, job, deck, count):
        seen.append(deck.text())
        raise Captured

    monkeypatch.setattr(characterise.Characteriser, "run", capture)
    with pytest.raises(Captured):
        characterise.do(tt, job)
    return seen[0]


def pwl_points(text, source):
    line = next(line for line in text.splitlines() if line.startswith(source + " "))
    values = [float(word) for word in line[line.index("pwl(") + 4:-1].split()]
    return list(zip(values[::2], values[1::2]))


@pytest.mark.parametrize("name", ["osh_tg", "osh_tlce"])
@pytest.mark.parametrize("slew", [0, len(characterise.SLEWS) - 1])
def test_enable_output_pulled_from_the_operating_point_until_the_ramp(tt, monkeypatch, name, slew):
    arc = next(number for number, arc in enumerate(CELLS[name].arcs) if arc.kind == "three_state_enable")
    text = deck_of(tt, monkeypatch, characterise.Job(name, "tt", "timing", arc, 1, slew))
    pull, clock = pwl_points(text, "vpull"), pwl_points(text, "vclk")
    assert pull[0] == (0.0, 1.0)
    assert [level for _, level in pull] == [1, 1, 0]
    # the measured edge is the clock's last ramp
    assert clock[-2][0] - pull[-1][0] == pytest.approx(characterise.PULL_RELEASE * 1e-9, abs=1e-15)


def conductance_threshold(tt, name, inputs, level):
    """The voltage of the control at which the conductance that drives the output is a tenth of its value with the
    driver fully on, from a DC sweep with the control's complement following it."""
    vdd, offset = tt.corner.vdd, characterise.DISABLE_OFFSET
    path, ports = tt.ports(CELLS[name])
    output = next(iter(CELLS[name].three_state)).lower()
    body = [f'.include "{path.resolve()}"', f"xdut {' '.join(port.lower() for port in ports)} {name}",
            f"vvdd vdd 0 {vdd}", "vvss vss 0 0", "vclk clk 0 0", "bclkb clkb 0 v=" + f"{vdd}-v(clk)"]
    body += [f"v{pin.lower()} {pin.lower()} 0 {value * vdd}" for pin, value in inputs.items()]
    body += [f"vhold {output} 0 {level * vdd + offset}", ".control", "set wr_singlescale",
             f"dc vclk 0 {vdd} 0.002", "wrdata above.txt i(vhold)", f"alter vhold = {level * vdd - offset}",
             f"dc vclk 0 {vdd} 0.002", "wrdata below.txt i(vhold)", "quit", ".endc"]
    spice.run(tt.work / "sweep", tt.corner, "\n".join(body), "sweep")
    above, below = (spice.read_columns(tt.work / "sweep" / name, 1) for name in ("above.txt", "below.txt"))
    gate, conductance = above[0], np.abs(above[1] - below[1])
    on = max(conductance[0], conductance[-1])
    order = np.argsort(conductance)
    return float(np.interp(0.1 * on, conductance[order], gate[order]))


def disable_arc(name):
    return next(number for number, arc in enumerate(CELLS[name].arcs) if arc.kind == "three_state_disable")


@pytest.mark.parametrize("name", ["osh_tg", "osh_tlce"])
@pytest.mark.parametrize("edge", [0, 1])
def test_disable_delay_against_a_dc_sweep(tt, name, edge):
    # at the slowest slew the control moves so slowly that the conductance follows its DC curve, so the
    # delay is the time the straight ramp takes from its middle to the DC threshold. osh_tg turns off as CLK
    # falls and osh_tlce as CLK rises.
    cell = CELLS[name]
    job = characterise.Job(name, "tt", "timing", disable_arc(name), edge, len(characterise.SLEWS) - 1)
    delay = characterise.do(tt, job)["delay"][0]
    vdd, slew = tt.corner.vdd, characterise.SLEWS[-1]
    arc = cell.arcs[job.arc]
    before = (arc.rise if edge else arc.fall)[0]
    inputs = {pin: level for pin, level in before.items() if pin not in ("CLK", "CLKB")}
    threshold = conductance_threshold(tt, name, inputs, 1 - edge)
    rising = before["CLK"] == 0
    hand = ((threshold - vdd / 2) if rising else (vdd / 2 - threshold)) / vdd * characterise.ramp(slew)
    assert delay == pytest.approx(hand, rel=0.1, abs=0.002)


@pytest.mark.parametrize("name", ["osh_tg", "osh_tlce"])
def test_three_state_capacitance_against_ac(tt, name):
    # the charge over the full swing is the small-signal capacitance with the driver off, integrated over the
    # pin's level. X6 of osh_tlce drives an inverter, whose gain multiplies its capacitance near the middle.
    cell = CELLS[name]
    pin = next(iter(cell.three_state))
    found = characterise.do(tt, characterise.Job(name, "tt", "output"))[pin]
    vdd = tt.corner.vdd
    levels = np.linspace(0, vdd, 25)
    path, ports = tt.ports(cell)
    body = [f'.include "{path.resolve()}"', f"xdut {' '.join(port.lower() for port in ports)} {name}",
            f"vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    body += [f"v{input.lower()} {input.lower()} 0 {level * vdd}" for input, level in cell.off[0].items()]
    body += [f"v{pin.lower()} {pin.lower()} 0 dc 0 ac 1", ".control"]
    for k, level in enumerate(levels):
        body += [f"alter v{pin.lower()} dc = {level:.6g}", "ac lin 1 1e6 1e6",
                 f"let farads{k} = -imag(i(v{pin.lower()})) / (2 * 3.14159265 * 1e6)", f"print farads{k}"]
    body += ["quit", ".endc"]
    printed = spice.values(spice.run(tt.work / "ac", tt.corner, "\n".join(body), "ac"))
    farads = np.array([printed[f"farads{k}"] for k in range(len(levels))]) * 1e12
    small = float(np.sum((farads[1:] + farads[:-1]) / 2 * np.diff(levels)) / vdd)
    large = float(np.mean(found["rise"] + found["fall"]))
    assert large == pytest.approx(small, rel=0.15)


# second benches with ngspice's own measurements, of osh_tlce at one grid point, since signoff's arcs check
# simulates none of its delays, and of the enable arcs at the smallest load

def table_entry(name, output, related, kind, table, corner="tt", slew=1, load=1):
    library_name = spice.corner(corner, ROOT / "signoff" / "osh.limits.toml").liberty
    cell = liberty.cell_of(liberty.read(ROOT / "lib" / f"{library_name}.lib"), name)
    pin = next(group for group in cell.get_groups("pin") if group.args[0] == output)
    groups = [group for group in pin.get_groups("internal_power" if "power" in table else "timing")
              if str(group["related_pin"]).strip('"') == related
              and ("power" in table or str(group["timing_type"]) == kind)]
    return float(groups[0].get_groups(table)[0].get_array("values")[slew, load])


def measured(bench, sources, load_on, lines, stop, name="osh_tlce", load=characterise.LOADS[1], most=20):
    """{name: value} of the .meas lines of a run of a cell with its sources and a load on one pin."""
    vdd = bench.corner.vdd
    path, ports = bench.ports(CELLS[name])
    body = [f'.include "{path.resolve()}"', f"xdut {' '.join(port.lower() for port in ports)} {name}",
            f"vvdd vdd 0 {vdd}", "vvss vss 0 0", f"cload {load_on} 0 {load}p"]
    body += sources + [f".tran 1p {stop}n 0 {most}p", *lines, ".option method=gear reltol=1e-5 klu"]
    text = spice.run(bench.work / "second", bench.corner, "\n".join(body), "second")
    return {key: float(value) for key, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}


def ramp_source(pin, levels, times, slew, vdd):
    """A PWL source that takes its levels at the middle of ramps of the given slew."""
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels[1:]):
        half = characterise.ramp(slew) / 2
        points += [(time - half, points[-1][1]), (time + half, level)]
    return f"v{pin} {pin} 0 pwl(" + " ".join(f"{t}n {v * vdd:g}" for t, v in points) + ")"


def test_data_arc_of_tlce_against_a_second_bench(tt):
    # A rises last into all ones, so that X6 falls through X1 and X4, at the second slew and load
    vdd, slew = tt.corner.vdd, characterise.SLEWS[1]
    sources = [ramp_source("a", [0, 1], [6.0], slew, vdd), "vclk clk 0 0", f"vclkb clkb 0 {vdd}"]
    sources += [ramp_source(pin, [0, 1], [3.0], characterise.QUICK, vdd) for pin in "bcde"]
    lines = [f".meas tran delay trig v(a) val={vdd / 2} rise=1 targ v(x6) val={vdd / 2} fall=1",
             f".meas tran upper when v(x6)={0.8 * vdd} fall=1", f".meas tran lower when v(x6)={0.2 * vdd} fall=1",
             ".meas tran supply integ i(vvdd) from=5.5n to=20n", ".meas tran ground integ i(vvss) from=5.5n to=20n"]
    found = measured(tt, sources, "x6", lines, 20)
    energy = vdd * (-found["supply"] + found["ground"]) / 2 - characterise.LOADS[1] * 1e-12 * vdd ** 2 / 2
    assert found["delay"] * 1e9 == pytest.approx(table_entry("osh_tlce", "X6", "A", "combinational", "cell_fall"), rel=0.05, abs=0.002)
    assert (found["lower"] - found["upper"]) * 1e9 == pytest.approx(
        table_entry("osh_tlce", "X6", "A", "combinational", "fall_transition"), rel=0.05, abs=0.002)
    assert energy * 1e12 == pytest.approx(table_entry("osh_tlce", "X6", "A", None, "fall_power"), rel=0.1)


def test_enable_arc_of_tlce_against_a_second_bench(tt):
    # X6 is held low by a switch that opens before CLK falls, and the clock-gated c-element then drives it high
    vdd, slew = tt.corner.vdd, characterise.SLEWS[1]
    sources = [f"v{pin} {pin} 0 0" for pin in "abcde"]
    sources += [ramp_source("clk", [1, 0], [4.0], slew, vdd), ramp_source("clkb", [0, 1], [4.0], slew, vdd),
                "vopen open 0 pwl(0 1 3.4n 1 3.45n 0)", "shold x6 0 open 0 hold", ".model hold sw(vt=0.5 vh=0.1 ron=10 roff=1e12)"]
    lines = [f".meas tran delay trig v(clk) val={vdd / 2} fall=1 targ v(x6) val={vdd / 2} rise=1"]
    found = measured(tt, sources, "x6", lines, 12)
    assert found["delay"] * 1e9 == pytest.approx(table_entry("osh_tlce", "X6", "CLK", "three_state_enable", "cell_rise"),
                                                 rel=0.05, abs=0.002)


def test_x6_to_y_of_tlce_against_a_second_bench(tt):
    vdd, slew = tt.corner.vdd, characterise.SLEWS[1]
    sources = [f"v{pin} {pin} 0 0" for pin in "abcde"] + [f"vclk clk 0 {vdd}", "vclkb clkb 0 0"]
    sources += [ramp_source("x6", [1, 0], [3.0], slew, vdd)]
    lines = [f".meas tran delay trig v(x6) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} rise=1"]
    found = measured(tt, sources, "y", lines, 10)
    assert found["delay"] * 1e9 == pytest.approx(table_entry("osh_tlce", "Y", "X6", "combinational", "cell_rise"),
                                                 rel=0.05, abs=0.002)


@pytest.mark.parametrize("edge", [0, 1], ids=["fall", "rise"])
@pytest.mark.parametrize("slew", [0, len(characterise.SLEWS) - 1], ids=["fastest", "slowest"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("name", ["osh_tg", "osh_tlce"])
def test_enable_arc_from_a_held_output_against_a_second_bench(tmp_path, name, corner, slew, edge):
    # the output is held at the other rail by a 100 ohm switch from the operating point until 0.2 ns before the
    # ramp begins, along the walk of the description
    bench = characteriser(corner, tmp_path)
    vdd, arc = bench.corner.vdd, next(arc for arc in CELLS[name].arcs if arc.kind == "three_state_enable")
    path, output, sense = (arc.rise, arc.pin.lower(), "rise") if edge else (arc.fall, arc.pin.lower(), "fall")
    events, at = characterise.walk_sources(CELLS[name], path, 2.0, characterise.SLEWS[slew])
    begin = at - characterise.ramp(characterise.SLEWS[slew]) / 2
    sources = [f"v{pin.lower()} {pin.lower()} 0 pwl({characterise.pwl(path[0][pin], moves, vdd)})" for pin, moves in events.items()]
    sources += [f"vrail rail 0 {(1 - edge) * vdd}", f"vhold hold 0 pwl(0 1 {begin - 0.25}n 1 {begin - 0.2}n 0)",
                f"shold {output} rail hold 0 switch", ".model switch sw(vt=0.5 vh=0.1 ron=100 roff=1e15)"]
    clock = "rise" if path[-1]["CLK"] else "fall"
    first, second = (0.2, 0.8) if edge else (0.8, 0.2)
    lines = [f".meas tran delay trig v(clk) val={vdd / 2} {clock}=last targ v({output}) val={vdd / 2} {sense}=1 td={begin}n",
             f".meas tran first when v({output})={first * vdd} {sense}=1 td={begin}n",
             f".meas tran second when v({output})={second * vdd} {sense}=1 td={begin}n"]
    found = measured(bench, sources, output, lines, at + 4, name, characterise.LOADS[0], 5)
    misses = []
    for figure, value in (("cell_" + sense, found["delay"]), (sense + "_transition", found["second"] - found["first"])):
        expected = table_entry(name, arc.pin, "CLK", "three_state_enable", figure, corner, slew, 0)
        if value * 1e9 != pytest.approx(expected, rel=0.05, abs=0.002):
            misses.append(f"{figure} {value * 1e12:.1f} ps against {expected * 1e3:.1f} ps in the Liberty")
    assert not misses, "; ".join(misses)
