from pathlib import Path

import pytest

from osh import switch, switch_latch
from osh.switch import HIGH, LOW, STABLE, UNKNOWN

CELLS = Path(__file__).parent.parent / "cells"
STEPS = 500


class Flop:
    """A cell of cells/ in the switch model in unit delay, from every node unknown. With driven set, the gated
    data nets of its grouped latch cores are driven nets, as in the switch-level study."""

    def __init__(self, name, pins, driven=True):
        cells = switch.read(CELLS / f"{name}.cdl")
        _, switches = switch.flatten(cells, name)
        loads = switch_latch.group_nets(cells)[1] if driven else []
        nets = {net for s in switches for net in (s.drain, s.source)}
        self.loads = sorted(net for net in nets if net.rsplit("/", 1)[-1] in loads)
        self.network = switch.Network(switches, pins, ["Q"], driven=self.loads)
        self.vector = self.network.vector({})

    def apply(self, **pins):
        for pin, value in pins.items():
            if pin not in self.network.sources:
                raise KeyError(pin)
            self.vector[self.network.index[pin]] = value
        outcome, self.vector, _ = self.network.unit_delay(self.vector, STEPS)
        assert outcome == STABLE
        return self.vector[self.network.index["Q"]]


def qdff(driven=True):
    flop = Flop("osh_qdff", {"D": LOW, "CLK": LOW, "RESET_B": LOW}, driven)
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


def test_qdff_gated_data_nets_are_driven():
    assert len(qdff().loads) == 6


@pytest.mark.parametrize("driven", [True, False], ids=["driven", "zero-delay"])
@pytest.mark.parametrize("clock", [LOW, HIGH])
def test_qdff_reset_clears_q_in_either_clock_phase(clock, driven):
    flop = qdff(driven)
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
