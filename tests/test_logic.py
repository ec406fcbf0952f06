import pytest

from threshager.kit import logic


def test_arcs_of_an_isolation_gate():
    function = logic.parse("A&!SLEEP")
    arcs = {arc.pin: arc for arc in logic.arcs(function, "X", ["A", "SLEEP"])}
    assert arcs["A"].sense == "positive_unate"
    assert arcs["SLEEP"].sense == "negative_unate"
    assert [state.when() for state in arcs["A"].states] == ["!SLEEP"]
    assert [state.when() for state in arcs["SLEEP"].states] == ["A"]
    assert [state.when() for state in logic.quiet_states(function, "A", ["A", "SLEEP"])] == ["SLEEP"]


def test_non_unate_and_several_side_states():
    function = logic.parse("(A^B)|C")
    arcs = {arc.pin: arc for arc in logic.arcs(function, "Y", ["A", "B", "C"])}
    assert arcs["A"].sense == "non_unate"
    assert sorted(state.when() for state in arcs["A"].states) == ["!B&!C", "B&!C"]


@pytest.mark.parametrize("text, vector, value", [
    ("!A", {"A": 0}, 1),
    ("A | !SLEEP_B", {"A": 0, "SLEEP_B": 0}, 1),
    ("A | !SLEEP_B", {"A": 0, "SLEEP_B": 1}, 0),
    ("(A&B)'", {"A": 1, "B": 1}, 0),
    ("A B + C", {"A": 1, "B": 0, "C": 0}, 0),
])
def test_evaluation(text, vector, value):
    assert logic.parse(text)(vector) == value


@pytest.mark.parametrize("text", ["", "A &", "(A", "A)", "A $ B", "!"])
def test_garbled_functions_are_refused(text):
    with pytest.raises(logic.FunctionError):
        logic.parse(text)
