import math
from pathlib import Path

import numpy as np
import pytest

from osh import spice, strike
from osh.strike import Outcome, StrikeError

CASES = Path(__file__).parent / "cases" / "strike"
VDD = 1.2
AT = 1e-9
TIME = np.linspace(0, AT + strike.RECOVERY + 1e-9, 401)


def wave(level, late=None, dip=None):
    """A node held at level, optionally at late volts from 2 ns after the strike, or dipping to dip at the strike."""
    volts = np.full(TIME.shape, VDD * level, float)
    if dip is not None:
        volts[np.argmin(np.abs(TIME - AT - 50e-12))] = dip
    if late is not None:
        volts[TIME >= AT + strike.RECOVERY + 0.5e-9] = late
    return volts


def judged(node_wave, level, q_wave=None, q_level=1):
    waves = {"N1": node_wave, "Q": wave(q_level) if q_wave is None else q_wave}
    return strike.judge(TIME, waves, {"N1": level}, {"Q": q_level}, VDD, AT, "N1")


@pytest.mark.parametrize("level, inside, outside", [
    (1, (1 - strike.SETTLED) * VDD + 1e-3, (1 - strike.SETTLED) * VDD - 1e-3),
    (0, strike.SETTLED * VDD - 1e-3, strike.SETTLED * VDD + 1e-3),
])
def test_a_node_just_past_its_band_has_not_recovered(level, inside, outside):
    assert judged(wave(level, late=inside), level).recovered
    missed = judged(wave(level, late=outside), level)
    assert not missed.recovered and missed.late == ("N1",) and missed.failed


def test_a_node_outside_its_band_before_the_check_has_recovered():
    outcome = judged(wave(1, dip=0.0), 1)
    assert outcome.recovered and not outcome.failed
    assert 0 < outcome.recovery < 100e-12


@pytest.mark.parametrize("level, stays, crosses", [
    (1, VDD / 2 + 1e-3, VDD / 2 - 1e-3),
    (0, VDD / 2 - 1e-3, VDD / 2 + 1e-3),
])
def test_q_just_past_half_the_supply_has_moved(level, stays, crosses):
    assert judged(wave(1), 1, wave(level, dip=stays), level).moved == ()
    outcome = judged(wave(1), 1, wave(level, dip=crosses), level)
    assert outcome.moved == ("Q",) and outcome.recovered and outcome.failed


def test_q_before_the_strike_is_not_judged():
    q = wave(1)
    q[TIME < AT] = 0.0
    assert judged(wave(1), 1, q).moved == ()


def test_a_missing_node_fails():
    with pytest.raises(StrikeError, match="no wave of N2"):
        strike.judge(TIME, {"N1": wave(1), "Q": wave(1)}, {"N1": 1, "N2": 0}, {"Q": 1}, VDD, AT)


def test_a_missing_output_fails():
    with pytest.raises(StrikeError, match="no wave of Q"):
        strike.judge(TIME, {"N1": wave(1)}, {"N1": 1}, {"Q": 1}, VDD, AT)


def test_a_run_that_ends_before_the_check_fails():
    short = TIME[TIME < AT + strike.RECOVERY - 1e-12]
    with pytest.raises(StrikeError, match="ends before"):
        strike.judge(short, {"N1": np.full(short.shape, VDD)}, {"N1": 1}, {}, VDD, AT)


def test_a_garbled_waveform_file_fails():
    with pytest.raises(spice.SpiceError):
        spice.read_columns(CASES / "garbled.txt", 2)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.read_columns(tmp_path / "out.txt", 2)


@pytest.mark.parametrize("first, second", [
    (Outcome("N1", 1, True, 300e-12), Outcome("N2", 1, True, 400e-12)),
    (Outcome("N1", 1, True, 900e-12), Outcome("N2", 0, False, 100e-12, late=("N2",))),
    (Outcome("N1", 1, False, 900e-12, late=("N1",)), Outcome("N2", 0, True, 10e-12, moved=("Q",))),
])
def test_the_worst_strike_is_found_in_either_order(first, second):
    assert strike.worst([first, second]) is second
    assert strike.worst([second, first]) is second


def test_the_worst_of_nothing_fails():
    with pytest.raises(StrikeError):
        strike.worst([])


@pytest.mark.parametrize("level, ends", [(1, "Istrike X.N1 VSS"), (0, "Istrike VDD X.N1")])
def test_a_strike_flows_to_the_rail_of_the_off_transistor(level, ends):
    assert strike.source("strike", "X.N1", level, AT).startswith(ends + " EXP(0 ")


def test_a_strike_without_a_level_fails():
    with pytest.raises(StrikeError):
        strike.source("strike", "X.N1", None, AT)


def test_the_charge_of_the_double_exponential_is_the_integral_of_its_current():
    t = np.linspace(0, 2e-9, 200001)
    current = strike.peak() * (np.exp(-t / strike.FALL) - np.exp(-t / strike.RISE))
    assert strike.injected(t, current) == pytest.approx(strike.CHARGE, rel=1e-3)
    assert strike.peak() * (strike.FALL - strike.RISE) == pytest.approx(strike.CHARGE, rel=1e-12)


def test_crossings_are_counted_in_both_directions():
    t = np.linspace(0, 4e-9, 401)
    volts = np.where((t > 1e-9) & (t < 2e-9), VDD, 0.0)
    assert strike.crossing_count(t, volts, VDD, 0.0) == 2
    assert strike.crossing_count(t, volts, VDD, 1.5e-9) == 1
    assert math.isinf(strike.outside_until(t, np.full(t.shape, VDD), 1, VDD))
