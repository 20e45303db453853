import numpy as np
import pytest

from trawlib.characterize.library import BuildError, Supplies, build_cell, leakage_unit
from trawlib.characterize.logic import Function, side_states
from trawlib.liberty import Group, parse_text, write_text

TEMPLATES = {"delay": "delay_template", "power": "power_template", "hidden": "hidden_template"}
GROUPING = {"energy_pct": 1.0, "energy_fj": 0.25}
SLEWS = [0.1, 0.2]
LOADS = [0.001, 0.01]
VDD = 1.2
SUPPLIES = Supplies(("VDD",), ("VSS",))
PW = 1e-12


def arc_record(pin, state, slew, load, delay_ns, energy_fj, total_ff=2.0):
    """An arc point whose input takes total_ff over the edge."""
    edges = {}
    for direction, output, start, end in (("rise", "fall", VDD, 0.0), ("fall", "rise", 0.0, VDD)):
        charge = energy_fj * 1e-15 / VDD + (load * 1e-12 * (end - start) if output == "rise" else 0.0)
        sign = 1 if direction == "rise" else -1
        edges[direction] = {
            "output": output, "supply_charge_c": charge, "v_out_start": start, "v_out_end": end,
            "delay_s": delay_ns * 1e-9, "transition_s": 2 * delay_ns * 1e-9,
            "input_charge_c": sign * total_ff * 1e-15 * VDD,
        }
    return {"pin": pin, "side": state, "slew_ns": slew, "load_pf": load, "kind": "arc", "role": "grid",
            "status": "ok", "edges": edges}


def hidden_record(pin, state, slew, energy_fj):
    edges = {direction: {"output": "still", "supply_charge_c": sign * energy_fj * 1e-15 / VDD,
                         "v_out_start": VDD, "v_out_end": VDD, "input_charge_c": 1e-15}
             for direction, sign in (("rise", -1), ("fall", 1))}
    return {"pin": pin, "side": state, "slew_ns": slew, "load_pf": 0.001, "kind": "hidden", "role": "grid",
            "status": "ok", "edges": edges}


def raw_cell(name, function_text, inputs, delay, energy, hidden=lambda pin, state, slew: 2.0):
    function = Function(function_text)
    points, pins = [], {}
    for pin in inputs:
        sensitizing, still = side_states(function, inputs, pin)
        pins[pin] = {"slews": SLEWS, "loads": LOADS, "hidden_slews": SLEWS, "hidden_load": 0.001,
                     "sensitizing": [[state, sense] for state, sense in sensitizing],
                     "still": [[state, level] for state, level in still],
                     "arc_status": "ok", "hidden_status": "ok"}
        for state, _ in sensitizing:
            for i, slew in enumerate(SLEWS):
                for j, load in enumerate(LOADS):
                    points.append(arc_record(pin, state, slew, load, delay(pin, state, i, j), energy(pin, state, i, j)))
        for state, _ in still:
            for slew in SLEWS:
                points.append(hidden_record(pin, state, slew, hidden(pin, state, slew)))
    states = []
    for number in range(2 ** len(inputs)):
        state = {pin: (number >> (len(inputs) - 1 - index)) & 1 for index, pin in enumerate(inputs)}
        when = "&".join(pin if level else "!" + pin for pin, level in state.items())
        states.append({"when": when, "state": state, "status": "ok", "power_w": (10.0 + number) * PW})
    return {"cell": name, "vdd": VDD, "area": 5.0, "inputs": inputs, "output": "Y", "pins": pins, "points": points,
            "leakage": {"gmin": 1e-18, "states": states}}


def write_and_read(cell):
    return parse_text(write_text(cell))


def timing_groups(cell, related):
    output = cell.find("pin", "Y")
    return [group for group in output.groups("timing") if group.attribute("related_pin") == f'"{related}"']


def test_slowest_group_takes_the_larger_state_in_either_order():
    # state B=0 is slower at (0, 0) and state B=1 at (1, 1)
    def delay(pin, state, i, j):
        base = 0.1 + 0.1 * i + 0.2 * j
        if (i, j) == (0, 0):
            return base + (0.05 if state["B" if pin == "A" else "A"] == 0 else 0.0)
        if (i, j) == (1, 1):
            return base + (0.07 if state["B" if pin == "A" else "A"] == 1 else 0.0)
        return base

    raw = raw_cell("case_xor2_1", "A^B", ["A", "B"], delay, lambda pin, state, i, j: 5.0 + i + j)
    cell, missing = build_cell(raw, "(A^B)", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert missing == []
    groups = timing_groups(write_and_read(cell), "A")
    whens = [group.attribute("when") for group in groups]
    # the group without when first, so that OpenSTA's choice of slew edge is fixed
    assert whens == [None, '"!B"', '"B"']
    slowest = groups[0]
    assert slowest.attribute("timing_sense") == "non_unate"
    values = slowest.find("cell_rise", "delay_template").table("values")
    assert values[0, 0] == pytest.approx(0.15)
    assert values[1, 1] == pytest.approx(0.4 + 0.07)
    assert {group.attribute("timing_sense") for group in groups[1:]} == {"positive_unate", "negative_unate"}


def test_energies_and_capacitance_reach_the_tables():
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda pin, state, i, j: 4.0 + i)
    cell, missing = build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert missing == []
    written = write_and_read(cell)
    power = [group for group in written.find("pin", "Y").groups("internal_power")
             if group.attribute("related_pin") == '"A"'][0]
    assert power.attribute("when") == '"B"'
    # the load's C*VDD^2 on the rising output is not internal energy
    assert power.find("rise_power", "power_template").table("values") == pytest.approx(np.array([[4e-3, 4e-3], [5e-3, 5e-3]]))
    assert power.find("fall_power", "power_template").table("values") == pytest.approx(np.array([[4e-3, 4e-3], [5e-3, 5e-3]]))
    pin_a = written.find("pin", "A")
    # the whole edge's 2.4 fC over 1.2 V
    assert float(pin_a.attribute("rise_capacitance")) == pytest.approx(0.002)
    assert float(pin_a.attribute("fall_capacitance")) == pytest.approx(0.002)
    hidden = pin_a.groups("internal_power")[0]
    assert hidden.attribute("when") == '"!B"'
    assert hidden.find("rise_power", "hidden_template").table("values") == pytest.approx([-2e-3, -2e-3])


def with_charges(raw, whole):
    """Input charges in fC of every arc point of pin A over the edge, from a function of the edge and the
    point's slew and load index."""
    for record in raw["points"]:
        if record["kind"] != "arc" or record["pin"] != "A":
            continue
        i, j = SLEWS.index(record["slew_ns"]), LOADS.index(record["load_pf"])
        for direction, sign in (("rise", 1), ("fall", -1)):
            edge = record["edges"][direction]
            edge["input_charge_c"] = sign * whole(direction, i, j) * 1e-15
    return raw


# whole charges in fC at the four grid points, by edge
WHOLE = {"rise": {(0, 0): 3.0, (0, 1): 2.4, (1, 0): 4.8, (1, 1): 3.6},
         "fall": {(0, 0): 1.44, (0, 1): 3.0, (1, 0): 1.2, (1, 1): 1.8}}


def test_capacitance_is_the_median_whole_charge_over_vdd_by_edge():
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda *args: 4.0)
    with_charges(raw, lambda direction, i, j: WHOLE[direction][(i, j)])
    cell, missing = build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert missing == []
    pin_a = write_and_read(cell).find("pin", "A")
    # over 1.2 V rise 2.0, 2.5, 3.0, 4.0 fF, median 2.75; fall 1.0, 1.2, 1.5, 2.5 fF, median 1.35
    assert float(pin_a.attribute("rise_capacitance")) == pytest.approx(2.75e-3)
    assert float(pin_a.attribute("fall_capacitance")) == pytest.approx(1.35e-3)
    assert float(pin_a.attribute("capacitance")) == pytest.approx(2.05e-3)


def test_late_charge_of_a_pin_that_always_moves_the_output_is_one_group():
    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    # whole-edge charge 2.4 and 2.64 fC at the first slew, 2.88 and 3.12 at the second
    with_charges(raw, lambda direction, i, j: 2.4 + 0.48 * i + 0.24 * j)
    cell, missing = build_cell(raw, "!A", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert missing == []
    late = write_and_read(cell).find("pin", "A").groups("internal_power")
    assert [group.attribute("when") for group in late] == [None]
    # rise capacitance 2.76 fC / 1.2 V = 2.3 fF, 3.312 fJ at 1.44 V^2; 1.2 V times 2.52 fC is 3.024 fJ and
    # times 3.0 fC 3.6 fJ
    rise = late[0].find("rise_power", "hidden_template")
    assert rise.table("index_1") == pytest.approx(SLEWS)
    assert rise.table("values") == pytest.approx([-0.288e-3, 0.288e-3])
    assert late[0].find("fall_power", "hidden_template").table("values") == pytest.approx([0.0, 0.0])
    assert late[0].attribute("related_pg_pin") == "VDD"


def test_late_charge_splits_into_the_still_states_and_the_rest_of_each_moving_class():
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda *args: 4.0)
    with_charges(raw, lambda direction, i, j: 2.4 + 0.48 * i + 0.24 * j)
    # the hidden edge of A takes 1 fC, 1.2 fJ
    cell, missing = build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert missing == []
    groups = write_and_read(cell).find("pin", "A").groups("internal_power")
    assert [group.attribute("when") for group in groups] == ['"!B"', None, '"B"']

    # without when: 1.2 fJ less 1.44 V^2 times the rise capacitance of 2.3 fF, at the hidden slews
    base = groups[1].find("rise_power", "hidden_template").table("values")
    assert base == pytest.approx([-2.112e-3] * 2)
    # when B: what the moving state takes beyond it, 3.024 and 3.6 fJ less 3.312 fJ in all
    extra = groups[2].find("rise_power", "hidden_template").table("values")
    assert np.asarray(base) + np.asarray(extra) == pytest.approx([-0.288e-3, 0.288e-3])
    assert groups[2].find("fall_power", "hidden_template").table("values") == pytest.approx([0.0, 0.0])


def test_moving_states_whose_late_charge_differs_get_a_group_each():
    raw = raw_cell("case_mux2_1", "A0&!S+A1&S", ["A0", "A1", "S"], lambda *args: 0.1, lambda *args: 4.0)
    for record in raw["points"]:
        if record["kind"] == "arc" and record["pin"] == "S":
            # 2 fC with A0 high, 3 fC with A1 high
            record["edges"]["rise"]["input_charge_c"] = (2e-15 if record["side"]["A0"] else 3e-15)
    cell, missing = build_cell(raw, "A0&!S+A1&S", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert missing == []
    groups = write_and_read(cell).find("pin", "S").groups("internal_power")
    late = {group.attribute("when"): group.find("rise_power", "hidden_template").table("values")
            for group in groups if group.attribute("when") in (None, '"A0&!A1"', '"!A0&A1"')}
    assert set(late) == {None, '"A0&!A1"', '"!A0&A1"'}
    assert np.asarray(late['"!A0&A1"']) - np.asarray(late['"A0&!A1"']) == pytest.approx([1.2e-3, 1.2e-3])


def test_raw_points_without_the_input_charge_fail():
    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    del raw["points"][0]["edges"]["fall"]["input_charge_c"]
    with pytest.raises(BuildError, match="A: a raw fall edge holds no input charge; characterise the cell again"):
        build_cell(raw, "!A", TEMPLATES, GROUPING, SUPPLIES, PW)


def test_a_failed_arc_leaves_the_late_charge_out_and_listed():
    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    raw["pins"]["A"]["arc_status"] = "a grid point failed"
    cell, missing = build_cell(raw, "!A", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert "case_inv_1/A/late" in [item.key for item in missing]
    assert not write_and_read(cell).find("pin", "A").groups("internal_power")


def test_hidden_states_split_into_classes_when_they_differ():
    def hidden(pin, state, slew):
        return 2.0 if sum(state.values()) == 2 else 2.5

    raw = raw_cell("case_nor3_1", "!(A+B+C)", ["A", "B", "C"], lambda *args: 0.1, lambda *args: 4.0, hidden)
    cell, missing = build_cell(raw, "!(A+B+C)", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert missing == []
    # the late charge of the one moving state follows them
    whens = [group.attribute("when") for group in cell.find("pin", "A").groups("internal_power")]
    assert sorted(whens[:2]) == ['"!B&C+B&!C"', '"B&C"']
    assert whens[2:] == [None, '"!B&!C"']


def test_failed_arc_is_left_out_and_listed():
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda *args: 4.0)
    raw["pins"]["B"]["arc_status"] = "a grid point failed: did not settle after 3 doublings"
    raw["pins"]["A"]["hidden_status"] = "rise_power still misses after 3 refinement rounds: 1.20 times the allowance"
    cell, missing = build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert [item.key for item in missing] == [
        "case_nand2_1/B/A/timing", "case_nand2_1/B/A/power", "case_nand2_1/A/!B/hidden", "case_nand2_1/A/late",
        "case_nand2_1/B/late",
    ]
    assert missing[0].row().startswith("arc:case_nand2_1/B/A/timing  a grid point failed")
    assert missing[3].row().startswith("arc:case_nand2_1/A/late  rise_power still misses")
    assert missing[4].row().startswith("arc:case_nand2_1/B/late  a grid point failed")
    assert timing_groups(cell, "B") == []
    # the late charge of A takes its hidden points, of B its arcs
    assert cell.find("pin", "A").groups("internal_power") == []
    assert [group.attribute("when") for group in cell.find("pin", "B").groups("internal_power")] == ['"!A"']


def test_failed_point_in_a_good_arc_is_an_error():
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda *args: 4.0)
    raw["points"][0]["status"] = "failed"
    raw["points"][0]["reason"] = "run failed"
    from trawlib.characterize.model import ModelError

    with pytest.raises(ModelError):
        build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, SUPPLIES, PW)


SIZED = """library (sized) {
  lu_table_template (DELAY_2x2ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2");
  }
  cell (c) {
    pin (A) {
      internal_power () {
        rise_power (passive_2) { index_1 ("0.1, 0.15, 0.2"); values ("1, 2, 3"); }
        fall_power (passive_2) { index_1 ("0.1, 0.2"); values ("1, 2"); }
      }
    }
    pin (Y) {
      timing () {
        cell_rise (DELAY_2x2ds1) {
          index_1 ("0.1, 0.15, 0.2");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4", "5, 6");
        }
        cell_fall (DELAY_2x2ds1) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.005, 0.01");
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (DELAY_2x2ds1) {
          index_1 ("0.1, 0.12, 0.2");
          index_2 ("0.001, 0.01");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
}
"""


def test_each_table_names_a_template_of_its_own_size():
    from trawlib.characterize.library import sized_templates

    library = parse_text(SIZED)
    sized_templates(library)
    templates = {group.args[0]: group for group in library.groups() if group.name.endswith("template")}
    assert list(templates) == ["DELAY_2x2ds1", "passive_2", "DELAY_2x3ds1_c", "DELAY_3x2ds1_c", "passive_2_3x1_c"]
    cell = library.find("cell", "c")
    tables = cell.find("pin", "Y").groups("timing")[0].groups() + cell.find("pin", "A").groups()[0].groups()
    assert [table.args[0] for table in tables] == [
        "DELAY_3x2ds1_c", "DELAY_2x3ds1_c", "DELAY_3x2ds1_c", "passive_2_3x1_c", "passive_2",
    ]
    for table in tables:
        template = templates[table.args[0]]
        for which in ("index_1", "index_2"):
            own, shared = table.complex_attribute(which), template.complex_attribute(which)
            assert (own is None) == (shared is None)
            if own is not None:
                assert len(table.table(which)) == len(template.table(which))
        assert [node.name for node in template.children if node.name.startswith("variable_")] == (
            ["variable_1", "variable_2"] if template.name == "lu_table_template" else ["variable_1"]
        )
    # the template takes the index of the first table of its size; each table keeps its own
    np.testing.assert_array_equal(templates["DELAY_3x2ds1_c"].table("index_1"), [0.1, 0.15, 0.2])
    np.testing.assert_array_equal(tables[2].table("index_1"), [0.1, 0.12, 0.2])
    assert parse_text(write_text(library)) == library


def test_subset_and_merge_of_sized_libraries_give_the_whole_build():
    from trawlib.characterize.library import sized_templates
    from trawlib.liberty.edit import merge, subset

    second_cell = SIZED[SIZED.index("  cell (c)"):SIZED.rindex("}")].replace("cell (c)", "cell (d)")
    second_cell = second_cell.replace('"0.1, 0.15, 0.2"', '"0.1, 0.18, 0.2"')
    whole = parse_text(SIZED[: SIZED.rindex("}")] + second_cell + "}\n")
    sized_templates(whole)
    assert "DELAY_3x2ds1_d" in {group.args[0] for group in whole.groups()}

    alone = parse_text(SIZED.replace("cell (c)", "cell (d)").replace('"0.1, 0.15, 0.2"', '"0.1, 0.18, 0.2"'))
    sized_templates(alone)
    assembled = merge([subset(whole, ["c"]), alone])
    assert write_text(assembled) == write_text(whole)


def test_bias_pins_follow_the_primary_supplies():
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda *args: 4.0)
    cell, _ = build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, Supplies(("VPWR", "VPB"), ("VGND", "VNB")), PW)
    kinds = {group.args[0]: group.attribute("pg_type") for group in cell.groups("pg_pin")}
    assert kinds == {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
    pin = cell.find("pin", "A")
    assert (pin.attribute("related_power_pin"), pin.attribute("related_ground_pin")) == ('"VPWR"', '"VGND"')
    related = {power.attribute("related_pg_pin") for pin in cell.groups("pin") for power in pin.groups("internal_power")}
    assert related == {"VPWR"}


KIT_HEADER = """library (kit) {
  comment : "kit";
  time_unit : "1ns";
  in_place_swap_mode : match_footprint;
  default_wire_load_mode : "top";
  default_max_fanout : 8;
  operating_conditions (kit_fast) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  operating_conditions (kit_typ) {
    process : 1;
    temperature : 25;
    voltage : VOLTAGE;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : kit_typ;
  wire_load ("Zero") {
    resistance : 0.0001;
  }
}
"""


class HeaderKit:
    def __init__(self, voltage):
        self.library = parse_text(KIT_HEADER.replace("VOLTAGE", voltage))

    def template(self, name):
        return Group("lu_table_template", [name])


@pytest.mark.parametrize("voltage, name", [("1.2", "kit_typ"), ("1.20", "kit_typ"), ("1.21", "tt_1p2V_25C")])
def test_header_takes_the_kit_conditions_only_at_the_corner(voltage, name):
    from trawlib.characterize import config as config_module
    from trawlib.characterize.library import header

    config = config_module.load("configs/sg13g2_typ_sample.toml")
    library = header(HeaderKit(voltage), config)
    assert library.attribute("default_operating_conditions") == name
    assert [group.args[0] for group in library.groups("operating_conditions")] == [name]
    conditions = library.find("operating_conditions", name)
    if name == "kit_typ":
        assert conditions.attribute("tree_type") == '"balanced_tree"' and conditions.attribute("voltage") == voltage
    else:
        assert [child.name for child in conditions.children] == ["process", "temperature", "voltage"]
        assert conditions.attribute("voltage") == "1.2"
    # kept and dropped
    assert library.attribute("in_place_swap_mode") == "match_footprint"
    assert library.attribute("default_max_fanout") == "8"
    assert library.attribute("default_wire_load_mode") is None and library.attribute("comment") is None
    assert not library.groups("wire_load")


# leakage

def test_leakage_group_a_state_and_their_mean():
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda *args: 4.0)
    cell, missing = build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, SUPPLIES, PW)
    cell = write_and_read(cell)
    assert missing == []
    groups = cell.groups("leakage_power")
    assert [group.attribute("when") for group in groups] == ['"!A&!B"', '"!A&B"', '"A&!B"', '"A&B"']
    assert [float(group.attribute("value")) for group in groups] == [10.0, 11.0, 12.0, 13.0]
    assert {group.attribute("related_pg_pin") for group in groups} == {"VDD"}
    assert float(cell.attribute("cell_leakage_power")) == pytest.approx(11.5)
    names = [child.name for child in cell.children]
    assert names.index("cell_leakage_power") < names.index("leakage_power") < names.index("pg_pin")


def test_leakage_keeps_six_digits_of_the_smallest_state():
    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    raw["leakage"]["states"][0]["power_w"] = 1.234567e-16
    raw["leakage"]["states"][1]["power_w"] = 78.51437e-12
    cell, _ = build_cell(raw, "!A", TEMPLATES, GROUPING, SUPPLIES, PW)
    values = [group.attribute("value") for group in cell.groups("leakage_power")]
    assert values == ["0.000123457", "78.5144"]


def test_leakage_in_the_unit_of_the_header():
    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    cell, _ = build_cell(raw, "!A", TEMPLATES, GROUPING, SUPPLIES, 1e-9)
    assert [group.attribute("value") for group in cell.groups("leakage_power")] == ["0.01", "0.011"]


def test_leakage_goes_on_the_primary_power_pin():
    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    cell, _ = build_cell(raw, "!A", TEMPLATES, GROUPING, Supplies(("VPWR", "VPB"), ("VGND", "VNB")), PW)
    assert {group.attribute("related_pg_pin") for group in cell.groups("leakage_power")} == {"VPWR"}


def test_failed_leakage_state_leaves_the_cell_leakage_out():
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda *args: 4.0)
    raw["leakage"]["states"][2] = {"when": "A&!B", "state": {"A": 1, "B": 0}, "status": "failed",
                                   "reason": "the output is at 0.6 V, not at the 1.2 V rail of the function"}
    cell, missing = build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, SUPPLIES, PW)
    assert cell.groups("leakage_power") == []
    assert cell.attribute("cell_leakage_power") is None
    assert [item.row() for item in missing] == [
        "arc:case_nand2_1/leakage  1 of 4 leakage states failed (A&!B: the output is at 0.6 V, "
        "not at the 1.2 V rail of the function)"]


@pytest.mark.parametrize("change", ["drop", "repeat", "none"])
def test_missing_or_repeated_leakage_states_fail(change):
    raw = raw_cell("case_nand2_1", "!(A*B)", ["A", "B"], lambda *args: 0.1, lambda *args: 4.0)
    if change == "drop":
        del raw["leakage"]["states"][1]
    elif change == "repeat":
        raw["leakage"]["states"][1] = raw["leakage"]["states"][0]
    else:
        del raw["leakage"]
    with pytest.raises(BuildError, match="case_nand2_1: .*leakage states"):
        build_cell(raw, "!(A*B)", TEMPLATES, GROUPING, SUPPLIES, PW)


@pytest.mark.parametrize("text, watts", [('"1pW"', 1e-12), ('"1nW"', 1e-9), ("1uW", 1e-6), ('"10pW"', 1e-11)])
def test_leakage_unit_of_the_header(text, watts):
    assert leakage_unit(parse_text(f"library (x) {{ leakage_power_unit : {text}; }}")) == pytest.approx(watts)


@pytest.mark.parametrize("text", ['"1pF"', '"pW"', '"1 kW"'])
def test_garbled_leakage_unit_fails(text):
    with pytest.raises(BuildError, match="leakage_power_unit"):
        leakage_unit(parse_text(f"library (x) {{ leakage_power_unit : {text}; }}"))


def test_missing_leakage_unit_fails():
    with pytest.raises(BuildError, match="leakage_power_unit"):
        leakage_unit(parse_text("library (x) { time_unit : \"1ns\"; }"))


# sky130-style header and supply pins

RAMP = """library (kit) {
  leakage_power_unit : "1nW";
  voltage_map (VPWR, 1.8);
  voltage_map (KAPWR, 1.8);
  define (sim_opt, timing, string);
  lu_table_template (driver_waveform_template) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  normalized_driver_waveform (driver_waveform_template) {
    index_1 ("0.01, 1.5");
    index_2 ("0, 0.5, 1");
    driver_waveform_name : "ramp";
    values ("0, 0.0083333333, 0.016666667", "0, 1.25, LAST");
  }
}
"""


class RampKit:
    def __init__(self, last):
        self.library = parse_text(RAMP.replace("LAST", last))

    def template(self, name):
        for group in self.library.groups("lu_table_template"):
            if group.args[0] == name:
                return group
        return Group("lu_table_template", [name])


# the full swing of the 1.5 ns row takes 2.5 ns; the ramp test allows 1e-3 of it
@pytest.mark.parametrize("last, kept", [("2.5", True), ("2.50249", True), ("2.50251", False), ("2.49749", False)])
def test_driver_waveform_kept_only_as_the_stimulus_ramp(last, kept):
    from trawlib.characterize import config as config_module
    from trawlib.characterize.library import header

    config = config_module.load("configs/sky130hd_tt.toml")
    library = header(RampKit(last), config)
    assert bool(library.groups("normalized_driver_waveform")) is kept
    assert bool(library.find("lu_table_template", "driver_waveform_template")) is kept


@pytest.mark.parametrize("last", ["2.5x", '2.5", "1'])
def test_garbled_driver_waveform_fails(last):
    from trawlib.characterize import config as config_module
    from trawlib.characterize.library import header

    with pytest.raises(BuildError, match="normalized_driver_waveform"):
        header(RampKit(last), config_module.load("configs/sky130hd_tt.toml"))


def test_header_writes_the_config_voltage_maps_and_keeps_defines():
    from trawlib.characterize import config as config_module
    from trawlib.characterize.library import header
    from trawlib.liberty import Define

    config = config_module.load("configs/sky130hd_tt.toml")
    library = header(RampKit("2.5"), config)
    maps = [child.values for child in library.children if child.name == "voltage_map"]
    assert maps == [["VPWR", "1.8"], ["VPB", "1.8"], ["VGND", "0"], ["VNB", "0"]]
    assert [type(child) for child in library.children if child.name == "define"] == [Define]


KIT_PG_PINS = """cell (case_inv_1) {
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; voltage_name : "VGND"; }
  pg_pin ("VNB") { pg_type : "pwell"; physical_connection : "device_layer"; voltage_name : "VNB"; }
  pg_pin ("VPB") { pg_type : "nwell"; physical_connection : "device_layer"; voltage_name : "VPB"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; voltage_name : "VPWR"; }
}
"""
SKY_SUPPLIES = Supplies(("VPWR", "VPB"), ("VGND", "VNB"))


def test_kit_pg_pins_replace_the_written_ones_in_place():
    from trawlib.characterize.library import _kit_pg_pins

    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    cell, _ = build_cell(raw, "!A", TEMPLATES, GROUPING, SKY_SUPPLIES, PW)
    before = [child.name for child in cell.children]
    _kit_pg_pins(cell, parse_text(KIT_PG_PINS), SKY_SUPPLIES)
    assert [child.name for child in cell.children] == before
    pins = cell.groups("pg_pin")
    assert [group.args[0] for group in pins] == ['"VGND"', '"VNB"', '"VPB"', '"VPWR"']
    assert pins[3].attribute("related_bias_pin") == '"VPB"'
    assert pins[1].attribute("physical_connection") == '"device_layer"'


@pytest.mark.parametrize("old, new", [('pg_type : "nwell"', 'pg_type : "primary_power"'),
                                      ('pg_pin ("VNB")', 'pg_pin ("VSUB")')])
def test_kit_pg_pins_unlike_the_config_fail(old, new):
    from trawlib.characterize.library import _kit_pg_pins

    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    cell, _ = build_cell(raw, "!A", TEMPLATES, GROUPING, SKY_SUPPLIES, PW)
    with pytest.raises(BuildError, match="case_inv_1: the kit's pg pins"):
        _kit_pg_pins(cell, parse_text(KIT_PG_PINS.replace(old, new)), SKY_SUPPLIES)


def test_kit_without_pg_pins_keeps_the_written_ones():
    from trawlib.characterize.library import _kit_pg_pins

    raw = raw_cell("case_inv_1", "!A", ["A"], lambda *args: 0.1, lambda *args: 4.0)
    cell, _ = build_cell(raw, "!A", TEMPLATES, GROUPING, SUPPLIES, PW)
    _kit_pg_pins(cell, parse_text("cell (case_inv_1) { area : 1; }"), SUPPLIES)
    assert [group.args[0] for group in cell.groups("pg_pin")] == ["VDD", "VSS"]


def test_kept_driver_waveform_holds_the_ramp_written_here():
    from trawlib.characterize import config as config_module
    from trawlib.characterize.library import header

    waveform = header(RampKit("2.5"), config_module.load("configs/sky130hd_tt.toml")).groups(
        "normalized_driver_waveform")[0]
    assert waveform.attribute("driver_waveform_name") == '"ramp"'
    assert waveform.complex_attribute("values").values == ['"0, 0.00833333, 0.0166667"', '"0, 1.25, 2.5"']
