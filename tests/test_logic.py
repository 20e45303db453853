import pytest

from trawlib.characterize.logic import Function, FunctionError, input_group_kind, side_states, when_of_class, when_text


def truth(text, pins):
    function = Function(text)
    rows = []
    for levels in range(2 ** len(pins)):
        values = {pin: (levels >> index) & 1 for index, pin in enumerate(pins)}
        rows.append(int(function.evaluate(values)))
    return rows


def test_kit_function_forms():
    assert truth("!(A*B*C)", ["A", "B", "C"]) == [1, 1, 1, 1, 1, 1, 1, 0]
    assert truth("((A1*A2)+B1)", ["A1", "A2", "B1"]) == [0, 0, 0, 1, 1, 1, 1, 1]
    assert truth("!(A^B)", ["A", "B"]) == [1, 0, 0, 1]
    assert truth("(A0*!S)+(A1*S)", ["A0", "A1", "S"]) == [0, 1, 0, 1, 0, 0, 1, 1]
    assert truth("A'", ["A"]) == [1, 0]
    assert truth("A B | C", ["A", "B", "C"]) == [0, 0, 0, 1, 1, 1, 1, 1]
    assert truth("A & B", ["A", "B"]) == [0, 0, 0, 1]


def test_pins_are_named():
    assert Function('"!(A*B*C)"').pins == ["A", "B", "C"]


@pytest.mark.parametrize("text", ["", "A*", "(A+B", "A+)B", "A $ B"])
def test_garbled_function_raises(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_missing_pin_value_raises():
    with pytest.raises(FunctionError):
        Function("A*B").evaluate({"A": 1})


def test_nand3_states():
    sensitizing, still = side_states(Function("!(A*B*C)"), ["A", "B", "C"], "A")
    assert sensitizing == [({"B": 1, "C": 1}, "negative_unate")]
    assert [state for state, _ in still] == [{"B": 0, "C": 0}, {"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert all(level == 1 for _, level in still)


def test_xnor_senses_follow_the_other_input():
    sensitizing, still = side_states(Function("!(A^B)"), ["A", "B"], "A")
    assert sensitizing == [({"B": 0}, "negative_unate"), ({"B": 1}, "positive_unate")]
    assert still == []


def test_mux_select_senses():
    sensitizing, still = side_states(Function("(A0*!S)+(A1*S)"), ["A0", "A1", "S"], "S")
    assert sensitizing == [({"A0": 0, "A1": 1}, "positive_unate"), ({"A0": 1, "A1": 0}, "negative_unate")]
    assert [state for state, _ in still] == [{"A0": 0, "A1": 0}, {"A0": 1, "A1": 1}]


def test_when_texts():
    assert when_text({"B": 1, "C": 0}) == "B&!C"
    assert when_text({}) == ""
    assert when_of_class([{"B": 0, "C": 0}, {"B": 1, "C": 0}]) == "!B&!C+B&!C"


def test_input_group_kind_reads_the_states_of_the_when():
    function = Function("!(A*B)")
    assert input_group_kind(None, function, ["A", "B"], "A") == "late"
    assert input_group_kind("B", function, ["A", "B"], "A") == "late"
    assert input_group_kind("!B", function, ["A", "B"], "A") == "hidden"


@pytest.mark.parametrize("when, message", [("B+!B", "move the output and in states that leave it still"),
                                           ("B&!B", "holds in no state")])
def test_an_input_group_over_both_kinds_or_none_fails(when, message):
    with pytest.raises(FunctionError, match=message):
        input_group_kind(when, Function("!(A*B)"), ["A", "B"], "A")
