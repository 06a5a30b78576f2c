import math
from dataclasses import dataclass

import numpy as np

from osh import measure

# the specification's strike: 100 fC, rise time constant 5 ps, fall time constant 100 ps
CHARGE = 100e-15
RISE = 5e-12
FALL = 100e-12

# a storage node has recovered when it stays within this share of the supply from its rail from
# RECOVERY after the strike to the end of the run
SETTLED = 0.1
RECOVERY = 2e-9


class StrikeError(RuntimeError):
    pass


def peak(charge: float = CHARGE) -> float:
    """The amplitude of the double exponential that carries charge: its integral is peak x (FALL - RISE)."""
    return charge / (FALL - RISE)


def source(name: str, node: str, level: int, at: float, charge: float = CHARGE, sense: bool = False) -> str:
    """ngspice lines of a strike on node, which holds level.

    The current flows between the node and the rail of its off transistor: out of a node at 1 into VSS,
    and from VDD into a node at 0. With sense, a 0 V source named V<name> carries the current, so that
    i(V<name>) can be saved.
    """
    if level not in (0, 1):
        raise StrikeError(f"a strike needs the level that {node} holds as 0 or 1, not {level!r}")
    if charge <= 0:
        raise StrikeError(f"a strike needs a charge above zero, not {charge!r}")
    high, low = (node, "VSS") if level else ("VDD", node)
    wave = f"EXP(0 {peak(charge)!r} {at!r} {RISE!r} {at!r} {FALL!r})"
    if not sense:
        return f"I{name} {high} {low} {wave}\n"
    return f"V{name} {high} {name}_sense 0\nI{name} {name}_sense {low} {wave}\n"


def injected(time, amperes) -> float:
    """The charge that a current carries over the whole run, by the trapezoidal rule."""
    time, amperes = np.asarray(time, float), np.asarray(amperes, float)
    if len(time) != len(amperes) or len(time) < 2:
        raise StrikeError("a current to be integrated holds fewer than two values, or not one for each time")
    return float(np.sum((amperes[1:] + amperes[:-1]) / 2 * np.diff(time)))


def crosses(time, volts, level: int, vdd: float, start: float) -> bool:
    """Whether a wave that holds level reaches VDD/2 at or after start, as crossing_count counts it."""
    after = np.asarray(volts)[np.asarray(time) >= start]
    if after.size == 0:
        raise StrikeError(f"the run ends before {start!r} s")
    return bool(after.min() <= vdd / 2) if level else bool(after.max() >= vdd / 2)


def outside_until(time, volts, level: int, vdd: float, share: float = SETTLED) -> float:
    """The last time at which a wave lies outside the band of its rail, or -inf if it never does."""
    volts = np.asarray(volts)
    outside = volts < (1 - share) * vdd if level else volts > share * vdd
    found = np.flatnonzero(outside)
    return float(np.asarray(time)[found[-1]]) if found.size else -math.inf


@dataclass
class Outcome:
    """The end of one struck run."""
    node: str
    level: int
    recovered: bool
    recovery: float
    moved: tuple = ()
    late: tuple = ()

    @property
    def failed(self) -> bool:
        return bool(self.moved) or not self.recovered


def judge(time, waves: dict, levels: dict, outputs: dict, vdd: float, at: float, node: str = "") -> Outcome:
    """Judge one struck run.

    levels gives the stored level of every storage node, and outputs the level each watched output must
    keep. A storage node recovers when it stays within SETTLED of its rail from RECOVERY after the
    strike to the end of the run. Any output that reaches the other side of VDD/2 after the strike has
    moved. The recovery time is the last time after the strike at which some storage node was outside
    its band.
    """
    time = np.asarray(time, float)
    missing = sorted((set(levels) | set(outputs)) - set(waves))
    if missing:
        raise StrikeError(f"the run holds no wave of {' '.join(missing)}")
    if time.size < 2 or time[-1] < at + RECOVERY:
        raise StrikeError(f"the run ends before {(at + RECOVERY) * 1e9:.3g} ns, {RECOVERY * 1e9:g} ns after the strike")
    check = time >= at + RECOVERY
    late = tuple(net for net, level in levels.items()
                 if outside_until(time[check], np.asarray(waves[net])[check], level, vdd) > -math.inf)
    last = max((outside_until(time, waves[net], level, vdd) for net, level in levels.items()), default=-math.inf)
    moved = tuple(net for net, level in outputs.items() if crosses(time, waves[net], level, vdd, at))
    return Outcome(node, levels.get(node, -1), not late, max(last - at, 0.0), moved, late)


def severity(outcome: Outcome) -> tuple:
    """The order of worst: an output that moved, then a node that did not recover, then the longest recovery."""
    return (bool(outcome.moved), not outcome.recovered, outcome.recovery)


def worst(outcomes) -> Outcome:
    """The worst of the outcomes; of equal ones, the first."""
    outcomes = list(outcomes)
    if not outcomes:
        raise StrikeError("there is no strike to choose the worst of")
    chosen = outcomes[0]
    for outcome in outcomes[1:]:
        if severity(outcome) > severity(chosen):
            chosen = outcome
    return chosen


def crossing_count(time, volts, vdd: float, start: float) -> int:
    """How many times a wave crosses VDD/2, in either direction, at or after start."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise StrikeError(f"the run holds fewer than two points after {start!r} s")
    return sum(len(measure.crossings(time[inside], volts[inside], vdd / 2, rising)) for rising in (True, False))
