import math

import numpy as np
import pytest

from osh import measure

VDD = 1.2


def wave(*points):
    """(time, values) arrays from (time, value) pairs, joined by straight lines."""
    time, values = zip(*points)
    return np.array(time, float), np.array(values, float)


# crossings

def test_crossings_interpolated_in_each_direction():
    time, volts = wave((0, 0), (2, 1), (4, 0))
    assert measure.crossings(time, volts, 0.25, True) == pytest.approx([0.5])
    assert measure.crossings(time, volts, 0.25, False) == pytest.approx([3.5])


def test_crossing_on_a_sample_counts_once():
    time, volts = wave((0, 0), (1, 0.5), (2, 1))
    assert measure.crossings(time, volts, 0.5, True) == pytest.approx([1.0])


def test_wave_that_never_reaches_the_level_has_no_crossing():
    time, volts = wave((0, 0), (1, 0.4), (2, 0))
    assert measure.crossings(time, volts, 0.5, True).size == 0


def test_crossings_of_unequal_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.array([0.0, 1.0, 2.0, 3.0]), np.array([0.0, 1.0, 0.0]), 0.5, True)


# last crossing

def test_last_of_two_crossings():
    time, volts = wave((0, 0), (1, 1), (2, 0), (4, 1))
    assert measure.last_crossing(time, volts, 0.5, True, 0, "y") == pytest.approx(3.0)


def test_crossing_exactly_on_the_start_counts():
    time, volts = wave((0, 0), (2, 2))
    assert measure.last_crossing(time, volts, 1.0, True, 1.0, "y") == 1.0


def test_crossing_just_before_the_start_fails():
    time, volts = wave((0, 0), (2, 2))
    with pytest.raises(measure.MeasureError, match="y never crosses 1 V upwards"):
        measure.last_crossing(time, volts, 1.0, True, np.nextafter(1.0, 2.0), "y")


# edge

@pytest.mark.parametrize("rising", [True, False])
def test_slew_of_a_straight_ramp(rising):
    low, high = (0, VDD) if rising else (VDD, 0)
    time, volts = wave((0, low), (1, low), (3, high), (5, high))
    middle, slew = measure.edge(time, volts, VDD, rising, 0)
    assert middle == pytest.approx(2.0)
    assert slew == pytest.approx(0.6 * 2.0)


def test_edge_against_the_direction_asked_fails():
    time, volts = wave((0, 0), (1, 0), (3, VDD))
    with pytest.raises(measure.MeasureError, match="downwards"):
        measure.edge(time, volts, VDD, False, 0)


@pytest.mark.parametrize("first, second", [(1.0, 4.0), (4.0, 1.0)])
def test_edge_is_the_last_after_start(first, second):
    time, volts = wave((0, 0), (1, 0), (1 + first, VDD), (10, VDD), (11, 0), (20, 0), (20 + second, VDD), (30, VDD))
    middle, slew = measure.edge(time, volts, VDD, True, 0)
    assert middle == pytest.approx(20 + second / 2)
    assert slew == pytest.approx(0.6 * second)


def test_edge_before_start_is_left_out():
    time, volts = wave((0, 0), (1, 0), (2, VDD), (10, VDD), (11, 0), (20, 0), (24, VDD), (30, VDD))
    assert measure.edge(time, volts, VDD, True, 15) == pytest.approx((22.0, 2.4))


def test_unfinished_last_edge_fails():
    time, volts = wave((0, 0), (1, 0), (2, VDD), (10, VDD), (11, 0), (20, 0), (21, 0.6 * VDD))
    with pytest.raises(measure.MeasureError):
        measure.edge(time, volts, VDD, True, 0)


# settled

@pytest.mark.parametrize("last, high, expected", [
    (VDD * 0.981, True, True),
    (VDD * 0.979, True, False),
    (VDD * 1.1, True, True),
    (VDD * 0.019, False, True),
    (VDD * 0.021, False, False),
    (-VDD * 0.1, False, True),
])
def test_settled_at_the_edges_of_its_share(last, high, expected):
    assert measure.settled(np.array([VDD / 2, last]), high, VDD) is expected


def test_settled_reads_only_the_last_value():
    assert measure.settled(np.array([VDD, 0.0]), True, VDD) is False
    assert measure.settled(np.array([0.0, VDD]), True, VDD) is True


def test_settled_takes_a_wider_share():
    assert measure.settled(np.array([VDD * 0.9]), True, VDD, share=0.11) is True
    assert measure.settled(np.array([VDD * 0.9]), True, VDD, share=0.09) is False


def test_settled_of_an_empty_wave_fails():
    with pytest.raises(measure.MeasureError):
        measure.settled(np.array([]), True, VDD)


# quiet

@pytest.mark.parametrize("stray, expected", [(0.999e-6, True), (1.001e-6, False), (-1.001e-6, False)])
def test_quiet_just_inside_and_outside_its_share(stray, expected):
    # the current swings 1 mA from its last value, and strays in the last quarter by stray
    time, amperes = wave((0, 0), (1, 1e-3), (2, 0), (7, 0), (8, stray), (9, 0), (10, 0))
    assert measure.quiet(time, amperes, 1e-3) is expected


def test_standing_leakage_is_quiet_at_any_size():
    # a small edge current over a large hot leakage, as on a falling edge at ss
    time, amperes = wave((0, 2e-10), (1, 1.7e-7), (2, 2e-10), (10, 2e-10))
    assert measure.quiet(time, amperes, 1e-3)


def test_decay_still_running_is_not_quiet():
    time = np.linspace(0, 4, 400)
    assert not measure.quiet(time, 1e-4 * np.exp(-time), 1e-3)
    assert measure.quiet(time, 1e-4 * np.exp(-10 * time), 1e-3)


def test_quiet_of_an_empty_current_fails():
    with pytest.raises(measure.MeasureError):
        measure.quiet(np.array([]), np.array([]), 1e-3)


# charge

def test_charge_of_a_pulse_over_a_standing_current():
    # a triangle of 2 mA peak and 2 ns base carries 2 pC above the standing 1 mA
    time, amperes = wave((0, 1e-3), (1, 1e-3), (2, 3e-3), (3, 1e-3), (5, 1e-3))
    assert measure.charge(time, amperes, 0, 5) == pytest.approx(2e-3)


def test_charge_of_a_constant_current_is_nothing():
    time, amperes = wave((0, 5e-3), (1, 5e-3), (2, 5e-3))
    assert measure.charge(time, amperes, 0, 2) == pytest.approx(0.0)


def test_charge_keeps_its_sign():
    time, amperes = wave((0, 0), (1, -2e-3), (2, 0))
    assert measure.charge(time, amperes, 0, 2) == pytest.approx(-2e-3)


def test_charge_window_of_two_points():
    time, amperes = wave((0, 9), (1, 2), (2, 0), (3, 9))
    assert measure.charge(time, amperes, 1, 2) == pytest.approx(1.0)


def test_charge_window_of_one_point_fails():
    time, amperes = wave((0, 9), (1, 2), (2, 0), (3, 9))
    with pytest.raises(measure.MeasureError, match="fewer than two points"):
        measure.charge(time, amperes, 1.5, 2.5)


@pytest.mark.parametrize("start, end", [(2, 1), (1, 1)])
def test_charge_window_that_ends_before_it_starts_fails(start, end):
    time, amperes = wave((0, 0), (1, 1), (2, 0))
    with pytest.raises(measure.MeasureError, match="ends before it starts"):
        measure.charge(time, amperes, start, end)


# fall below

def test_fall_below_on_a_straight_decay():
    # 0.75 at 2.5, so a half share is 0.375, which the line from 1 at 0 to 0 at 10 reaches at 6.25
    time, amperes = np.arange(11.0), 1 - np.arange(11.0) / 10
    assert measure.fall_below(time, amperes, 2.5, 0.5) == pytest.approx(6.25)


def test_fall_below_reads_the_size_of_a_negative_current():
    time, amperes = np.arange(11.0), np.arange(11.0) / 10 - 1
    assert measure.fall_below(time, amperes, 2.5, 0.5) == pytest.approx(6.25)


def test_fall_below_on_the_share_exactly():
    time, amperes = wave((0, 1), (1, 0.5), (2, 0.4))
    assert measure.fall_below(time, amperes, 0, 0.5) == pytest.approx(1.0)


@pytest.mark.parametrize("first, second, expected", [(0.2, 0.1, 1.625), (0.1, 0.2, 1 + 0.5 / 0.9), (0.6, 0.2, 3.625)])
def test_fall_below_takes_the_first_dip_that_goes_below(first, second, expected):
    time, amperes = wave((0, 1), (1, 1), (2, first), (3, 1), (4, second), (5, 1))
    assert measure.fall_below(time, amperes, 0, 0.5) == pytest.approx(expected)


def test_fall_below_from_no_current_fails():
    time, amperes = wave((0, 0), (1, 0), (2, 1))
    with pytest.raises(measure.MeasureError, match="no current flows"):
        measure.fall_below(time, amperes, 0.5, 0.5)


def test_fall_below_that_never_falls_fails():
    time, amperes = wave((0, 1), (1, 0.8), (2, 0.6))
    with pytest.raises(measure.MeasureError, match="never falls below 0.5"):
        measure.fall_below(time, amperes, 0, 0.5)


def samples(values, step=1e-12):
    """(time, values) arrays of values one step apart."""
    return np.arange(len(values)) * step, np.array(values, float)


def test_settle_time_just_inside_and_outside_the_band():
    time, volts = samples([0.0, 1.2, 1.2, 0.6, 0.119, 0.1])
    assert measure.settle_time(time, volts, 1.2) == (0, pytest.approx(4e-12))
    time, volts = samples([0.0, 0.6, 0.121])
    assert measure.settle_time(time, volts, 1.2) == (None, pytest.approx(math.nan, nan_ok=True))
    time, volts = samples([0.0, 0.6, 1.081, 1.2])
    assert measure.settle_time(time, volts, 1.2) == (1, pytest.approx(2e-12))


def test_settle_time_refuses_an_empty_wave():
    with pytest.raises(measure.MeasureError):
        measure.settle_time(np.array([0.0]), np.array([0.0]), 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_latest_crossing_takes_the_later_edge_in_either_direction(order):
    time, volts = samples([0.0, 1.2, 1.2, 0.0][::order])
    assert measure.latest_crossing(time, volts, 0.6) == pytest.approx(2.5e-12)
    assert math.isnan(measure.latest_crossing(time, np.full(4, 0.59), 0.6))
