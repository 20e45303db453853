import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import LIBRARIES, committed, trawlib
from trawlib.checks import sta_power
from trawlib.checks.sta_power import Row, StaPowerError, compare, difference_pct, parse_report, worst
from trawlib.liberty import Attribute, parse_file, write_file

REPORT = """Annotated 9 pin activities.
trawlib: instances
[
{
  "name": "u2",
  "internal": 2.643725e-07,
  "switching": 0.000000e+00,
  "leakage": 0.000000e+00,
  "total": 2.643725e-07
}
,
{
  "name": "u1",
  "internal": 4.046916e-08,
  "switching": 8.932393e-08,
  "leakage": 1.000000e-11,
  "total": 1.297931e-07
}
]
trawlib: design
{
  "Combinational": {
    "internal": 3.048416e-07,
    "switching": 8.932393e-08,
    "leakage": 1.000000e-11,
    "total": 3.941755e-07
  },
  "Total": {
    "internal": 3.048416e-07,
    "switching": 8.932393e-08,
    "leakage": 1.000000e-11,
    "total": 3.941755e-07
  }
}
"""


def test_report_is_read_instance_by_instance():
    found = parse_report(REPORT)
    assert found.annotated == 9
    assert found.instances["u1"] == {
        "internal": 4.046916e-08, "switching": 8.932393e-08, "leakage": 1e-11, "total": 1.297931e-07,
    }
    assert found.design["internal"] == 3.048416e-07


@pytest.mark.parametrize(
    "text, message",
    [
        (REPORT.replace("trawlib: design", "trawlib: nothing"), "unexpected|lacks"),
        ("Warning: t.tcl line 5, pin u9/A not found.\n" + REPORT, "unexpected output"),
        (REPORT.replace("Annotated 9 pin activities.\n", ""), "annotated"),
        (REPORT.replace('"internal": 4.046916e-08,', '"internal": nan,'), "JSON|number"),
        (REPORT.replace('"name": "u1"', '"name": "u2"'), "twice"),
        (REPORT.replace('  "Total"', '  "Sum"'), "Total"),
        (REPORT + "Error: 820 No clocks have been defined.\n", "JSON"),
        ("", "lacks"),
    ],
    ids=["missing section", "warning", "no annotation", "garbled number", "instance twice", "no total",
         "trailing error", "empty"],
)
def test_a_garbled_or_incomplete_report_fails(text, message):
    with pytest.raises(StaPowerError, match=message):
        parse_report(text)


def test_one_percent_limit_both_sides():
    assert Row("u1", "internal", 1.0099, 1.0).passed
    assert not Row("u1", "internal", 1.0101, 1.0).passed
    assert Row("u1", "internal", 0.9901, 1.0).passed
    assert not Row("u1", "internal", 0.9899, 1.0).passed


def test_zeros_agree_and_a_zero_against_a_figure_does_not():
    assert difference_pct(0.0, 0.0) == 0.0
    assert math.isinf(difference_pct(1e-9, 0.0))
    assert difference_pct(0.0, 1e-9) == pytest.approx(100.0)


def test_worst_in_both_orders():
    small, large = Row("u1", "internal", 1.002, 1.0), Row("u2", "switching", 1.0, 1.05)
    assert worst([small, large]) is large
    assert worst([large, small]) is large


U1_LEAKAGE = '''  "switching": 8.932393e-08,
  "leakage": 1.000000e-11,
  "total": 1.297931e-07'''
TOTAL_LEAKAGE = '''  "Total": {
    "internal": 3.048416e-07,
    "switching": 8.932393e-08,
    "leakage": 1.000000e-11,'''


@pytest.mark.parametrize(
    "old, new, message",
    [
        (U1_LEAKAGE, U1_LEAKAGE.replace('  "leakage": 1.000000e-11,\n', ""), "instance u1: no number for leakage"),
        (U1_LEAKAGE, U1_LEAKAGE.replace("1.000000e-11", "null"), "instance u1: no number for leakage"),
        (U1_LEAKAGE, U1_LEAKAGE.replace("1.000000e-11", '"1.000000e-11"'), "instance u1: no number for leakage"),
        (U1_LEAKAGE, U1_LEAKAGE.replace("1.000000e-11", "true"), "instance u1: no number for leakage"),
        (U1_LEAKAGE, U1_LEAKAGE.replace("1.000000e-11", "1.0e-11x"), "not the JSON"),
        (TOTAL_LEAKAGE, TOTAL_LEAKAGE.replace('\n    "leakage": 1.000000e-11,', ""),
         "design Total: no number for leakage"),
        (TOTAL_LEAKAGE, TOTAL_LEAKAGE.replace("1.000000e-11", "false"), "design Total: no number for leakage"),
    ],
    ids=["instance missing", "instance null", "instance string", "instance boolean", "instance garbled",
         "total missing", "total boolean"],
)
def test_a_missing_or_garbled_leakage_fails(old, new, message):
    assert REPORT.count(old) == 1 and new != old
    with pytest.raises(StaPowerError, match=message):
        parse_report(REPORT.replace(old, new))


# leakage of tens of pW, as the library with leakage gives
LEAKY = (REPORT.replace(U1_LEAKAGE, U1_LEAKAGE.replace("1.000000e-11", "4.600000e-11"))
         .replace('  "leakage": 0.000000e+00,', '  "leakage": 9.100000e-11,')
         .replace('"leakage": 1.000000e-11,', '"leakage": 1.370000e-10,'))


@pytest.mark.parametrize("factor, passed", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["own 0.99 % above", "own 1.01 % above", "own 0.99 % below", "own 1.01 % below"])
@pytest.mark.parametrize("name", ["u1", "u2", "design"])
def test_leakage_within_one_percent(name, factor, passed):
    found = parse_report(LEAKY)
    assert found.instances["u1"]["leakage"] == 4.6e-11
    assert found.instances["u2"]["leakage"] == 9.1e-11
    assert found.design["leakage"] == 1.37e-10
    own = SimpleNamespace(
        instances={key: dict(figures) for key, figures in found.instances.items()}, total=dict(found.design)
    )
    figures = own.total if name == "design" else own.instances[name]
    figures["leakage"] *= factor
    rows = compare(own, found, ["u2", "u1"])
    for row in rows:
        if (row.name, row.kind) == (name, "leakage"):
            assert row.passed is passed, row
            assert row.difference_pct == pytest.approx(abs(factor - 1) * 100)
        else:
            assert row.passed, row
    assert (worst(rows).name, worst(rows).kind) == (name, "leakage")


def test_an_instance_missing_on_either_side_fails():
    found = parse_report(REPORT)
    own = SimpleNamespace(
        instances={name: dict(figures) for name, figures in found.instances.items()}, total=dict(found.design)
    )
    rows = compare(own, found, ["u2", "u1"])
    assert all(row.passed for row in rows) and len(rows) == 9
    with pytest.raises(StaPowerError, match="no power for u3"):
        compare(own, found, ["u2", "u1", "u3"])
    with pytest.raises(StaPowerError, match="netlist lacks: u1"):
        compare(own, found, ["u2"])


def test_a_missing_tool_or_script_fails(monkeypatch, tmp_path):
    with pytest.raises(StaPowerError, match="no such script"):
        sta_power.run_sta("a.lib", "a.v", "t", "a.vcd", 0.1, 10, script=tmp_path / "absent.tcl")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaPowerError, match="sta is not on PATH"):
        sta_power.run_sta("a.lib", "a.v", "t", "a.vcd", 0.1, 10)


def arguments(tmp_path, **changes):
    cases = sta_power.ROOT / "tests" / "cases" / "power"
    values = dict(
        liberty=str(sta_power.ROOT / "lib" / "trawlib_sg13g2_typ_1p20V_25C.lib"), netlist=str(cases / "one_gate.v"),
        vcd=str(cases / "one_gate.vcd"), input_transition=0.1, period=10.0, report=str(tmp_path / "power.md"),
    )
    values.update(changes)
    return SimpleNamespace(**values)


def test_one_mux_agrees_with_opensta(tmp_path, capsys):
    assert sta_power.main(arguments(tmp_path)) == 0
    assert "0 of 6 figures miss 1 %" in capsys.readouterr().out
    assert "| g | internal |" in (tmp_path / "power.md").read_text()


def test_a_doubled_density_fails_against_opensta(tmp_path, monkeypatch, capsys):
    from trawlib.power import vcd
    from trawlib.power.activity import Activity

    found = vcd.activities

    def doubled(*args, **kwargs):
        return {net: Activity(2 * activity.density, activity.duty) for net, activity in found(*args, **kwargs).items()}

    monkeypatch.setattr(vcd, "activities", doubled)
    assert sta_power.main(arguments(tmp_path)) == 1
    assert "miss" in capsys.readouterr().out


def leaky_library(tmp_path):
    """The library with its mux's leakage replaced by 45 pW of cell_leakage_power alone."""
    library = parse_file(arguments(tmp_path).liberty)
    cell = library.find("cell", "sg13g2_mux2_1")
    cell.children = [child for child in cell.children if child.name not in ("leakage_power", "cell_leakage_power")]
    cell.children.insert(1, Attribute("cell_leakage_power", "45"))
    path = tmp_path / "leaky.lib"
    write_file(library, path)
    return str(path)


def scale_own_leakage(monkeypatch, factor):
    """The own sum with every leakage figure multiplied by factor."""
    from trawlib.power import model

    found = model.power_sum

    def scaled(*args, **kwargs):
        result = found(*args, **kwargs)
        for figures in result.instances.values():
            figures["leakage"] *= factor
        result.total["leakage"] *= factor
        return result

    monkeypatch.setattr(model, "power_sum", scaled)


@pytest.mark.parametrize("factor, misses", [(1.0, 0), (1.0099, 0), (1.0101, 2), (0.9901, 0), (0.9899, 2)])
def test_leakage_against_opensta(tmp_path, monkeypatch, capsys, factor, misses):
    scale_own_leakage(monkeypatch, factor)
    assert sta_power.main(arguments(tmp_path, liberty=leaky_library(tmp_path))) == (1 if misses else 0)
    out = capsys.readouterr().out
    assert f"{misses} of 6 figures miss 1 %" in out
    rows = {tuple(line.split()[:2]): line.split() for line in out.splitlines() if line.split()[1:2] == ["leakage"]}
    assert sorted(rows) == [("design", "leakage"), ("g", "leakage")]
    for row in rows.values():
        assert float(row[5]) == pytest.approx(4.5e-11, rel=1e-5)
        assert row[-1] == ("miss" if misses else "pass")


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert sta_power.main(arguments(tmp_path, netlist=str(tmp_path / "absent.v"))) == 1
    assert "absent.v" in capsys.readouterr().err


EVERY_CELL = {"sg13g2_typ": "every_cell", "sky130hd_tt": "sky130_every_cell"}


@pytest.mark.parametrize("factor, misses", [(1.0, 0), (1.0101, 15)], ids=["as summed", "own leakage 1.01 % up"])
@pytest.mark.parametrize("config", LIBRARIES)
def test_every_cell_design_against_opensta(tmp_path, monkeypatch, capsys, config, factor, misses):
    scale_own_leakage(monkeypatch, factor)
    cases = sta_power.ROOT / "tests" / "cases" / "power"
    design, library = EVERY_CELL[config], committed(config)[0]
    vcd = tmp_path / f"{design}.vcd"
    run = trawlib("vcd", library, cases / f"{design}.v", cases / f"{design}.vec", "-o", vcd)
    assert run.returncode == 0, run.stderr
    values = arguments(tmp_path, liberty=str(library), netlist=str(cases / f"{design}.v"), vcd=str(vcd))
    assert sta_power.main(values) == (1 if misses else 0)
    out = capsys.readouterr().out
    assert f"{misses} of 45 figures miss 1 %" in out
    leakage = [line.split() for line in out.splitlines() if line.split()[1:2] == ["leakage"]]
    assert len(leakage) == 15
    for row in leakage:
        # own and OpenSTA's leakage of every instance and of the design are above zero
        assert float(row[3]) > 0 and float(row[5]) > 0, row
        assert row[-1] == ("miss" if misses else "pass"), row
