import itertools

import pytest

from osh import library
from osh.statetable import Expression, Machine, Node, StatetableError, Walker, walk


def element(name="IQ", a="A", b="B"):
    return Node(name, f"!{a} & !{b}", f"{a} & {b}")


# expressions

@pytest.mark.parametrize("text, levels, value", [
    ("!A & B", {"A": 0, "B": 1}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("(A | B) & C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A ^ B ^ C", {"A": 1, "B": 1, "C": 1}, 1),
    ("CLK | (X4 ^ X5)", {"CLK": 0, "X4": 1, "X5": 1}, 0),
    ("!!A", {"A": 0}, 0),
    ("A & 1", {"A": 1}, 1),
])
def test_expression_values(text, levels, value):
    assert Expression(text).value(levels) == value


def test_an_unknown_level_decides_only_where_it_must():
    assert Expression("A & B").value({"A": 0, "B": None}) == 0
    assert Expression("A & B").value({"A": 1, "B": None}) is None
    assert Expression("A | B").value({"A": None, "B": 1}) == 1
    assert Expression("A ^ B").value({"A": None, "B": 1}) is None


@pytest.mark.parametrize("text, message", [
    ("A + B", "'\\+', which is no operator"),
    ("A &", "ends too early"),
    ("(A | B", "ends too early"),
    ("(A B)", "unclosed parenthesis"),
    ("A B", "does not end where it should"),
    ("& A", "where a term should be"),
    ("", "empty"),
])
def test_garbled_expressions_are_refused(text, message):
    with pytest.raises(StatetableError, match=message):
        Expression(text)


def test_a_name_without_a_level_is_refused():
    with pytest.raises(StatetableError, match="names C, which has no level"):
        Expression("A & C").value({"A": 1})


# machines and their statetables

def test_the_c_element_table_by_hand():
    assert Machine(["A", "B"], [element()]).table() == "L L : - : H, L H : - : N, H L : - : N, H H : - : L"


def test_rows_that_agree_are_merged():
    # the node follows A whatever B is, so B is a don't-care in every row
    machine = Machine(["A", "B"], [Node("IQ", "A & B | A & !B", "!A")])
    assert machine.table() == "L - : - : L, H - : - : H"


def test_an_input_that_no_rule_reads_heads_no_column():
    machine = Machine(["A", "CLK"], [Node("IQ", "A", "!A")])
    assert machine.read() == ["A"]
    assert machine.table() == "L : - : L, H : - : H"


def test_a_node_that_reads_another_lists_its_present_level():
    machine = Machine(["A", "B"], [element("X1"), element("X2", "X1", "X1")])
    rows = machine.rows()
    assert ("L L", "H -", "H L") in rows
    assert len(rows) == 8


def test_a_node_told_to_go_both_ways_is_refused():
    with pytest.raises(StatetableError, match="both high and low"):
        Machine(["A"], [Node("IQ", "A", "A")]).table()


def test_a_rule_on_an_unknown_name_is_refused():
    with pytest.raises(StatetableError, match="depends on C, which is neither an input nor a node"):
        Machine(["A", "B"], [Node("IQ", "!A & !C", "A & B")])


def test_a_name_given_twice_is_refused():
    with pytest.raises(StatetableError, match="A is named more than once"):
        Machine(["A", "B"], [element("A")])


def test_a_loop_that_never_settles_is_refused():
    machine = Machine(["A"], [Node("P", "!Q", "Q"), Node("Q", "P", "!P")])
    with pytest.raises(StatetableError, match="do not settle"):
        machine.settle({"A": 0}, {"P": 0, "Q": 0})


def test_settle_carries_a_change_through_the_levels():
    machine = Machine(["A", "B", "C"], [element("X1"), element("X2", "B", "C"), element("X4", "X1", "X2")])
    assert machine.settle({"A": 0, "B": 0, "C": 0}, {}) == {"X1": 1, "X2": 1, "X4": 0}
    # with A raised alone X1 holds, and so does X4
    assert machine.settle({"A": 1, "B": 0, "C": 0}, {"X1": 1, "X2": 1, "X4": 0}) == {"X1": 1, "X2": 1, "X4": 0}


# walks

def test_a_three_state_output_floats_and_keeps_its_level():
    machine = Machine(["A"], [Node("IQ", "A", "!A")])
    steps = walk(machine, {"Y": "IQ"}, {"Y": "EN"}, [{"A": 1, "EN": 0}, {"A": 0, "EN": 1}, {"A": 0, "EN": 0}])
    assert [(outputs["Y"], "Y" in floating) for outputs, floating in steps] == [(1, False), (1, True), (0, False)]


def test_a_source_on_a_bidirectional_pin_wins():
    steps = walk(None, {"X": "A", "Y": "!X"}, {"X": "EN"}, [{"A": 1, "EN": 1, "X": 0}])
    assert steps[0][0] == {"X": 0, "Y": 1}


def test_every_tlce_arc_moves_its_output_the_way_it_says():
    cell = library.describe("osh_tlce")
    for arc in cell.arcs:
        for rising, path in ((1, arc.rise), (0, arc.fall)):
            (before, floated), (after, floating) = walk(cell.machine, cell.function, cell.three_state, path)[-2:]
            if arc.kind == "three_state_disable":
                assert after[arc.pin] == 1 - rising and arc.pin in floating
            elif arc.kind == "three_state_enable":
                assert arc.pin in floated and after[arc.pin] == rising
            else:
                assert (before[arc.pin], after[arc.pin]) == (1 - rising, rising)


def effects(cell):
    """{(input, output): signs} where moving the input alone moves the output, in every state that the nodes,
    the inputs and the charge of a floating output can take. A sign is +1 where the output follows the input and
    -1 where it goes the other way. A move that ends with an output floating, and a move of a pin of a three-state
    condition that starts or ends with a floating output, are left to the enable and disable arcs."""
    controls = set().union(*(Expression(text).names for text in cell.three_state.values())) if cell.three_state else set()
    legal = [pin for pin in cell.inputs if pin not in cell.complements]
    found = {}
    for levels in itertools.product((0, 1), repeat=len(legal) + len(cell.machine.names) + len(cell.three_state)):
        inputs = dict(zip(legal, levels))
        inputs |= {pin: 1 - inputs[other] for pin, other in cell.complements.items()}
        nodes = dict(zip(cell.machine.names, levels[len(legal):]))
        charge = dict(zip(cell.three_state, levels[len(legal) + len(nodes):]))
        pairs = []
        for pin in legal:
            moved = dict(inputs, **{pin: 1 - inputs[pin]})
            pairs.append((pin, inputs, moved | {other: 1 - moved[source] for other, source in cell.complements.items()}))
        # a source moves a bidirectional pin while its driver is off
        for pin in cell.inouts:
            if Expression(cell.three_state[pin]).value(inputs | cell.machine.settle(inputs, nodes)) == 1:
                pairs.append((pin, inputs | {pin: charge[pin]}, inputs | {pin: 1 - charge[pin]}))
        for pin, start, moved in pairs:
            results = []
            for vector in (start, moved):
                walker = Walker(cell.machine, cell.function, cell.three_state)
                walker.present = cell.machine.settle(inputs, nodes)
                walker.outputs = {name: charge.get(name) for name in cell.function}
                results.append(walker.step(vector))
            (before, floated), (after, floating) = results
            if pin in controls and (floated or floating):
                continue
            for output in cell.outputs:
                if output in floating or output == pin:
                    continue
                if before[output] is not None and after[output] is not None and before[output] != after[output]:
                    sign = 1 if (after[output] - before[output]) == (moved[pin] - start[pin]) else -1
                    found.setdefault((pin, output), set()).add(sign)
    return found


@pytest.mark.parametrize("name", ["osh_ce2", "osh_tlce"])
def test_every_input_that_moves_a_driven_output_has_an_arc_of_its_sense(name):
    # this stands in for the senses and missing arcs that signoff's liberty check leaves out for osh_tlce
    cell = library.describe(name)
    arcs = {(pin, arc.pin): sense for arc in cell.arcs if arc.kind == "combinational" for pin, sense in arc.senses.items()}
    found = effects(cell)
    assert set(found) == set(arcs)
    for key, signs in found.items():
        assert signs == {1 if arcs[key] == "positive_unate" else -1}, key
