import math
import pickle
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from osh import cdl, resolver_strikes, spice, strike
from osh.resolver_strikes import BENCH, PINS, Q, STORAGE, ResolverStrikeError, Split, Strike

CASES = Path(__file__).parent / "cases" / "resolver_strikes"
ROOT = Path(__file__).parent.parent
CELLS = ROOT / "cells"
VDD = 1.2


def bench(gates):
    return resolver_strikes.bench_cells(gates, CELLS)


# derived netlists

def test_with_gates_each_resolver_takes_its_own_data_pin():
    cells = bench(True)
    derived = cells[BENCH]
    assert derived.ports == [*PINS, "CLK1", "CLK2", "CLK3", "RESET_B1", "RESET_B2", "RESET_B3", "Q", "VDD", "VSS"]
    found = resolver_strikes.resolvers(cells, BENCH)
    assert {g: instance.nets[0] for g, instance in found.items()} == {1: "DATA1", 2: "DATA2", 3: "DATA3"}
    assert {g: instance.nets[1] for g, instance in found.items()} == {1: "CLK1", 2: "CLK2", 3: "CLK3"}
    assert "D" not in cdl.inner_nets(derived)


def test_with_gates_the_bench_is_the_cell_apart_from_the_data_pins():
    cells = bench(True)
    cell, derived = cells["osh_sync2"], cells[BENCH]
    assert [(i.name, i.cell) for i in derived.instances] == [(i.name, i.cell) for i in cell.instances]
    for mine, theirs in zip(derived.instances, cell.instances):
        if mine.cell == "osh_resolver":
            assert mine.nets[1:] == theirs.nets[1:] and theirs.nets[0] == "D"
        else:
            assert mine.nets == theirs.nets
    assert sum(i.cell == "osh_majority" for i in derived.instances) == 3


def test_without_gates_each_resolver_drives_its_data_wire():
    cells = bench(False)
    derived = cells[BENCH]
    assert not [i for i in derived.instances if i.cell == "osh_majority"]
    core = next(i for i in derived.instances if i.cell == "osh_qdffcore")
    for g, instance in resolver_strikes.resolvers(cells, BENCH).items():
        assert instance.nets[0] == f"DATA{g}"
        assert instance.nets[2] == core.nets[g - 1] == f"D{g}"
    drivers = Counter(i.nets[2] for i in derived.instances if i.cell == "osh_resolver")
    assert drivers == Counter({"D1": 1, "D2": 1, "D3": 1})
    assert "osh_majority" not in resolver_strikes.netlist(cells)


def test_each_resolver_output_carries_its_wire():
    with_gates = resolver_strikes.netlist(bench(True))
    for g in (1, 2, 3):
        assert f"Cwire_R{g} R{g} VSS 5e-15" in with_gates
        assert f"Cwire_D{g} D{g} VSS 5e-16" in with_gates
    without = resolver_strikes.netlist(bench(False))
    for g in (1, 2, 3):
        assert f"Cwire_D{g} D{g} VSS 5e-15" in without
        assert f"Cwire_R{g} " not in without
    assert "Cwire_L1 L1 VSS 5e-15" in with_gates and "Cwire_GCLK1 GCLK1 VSS 1e-14" in with_gates


def test_the_deck_joins_the_clocks_and_loads_q():
    deck = (ROOT / "benches" / "sync2.sp").read_text()
    assert f"XDUT DATA1 DATA2 DATA3 CLK CLK CLK RESET_B RESET_B RESET_B Q VDD VSS {BENCH}" in deck
    assert "CQ Q VSS 5f" in deck


# nodes and cases

def test_struck_nodes_are_those_of_the_resolver_stage():
    cells = bench(True)
    nodes = resolver_strikes.strike_nodes(cells)
    assert len(nodes) == 15
    assert nodes[:4] == ("XDUT.XR1.M", "XDUT.XR1.MB", "XDUT.XR1.S", "XDUT.XR1.SB")
    assert nodes[8:12] == ("XDUT.XR3.M", "XDUT.XR3.MB", "XDUT.XR3.S", "XDUT.XR3.SB")
    assert nodes[12:] == ("XDUT.D1", "XDUT.D2", "XDUT.D3")
    resolver_strikes.check_nets(cells, (Q, *nodes, *STORAGE, *resolver_strikes.WIRES,
                                        *resolver_strikes.LATCH_OUTPUTS["master"], *resolver_strikes.LATCH_OUTPUTS["slave"]))


@pytest.mark.parametrize("name", ["XDUT.XR1.MX", "XDUT.XR4.M", "XDUT.R1.M", "XDUT.XCORE.XMASTER.N7"])
def test_a_node_name_that_the_netlist_lacks_fails(name):
    with pytest.raises(ResolverStrikeError, match="has no net"):
        resolver_strikes.check_nets(bench(True), (Q, name))


def test_without_gates_the_resolver_outputs_are_gone():
    with pytest.raises(ResolverStrikeError, match="XDUT.R1"):
        resolver_strikes.check_nets(bench(False), ("XDUT.R1",))


def test_storage_is_42_nodes_a_latch():
    assert len(STORAGE) == 84 == len(set(STORAGE))
    assert STORAGE[0] == "XDUT.XCORE.XMASTER.N1" and "XDUT.XCORE.XSLAVE.XT6.X5" in STORAGE
    assert "XDUT.XCORE.XSLAVE.X6_6" in STORAGE


CORNERS = [spice.Corner("tt", "tt", 1.2, 25.0), spice.Corner("ss", "ss", 1.08, 125.0, "wcs", "wcs")]
NODES = tuple(f"N{k}" for k in range(15))


def test_case_lists_and_counts():
    keys = [key for key, _ in resolver_strikes.jobs(CORNERS, NODES)]
    kinds = Counter(key[0] for key in keys)
    assert kinds == {"reference": 6, "split": 16, "strike": 360}
    assert len(set(keys)) == len(keys)
    assert [key[0] for key in keys[:6]] == ["reference"] * 6
    assert {key[1] for key in keys[:3]} == {"tt"}
    splits = {key[1:] for key in keys if key[0] == "split"}
    assert splits == {(c, g, v, s) for c in ("tt", "ss") for g in ("with gates", "without gates") for v in (0, 1)
                      for s in ("old, new, new", "new, old, old")}
    strikes = [key for key in keys if key[0] == "strike"]
    assert {key[3] for key in strikes} == set(resolver_strikes.TIMINGS)
    assert {key[2] for key in strikes} == set(resolver_strikes.DATA)
    assert keys.index(strikes[0]) == 22


def test_split_levels():
    assert resolver_strikes.split_levels(0, "old, new, new") == (0, 1, 1)
    assert resolver_strikes.split_levels(1, "old, new, new") == (1, 0, 0)
    assert resolver_strikes.split_levels(0, "new, old, old") == (1, 0, 0)
    assert resolver_strikes.split_levels(1, "new, old, old") == (0, 1, 1)


def test_timeline():
    r = resolver_strikes
    times = [r.strike_time(timing) for timing in r.TIMINGS]
    assert times == sorted(times)
    assert r.ORIGIN < times[0] and times[-1] < r.rising(r.SAMPLE) < r.STRIKE_STOP
    change = r.rising(r.SAMPLE) - r.DATA_LEAD
    assert times[2] < change < times[3]
    assert r.rising(r.WRITE + 1) + 0.5e-9 < r.ORIGIN
    assert r.strike_time("rising edge") == pytest.approx(r.rising(r.SAMPLE) - 20e-12)
    assert r.strike_time("falling edge") == pytest.approx(r.falling(r.SAMPLE - 1) - 20e-12)
    assert r.STRIKE_STOP < r.falling(r.SAMPLE + 1) and r.SPLIT_STOP < r.falling(r.SPLIT + 1)


def test_strike_stimulus_starts_from_the_prelude_and_carries_the_strike():
    r = resolver_strikes
    at = r.strike_time("rising edge")
    text = r.strike_stimulus(VDD, "changing", (Q, "XDUT.D1"), ("XDUT.D1", 0, at))
    assert ".include state.sp" in text
    assert strike.source("strike", "XDUT.D1", 0, at - r.ORIGIN).rstrip() in text
    assert "VDATA2 DATA2 DATA1 0" in text and "VDATA3 DATA3 DATA1 0" in text
    assert "VRESET RESET_B VSS PWL(0.0 1.2)" in text
    prelude = r.strike_stimulus(VDD, "steady 1", (Q,), prelude=True)
    assert "wrnodev state.sp" in prelude and "state.sp\n" not in prelude.split("wrnodev")[0]
    assert f".tran {r.STEP!r} {r.ORIGIN!r} 0" in prelude


def test_a_source_refuses_a_ramp_across_the_start():
    with pytest.raises(ResolverStrikeError, match="spans"):
        resolver_strikes._pwl(VDD, 0, [(1e-9, 1)], origin=1.02e-9)


def test_a_source_shifted_to_a_later_start_keeps_its_level():
    text = resolver_strikes._pwl(VDD, 0, [(1e-9, 1), (3e-9, 0)], origin=2e-9)
    assert text.startswith("PWL(") and text.endswith(")")
    values = [float(word) for word in text[4:-1].split()]
    assert values == pytest.approx([0.0, 1.2, 1e-9, 1.2, 1e-9 + resolver_strikes.RAMP, 0.0], abs=1e-15)


# judging a strike

STEP = 1e-12
AT = 100e-12


def waves_of(q, length=None, changed=()):
    q = np.asarray(q, float)
    time = np.arange(len(q)) * STEP
    reference = {net: 1 if k % 2 else 0 for k, net in enumerate(STORAGE)}
    found = {Q: q}
    for net, rail in reference.items():
        level = 1 - rail if net in changed else rail
        found[net] = np.full(len(q), level * VDD)
    return time, found, reference


def q_wave(level, peak):
    """Q held at level, disturbed to peak from 150 to 250 ps, over 400 ps."""
    volts = np.full(400, level * VDD)
    volts[150:250] = peak
    return volts


@pytest.mark.parametrize("level, peak, count", [
    (0, 0.601, 2), (0, 0.599, 0), (1, 0.599, 2), (1, 0.601, 0)])
def test_q_just_past_half_the_supply_fails_and_just_short_passes(level, peak, count):
    time, found, reference = waves_of(q_wave(level, peak))
    judged = resolver_strikes.judge_strike(time, found, VDD, AT, 0, reference)
    run = Strike("tt", "steady 0", "high phase", "XDUT.D1", level, level * VDD, AT, **judged)
    assert len(run.crossings) == count
    assert run.failed == (count > 0)
    if count:
        assert [direction for _, direction in run.crossings] == (["rising", "falling"] if level == 0 else ["falling", "rising"])


def test_an_equal_count_passes_and_an_extra_crossing_fails():
    q = np.zeros(400)
    q[300:] = VDD
    time, found, reference = waves_of(q)
    judged = resolver_strikes.judge_strike(time, found, VDD, AT, 1, reference)
    assert len(judged["crossings"]) == 1 and not Strike("tt", "changing", "low phase", "XDUT.D2", 0, 0.0, AT, **judged).failed
    q[150:200] = VDD
    time, found, reference = waves_of(q)
    judged = resolver_strikes.judge_strike(time, found, VDD, AT, 1, reference)
    assert len(judged["crossings"]) == 3 and Strike("tt", "changing", "low phase", "XDUT.D2", 0, 0.0, AT, **judged).failed


def test_crossings_before_the_strike_are_not_counted():
    q = np.zeros(400)
    q[20:60] = VDD
    time, found, reference = waves_of(q)
    assert resolver_strikes.judge_strike(time, found, VDD, AT, 0, reference)["crossings"] == ()


def test_an_end_state_that_differs_fails():
    time, found, reference = waves_of(np.zeros(400), changed=(STORAGE[5],))
    judged = resolver_strikes.judge_strike(time, found, VDD, AT, 0, reference)
    assert judged["changed"] == (STORAGE[5],)
    assert Strike("ss", "steady 1", "rising edge", "XDUT.XR2.S", 1, 1.08, AT, **judged).failed


def test_an_unsettled_storage_node_fails():
    time, found, reference = waves_of(np.zeros(400))
    found[STORAGE[0]] = np.full(400, VDD / 2)
    judged = resolver_strikes.judge_strike(time, found, VDD, AT, 0, reference)
    assert judged["changed"] == (STORAGE[0],)


def test_a_missing_wave_fails():
    time, found, reference = waves_of(np.zeros(400))
    del found[STORAGE[7]]
    with pytest.raises(ResolverStrikeError, match="no wave of " + STORAGE[7]):
        resolver_strikes.judge_strike(time, found, VDD, AT, 0, reference)


@pytest.mark.parametrize("case, message", [("garbled.txt", "no number"), ("short_row.txt", "2 columns"),
                                           ("absent.txt", "wrote no")])
def test_a_garbled_or_missing_wave_file_fails(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        resolver_strikes.waves(CASES / case, ("Q", "XDUT.D1"), 3e-11)


def test_a_wave_file_that_ends_early_fails():
    with pytest.raises(ResolverStrikeError, match="ends at"):
        resolver_strikes.waves(CASES / "ends_early.txt", ("Q", "XDUT.D1"), 3e-11)


def test_a_wave_file_of_a_later_start_counts_from_it():
    time, found = resolver_strikes.waves(CASES / "ends_early.txt", ("Q", "XDUT.D1"), 2e-11, origin=1e-9)
    assert time[0] == 1e-9 and list(found) == ["Q", "XDUT.D1"]


def test_a_strike_needs_a_node_at_a_rail():
    time = np.array([0.0, 1e-9])
    assert resolver_strikes.level_at(time, np.array([1.2, 1.2]), 0.5e-9, VDD, "n") == 1
    with pytest.raises(ResolverStrikeError, match="no polarity"):
        resolver_strikes.level_at(time, np.array([0.6, 0.6]), 0.5e-9, VDD, "n")


# end states and references

def state_of(value, latch_values):
    state = {}
    for latch, held in zip(resolver_strikes.LATCHES, latch_values):
        state.update(resolver_strikes.pattern(latch, held))
    return state


def test_latch_end_names_old_new_neither_and_unresolved():
    state = state_of(0, (0, 1))
    assert resolver_strikes.latch_end(state, "master", 0) == "old"
    assert resolver_strikes.latch_end(state, "slave", 0) == "new"
    state[STORAGE[3]] = 1 - state[STORAGE[3]]
    assert resolver_strikes.latch_end(state, "master", 0) == "neither"
    state[STORAGE[3]] = None
    assert resolver_strikes.latch_end(state, "master", 0) == "unresolved"


def reference_waves(data, q):
    before, after = resolver_strikes.DATA[data]
    time = np.linspace(0, resolver_strikes.STRIKE_STOP, 2001)
    found = {Q: np.asarray(q, float)}
    for net, level in state_of(after, (after, after)).items():
        found[net] = np.full(len(time), level * VDD)
    found["XDUT.D1"] = np.zeros(len(time))
    return time, found


def test_a_steady_reference_is_judged_and_a_glitching_one_fails():
    time, found = reference_waves("steady 1", np.full(2001, VDD))
    judged = resolver_strikes.judge_reference(time, found, VDD, "steady 1", ("XDUT.D1",))
    assert set(judged["counts"].values()) == {0}
    assert judged["levels"]["low phase"] == {"XDUT.D1": 0}
    q = np.full(2001, VDD)
    q[-100:-90] = 0.0
    time, found = reference_waves("steady 1", q)
    with pytest.raises(ResolverStrikeError, match="crosses"):
        resolver_strikes.judge_reference(time, found, VDD, "steady 1", ("XDUT.D1",))


def test_a_reference_that_ends_at_the_wrong_value_fails():
    time, found = reference_waves("changing", np.zeros(2001))
    for net, level in resolver_strikes.pattern("slave", 0).items():
        found[net] = np.full(len(time), level * VDD)
    with pytest.raises(ResolverStrikeError, match="does not end at 1 in the slave"):
        resolver_strikes.judge_reference(time, found, VDD, "changing", ())


# split runs

def split_waves(value, q, wires):
    time = np.linspace(0, resolver_strikes.SPLIT_STOP, 4001)
    found = {Q: np.asarray(q, float)}
    for net, level in state_of(value, (value, value)).items():
        found[net] = np.full(len(time), level * VDD)
    for net in (*resolver_strikes.LATCH_OUTPUTS["master"], *resolver_strikes.LATCH_OUTPUTS["slave"]):
        found[net] = np.full(len(time), value * VDD)
    for net, level in zip(resolver_strikes.WIRES, wires):
        found[net] = np.full(len(time), level * VDD)
    return time, found


def test_a_split_run_with_a_pulse_on_q_is_a_finding():
    time, _ = split_waves(0, np.zeros(4001), (0, 1, 1))
    close = resolver_strikes.rising(resolver_strikes.SPLIT + 1)
    q = np.where((time > close + 100e-12) & (time < close + 500e-12), VDD, 0.0)
    time, found = split_waves(0, q, (0, 1, 1))
    judged = resolver_strikes.judge_split(time, found, VDD, 0, "old, new, new", False)
    run = Split("tt", 0, "old, new, new", "without gates", **judged)
    assert run.ends == {"master": "old", "slave": "old"}
    assert len(run.crossings) == 2
    (start, width), = run.pulses
    assert width == pytest.approx(400e-12, abs=2 * (time[1] - time[0]))
    assert run.findings and "pulse on Q" in run.findings[0]
    assert all(math.isnan(value) for value in run.last.values())


def test_a_split_run_whose_wires_do_not_carry_the_majority_fails():
    time, found = split_waves(0, np.zeros(4001), (0, 1, 1))
    with pytest.raises(ResolverStrikeError, match="data wires carry"):
        resolver_strikes.judge_split(time, found, VDD, 0, "old, new, new", True)


# jobs and report

def test_a_failed_job_is_recorded_and_its_dependents_fail():
    def broken(wait):
        raise spice.SpiceError("ngspice failed")

    def dependent(wait):
        reference = wait(("reference",))
        if isinstance(reference, Exception):
            raise ResolverStrikeError(f"the reference run failed: {reference}")
        return reference

    results = resolver_strikes.run_jobs([(("reference",), broken), (("strike", "a"), dependent),
                                         (("other",), lambda wait: 3)], 2)
    assert isinstance(results[("reference",)], ResolverStrikeError)
    assert isinstance(results[("strike", "a")], ResolverStrikeError)
    assert results[("other",)] == 3


def test_a_strike_on_a_failed_reference_fails(tmp_path):
    with pytest.raises(ResolverStrikeError, match="reference run"):
        resolver_strikes.strike_run(CORNERS[0], "steady 0", "low phase", "XDUT.D1", ResolverStrikeError("x"), tmp_path)


def saved_results():
    results = {
        ("split", "tt", "without gates", 0, "old, new, new"): Split(
            "tt", 0, "old, new, new", "without gates", {"master": "old", "slave": "old"},
            {net: math.nan for latch in resolver_strikes.LATCHES for net in resolver_strikes.LATCH_OUTPUTS[latch]},
            ((16.2e-9, "rising"), (16.6e-9, "falling"))),
        ("strike", "ss", "changing", "rising edge", "XDUT.D1"): Strike(
            "ss", "changing", "rising edge", "XDUT.D1", 0, 0.0, 16.005e-9,
            ((16.1e-9, "rising"), (16.3e-9, "falling"), (21.2e-9, "rising")), 1, ()),
        ("strike", "tt", "steady 0", "low phase", "XDUT.XR1.M"): Strike(
            "tt", "steady 0", "low phase", "XDUT.XR1.M", 1, 0.961, 14.775e-9, (), 0, ()),
        ("strike", "tt", "steady 1", "low phase", "XDUT.XR1.M"): ResolverStrikeError("ngspice failed on run.sp"),
    }
    return {"commit": "abc123", "command": "make resolver-strikes", "nodes": ("XDUT.XR1.M", "XDUT.D1"), "results": results}


def test_the_report_lists_findings_failures_and_runs_that_failed():
    text = resolver_strikes.report(saved_results())
    assert "``make resolver-strikes`` at commit abc123" in text
    assert "- strike tt steady 1 low phase XDUT.XR1.M: ngspice failed on run.sp" in text
    assert "1 of the 16 runs of the split bench" in text
    assert "pulse on Q of 400 ps" in text
    assert "XDUT.D1 at 0, rising edge, changing data, ss: Q crossed VDD/2 3 times" in text
    assert "15 runs of the split bench were not judged" in text
    assert "- XDUT.XR1.M at 0.961 V, low phase, steady 0 data, tt." in text


def test_report_only_exits_1_when_a_run_failed(tmp_path):
    results = tmp_path / "results.pickle"
    results.write_bytes(pickle.dumps(saved_results()))
    report = tmp_path / "report.rst"
    assert resolver_strikes.main(["--report-only", "--results", str(results), "--report", str(report)]) == 1
    assert "python -m osh.resolver_strikes --report-only" in report.read_text()


def test_report_only_without_results_fails(tmp_path):
    assert resolver_strikes.main(["--report-only", "--results", str(tmp_path / "none.pickle"),
                                  "--report", str(tmp_path / "report.rst")]) == 1


def prelude_waves(value, net=None, volts=None):
    wanted = {n: level for latch in resolver_strikes.LATCHES
              for n, level in resolver_strikes.pattern(latch, value).items()} | {Q: value}
    found = {n: np.full(10, level * VDD) for n, level in wanted.items()}
    if net is not None:
        found[net] = np.full(10, volts)
    return np.arange(10) * STEP, found


@pytest.mark.parametrize("value", [0, 1])
def test_a_prelude_is_judged_by_the_side_of_half_the_supply(value):
    net = next(n for n, level in resolver_strikes.pattern("slave", value).items() if level == 1)
    time, found = prelude_waves(value, net, VDD / 2 + 1e-3)
    resolver_strikes.judge_prelude(time, found, VDD, f"steady {value}")
    time, found = prelude_waves(value, net, VDD / 2 - 1e-3)
    with pytest.raises(ResolverStrikeError, match=net):
        resolver_strikes.judge_prelude(time, found, VDD, f"steady {value}")


def test_a_prelude_that_wrote_the_other_value_fails():
    time, found = prelude_waves(1)
    with pytest.raises(ResolverStrikeError, match="wrong side"):
        resolver_strikes.judge_prelude(time, found, VDD, "steady 0")
