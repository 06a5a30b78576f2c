from pathlib import Path

import pytest

from osh import switch
from osh.switch import HIGH, LOW, STABLE, UNKNOWN

CELLS = Path(__file__).parent.parent / "cells"
STEPS = 500


class Flop:
    """A cell of cells/ in the switch model in unit delay, from every node unknown."""

    def __init__(self, name, pins):
        _, switches = switch.load(CELLS / f"{name}.cdl", name)
        self.network = switch.Network(switches, pins, ["Q"])
        self.vector = self.network.vector({})

    def apply(self, **pins):
        for pin, value in pins.items():
            if pin not in self.network.sources:
                raise KeyError(pin)
            self.vector[self.network.index[pin]] = value
        outcome, self.vector, _ = self.network.unit_delay(self.vector, STEPS)
        assert outcome == STABLE
        return self.vector[self.network.index["Q"]]


def qdff():
    flop = Flop("osh_qdff", {"D": LOW, "CLK": LOW, "RESET_B": LOW})
    assert flop.apply() == LOW
    assert flop.apply(RESET_B=HIGH) == LOW
    return flop


def test_qdff_takes_d_at_the_rising_edge():
    flop = qdff()
    assert flop.apply(D=HIGH) == LOW
    assert flop.apply(CLK=HIGH) == HIGH
    assert flop.apply(D=LOW) == HIGH
    assert flop.apply(CLK=LOW) == HIGH
    assert flop.apply(CLK=HIGH) == LOW


RELEASE_RACE = pytest.mark.xfail(strict=True, reason=(
    "listed miss, finding R18: a reset release with CLK = 1 and D = 1 lets the master's gated data rise as its "
    "local clocks close, and the master oscillates in unit delay"))


@pytest.mark.parametrize("clock", [LOW, pytest.param(HIGH, marks=RELEASE_RACE)])
def test_qdff_reset_clears_q_in_either_clock_phase(clock):
    flop = qdff()
    flop.apply(D=HIGH)
    flop.apply(CLK=HIGH)
    flop.apply(CLK=clock)
    assert flop.apply(RESET_B=LOW) == LOW
    assert flop.apply(RESET_B=HIGH) == LOW


def test_qdff_starts_unknown_without_reset():
    flop = Flop("osh_qdff", {"D": LOW, "CLK": LOW, "RESET_B": HIGH})
    assert flop.apply() == UNKNOWN


CLOCKS = ("CLK1", "CLK2", "CLK3")
RESETS = ("RESET_B1", "RESET_B2", "RESET_B3")


def sync2():
    flop = Flop("osh_sync2", {"D": LOW, **dict.fromkeys(CLOCKS, LOW), **dict.fromkeys(RESETS, LOW)})
    # the resolvers have no reset, so two edges fill them
    flop.apply()
    edge(flop)
    edge(flop)
    assert flop.apply(**dict.fromkeys(RESETS, HIGH)) == LOW
    return flop


def edge(flop, clocks=CLOCKS):
    flop.apply(**dict.fromkeys(clocks, HIGH))
    return flop.apply(**dict.fromkeys(clocks, LOW))


def test_sync2_passes_d_on_the_second_edge():
    flop = sync2()
    flop.apply(D=HIGH)
    assert edge(flop) == LOW
    assert edge(flop) == HIGH
    flop.apply(D=LOW)
    assert edge(flop) == HIGH
    assert edge(flop) == LOW


@pytest.mark.parametrize("clock", CLOCKS)
def test_sync2_outvotes_one_clock_wire(clock):
    flop = sync2()
    flop.apply(D=HIGH)
    for _ in range(3):
        assert edge(flop, (clock,)) == LOW


def test_sync2_reset_clears_q_with_d_high():
    flop = sync2()
    flop.apply(D=HIGH)
    edge(flop)
    assert edge(flop) == HIGH
    assert flop.apply(**dict.fromkeys(RESETS, LOW)) == LOW


def test_an_unknown_pin_fails():
    flop = qdff()
    with pytest.raises(KeyError):
        flop.apply(CLK9=HIGH)
