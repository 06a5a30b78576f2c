from pathlib import Path

import pytest

from osh import qlat, switch, switch_latch, switch_study
from osh.switch import EVERY_ORDER, HIGH, LOW, OSCILLATES, RECOVERS, STABLE, UNDECIDED, UNIT_DELAY, UNKNOWN, WRONG

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "switch"
QLAT = ROOT / "cells" / "osh_qlat.cdl"


def circuit(name, storage, levels, inputs=None, steps=50, cap=1000, turn=None, complement=False):
    """Flips of a test circuit, held at each stored value's levels."""
    ports, switches = switch.load(CASES / f"{name}.cdl", name)
    inputs = inputs or {}
    networks, stored = {}, {}
    for value, state in levels.items():
        values = dict(zip(storage, state)) | inputs
        networks[value] = switch.hold_network(switches, values, list(inputs), storage)
        stored[value] = networks[value].vector({net: values[net] for net in networks[value].state_names})
    network = networks[min(levels)]
    return switch.Flips(network, stored, storage, steps, cap, turn, complement)


def outcomes(flips, size, semantics):
    return {(tuple(nodes), value): outcome for nodes, value, _, outcome in flips.sweep(size, semantics).findings}


def recovered(flips, size, semantics):
    sweep = flips.sweep(size, semantics)
    return sum(count for (value, outcome), count in sweep.outcomes.items() if outcome == RECOVERS), sweep.cases


def latch():
    return circuit("latch", ["Q", "QB"], {HIGH: (1, 0), LOW: (0, 1)})


def dice(**options):
    return circuit("dice", list("ABCD"), {HIGH: (1, 0, 1, 0), LOW: (0, 1, 0, 1)}, **options)


def ring(**options):
    return circuit("ring", list("ABCD"), {HIGH: (1, 0, 1, 0), LOW: (0, 1, 0, 1)}, **options)


# each single flip of a loop node of a plain latch is an upset: the flipped node and its partner race
@pytest.mark.parametrize("semantics, outcome", [(UNIT_DELAY, OSCILLATES), (EVERY_ORDER, WRONG)])
def test_latch_single_flips_are_upsets(semantics, outcome):
    flips = latch()
    assert recovered(flips, 1, semantics) == (0, 4)
    assert set(outcomes(flips, 1, semantics).values()) == {outcome}


# flipping A turns on the pmos of B while the nmos of B stays on, so B is driven both ways
def test_dice_flip_makes_the_next_node_unknown():
    flips = dice()
    vector = flips.start(HIGH, [0])
    flips.network.step(vector)
    levels = flips.network.read(vector, "ABCD")
    assert levels == {"A": 1, "B": UNKNOWN, "C": 1, "D": 0}


@pytest.mark.xfail(strict=True, reason="listed miss: a dice cell recovers because one of the two fighting devices "
                                       "is stronger, and the switch-level model has no strengths, so the fight is unknown")
@pytest.mark.parametrize("semantics", [UNIT_DELAY, EVERY_ORDER])
def test_dice_single_flips_recover(semantics):
    assert recovered(dice(), 1, semantics) == (8, 8)


@pytest.mark.parametrize("semantics", [UNIT_DELAY, EVERY_ORDER])
def test_dice_pairs_do_not_all_recover(semantics):
    found, cases = recovered(dice(), 2, semantics)
    assert cases == 12 and found < cases


# in a ring of c-elements a single flip is outvoted, and two flips leave no node with agreeing inputs
# (a neighbouring pair) or give every node agreeing inputs at once (an opposite pair)
@pytest.mark.parametrize("semantics", [UNIT_DELAY, EVERY_ORDER])
def test_ring_recovers_single_flips_and_no_pair(semantics):
    flips = ring()
    assert recovered(flips, 1, semantics) == (8, 8)
    assert recovered(flips, 2, semantics) == (0, 12)


def test_ring_pairs_in_unit_delay():
    found = outcomes(ring(), 2, UNIT_DELAY)
    assert found[(("A", "B"), HIGH)] == WRONG
    assert found[(("A", "C"), HIGH)] == OSCILLATES


@pytest.mark.parametrize("make", [latch, dice, ring])
def test_semantics_agree_on_single_flips(make):
    flips = make()
    kept = {semantics: {key for key, outcome in outcomes(flips, 1, semantics).items()} for semantics in (UNIT_DELAY, EVERY_ORDER)}
    assert kept[UNIT_DELAY] == kept[EVERY_ORDER]


def test_celement_restores_a_driven_output():
    flips = circuit("celement", ["Y"], {HIGH: (1,)}, inputs={"A": 0, "B": 0})
    for semantics in (UNIT_DELAY, EVERY_ORDER):
        assert recovered(flips, 1, semantics) == (1, 1)


def test_celement_keeps_a_flip_while_its_inputs_differ():
    flips = circuit("celement", ["Y"], {HIGH: (1,)}, inputs={"A": 0, "B": 1})
    assert flips.network.undriven(flips.stored[HIGH]) == ["Y"]
    for semantics in (UNIT_DELAY, EVERY_ORDER):
        assert outcomes(flips, 1, semantics) == {(("Y",), HIGH): WRONG}


def test_garbled_cdl_fails():
    with pytest.raises(switch.SwitchError, match="drain, gate, source, bulk and model"):
        switch.load(CASES / "garbled.cdl", "garbled")


def test_device_of_no_kit_fails():
    with pytest.raises(switch.SwitchError, match="nokit_pmos is not a transistor of the kit"):
        switch.load(CASES / "nokit.cdl", "nokit")


def test_missing_file_fails(tmp_path):
    with pytest.raises(switch.SwitchError, match="no such file"):
        switch.load(tmp_path / "absent.cdl", "absent")


def test_missing_top_fails():
    with pytest.raises(switch.SwitchError, match="no subcircuit osh_qlat"):
        switch.load(CASES / "ring.cdl", "osh_qlat")


def test_missing_storage_node_fails():
    with pytest.raises(switch.SwitchError, match="D changes with the storage nodes and drives one of them back"):
        circuit("ring", list("ABC"), {HIGH: (1, 0, 1)})


def test_unknown_storage_node_fails():
    with pytest.raises(switch.SwitchError, match="there is no storage node E"):
        circuit("ring", list("ABCE"), {HIGH: (1, 0, 1, 0)})


def test_unknown_semantics_fails():
    with pytest.raises(switch.SwitchError, match="no semantics"):
        ring().judge("random", HIGH, [0])


# flipping A in the ring settles in one step, and one more state is the stored one
@pytest.mark.parametrize("steps, outcome", [(0, UNDECIDED), (1, RECOVERS)])
def test_unit_delay_step_cap(steps, outcome):
    assert ring(steps=steps).judge(UNIT_DELAY, HIGH, [0])[0] == outcome


@pytest.mark.parametrize("cap, outcome", [(1, UNDECIDED), (2, RECOVERS)])
def test_every_order_state_cap(cap, outcome):
    assert ring(cap=cap).judge(EVERY_ORDER, HIGH, [0])[0] == outcome


def test_symmetry_cuts_the_cases_and_keeps_the_counts():
    half = [2, 3, 0, 1]
    for size in (1, 2):
        for semantics in (UNIT_DELAY, EVERY_ORDER):
            whole, cut = ring().sweep(size, semantics), ring(turn=half, complement=True).sweep(size, semantics)
            assert whole.outcomes == cut.outcomes
            assert cut.canonical < whole.canonical


def test_rotation_that_moves_the_stored_state_fails():
    with pytest.raises(switch.SwitchError, match="moves a stored state"):
        ring(turn=[1, 2, 3, 0])


def test_mapping_that_is_no_symmetry_fails():
    flips = ring()
    with pytest.raises(switch.SwitchError, match="inputs of A onto other nets"):
        switch.check_symmetry(flips.network, {"A": "B", "B": "A", "C": "C", "D": "D"})


def pass_gate(tmp_path, driven):
    """An inverter driving LD through a transmission gate into the named node Y, which an nmos on K can pull low."""
    path = tmp_path / "pass.cdl"
    path.write_text(".SUBCKT pass A G GB K VDD VSS\n"
                    "MP0 LD A VDD VDD sg13_lv_pmos w=1u l=130n\nMN0 LD A VSS VSS sg13_lv_nmos w=1u l=130n\n"
                    "MN1 LD G Y VSS sg13_lv_nmos w=1u l=130n\nMP1 LD GB Y VDD sg13_lv_pmos w=1u l=130n\n"
                    "MN2 Y K VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n")
    _, switches = switch.load(path, "pass")
    sources = {"A": HIGH, "G": HIGH, "GB": LOW, "K": LOW}
    if driven:
        return switch.Network(switches, sources, named=["Y"], driven=["LD"])
    return switch.Network(switches, sources, named=["Y", "LD"])


def test_driven_net_steps_one_unit_after_its_driver(tmp_path):
    network = pass_gate(tmp_path, driven=True)
    outcome, vector, _ = network.unit_delay(network.vector({}), 10)
    assert outcome == STABLE and network.read(vector, ["LD", "Y"]) == {"LD": LOW, "Y": LOW}
    vector[network.index["A"]] = LOW
    network.step(vector)
    assert network.read(vector, ["LD", "Y"]) == {"LD": HIGH, "Y": LOW}
    network.step(vector)
    assert network.read(vector, ["LD", "Y"]) == {"LD": HIGH, "Y": HIGH}


def test_net_in_zero_delay_steps_with_the_node(tmp_path):
    network = pass_gate(tmp_path, driven=False)
    outcome, vector, _ = network.unit_delay(network.vector({}), 10)
    vector[network.index["A"]] = LOW
    network.step(vector)
    assert network.read(vector, ["LD", "Y"]) == {"LD": HIGH, "Y": HIGH}


# with K on, the gate and the nmos fight over Y. the pass channel reads LD as a source, so only Y is unknown
def test_pass_channel_reads_the_driven_net_as_a_source(tmp_path):
    network = pass_gate(tmp_path, driven=True)
    assert {s.name for s in network.component_of["LD"].switches} == {"MP0", "MN0"}
    assert network.component_of["Y"].reads == ["G", "GB", "K", "LD", "VSS"]
    vector = network.vector({"A": LOW, "K": HIGH})
    outcome, vector, _ = network.unit_delay(vector, 10)
    assert outcome == STABLE and network.read(vector, ["LD", "Y"]) == {"LD": HIGH, "Y": UNKNOWN}
    plain = pass_gate(tmp_path, driven=False)
    outcome, vector, _ = plain.unit_delay(plain.vector({"A": LOW, "K": HIGH}), 10)
    assert plain.read(vector, ["LD", "Y"]) == {"LD": UNKNOWN, "Y": UNKNOWN}


def test_channel_between_two_driven_nets_fails(tmp_path):
    path = tmp_path / "pair.cdl"
    path.write_text(".SUBCKT pair A B G VDD VSS\n"
                    "MP0 X A VDD VDD sg13_lv_pmos w=1u l=130n\nMN0 X A VSS VSS sg13_lv_nmos w=1u l=130n\n"
                    "MP1 Y B VDD VDD sg13_lv_pmos w=1u l=130n\nMN1 Y B VSS VSS sg13_lv_nmos w=1u l=130n\n"
                    "MN2 X G Y VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n")
    _, switches = switch.load(path, "pair")
    with pytest.raises(switch.SwitchError, match="MN2 joins two driven nets, X and Y"):
        switch.Network(switches, {"A": LOW, "B": LOW, "G": LOW}, driven=["X", "Y"])


def test_complement_of_a_circuit_that_is_not_self_dual_fails(tmp_path):
    path = tmp_path / "nand.cdl"
    path.write_text(".SUBCKT nand VDD VSS\n"
                    "MP0 A B VDD VDD sg13_lv_pmos w=1u l=130n\nMP1 A C VDD VDD sg13_lv_pmos w=1u l=130n\n"
                    "MN0 A B n1 VSS sg13_lv_nmos w=1u l=130n\nMN1 n1 C VSS VSS sg13_lv_nmos w=1u l=130n\n"
                    "MP2 B A VDD VDD sg13_lv_pmos w=1u l=130n\nMN2 B A VSS VSS sg13_lv_nmos w=1u l=130n\n"
                    "MP3 C A VDD VDD sg13_lv_pmos w=1u l=130n\nMN3 C A VSS VSS sg13_lv_nmos w=1u l=130n\n.ENDS\n")
    ports, switches = switch.load(path, "nand")
    network = switch.hold_network(switches, {"A": 1, "B": 0, "C": 0}, [], ["A", "B", "C"])
    with pytest.raises(switch.SwitchError, match="symmetry fails at A"):
        switch.check_symmetry(network, {net: net for net in "ABC"}, invert=True)


@pytest.fixture(scope="module")
def study():
    return switch_latch.Study(switch_latch.Latch(QLAT))


def test_qlat_writes_the_stored_pattern(study):
    assert study.network.size == 42
    for value in (LOW, HIGH):
        levels = dict(zip(study.latch.short, (study.stored[value][i] for i in study.index)))
        assert levels == qlat.expected(value)


def test_qlat_symmetries_keep_the_counts(study):
    plain = switch.Flips(study.network, study.stored, study.latch.storage, switch_latch.STEPS, switch_latch.STATE_CAP)
    for size in (1, 2):
        for semantics in (UNIT_DELAY, EVERY_ORDER):
            assert study.sweep(size, semantics).outcomes == plain.sweep(size, semantics).outcomes


def test_qlat_semantics_agree_on_single_flips(study):
    assert study.sweep(1, UNIT_DELAY).outcomes == study.sweep(1, EVERY_ORDER).outcomes


@pytest.mark.parametrize("title, nodes", switch_study.PAPER_CASES)
def test_paper_cases_recover(study, title, nodes):
    places = [study.latch.short.index(name) for name in nodes]
    for semantics in (UNIT_DELAY, EVERY_ORDER):
        assert study.flips.judge(semantics, LOW, places)[0] == RECOVERS


def test_write_reaches_x6_first(study):
    order, waits = switch_study.write_order(study)
    assert sorted(order[:6]) == [f"T{k}.X6" for k in range(1, 7)]
    assert sorted(waits["T1.X1"]) == ["N3", "N4"]
    assert waits["N6"] == ["T1.X6"]


def test_partial_writes_wait_for_their_inputs(study):
    order, waits = switch_study.write_order(study)
    for count, (nodes, orbit) in enumerate(switch_study.partial_writes(study)):
        chosen = {study.latch.short[i] for i in nodes}
        assert all(all(w in chosen for w in waits[name]) for name in chosen)
        assert 1 <= orbit <= 6
        if count == 2000:
            break


@pytest.fixture(scope="module")
def core():
    return switch_latch.Latch(QLAT, "osh_qcore")


# finding R14: an open grouped latch takes a new value only when all three data wires carry it
@pytest.mark.parametrize("value", [LOW, HIGH])
def test_core_keeps_its_value_while_one_wire_is_old(core, value):
    new = 1 - value
    for place in range(3):
        wires = [new] * 3
        wires[place] = value
        assert switch_study.wire_case(core, value, wires, orders=False)[0] == "old value"
    assert switch_study.wire_case(core, value, [new] * 3, orders=False)[0] == "new value"


# with input A of T1 tied to VSS, X1 of T1 has differing inputs while 0 is stored. a write of 0 over 1
# leaves it at 1, and X4 = CE(X1, X2) then keeps its old 0 as well. from the stored pattern, a flip
# of X1, of N4 (its other input) or of X6 of T5 (which drives N4) leaves X1 at 1.
def test_planted_fault_misses(tmp_path):
    path = switch_study.planted(ROOT, ROOT / switch_study.FAULT, tmp_path)
    fault = switch_study.fault_cases(path)
    assert fault.after_write == {LOW: ["T1.X1", "T1.X4"], HIGH: []}
    for semantics in (UNIT_DELAY, EVERY_ORDER):
        assert sorted((name, value) for name, value, _ in fault.misses[semantics]) == [("N4", 0), ("T1.X1", 0), ("T5.X6", 0)]


def test_fault_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "other.patch"
    patch.write_text("deliberate test bug\n--- a/cells/osh_qlat.cdl\n+++ b/cells/osh_qlat.cdl\n@@ -1,1 +1,1 @@\n-no such line\n+other line\n")
    with pytest.raises(switch.SwitchError, match="does not apply"):
        switch_study.planted(ROOT, patch, tmp_path / "copy")


def test_report_check(tmp_path):
    lines = ["1      0       unit delay   42       42"]
    with pytest.raises(switch.SwitchError, match="no such report"):
        switch_study.check_report(lines, tmp_path / "absent.rst")
    path = tmp_path / "report.rst"
    path.write_text("Switch-level model\n\n" + lines[0] + "\n")
    with pytest.raises(switch.SwitchError, match="no section Flips in hold"):
        switch_study.check_report(lines, path)
    path.write_text("Flips in hold\n\n" + lines[0] + "\n")
    assert switch_study.check_report(lines, path) == []
    assert switch_study.check_report(lines + ["2      0       unit delay   861"], path) == ["2      0       unit delay   861"]


def test_fights_are_found():
    assert switch.fights(dice().network) == list("ABCD")
    assert switch.fights(ring().network) == []


def test_qlat_has_no_fight_in_hold(study):
    assert study.fights == []


# the level at which each local clock device of a group conducts
ON = {"gate_n": HIGH, "gate_p": LOW, "element_p": LOW, "element_n": HIGH}
OVERLAP = "an X6 node while its group's gates passed data and its c-elements drove"


def unknown_x6(core, on):
    """A step that makes X6 of T5 unknown, with only the devices in on of group 3's local clocks conducting."""
    network, clocks = core.network, core.clocks[2]
    before = core.write(HIGH)
    after = bytearray(before)
    after[network.index[core.prefix + "X6_5"]] = UNKNOWN
    for device, level in ON.items():
        before[network.index[core.prefix + getattr(clocks, device)]] = level if device in on else 1 - level
    return before, after


@pytest.mark.parametrize("gate", ["gate_n", "gate_p"])
@pytest.mark.parametrize("element", ["element_p", "element_n"])
def test_first_unknown_names_the_gate_and_celement_overlap(core, gate, element):
    before, after = unknown_x6(core, {gate, element})
    assert switch_study.first_unknown(core, before, after) == OVERLAP


# the gates off with the c-elements on is the state after a close, and the reverse the state before it
@pytest.mark.parametrize("on", [{"element_p", "element_n"}, {"gate_n", "gate_p"}, set()])
def test_first_unknown_does_not_name_the_overlap_with_a_device_off(core, on):
    before, after = unknown_x6(core, on)
    assert switch_study.first_unknown(core, before, after) == "T5.X6, with its group's gates or c-elements off"
    assert switch_study.first_unknown(core, after, after) is None


def test_core_reads_the_local_clocks_of_the_cdl(core):
    assert [group.nets() for group in core.clocks] == [(f"GCLK{g}", f"GCLKB{g}", f"CCLK{g}", f"CCLKB{g}") for g in (1, 2, 3)]
    assert core.loads == ["LD1", "LD2", "LD3"]
    assert all(net in core.network.state_names for group in core.clocks for net in group.nets())


@pytest.fixture(scope="module")
def interlocks():
    return {(item.arrangement, item.change): item for item in switch_study.interlocks()}


@pytest.mark.parametrize("change, last", [("close", ("LCLK1", LOW)), ("open", ("LCLK1", HIGH))])
def test_interlock_finds_the_overlap_of_one_pair(interlocks, change, last):
    found = interlocks["one_pair", change]
    assert found.result == switch_study.OVERLAPS
    assert found.order[-1] == last


def test_close_ordered_pair_holds_at_the_close(interlocks):
    assert interlocks["close_ordered", "close"].result == switch_study.HOLDS
    assert interlocks["close_ordered", "open"].result == switch_study.OVERLAPS


@pytest.mark.parametrize("change", ["close", "open"])
def test_generator_holds_at_both_edges(interlocks, change):
    assert interlocks["generator", change].result == switch_study.HOLDS


def test_interlock_gives_ci_no_fault(interlocks):
    assert switch_study.interlock_faults(list(interlocks.values())) == []


def test_interlock_cap_is_undecided():
    found = {item.change: item for item in switch_study.interlock("generator", cap=2)}
    assert found["close"].result == UNDECIDED
    faults = switch_study.interlock_faults([found["close"]])
    assert faults == ["generator, close: undecided"]


def test_overlap_at_the_close_of_the_chosen_pair_fails_ci():
    found = switch_study.Interlock("close_ordered", "close", switch_study.OVERLAPS)
    assert len(switch_study.interlock_faults([found])) == 1


def test_listed_finding_matches_a_whole_row():
    text = "N1, N2, N3  unit delay   2     oscillates\nT1.X1, T1.X2  every order  12  ends wrong\n"
    assert switch_study.listed(text, "N1, N2, N3", UNIT_DELAY)
    assert not switch_study.listed(text, "N1, N2", UNIT_DELAY)
    assert not switch_study.listed(text, "T1.X1, T1.X2", UNIT_DELAY)
    assert switch_study.listed(text, "T1.X1, T1.X2", EVERY_ORDER)


def test_ending_names_each_kind_of_end():
    old, new = qlat.expected(LOW), qlat.expected(HIGH)
    assert switch_study.ending(LOW, switch.STABLE, old) == ("old value", "")
    assert switch_study.ending(LOW, switch.STABLE, new) == ("new value", "")
    assert switch_study.ending(HIGH, switch.STABLE, old) == ("new value", "")
    assert switch_study.ending(LOW, switch.STABLE, dict.fromkeys(old, UNKNOWN)) == ("every node unknown", "")
    mixed = dict(old, N2=UNKNOWN, **{"T1.X1": 1})
    assert switch_study.ending(LOW, switch.STABLE, mixed) == ("neither", "N2=u T1.X1")
    assert switch_study.ending(LOW, OSCILLATES, old) == (OSCILLATES, "")
