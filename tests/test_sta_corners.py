import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from conftest import trawlib
from trawlib.checks import sta_corners
from trawlib.checks.sta_corners import Corner, StaCornersError, libraries_of, misses, parse_report

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = [ROOT / "configs" / f"sg13g2_{name}.toml" for name in ("slow", "typ", "fast")]
CORNERS = ["ss", "tt", "ff"]


def _power(total):
    return (
        "{\n"
        '  "Combinational": {"internal": 1e-06, "switching": 2e-06, "leakage": 3e-09, "total": %s},\n'
        '  "Total": {"internal": 1e-06, "switching": 2e-06, "leakage": 3e-09, "total": %s}\n'
        "}" % (total, total)
    )


def output(arrivals=("3.1e-10", "2.6e-10", "2.1e-10")):
    lines = []
    for name, arrival in zip(CORNERS, arrivals):
        lines += [f"trawlib: path {name} {arrival} a[1] any", "Annotated 64 pin activities.", f"trawlib: power {name}",
                  _power("3.003e-06")]
    return "\n".join(lines) + "\n"


def test_every_corner_is_read():
    corners, annotated = parse_report(output(), CORNERS)
    assert annotated == 64
    assert [corner.name for corner in corners] == CORNERS
    assert [corner.arrival_s for corner in corners] == [3.1e-10, 2.6e-10, 2.1e-10]
    assert corners[0].start == "a[1]" and corners[0].end == "any"
    assert corners[2].power["total"] == 3.003e-06


@pytest.mark.parametrize("text, message", [
    ("Warning 1140: lib line 6, library x already exists.\n" + output(), "unexpected output"),
    (output() + "Warning: something at the end\n", "not the JSON"),
    (output().replace("trawlib: power ff\n", "trawlib: powers ff\n"), "unexpected output"),
    (output().replace("trawlib: path tt 2.6e-10 a[1] any\n", ""), "no path at corner tt"),
    (output().replace("trawlib: path ff", "trawlib: path xx"), "corner 'xx' is not expected"),
    (output().replace("2.6e-10", "nan"), "not a positive time"),
    (output().replace("2.6e-10", "0"), "not a positive time"),
    (output().replace("2.6e-10", "fast"), "not a number"),
    (output().replace('"Total"', '"Totals"', 1), "has no Total"),
    (output().replace("Annotated 64 pin activities.\n", "", 1), "annotated pin activities 2 times"),
    (output().replace("Annotated 64 pin activities.", "Annotated 63 pin activities.", 1), "one and the same count"),
    ("", "annotated pin activities 0 times"),
])
def test_a_warning_or_a_garbled_report_fails(text, message):
    with pytest.raises(StaCornersError, match=message):
        parse_report(text, CORNERS)


def test_a_power_report_missing_at_one_corner_fails():
    text = output()
    cut = text.index("trawlib: power ff")
    with pytest.raises(StaCornersError, match="no power at corner ff"):
        parse_report(text[:cut], CORNERS)


def test_configs_of_two_kits_or_a_missing_library_fail(tmp_path):
    other = tmp_path / "other.toml"
    other.write_text(CONFIGS[2].read_text().replace('kit = "ihp-sg13g2"', 'kit = "sky130hd"'))
    with pytest.raises(StaCornersError, match="more than one kit"):
        libraries_of([CONFIGS[0], CONFIGS[1], other])
    missing = tmp_path / "missing.toml"
    missing.write_text(CONFIGS[2].read_text().replace("trawlib_sg13g2_fast_1p32V_m40C", "trawlib_sg13g2_absent"))
    with pytest.raises(StaCornersError, match="no such library"):
        libraries_of([CONFIGS[0], CONFIGS[1], missing])


def test_repeated_corner_names_fail(tmp_path):
    with pytest.raises(StaCornersError, match="corner names repeat"):
        libraries_of([CONFIGS[1], CONFIGS[1], CONFIGS[2]])


def _committed_corners(tmp_path):
    """The committed libraries of the three corners under the names that their configs give."""
    pairs = []
    for config, name in zip(CONFIGS, CORNERS):
        library = next(line.split('"')[1] for line in config.read_text().splitlines() if line.startswith("library"))
        pairs.append((name, ROOT / "lib" / f"{library}.lib"))
    return pairs


def test_opensta_reads_the_committed_corners_without_a_warning(tmp_path):
    cases = ROOT / "tests" / "cases" / "power"
    pairs = _committed_corners(tmp_path)
    vcd = tmp_path / "small.vcd"
    run = trawlib("vcd", pairs[1][1], cases / "small_logic_mapped.v", cases / "small_logic.vec", "-o", vcd)
    assert run.returncode == 0, run.stderr
    corners, annotated = sta_corners.run(pairs, cases / "small_logic_mapped.v", "small_logic", vcd, 0.1, 10.0)
    assert annotated > 0
    arrivals = [corner.arrival_s for corner in corners]
    # the slow corner's path is the longest and the fast one's the shortest
    assert arrivals[0] > arrivals[1] > arrivals[2]
    # every corner's power is its own library's, which the own sum computes apart
    own = sta_corners.own_totals(pairs, cases / "small_logic_mapped.v", vcd, 0.1)
    assert misses(corners, own) == []
    assert len({round(corner.power["total"], 12) for corner in corners}) == 3


def test_one_library_read_twice_warns_and_fails(tmp_path):
    cases = ROOT / "tests" / "cases" / "power"
    typical = _committed_corners(tmp_path)[1][1]
    vcd = tmp_path / "small.vcd"
    assert trawlib("vcd", typical, cases / "small_logic_mapped.v", cases / "small_logic.vec", "-o", vcd).returncode == 0
    with pytest.raises(StaCornersError, match="already exists"):
        sta_corners.run([("ss", typical), ("tt", typical), ("ff", typical)], cases / "small_logic_mapped.v",
                        "small_logic", vcd, 0.1, 10.0)


def _corner(name, total):
    return Corner(name, 1e-10, "a", "y", {"internal": total, "switching": 1e-7, "leakage": 1e-9, "total": total})


# the difference is over OpenSTA's figure, the factor's
@pytest.mark.parametrize("factor, missed", [(1.0101, False), (1.0102, True), (0.9901, False), (0.9899, True)])
def test_power_within_one_percent_of_the_own_sum(factor, missed):
    corners = [_corner("ss", 1e-6 * factor), _corner("tt", 2e-6)]
    own = {"ss": {"internal": 1e-6, "switching": 1e-7, "leakage": 1e-9}, "tt": {"internal": 2e-6, "switching": 1e-7,
                                                                               "leakage": 1e-9}}
    assert [(name, kind) for name, kind, _ in misses(corners, own)] == ([("ss", "internal")] if missed else [])


def test_a_later_corner_reported_as_zero_misses():
    # OpenSTA 3.1.0 gives every corner after the first zero power unless the activities are read again
    corners = [_corner("ss", 1e-6), Corner("tt", 1e-10, "a", "y", dict.fromkeys(("internal", "switching", "leakage",
                                                                                    "total"), 0.0))]
    own = {name: {"internal": 1e-6, "switching": 1e-7, "leakage": 1e-9} for name in ("ss", "tt")}
    assert [(name, kind) for name, kind, _ in misses(corners, own)] == [
        ("tt", "internal"), ("tt", "switching"), ("tt", "leakage")]


def test_a_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(StaCornersError, match="sta is not on PATH"):
        sta_corners.run([("tt", tmp_path / "x.lib")], tmp_path / "x.v", "x", tmp_path / "x.vcd", 0.1, 10.0)
