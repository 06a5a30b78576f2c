import math

import numpy as np

LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8

# a node has settled once it stays within this share of the supply from a rail
SETTLED = 0.1


class MeasureError(ValueError):
    pass


def crossings(time, volts, level, rising):
    """Every time at which the wave crosses level in the given direction, interpolated."""
    if len(time) != len(volts):
        raise MeasureError(f"a wave has {len(volts)} values on {len(time)} times")
    over = (np.asarray(volts) - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def last_crossing(time, volts, level, rising, after, what):
    found = crossings(time, volts, level, rising)
    found = found[found >= after]
    if found.size == 0:
        raise MeasureError(f"{what} never crosses {level:.4g} V {'upwards' if rising else 'downwards'}")
    return float(found[-1])


def edge(time, volts, vdd, rising, start, what="the output"):
    """(time of the middle crossing, slew from the lower to the upper threshold) of the last edge after start.

    Both slew thresholds are taken from the edge that makes the last middle crossing.
    """
    middle = last_crossing(time, volts, MIDDLE * vdd, rising, start, what)
    first, second = (LOWER, UPPER) if rising else (UPPER, LOWER)
    before = crossings(time, volts, first * vdd, rising)
    before = before[(before >= start) & (before <= middle)]
    after = crossings(time, volts, second * vdd, rising)
    after = after[after >= middle]
    if before.size == 0 or after.size == 0:
        raise MeasureError(f"the last edge of {what} does not pass both slew thresholds")
    return middle, float(after[0] - before[-1])


def settled(volts, high, vdd, share=0.02):
    """Whether the last value lies within share of the swing of the high or low rail, or beyond that rail.

    A held node that coupling has pushed past its rail counts as settled.
    """
    if len(volts) == 0:
        raise MeasureError("a wave to be judged settled holds no value")
    last = float(volts[-1])
    return last >= vdd * (1 - share) if high else last <= vdd * share


def quiet(time, amperes, share):
    """Whether a current has come to rest.

    Over the last quarter of the window it may stray from its last value by no more than share of the
    largest distance from that value in the whole window. A standing leakage passes at any size.
    """
    if len(amperes) == 0 or len(time) != len(amperes):
        raise MeasureError("a current to be judged quiet holds no value, or not one for each time")
    distance = np.abs(np.asarray(amperes) - amperes[-1])
    tail = time >= time[0] + 0.75 * (time[-1] - time[0])
    return float(np.max(distance[tail])) <= share * float(np.max(distance))


def charge(time, amperes, start, end):
    """The charge that a current carries between start and end, less the current that stands at end."""
    if end <= start:
        raise MeasureError("the window of a charge ends before it starts")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the window of a charge holds fewer than two points")
    t, i = time[inside], amperes[inside]
    i = i - i[-1]
    return float(np.sum((i[1:] + i[:-1]) / 2 * np.diff(t)))


def fall_below(time, amperes, start, share):
    """The first time after start at which the size of the current falls below share of its size at start."""
    initial = abs(float(np.interp(start, time, amperes)))
    if initial == 0:
        raise MeasureError("no current flows at the start of the window")
    later = time > start
    below = np.flatnonzero(np.abs(amperes[later]) < share * initial)
    if below.size == 0:
        raise MeasureError(f"the current never falls below {share:g} of its first value")
    k = np.flatnonzero(later)[below[0]]
    high, low = abs(amperes[k - 1]), abs(amperes[k])
    fraction = (high - share * initial) / (high - low) if high != low else 0.0
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def latest_crossing(time, volts, level):
    """The last time at which the wave crosses level in either direction, or nan where it never does."""
    found = np.concatenate([crossings(time, volts, level, rising) for rising in (True, False)])
    return float(found.max()) if found.size else math.nan


def settle_time(time, volts, vdd, share=SETTLED):
    """(the rail the wave ends at, the last time it entered that rail's band), or (None, nan) if it ends outside both."""
    if len(time) != len(volts) or len(volts) < 2:
        raise MeasureError("a wave to be judged holds fewer than two values, or not one for each time")
    last = float(volts[-1])
    if last <= share * vdd:
        outside = np.asarray(volts) > share * vdd
        rail = 0
    elif last >= (1 - share) * vdd:
        outside = np.asarray(volts) < (1 - share) * vdd
        rail = 1
    else:
        return None, math.nan
    before = np.flatnonzero(outside)
    return rail, float(time[before[-1] + 1]) if before.size else float(time[0])


def end_state(columns, nets: tuple, vdd: float) -> tuple:
    """({net: the rail it ends at, or None}, {net: the time it settled}) of one run, whose columns are the time
    and then the voltage of each net."""
    if len(columns) != len(nets) + 1:
        raise MeasureError(f"a run holds {len(columns) - 1} waves for {len(nets)} nets")
    state, times = {}, {}
    for net, volts in zip(nets, columns[1:]):
        state[net], times[net] = settle_time(columns[0], volts, vdd)
    return state, times
