from pathlib import Path

import numpy as np
import pytest

from osh import characterise, liberty, spice
from osh.library import Arc, Description, Pin, names

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
CORNER = spice.Corner("tt", "tt", 1.2, 25)
SLEWS = (0.02, 0.5)
LOADS = (0.001, 0.01, 0.1)

def described(name, inputs, arcs, three_state=None):
    pins = [Pin(pin, "input", "data") for pin in inputs] + [Pin("Y", "output", "output")]
    return Description(name=name, title=name, kind="row", pins=pins, function={"Y": "A"}, arcs=arcs, tour=[], states={},
                       body="", stand_in=("", {}), three_state=three_state or {})


BUFFER = described("osh_buffer", ["A"], [Arc("Y", {"A": "positive_unate"}, "combinational", rise=[], fall=[])])

PASS = described("osh_pass", ["A", "EN", "ENB"],
                 [Arc("Y", {"A": "positive_unate"}, "combinational", rise=[], fall=[]),
                  Arc("Y", {"EN": "positive_unate", "ENB": "negative_unate"}, "three_state_enable", rise=[], fall=[]),
                  Arc("Y", {"EN": "negative_unate", "ENB": "positive_unate"}, "three_state_disable", rise=[], fall=[])],
                 {"Y": "!EN"})


def grid(base):
    """A table of SLEWS by LOADS whose entries all differ."""
    return base + np.arange(len(SLEWS) * len(LOADS)).reshape(len(SLEWS), len(LOADS)) * 0.01


def timing(delay, slew, energy=None):
    rows = []
    for k in range(len(SLEWS)):
        row = {"delay": list(delay[k]), "slew": list(slew[k])}
        if energy is not None:
            row["energy"] = list(energy[k])
        rows.append(row)
    return rows


def buffer_figures():
    return {"timing": {(0, 1): timing(grid(0.1), grid(0.2), grid(1) * 1e-15),
                       (0, 0): timing(grid(0.3), grid(0.4), grid(2) * 1e-15)},
            "capacitance": {"A": {"rise": [0.001, 0.003], "fall": [0.004]}},
            "leakage": {"!A": 10.0, "A": 30.0}}


def pass_figures():
    capacitance = {"rise": [0.001], "fall": [0.002]}
    return {"timing": {(0, 1): timing(grid(0.1), grid(0.2), grid(1) * 1e-15), (0, 0): timing(grid(0.3), grid(0.4), grid(2) * 1e-15),
                       (1, 1): timing(grid(0.5), grid(0.6), grid(3) * 1e-15), (1, 0): timing(grid(0.7), grid(0.8), grid(4) * 1e-15),
                       (2, 1): timing(grid(0.9), grid(1.0)), (2, 0): timing(grid(1.1), grid(1.2))},
            "capacitance": {"A": capacitance, "EN": capacitance, "ENB": capacitance},
            "output": {"Y": {"rise": [0.002], "fall": [0.004]}},
            "leakage": {"EN": 5.0, "!EN": 1.0}}


def round_trip(tmp_path, cells, found, areas):
    path = tmp_path / "osh_typ_1p20V_25C.lib"
    path.write_text(liberty.write(CORNER, cells, found, areas, SLEWS, LOADS))
    return liberty.read(path)


@pytest.fixture
def library(tmp_path):
    return round_trip(tmp_path, [BUFFER, PASS], {"osh_buffer": buffer_figures(), "osh_pass": pass_figures()},
                      {"osh_buffer": 2.5, "osh_pass": 3.75})


def cell(library, name):
    return library.get_group("cell", name)


def output(library, name):
    return cell(library, name).get_group("pin", "Y")


# write and read

def test_header_units_and_thresholds(library):
    assert library.args == ["osh_typ_1p20V_25C"]
    units = {key: str(library[key]) for key in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit")}
    assert units == {"time_unit": '"1ns"', "voltage_unit": '"1V"', "current_unit": '"1uA"', "leakage_power_unit": '"1pW"'}
    assert library["capacitive_load_unit"] == [1, "pf"]
    for edge in ("rise", "fall"):
        assert library[f"input_threshold_pct_{edge}"] == library[f"output_threshold_pct_{edge}"] == 50
        assert library[f"slew_lower_threshold_pct_{edge}"] == 20
        assert library[f"slew_upper_threshold_pct_{edge}"] == 80
    assert (library["nom_voltage"], library["nom_temperature"], library["default_max_transition"]) == (1.2, 25, 0.5)
    conditions = library.get_group("operating_conditions", "osh_typ_1p20V_25C")
    assert (conditions["voltage"], conditions["temperature"]) == (1.2, 25)
    template = library.get_group("lu_table_template", liberty.DELAY_TEMPLATE)
    assert template.get_array("index_1")[0] == pytest.approx(SLEWS)
    assert template.get_array("index_2")[0] == pytest.approx(LOADS)


def test_timing_tables_round_trip(library):
    tables = output(library, "osh_buffer").get_group("timing")
    expected = {"cell_rise": grid(0.1), "rise_transition": grid(0.2), "cell_fall": grid(0.3), "fall_transition": grid(0.4)}
    for kind, values in expected.items():
        table = tables.get_group(kind)
        assert table.args == [liberty.DELAY_TEMPLATE]
        assert table.get_array("values") == pytest.approx(values, rel=1e-6)
        assert table.get_array("index_1")[0] == pytest.approx(SLEWS)
    assert str(tables["related_pin"]) == '"A"'
    assert tables["timing_sense"] == "positive_unate"


def test_energy_written_in_picojoules(library):
    power = output(library, "osh_buffer").get_group("internal_power")
    assert power.get_group("rise_power").get_array("values") == pytest.approx(grid(1) * 1e-3, rel=1e-6)
    assert power.get_group("fall_power").get_array("values") == pytest.approx(grid(2) * 1e-3, rel=1e-6)


def test_capacitance_leakage_and_area(library):
    buffer = cell(library, "osh_buffer")
    pin = buffer.get_group("pin", "A")
    assert (pin["rise_capacitance"], pin["fall_capacitance"]) == pytest.approx((0.002, 0.004))
    assert pin["capacitance"] == pytest.approx(0.003)
    assert buffer["cell_leakage_power"] == pytest.approx(20.0)
    assert {str(group["when"]): group["value"] for group in buffer.get_groups("leakage_power")} == {'"!A"': 10.0, '"A"': 30.0}
    assert buffer["area"] == 2.5
    assert output(library, "osh_buffer")["max_capacitance"] == 0.1


def test_three_state_output(library):
    pin = output(library, "osh_pass")
    assert str(pin["three_state"]) == '"!EN"'
    assert pin["capacitance"] == pytest.approx(0.003)
    kinds = [(str(group["related_pin"]), group["timing_type"]) for group in pin.get_groups("timing")]
    assert kinds == [('"A"', "combinational"), ('"EN"', "three_state_enable"), ('"ENB"', "three_state_enable"),
                     ('"EN"', "three_state_disable"), ('"ENB"', "three_state_disable")]
    disable = pin.get_groups("timing")[4]
    assert disable.get_group("cell_rise").get_array("values") == pytest.approx(grid(0.9), rel=1e-6)
    assert disable.get_group("cell_fall").get_array("values") == pytest.approx(grid(1.1), rel=1e-6)


def test_one_power_group_for_each_driving_arc(library):
    powers = output(library, "osh_pass").get_groups("internal_power")
    assert [str(group["related_pin"]) for group in powers] == ['"A"', '"EN"']
    assert powers[1].get_group("rise_power").get_array("values") == pytest.approx(grid(3) * 1e-3, rel=1e-6)


def test_generator_line_first(tmp_path):
    text = liberty.write(CORNER, [BUFFER], {"osh_buffer": buffer_figures()}, {"osh_buffer": 2.5}, SLEWS, LOADS)
    assert text.startswith(f"/* generated by {liberty.GENERATOR} */\nlibrary (osh_typ_1p20V_25C) {{\n")


def test_figure_with_no_value_fails():
    found = buffer_figures()
    found["capacitance"]["A"]["fall"] = []
    with pytest.raises(liberty.LibertyError, match="no measured value"):
        liberty.write(CORNER, [BUFFER], {"osh_buffer": found}, {"osh_buffer": 2.5}, SLEWS, LOADS)


def test_delay_not_finite_fails():
    found = buffer_figures()
    found["timing"][0, 1][1]["delay"][2] = float("nan")
    with pytest.raises(liberty.LibertyError):
        liberty.write(CORNER, [BUFFER], {"osh_buffer": found}, {"osh_buffer": 2.5}, SLEWS, LOADS)


def test_table_one_load_short_fails():
    found = buffer_figures()
    for row in found["timing"][0, 1]:
        row["delay"].pop()
    with pytest.raises(liberty.LibertyError):
        liberty.write(CORNER, [BUFFER], {"osh_buffer": found}, {"osh_buffer": 2.5}, SLEWS, LOADS)


@pytest.mark.parametrize("missing", ["leakage", "capacitance", "timing"])
def test_figures_lacking_an_entry_fail(missing):
    found = buffer_figures()
    del found[missing]
    with pytest.raises(liberty.LibertyError, match="lack an entry"):
        liberty.write(CORNER, [BUFFER], {"osh_buffer": found}, {"osh_buffer": 2.5}, SLEWS, LOADS)


@pytest.mark.parametrize("slews", [(0.1, 0.1), (0.2, 0.1), (0.1,)])
def test_index_that_does_not_rise_fails(slews):
    with pytest.raises(liberty.LibertyError, match="does not rise"):
        liberty.write(CORNER, [BUFFER], {"osh_buffer": buffer_figures()}, {"osh_buffer": 2.5}, slews, LOADS)


# read

@pytest.mark.parametrize("case, message", [("absent.lib", "no such file"), ("garbled.lib", "garbled.lib: ")])
def test_bad_liberty_fails(case, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.read(CASES / case)


# lef area

def test_area_of_a_project_lef():
    assert liberty.lef_area(ROOT / "lef" / "osh_ce2.lef") == pytest.approx(1.92 * 3.78)


@pytest.mark.parametrize("case, message", [("absent.lef", "no such file"), ("no_size.lef", "has no SIZE")])
def test_bad_lef_fails(case, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.lef_area(CASES / case)


def test_size_not_a_number_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.lef_area(CASES / "size_word.lef")


def test_area_is_the_macro_after_a_site():
    assert liberty.lef_area(CASES / "site_first.lef") == pytest.approx(1.92 * 3.78)


# the committed libraries

@pytest.mark.parametrize("corner", spice.corners(ROOT / "signoff" / "osh.limits.toml"), ids=lambda corner: corner.name)
def test_committed_library(corner):
    library = liberty.read(ROOT / "lib" / f"{corner.liberty}.lib")
    assert library.args == [corner.liberty]
    assert (library["nom_voltage"], library["nom_temperature"]) == (corner.vdd, corner.temp)
    for name in names(ROOT / "cells", modelled=True):
        group = cell(library, name)
        assert group["area"] == pytest.approx(liberty.lef_area(ROOT / "lef" / f"{name}.lef"))
        leakage = [entry["value"] for entry in group.get_groups("leakage_power")]
        assert group["cell_leakage_power"] == pytest.approx(np.mean(leakage), rel=1e-5)
        for pin in group.get_groups("pin"):
            for table in (table for timing in pin.get_groups("timing") for table in timing.groups):
                assert table.get_array("values").shape == (len(characterise.SLEWS), len(characterise.LOADS))
                assert table.get_array("index_1")[0] == pytest.approx(characterise.SLEWS)
                assert table.get_array("index_2")[0] == pytest.approx(characterise.LOADS)
                if table.group_name.endswith("transition"):
                    assert (table.get_array("values") > 0).all()


# one cell by name

def test_cell_found_once_and_refused_when_absent_or_twice():
    from liberty.parser import parse_liberty

    one = parse_liberty('library (small) { cell (osh_ce2) { area : 1; } cell (osh_tg) { area : 2; } }')
    assert str(liberty.cell_of(one, "osh_tg")["area"]) == "2"
    with pytest.raises(liberty.LibertyError, match="the Liberty has no cell osh_tlce"):
        liberty.cell_of(one, "osh_tlce")
    twice = parse_liberty('library (small) { cell (osh_tg) { area : 1; } cell (osh_tg) { area : 2; } }')
    with pytest.raises(liberty.LibertyError, match="holds the cell osh_tg 2 times"):
        liberty.cell_of(twice, "osh_tg")
