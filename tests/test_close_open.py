import math
from pathlib import Path

import numpy as np
import pytest

from osh import cdl, close_open, qlat, spice
from osh.close_open import CloseOpenError, Point
from osh.qlat import QlatError, expected, storage_names

VDD = 1.2
TIME = np.linspace(0.0, 4e-9, 401)
STORAGE = qlat.storage("XCORE.")


def held(value: int) -> dict:
    return {net: np.full(TIME.size, VDD * expected(value)[short]) for net, short in zip(STORAGE, storage_names())}


# the run classifier

@pytest.mark.parametrize("value", [0, 1])
def test_ending_at_each_stored_value(value):
    assert close_open.ending(TIME, held(value), STORAGE, VDD, 3e-9) == str(value)


@pytest.mark.parametrize("value", [0, 1])
@pytest.mark.parametrize("inside, outcome", [(True, None), (False, "unresolved")])
def test_ending_just_inside_and_past_the_band(value, inside, outcome):
    waves = held(value)
    net = STORAGE[0]
    level = expected(value)[storage_names()[0]]
    margin = 0.099 if inside else 0.101
    waves[net] = np.full(TIME.size, VDD * (margin if level == 0 else 1 - margin))
    assert close_open.ending(TIME, waves, STORAGE, VDD, 3e-9) == (outcome or str(value))


def test_ending_judges_only_after_its_start():
    waves = held(1)
    waves[STORAGE[3]] = np.where(TIME < 2.9e-9, VDD / 2, waves[STORAGE[3]])
    assert close_open.ending(TIME, waves, STORAGE, VDD, 3e-9) == "1"
    assert close_open.ending(TIME, waves, STORAGE, VDD, 2.5e-9) == "unresolved"


def test_ending_neither_where_one_node_sits_at_the_other_rail():
    waves = held(0)
    waves[STORAGE[5]] = VDD - waves[STORAGE[5]]
    assert close_open.ending(TIME, waves, STORAGE, VDD, 3e-9) == "neither"


def test_ending_fails_on_a_missing_node_and_a_short_run():
    waves = held(0)
    del waves[STORAGE[7]]
    with pytest.raises(CloseOpenError, match="no wave"):
        close_open.ending(TIME, waves, STORAGE, VDD, 3e-9)
    with pytest.raises(CloseOpenError, match="ends before"):
        close_open.ending(TIME, held(0), STORAGE, VDD, 5e-9)


# the gap finder

GROUP = qlat.Clocks("GCLK1", "GCLKB1", "CCLK1", "CCLKB1")


def ramp(at: float, rising: bool) -> np.ndarray:
    """A rail-to-rail ramp of 50 ps whose middle is at the time given."""
    volts = np.clip((TIME - (at - 25e-12)) / 50e-12, 0.0, 1.0) * VDD
    return volts if rising else VDD - volts


def clock_waves(gate_n, gate_p, element_p, element_n, closing=True) -> dict:
    """Local clock waves with each net's switching at the time given, in the sense of a close or an open."""
    rising = not closing
    return {"XCORE.GCLK1": ramp(gate_n, rising), "XCORE.GCLKB1": ramp(gate_p, not rising),
            "XCORE.CCLK1": ramp(element_p, rising), "XCORE.CCLKB1": ramp(element_n, not rising)}


def test_close_gap_of_an_ordered_close():
    waves = clock_waves(1.0e-9, 1.05e-9, 1.12e-9, 1.15e-9)
    assert close_open.gap(TIME, waves, [GROUP], VDD, True, 0.8e-9, 2e-9) == pytest.approx(70e-12, abs=1e-13)


def test_close_gap_of_an_overlap_is_negative():
    waves = clock_waves(1.0e-9, 1.1e-9, 1.03e-9, 1.2e-9)
    assert close_open.gap(TIME, waves, [GROUP], VDD, True, 0.8e-9, 2e-9) == pytest.approx(-70e-12, abs=1e-13)


@pytest.mark.parametrize("late_first", [True, False])
def test_close_gap_takes_the_later_gate_and_the_earlier_element_in_either_order(late_first):
    gates = (1.0e-9, 1.06e-9) if late_first else (1.06e-9, 1.0e-9)
    elements = (1.2e-9, 1.1e-9) if late_first else (1.1e-9, 1.2e-9)
    waves = clock_waves(*gates, *elements)
    assert close_open.gap(TIME, waves, [GROUP], VDD, True, 0.8e-9, 2e-9) == pytest.approx(40e-12, abs=1e-13)


@pytest.mark.parametrize("late_first", [True, False])
def test_open_gap_takes_the_later_element_and_the_earlier_gate_in_either_order(late_first):
    elements = (1.0e-9, 1.05e-9) if late_first else (1.05e-9, 1.0e-9)
    gates = (1.2e-9, 1.1e-9) if late_first else (1.1e-9, 1.2e-9)
    waves = clock_waves(*gates, *elements, closing=False)
    assert close_open.gap(TIME, waves, [GROUP], VDD, False, 0.8e-9, 2e-9) == pytest.approx(50e-12, abs=1e-13)


@pytest.mark.parametrize("worse", [0, 1])
def test_gap_is_the_least_over_the_groups_in_either_order(worse):
    other = qlat.Clocks("GCLK2", "GCLKB2", "CCLK2", "CCLKB2")
    waves = clock_waves(1.0e-9, 1.05e-9, 1.12e-9, 1.15e-9)
    second = clock_waves(1.0e-9, 1.05e-9, 1.08e-9, 1.15e-9)
    waves.update({name.replace("1", "2"): volts for name, volts in second.items()})
    groups = [GROUP, other] if worse else [other, GROUP]
    assert close_open.gap(TIME, waves, groups, VDD, True, 0.8e-9, 2e-9) == pytest.approx(30e-12, abs=1e-13)


def test_gap_fails_where_a_clock_does_not_switch_or_is_missing():
    waves = clock_waves(1.0e-9, 1.05e-9, 1.12e-9, 1.15e-9)
    with pytest.raises(CloseOpenError, match="does not cross"):
        close_open.gap(TIME, waves, [GROUP], VDD, True, 1.5e-9, 2e-9)
    del waves["XCORE.CCLKB1"]
    with pytest.raises(CloseOpenError, match="no wave"):
        close_open.gap(TIME, waves, [GROUP], VDD, True, 0.8e-9, 2e-9)


# the classes and the window

def test_classify_each_outcome():
    once = {"Q": 1, "Q1": 1, "Q2": 1, "Q3": 1}
    assert close_open.classify("1", 1, once, 100e-12, 100e-12) == "in time"
    assert close_open.classify("1", 1, once, 110.1e-12, 100e-12) == "late"
    assert close_open.classify("1", 1, once, 109.9e-12, 100e-12) == "in time"
    assert close_open.classify("1", 1, once | {"Q2": 3}, 100e-12, 100e-12) == "late"
    assert close_open.classify("0", 1, dict.fromkeys(once, 0), math.nan, 100e-12) == "kept"
    assert close_open.classify("0", 1, once | {"Q": 0}, math.nan, 100e-12) == "pulsed"
    assert close_open.classify("neither", 0, once, math.nan, 100e-12) == "neither"
    with pytest.raises(CloseOpenError):
        close_open.classify("x", 0, once, math.nan, 100e-12)


def points(kinds, step=2e-12, first=-10e-12):
    return [Point(first + i * step, "", kind) for i, kind in enumerate(kinds)]


@pytest.mark.parametrize("reverse", [False, True])
def test_window_from_unequal_results_in_either_order(reverse):
    found = points(["in time", "in time", "late", "unresolved", "neither", "pulsed", "kept", "kept"])
    found = list(reversed(found)) if reverse else found
    window = close_open.window(found)
    assert window.setup == pytest.approx(8e-12)
    assert window.hold == pytest.approx(2e-12)
    assert window.window == pytest.approx(4e-12)
    assert window.changes == 5


def test_window_adds_two_runs_of_unresolved_offsets():
    window = close_open.window(points(["in time", "neither", "late", "unresolved", "unresolved", "kept"]))
    assert window.window == pytest.approx(6e-12)


def test_window_of_a_clean_sweep_is_zero():
    window = close_open.window(points(["in time", "in time", "kept"], step=1e-12))
    assert window.window == 0.0 and window.open_intervals == 0


def test_window_counts_pairs_left_apart():
    window = close_open.window(points(["in time", "late", "kept"], step=2.1e-12))
    assert window.open_intervals == 2


def test_window_fails_where_the_bracket_does_not_hold_setup_and_hold():
    with pytest.raises(CloseOpenError, match="bracket"):
        close_open.window(points(["late", "kept"]))
    with pytest.raises(CloseOpenError, match="bracket"):
        close_open.window(points(["in time", "pulsed"]))
    with pytest.raises(CloseOpenError):
        close_open.window([])


# worst, choice and cross-check

FIGURE = {"close_gap": 50e-12, "open_gap": -100e-12, "clock_to_q": 500e-12, "setup": 80e-12, "hold": -20e-12, "window": 0.0}


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(reverse):
    other = {"close_gap": 60e-12, "open_gap": -120e-12, "clock_to_q": 490e-12, "setup": 90e-12, "hold": -30e-12,
             "window": 3e-12}
    found = close_open.worst([other, FIGURE] if reverse else [FIGURE, other])
    assert found == {"close_gap": 50e-12, "open_gap": -120e-12, "clock_to_q": 500e-12, "setup": 90e-12, "hold": -20e-12,
                     "window": 3e-12}


@pytest.mark.parametrize("reverse", [False, True])
def test_choose_least_clock_to_q_then_fewer_transistors(reverse):
    delays = {"generator": 600e-12, "close_ordered": 520e-12}
    delays = dict(reversed(list(delays.items()))) if reverse else delays
    assert close_open.choose(delays, {"generator": 310, "close_ordered": 292}) == "close_ordered"
    assert close_open.choose({"a": 5e-10, "b": 5e-10}, {"a": 300, "b": 290}) == "b"
    with pytest.raises(CloseOpenError):
        close_open.choose({}, {})


def test_cross_check_bound_just_inside_and_past():
    assert close_open.within(129e-12, 100e-12)
    assert not close_open.within(131e-12, 100e-12)
    assert close_open.within(-71e-12, -100e-12)
    assert not close_open.within(-69e-12, -100e-12)
    assert not close_open.within(math.nan, -100e-12)


def test_lookup_interpolates_and_refuses_a_load_outside():
    table = (np.array([[1.0, 2.0], [3.0, 4.0]]), np.array([0.1, 0.3]), np.array([0.01, 0.03]))
    assert close_open.lookup(table, 0.2, 0.02) == pytest.approx(2.5)
    assert close_open.lookup(table, 0.05, 0.01) == pytest.approx(1.0)
    with pytest.raises(CloseOpenError, match="outside"):
        close_open.lookup(table, 0.2, 0.04)
    with pytest.raises(CloseOpenError, match="outside"):
        close_open.lookup(table, 0.4, 0.02)


def test_kit_cell_group_fails_on_a_missing_file_or_cell(tmp_path):
    with pytest.raises(CloseOpenError, match="no such file"):
        close_open.kit_cell_group("sg13g2_inv_1", tmp_path / "none.lib")
    path = tmp_path / "kit.lib"
    path.write_text('library (x) {\n cell ("sg13g2_inv_1") {\n area : 1;\n }\n}\n')
    with pytest.raises(CloseOpenError, match="no cell"):
        close_open.kit_cell_group("sg13g2_nand2_1", path)
    with pytest.raises(CloseOpenError, match="no capacitance"):
        close_open.pin_capacitance(close_open.kit_cell_group("sg13g2_inv_1", path), "A")


# netlists

def test_every_arrangement_but_the_chosen_one_is_a_bench_netlist():
    files = {path.stem for path in qlat.LOCAL.glob("*.cdl")}
    assert files == (set(qlat.ARRANGEMENTS) - {qlat.CHOSEN}) | {qlat.FIRST}


@pytest.mark.parametrize("name", qlat.ARRANGEMENTS + (qlat.FIRST,))
def test_each_arrangement_has_the_clocks_of_its_kind(name):
    groups = qlat.clocks(qlat.arrangement_cells(name))
    shared = groups[0].gate_n == groups[0].element_p
    assert shared == (name in ("one_pair", qlat.FIRST))
    assert [group.gate_n[-1] for group in groups] == ["1", "2", "3"]


def test_replaced_puts_new_parts_before_the_group_and_needs_one(tmp_path):
    text = ".SUBCKT osh_qgroup A\n.ENDS\n.SUBCKT osh_qcore B\n.ENDS\n"
    parts = ".SUBCKT osh_nor2 A B Y\n.ENDS\n.SUBCKT osh_qcore C\n.ENDS\n"
    out = qlat.replaced(text, parts)
    assert out.index("osh_nor2") < out.index("osh_qgroup") and ".SUBCKT osh_qcore C" in out and "osh_qcore B" not in out
    with pytest.raises(QlatError, match="osh_qgroup"):
        qlat.replaced(".SUBCKT other A\n.ENDS\n", parts)
    with pytest.raises(QlatError, match="no such file"):
        qlat.arrangement_cells("generator", local=tmp_path)


def test_the_local_clocks_need_the_core_and_its_first_gates():
    cells = qlat.arrangement_cells(qlat.CHOSEN)
    with pytest.raises(QlatError, match="no subcircuit osh_qcore"):
        qlat.clocks({name: cell for name, cell in cells.items() if name != "osh_qcore"})
    core = cells["osh_qcore"]
    instances = [instance for instance in core.instances if instance.name != "XT5"]
    with pytest.raises(QlatError, match="no gate XG5 or tlce XT5"):
        qlat.clocks({**cells, "osh_qcore": cdl.Subckt(core.name, core.ports, core.devices, instances)})


def test_loads_on_the_local_clocks():
    cells = qlat.arrangement_cells("generator")
    wire = close_open.wire_of(cells, "uneven")
    assert wire("osh_qcore", "GCLKB2") == 15e-15 and wire("osh_qcore", "CCLK3") == 5e-15
    assert wire("osh_qcore", "X6_4") == 2e-15
    assert close_open.wire_of(qlat.arrangement_cells("one_pair"), "uneven")("osh_qcore", "LCLK1") == 20e-15
    with pytest.raises(CloseOpenError):
        close_open.wire_of(cells, "heavy")


def test_struck_nodes_are_nets_of_the_chosen_design():
    netlist = close_open.design(qlat.CHOSEN, "stated").netlist.lower()
    for node in close_open.STRUCK:
        parts = node.lower().split(".")
        assert f" {parts[-1]} " in netlist or f" {parts[-1]}\n" in netlist


def test_delayed_release_in_the_chosen_group():
    group = cdl.read(qlat.CELLS / "osh_qlat.cdl")["osh_qgroup"]
    gate = next(instance for instance in group.instances if instance.cell == "osh_nand3")
    delay = next(instance for instance in group.instances if instance.cell == "osh_delay")
    assert delay.nets[0] == "RESET_B" and set(gate.nets[:3]) == {"D", "RESET_B", delay.nets[1]}


def test_unknown_phase_and_timing_fail():
    item = close_open.Design("x", "stated", "", (), 0)
    with pytest.raises(CloseOpenError, match="phase"):
        close_open.reset_run(item, spice.corner("tt"), "late", 1, Path("/nonexistent"))
    with pytest.raises(CloseOpenError, match="timing"):
        close_open.strike_plan(spice.corner("tt"), "late", 1)


# simulation failures

def test_solution_fails_without_its_table():
    with pytest.raises(CloseOpenError, match="initial transient solution"):
        close_open.solution("no table here")
    with pytest.raises(CloseOpenError, match="no node"):
        close_open.solution("Initial Transient Solution\n--------\n\nNode  Voltage\nvdd  1.2\n\n\n")
    assert close_open.solution("Initial Transient Solution\n\nxcore.n1   1.19\nvdd 1.2\nv1#branch 0\n\n\n") == {"xcore.n1": 1.19}


def design_with(tmp_path) -> close_open.Design:
    return close_open.Design("x", "stated", "* empty\n", (), 0)


def test_a_deck_that_ngspice_refuses_fails(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "close_open.sp").write_text("* refused\nR1 a\n.include stimulus.sp\n")
    with pytest.raises(spice.SpiceError):
        close_open.simulate(design_with(tmp_path), spice.corner("tt"), tmp_path / "run", "", ("Q",), 1e-10,
                            benches_dir=benches)


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(CloseOpenError, match="no such file"):
        close_open.simulate(design_with(tmp_path), spice.corner("tt"), tmp_path / "run", "", ("Q",), 1e-10,
                            benches_dir=tmp_path)


@pytest.mark.parametrize("written, match", [(None, "wrote no"), ("1e-12 x\n", "no number"), ("1e-12\n", "columns")])
def test_a_missing_or_garbled_wave_file_fails(tmp_path, monkeypatch, written, match):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "close_open.sp").write_text("* bench\n")

    def run(folder, corner, body, name="run"):
        if written is not None:
            (Path(folder) / "out.txt").write_text(written)
        return ""
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SpiceError, match=match):
        close_open.simulate(design_with(tmp_path), spice.corner("tt"), tmp_path / "run", "", ("Q",), 1e-10,
                            benches_dir=benches)


# figures from saved results

def job(close_gap=50e-12, clock_to_q=500e-12, setup=80e-12):
    return {"clock": {"clock_to_q": clock_to_q, "close_gap": close_gap + 1e-12, "open_gap": -100e-12},
            "close_gap": close_gap, "window": close_open.Window(setup, -20e-12, 0.0, 2, 0)}


def saved(**changes) -> dict:
    results = {}
    for arrangement in qlat.ARRANGEMENTS:
        for corner in close_open.CORNERS:
            for load, skew in close_open.clockings(corner):
                for new in (1, 0):
                    results[("timing", arrangement, corner, load, skew, new)] = job()
            for load in close_open.LOADS:
                results[("reset", arrangement, corner, load)] = [close_open.Release("hold", 1, True, "0", {}, False)]
    results.update(changes)
    return results


def test_eligible_leaves_out_an_overlap_a_failed_release_and_a_missing_job():
    overlap = ("timing", "one_pair", "ff", "uneven", (1, 50e-12), 0)
    release = ("reset", "generator", "ss", "stated")
    results = saved(**{"a": None})
    results[overlap] = job(close_gap=-1e-12)
    results[release] = [close_open.Release("hold", 1, True, "0", {"Q": 2}, True)]
    assert set(close_open.eligible(results)) == {"close_ordered"}
    del results[("timing", "close_ordered", "tt", "stated", (0, 0.0), 1)]
    assert close_open.eligible(results) == {}


def test_eligible_gives_the_largest_clock_to_q():
    results = saved()
    results[("timing", "generator", "ss", "stated", (0, 0.0), 0)] = job(clock_to_q=900e-12)
    assert close_open.eligible(results)["generator"] == pytest.approx(900e-12)


@pytest.mark.parametrize("group", [1, 3])
def test_symmetry_gives_the_largest_spread_whichever_group_differs(group):
    results = saved()
    results[("timing", "generator", "tt", "uneven", (group, -20e-12), 1)] = job(setup=86e-12)
    found = close_open.symmetry(results)
    assert found["setup"] == pytest.approx(6e-12) and found["clock_to_q"] == 0.0
