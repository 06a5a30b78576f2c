import math
import subprocess
from pathlib import Path

import pytest

from osh import cdl, qlat, qlat_clock, sizing, spice, study
from osh.qlat_clock import QlatClockError
from osh.sizing import SizingError
from osh.study import StudyError
from osh.strike import Outcome

CELLS = Path("cells")
TEXT = (CELLS / "osh_tlce.cdl").read_text()


def widths_of(text, cell):
    return {device.name: device.params["w"] for device in cdl.parse(text, "osh_tlce.cdl", CELLS)[cell].devices}


def test_the_kit_candidate_keeps_the_cdl():
    assert sizing.sized(sizing.sized(TEXT, 1, 1), 1, 1) == sizing.sized(TEXT, 1, 1)
    assert set(widths_of(sizing.sized(TEXT, 1, 1), "osh_cgce2").values()) == {"1.12u", "740.00n"}


def test_a_candidate_scales_the_driver_and_gives_the_inverter_its_own_cell(tmp_path):
    text = sizing.sized(TEXT, 1.5, 2)
    assert set(widths_of(text, "osh_cgce2").values()) == {"1.68u", "1.11u"}
    assert widths_of(text, "osh_inv_2") == {"MP0": "2.24u", "MN0": "1.48u"}
    assert widths_of(text, "osh_inv") == {"MP0": "1.12u", "MN0": "740.00n"}
    cells = cdl.read(sizing.sized_cells(1.5, 2, CELLS, tmp_path) / "osh_qlat.cdl")
    assert [i.cell for i in cells["osh_tlce"].instances if i.name == "XI1"] == ["osh_inv_2"]
    assert all(i.cell == "osh_inv" for i in cells["osh_qgroup"].instances if i.name.startswith("XI") and i.name != "XI4")


def test_a_candidate_from_a_sized_cdl_is_the_same_as_from_the_kit_widths():
    assert sizing.sized(sizing.sized(TEXT, 2, 2), 1.5, 2) == sizing.sized(TEXT, 1.5, 2)


def test_a_cdl_without_the_driver_fails():
    with pytest.raises(SizingError, match="osh_cgce2"):
        sizing.sized(TEXT.replace("osh_cgce2", "osh_other"), 2, 1)


def test_the_tlce_is_sized_where_its_cdl_holds_it(tmp_path):
    assert sizing.tlce_source(CELLS) == CELLS / "osh_tlce.cdl"

    # before the tlce had a file of its own, osh_qlat.cdl held it
    older = tmp_path / "older"
    older.mkdir()
    (older / "osh_ce2.cdl").write_text((CELLS / "osh_ce2.cdl").read_text())
    (older / "osh_qlat.cdl").write_text(TEXT)
    assert sizing.tlce_source(older) == older / "osh_qlat.cdl"
    sized = sizing.sized_cells(2, 1, older, tmp_path / "sized")
    assert set(widths_of((sized / "osh_qlat.cdl").read_text(), "osh_cgce2").values()) == {"2.24u", "1.48u"}

    (older / "osh_qlat.cdl").write_text(TEXT.replace("osh_tlce", "osh_other"))
    with pytest.raises(SizingError, match="no CDL .* holds the subcircuit osh_tlce"):
        sizing.tlce_source(older)


def test_the_width_of_the_latch_counts_every_transistor(tmp_path):
    found = sizing.devices(cdl.read(CELLS / "osh_qlat.cdl"), "osh_qlat")
    wider = sizing.devices(cdl.read(sizing.sized_cells(2, 1, CELLS, tmp_path) / "osh_qlat.cdl"), "osh_qlat")
    assert len(found) == len(wider)
    # six clock-gated c-elements of six transistors each, at one more single width
    added = sum(w for _, w in wider) - sum(w for _, w in found)
    assert added == pytest.approx(6 * 3 * (1.12 + 0.74), rel=1e-9)


def test_the_kit_flop_has_its_transistors():
    found = study.kit_devices("sg13g2_dfrbp_1")
    assert len(found) > 20 and all(w > 0 for _, w in found)
    with pytest.raises(cdl.CdlError, match="no subcircuit"):
        study.kit_devices("nokit_dfrbp_1")


@pytest.mark.parametrize("limit", [10e-12, -57.3e-12])
def test_the_search_stops_just_past_its_limit(limit):
    found = sizing.search(lambda value: value >= limit, -300e-12, 400e-12, 20)
    assert limit <= found <= limit + 700e-12 / 2 ** 20


def test_a_search_whose_ends_do_not_bracket_the_limit_fails():
    with pytest.raises(SizingError, match="must pass"):
        sizing.search(lambda value: False, -300e-12, 400e-12, 10)
    with pytest.raises(SizingError, match="must fail"):
        sizing.search(lambda value: True, -300e-12, 400e-12, 10)


def test_the_push_out_limit():
    assert sizing.within(1.1 * 300e-12 * (1 - 1e-9), 300e-12)
    assert not sizing.within(1.1 * 300e-12 * (1 + 1e-9), 300e-12)
    assert not sizing.within(math.nan, 300e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_the_choice_takes_the_least_width_near_the_fastest_in_either_order(order):
    delays = dict(list({(1, 1): 500e-12, (2, 1): 460e-12, (2, 2): 450e-12}.items())[::order])
    widths = {(1, 1): 200.0, (2, 1): 240.0, (2, 2): 260.0}
    assert sizing.choose(delays, widths) == (2, 1)
    delays[(1, 1)] = 495e-12 * (1 - 1e-9)
    assert sizing.choose(delays, widths) == (1, 1)


def test_no_candidate_fails_the_choice():
    with pytest.raises(SizingError):
        sizing.choose({}, {})


def test_a_strike_on_a_node_the_latch_lacks_fails():
    device = sizing.Device("osh_qlat", "qlat.sp", "", qlat.storage("XDUT.XCORE."), True)
    with pytest.raises(SizingError, match="no storage node XDUT.XCORE.N7"):
        sizing.strike_case(device, spice.corner("tt"), 1, "XDUT.XCORE.N7", Path("unused"))


def test_the_stored_levels_follow_the_latch():
    levels = sizing.node_levels(sizing.Device("osh_qlat", "", "", qlat.storage("XDUT.XCORE."), True), 1)
    assert levels["XDUT.XCORE.X6_1"] == 1 and levels["XDUT.XCORE.N1"] == 0 and levels["XDUT.XCORE.XT1.X4"] == 0


def synthetic(moved_node=None):
    results = {}
    for widths in sizing.CANDIDATES:
        name = sizing.label(*widths)
        results[("switch", name)] = [[size, value, "unit delay", 10, 10, 0, 0, 0] for size in range(1, 5) for value in (0, 1)]
        for corner in ("tt", "ss"):
            for new in (1, 0):
                results[("timing", name, corner, new)] = {"clock_to_q": 400e-12 + 10e-12 * widths[0], "nominal": 300e-12,
                                                          "setup": 100e-12, "hold": -90e-12, "runs": 20}
            for value in (0, 1):
                for node in qlat.storage("XDUT.XCORE."):
                    moved = ("Q",) if (name, corner, value, node) == moved_node else ()
                    results[("strike", name, corner, value, node)] = Outcome(node, 1, True, 300e-12, moved)
    return results


def test_a_strike_that_moves_q_rules_its_candidate_out():
    node = qlat.storage("XDUT.XCORE.")[3]
    results = synthetic(("driver1-inverter1", "ss", 1, node))
    found = sizing.eligible(results, ["tt", "ss"])
    assert (1, 1) not in found and (1.5, 1) in found


def test_a_lost_recovery_rules_its_candidate_out():
    results = synthetic()
    results[("switch", "driver1.5-inverter1")][5][4] = 9
    assert (1.5, 1) not in sizing.eligible(results, ["tt", "ss"])


def test_the_report_lists_every_strike_that_moved_q():
    node = qlat.storage("XDUT.XCORE.")[3]
    results = synthetic(("driver2-inverter2", "tt", 0, node))
    # the report reads the schematics of the commit that made the runs, here the present one
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    text = sizing.report({"command": "make sizing", "commit": head, "results": results})
    assert "- driver2-inverter2 at tt, N4 holding 1: recovered, and Q moved" in text
    assert "The choice is driver1-inverter1" in text


MEASURED = ("clock_to_q_rise     =  4.819474e-10 targ=  2.006947e-09 trig=  1.525000e-09\n"
            "clock_to_q_fall     =  4.086666e-10 targ=  3.933667e-09 trig=  3.525000e-09\n")


def test_the_second_bench_reads_both_edges():
    assert qlat_clock.measured(MEASURED, "deck") == {"rise": 4.819474e-10, "fall": 4.086666e-10}


@pytest.mark.parametrize("text, message", [
    (MEASURED.splitlines()[0], "clock_to_q_fall 0 times"),
    (MEASURED + MEASURED, "2 times"),
    (MEASURED.replace("4.086666e-10", "failed"), "no number"),
])
def test_a_missing_repeated_or_garbled_measure_fails(text, message):
    with pytest.raises(QlatClockError, match=message):
        qlat_clock.measured(text, "deck")


def test_a_kit_device_without_a_width_fails(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(".subckt nokit_inv A Y VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos l=130.00n ng=1 m=1\n.ends\n")
    with pytest.raises(StudyError, match="no model or width"):
        study.kit_devices("nokit_inv", path)


def test_a_missing_clock_deck_fails(tmp_path):
    with pytest.raises(QlatClockError, match="no such file"):
        qlat_clock.clock_check("", spice.corner("tt"), tmp_path / "run", tmp_path)
