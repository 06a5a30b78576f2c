import re
from pathlib import Path

import pytest

from osh import kit, spice

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "spice"
LIMITS = ROOT / "signoff" / "osh.limits.toml"


# corners

def test_corners_of_the_limits():
    tt, ss = spice.corners(LIMITS)
    assert tt == spice.Corner("tt", "tt", 1.2, 25.0, "typ", "typ")
    assert ss == spice.Corner("ss", "ss", 1.08, 125.0, "wcs", "wcs")


def test_corner_by_name():
    assert spice.corner("ss", LIMITS).vdd == 1.08


def test_unknown_corner_fails():
    with pytest.raises(spice.SpiceError, match="has no corner ff"):
        spice.corner("ff", LIMITS)


@pytest.mark.parametrize("first, second", [(1.2, 1.0), (1.0, 1.2)])
def test_corner_named_twice_fails(tmp_path, first, second):
    path = tmp_path / "limits.toml"
    path.write_text("".join(f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = {vdd}\ntemp = 25\n' for vdd in (first, second)))
    with pytest.raises(spice.SpiceError, match="more than once"):
        spice.corner("tt", path)


@pytest.mark.parametrize("case, message", [
    ("absent.toml", "no such file"),
    ("garbled.toml", "garbled.toml: "),
    ("no_corner.toml", "names no corner"),
    ("no_vdd.toml", "a corner lacks vdd"),
])
def test_bad_limits_fail(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.corners(CASES / case)


def test_corner_lacking_several_keys_names_them(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(spice.SpiceError, match="a corner lacks temp vdd"):
        spice.corners(path)


@pytest.mark.parametrize("case", ["vdd_word.toml", "vdd_nan.toml", "single_table.toml"])
def test_garbled_corner_fails(case):
    with pytest.raises(spice.SpiceError):
        spice.corners(CASES / case)


# header

def sections(header):
    return re.findall(r"^\.lib (\S+) (\S+)$", header, re.M)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_header_names_sections_that_the_kit_holds(name):
    for path, section in sections(spice.corner(name, LIMITS).header()):
        text = Path(path).read_text()
        assert re.search(rf"^\.lib\s+{section}\s*$", text, re.I | re.M), f"{path} has no section {section}"


def test_header_of_the_slow_corner():
    header = spice.corner("ss", LIMITS).header()
    assert [section for _, section in sections(header)] == ["mos_ss", "mos_ss", "res_wcs", "cap_wcs", "hbt_typ", "dio_ss"]
    assert f".include {kit.models_dir()}/sg13g2_bondpad.lib\n" in header
    assert header.endswith(".temp 125\n.param vdd=1.08\n")


def test_header_takes_typical_diodes_at_a_skewed_corner():
    header = spice.Corner("sf", "sf", 1.2, -40).header()
    assert [section for _, section in sections(header)] == ["mos_sf", "mos_sf", "res_typ", "cap_typ", "hbt_typ", "dio_tt"]
    assert ".temp -40\n" in header


# wrdata columns

def test_columns_of_two_vectors():
    columns = spice.read_columns(CASES / "two_vectors.txt", 2)
    assert columns.shape == (3, 4)
    assert columns[0] == pytest.approx([0.0, 5e-11, 1e-10, 1.5e-10])
    assert columns[1] == pytest.approx([1.2, 1.19, 0.6, 0.01])
    assert columns[2][2] == pytest.approx(-2.5e-5)


@pytest.mark.parametrize("case, message", [
    ("absent.txt", "wrote no"),
    ("short_row.txt", "does not hold 2 columns"),
    ("not_a_number.txt", "no number"),
    ("not_finite.txt", "not finite"),
])
def test_bad_columns_fail(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_columns(CASES / case, 2)


def test_empty_columns_fail(tmp_path):
    path = tmp_path / "out0.txt"
    path.write_text("\n")
    with pytest.raises(spice.SpiceError, match="holds no values"):
        spice.read_columns(path, 1)


def test_infinite_value_fails(tmp_path):
    path = tmp_path / "out0.txt"
    path.write_text(" 0.0 1.0\n 1.0 -inf\n")
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.read_columns(path, 1)


def test_count_one_short_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_columns(CASES / "two_vectors.txt", 1)


# printed values

def test_values_of_a_log():
    assert spice.values((CASES / "leakage.txt").read_text()) == {"power0": 4.11213e-11, "power1": 6.21879e-11}


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_value_printed_twice_fails(first, second):
    with pytest.raises(spice.SpiceError, match="more than once"):
        spice.values(f"power0 = {first}\npower0 = {second}\n")


def test_measurement_that_failed_fails():
    with pytest.raises(spice.SpiceError, match="power0 = failed"):
        spice.values("power0 = failed\n")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_value_not_finite_fails(value):
    with pytest.raises(spice.SpiceError):
        spice.values(f"power0 = {value}\n")
