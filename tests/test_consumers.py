from pathlib import Path

import pytest

from trawlib.characterize import config as config_module
from trawlib.checks import consumers
from trawlib.checks.consumers import ConsumerError, extract_sources, sta_read, yosys_abc, yosys_extract

from conftest import CORNER_LIBRARIES, LIBRARIES, LIBRARY, committed

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
MAPPING = CASES / "mapping"
SEVEN = {
    "sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_mux2_1", "sg13g2_a221oi_1", "sg13g2_nor2b_2", "sg13g2_xnor2_1",
    "sg13g2_buf_8",
}


def derived_names():
    return ["subset_nand3", "subset_inv_buf", "scaled", "set", "merged"]


def written(config, which):
    """The committed library of a config, or the one the build wrote."""
    if which == "committed":
        return committed(config)[0]
    return ROOT / config_module.load(ROOT / "configs" / f"{config}.toml").library_path()


@pytest.mark.parametrize("config", LIBRARIES)
@pytest.mark.parametrize("index", range(5), ids=derived_names())
def test_opensta_reads_each_derived_library_cleanly(derived_of, config, index):
    assert sta_read(derived_of(config)[index]) >= 1


@pytest.mark.parametrize("config", LIBRARIES)
@pytest.mark.parametrize("index", range(5), ids=derived_names())
def test_yosys_maps_its_own_functions_with_each_derived_library(derived_of, config, index):
    found = yosys_extract(derived_of(config)[index])
    # buf_8 is a wire in any design and has nothing to match
    assert committed(config)[1]["buf_8"] not in found and all(count == 1 for count in found.values())


@pytest.mark.parametrize("config", LIBRARIES + CORNER_LIBRARIES)
@pytest.mark.parametrize("which", ["committed", "built"])
def test_opensta_reads_the_written_library(config, which):
    assert sta_read(written(config, which)) == 7


@pytest.mark.parametrize("config", LIBRARIES + CORNER_LIBRARIES)
@pytest.mark.parametrize("which", ["committed", "built"])
def test_abc_reads_the_written_library(config, which):
    # a design of inverters only needs no two-input gate, so it shows that ABC reads the tables
    inverter = committed(config)[1]["inv_1"]
    assert yosys_abc(written(config, which), MAPPING / "inverters.v", "inverters") == {inverter: 3}


@pytest.mark.parametrize("config", LIBRARIES + CORNER_LIBRARIES)
@pytest.mark.parametrize("which", ["committed", "built"])
def test_abc_maps_a_small_design_with_the_seven_cell_library(config, which):
    cells = committed(config)[1]
    found = yosys_abc(written(config, which), MAPPING / "small_logic.v", "small_logic")
    assert set(found) <= set(cells.values()) and len(cells) == 7
    # the select and the exclusive-or of the design need cells beyond the inverter
    assert found.get(cells["mux2_1"], 0) + found.get(cells["xnor2_1"], 0) > 0


def test_sta_read_fails_on_a_warning(tmp_path):
    text = LIBRARY.read_text().replace('related_pin : "A";', 'related_pin : "Q";', 1)
    (tmp_path / "warning.lib").write_text(text)
    with pytest.raises(ConsumerError, match="Warning .*port Q not found"):
        sta_read(tmp_path / "warning.lib")


def test_sta_read_fails_on_a_missing_file_and_a_missing_script(tmp_path):
    with pytest.raises(OSError):
        sta_read(tmp_path / "missing.lib")
    with pytest.raises(ConsumerError, match="no such script"):
        sta_read(LIBRARY, script=tmp_path / "missing.tcl")


def test_sta_read_fails_on_an_unexpected_line(tmp_path):
    script = tmp_path / "chatty.tcl"
    script.write_text((ROOT / "sta" / "read_liberty.tcl").read_text() + 'puts "one more line"\n')
    with pytest.raises(ConsumerError, match="one more line"):
        sta_read(LIBRARY, script=script)


def test_sta_read_fails_on_a_wrong_cell_count(tmp_path):
    script = tmp_path / "short.tcl"
    script.write_text('read_liberty $::env(TRAWLIB_LIBERTY)\nputs "read 2 cells"\n')
    with pytest.raises(ConsumerError, match="7 cells expected"):
        sta_read(LIBRARY, script=script)


def test_a_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(consumers.shutil, "which", lambda name: None)
    with pytest.raises(ConsumerError, match="sta is not on PATH"):
        sta_read(LIBRARY)
    with pytest.raises(ConsumerError, match="yosys is not on PATH"):
        yosys_extract(LIBRARY)


def test_extract_sources_put_larger_functions_first():
    needles, design, expected = extract_sources(LIBRARY)
    assert expected == {name: 1 for name in SEVEN - {"sg13g2_buf_8"}}
    assert needles.index("module sg13g2_a221oi_1") < needles.index("module sg13g2_nand3_1")
    assert needles.index("module sg13g2_nand3_1") < needles.index("module sg13g2_inv_1")
    assert "assign Y = ~((A & B) & C);" in needles
    assert "assign c2_Y = ~((c2_A & c2_B) & c2_C);" in design


def test_a_sum_of_four_products_is_written_balanced_and_maps(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(
        'library (c) {\n  cell (c1) {\n'
        + "".join(f"    pin ({name}) {{ direction : input; }}\n" for name in ("A1", "A2", "B1", "B2", "C1"))
        + '    pin (Y) { direction : output; '
        'function : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)"; }\n  }\n}\n'
    )
    assert consumers.cell_functions(path)["c1"][1]["Y"] == (
        "((((~A1 & ~B1) & ~C1) | ((~A1 & ~B2) & ~C1)) | (((~A2 & ~B1) & ~C1) | ((~A2 & ~B2) & ~C1)))"
    )
    assert yosys_extract(path) == {"c1": 1}


@pytest.mark.parametrize(
    "function, message",
    [("A", "no cell with logic"), ("!(A", "c1/Y")],
    ids=["buffers only", "garbled function"],
)
def test_extract_fails_on_a_library_it_cannot_map(tmp_path, function, message):
    path = tmp_path / "case.lib"
    path.write_text(
        'library (c) {\n  cell (c1) {\n    pin (A) { direction : input; }\n'
        f'    pin (Y) {{ direction : output; function : "{function}"; }}\n  }}\n}}\n'
    )
    with pytest.raises(ConsumerError, match=message):
        yosys_extract(path)


def test_a_netlist_cell_outside_the_library_fails():
    netlist = "module top(a, y);\n  sg13g2_inv_1 _0_ (\n  );\n  nokit_and2_1 _1_ (\n  );\nendmodule\n"
    with pytest.raises(ConsumerError, match="nokit_and2_1"):
        consumers._instances(netlist, {"sg13g2_inv_1"})
    assert consumers._instances(netlist.replace("nokit_and2_1", "sg13g2_inv_1"), {"sg13g2_inv_1"}) == {
        "sg13g2_inv_1": 2
    }


def test_opensta_gets_only_the_settings_given(tmp_path, monkeypatch):
    from trawlib.checks.consumers import opensta

    script = tmp_path / "settings.tcl"
    script.write_text('puts "stale [info exists env(TRAWLIB_STALE)] given $env(TRAWLIB_GIVEN)"\n')
    monkeypatch.setenv("TRAWLIB_STALE", "1")
    assert opensta(script, {"GIVEN": "7"}, ConsumerError).strip().splitlines()[-1] == "stale 0 given 7"
    failing = tmp_path / "failing.tcl"
    failing.write_text("exit 3\n")
    with pytest.raises(ConsumerError, match="sta exited with 3"):
        opensta(failing, {}, ConsumerError)
    with pytest.raises(ConsumerError, match="no such script"):
        opensta(tmp_path / "absent.tcl", {}, ConsumerError)
