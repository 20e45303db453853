import os
import re
import shutil
import struct
import subprocess

import pytest

from conftest import LIBRARY, ROOT, committed, trawlib
from trawlib.power.activity import Activity
from trawlib.power.netlist import read_netlist
from trawlib.power.simulate import library_cells, read_vectors, simulate
from trawlib.power.vcd import VcdError, activities, read_vcd, write_vcd

CASES = ROOT / "tests" / "cases" / "power"
BAD = CASES / "bad"


def write_design(tmp_path, design, vectors, library=LIBRARY):
    netlist = read_netlist(CASES / f"{design}.v")
    table = read_vectors(CASES / f"{vectors}.vec", netlist)
    values = simulate(library_cells(library), netlist, table)
    path = tmp_path / f"{design}.vcd"
    write_vcd(path, netlist, table.times(), values, table.timescale)
    return netlist, path


def test_writer_matches_the_hand_written_vcd(tmp_path):
    _, path = write_design(tmp_path, "one_gate", "one_gate")
    assert path.read_text() == (CASES / "one_gate.vcd").read_text()


def test_command_writes_the_same_vcd_with_its_command(tmp_path):
    out = tmp_path / "out.vcd"
    run = trawlib("vcd", LIBRARY, CASES / "one_gate.v", CASES / "one_gate.vec", "-o", out)
    assert run.returncode == 0, run.stderr
    assert "3 vectors of 5 ns" in run.stdout
    comment, rest = out.read_text().split("$end\n", 1)
    assert comment.startswith("$comment\n  Written by 'trawlib vcd ")
    assert rest == (CASES / "one_gate.vcd").read_text()


def test_command_fails_on_a_missing_cell(tmp_path):
    run = trawlib("vcd", LIBRARY, BAD / "missing_cell.v", CASES / "one_gate.vec", "-o", tmp_path / "out.vcd")
    assert run.returncode == 1
    assert "missing_cell.v:7: cell sg13g2_nand2_1" in run.stderr
    assert not (tmp_path / "out.vcd").exists()


def test_one_gate_activities_by_hand():
    netlist = read_netlist(CASES / "one_gate.v")
    found = activities(read_vcd(CASES / "one_gate.vcd"), netlist)
    span = 15e-9
    expected = {
        "d[1]": Activity(1 / span, 5 / 15),
        "d[0]": Activity(1 / span, 10 / 15),
        "s": Activity(1 / span, 10 / 15),
        "y": Activity(2 / span, 10 / 15),
    }
    assert found.keys() == expected.keys()
    for net, activity in expected.items():
        assert found[net].density == pytest.approx(activity.density, rel=1e-12)
        assert found[net].duty == pytest.approx(activity.duty, rel=1e-12)


def test_activities_by_hand_from_a_late_start():
    vcd = read_vcd(CASES / "activity_case.vcd")
    assert (vcd.start, vcd.end, vcd.timescale) == (20, 120, 1e-11)
    found = activities(vcd)
    # the span is 100 units of 10 ps, 1 ns
    expected = {"d[0]": (1e9, 0.3), "d[1]": (2e9, 0.7), "s": (1e9, 0.9), "y": (2e9, 0.9)}
    assert {name: (round(a.density), round(a.duty, 12)) for name, a in found.items()} == expected


def test_instance_pins_read_without_a_netlist():
    found = activities(read_vcd(CASES / "one_gate.vcd"))
    assert found["g/X"] == found["y"]
    assert found["g/A1"] == found["d[1]"]
    assert len(found) == 8


@pytest.mark.parametrize(
    "name, message",
    [
        ("x_value.vcd", r"x_value.vcd:17: unknown value x"),
        ("garbled.vcd", r"garbled.vcd:18: cannot read 'junk'"),
        ("undeclared_code.vcd", r"undeclared_code.vcd:17: value for undeclared code '%'"),
        ("value_after_stamp.vcd", r"value_after_stamp.vcd:10: a value outside \$dumpvars"),
        ("no_newline.vcd", r"no_newline.vcd:19: the file does not end in a newline"),
        ("time_back.vcd", r"time_back.vcd:18: time 3 goes back from 5"),
        ("microseconds.vcd", r"microseconds.vcd:1: timescale unit us"),
        ("short_one.vcd", r"short_one.vcd:23: short value b1 for 2 bits"),
        ("wide_value.vcd", r"wide_value.vcd:18: value 101 is wider than the 2 bits"),
        ("no_range.vcd", r"no_range.vcd:3: vector d of width 2 has no \[MSB:LSB\] range"),
        ("integer.vcd", r"integer.vcd:4: variable type integer is not read"),
    ],
)
def test_bad_vcd_names_file_and_line(name, message):
    with pytest.raises(VcdError, match=message):
        read_vcd(BAD / name)


@pytest.mark.parametrize(
    "name, message",
    [
        ("unknown_signal.vcd", r"unknown_signal.vcd:7: ghost is not a net of one_gate"),
        ("unknown_instance.vcd", r"unknown_instance.vcd:8: h is not an instance of one_gate"),
        ("unknown_pin.vcd", r"unknown_pin.vcd:9: Q is not a connected pin of g"),
        ("pin_differs.vcd", r"pin_differs.vcd:8: pin g/A1 toggles differently from its net d\[1\]"),
        ("no_initial.vcd", r"no_initial.vcd:6: y has no value at the start"),
    ],
)
def test_vcd_against_the_netlist_names_file_and_line(name, message):
    with pytest.raises(VcdError, match=message):
        activities(read_vcd(BAD / name), read_netlist(CASES / "one_gate.v"))


def test_dump_without_span_fails():
    with pytest.raises(VcdError, match="spans no time"):
        activities(read_vcd(BAD / "no_span.vcd"))


def test_net_missing_from_the_vcd_fails():
    vcd = read_vcd(CASES / "activity_case.vcd")
    vcd.variables = [variable for variable in vcd.variables if variable.name != "s"]
    with pytest.raises(VcdError, match="without a signal: s"):
        activities(vcd, read_netlist(CASES / "one_gate.v"))


def test_writer_refuses_bad_arguments(tmp_path):
    netlist = read_netlist(CASES / "one_gate.v")
    row = {"d[1]": 0, "d[0]": 1, "s": 0, "y": 1}
    with pytest.raises(VcdError, match="one more time than vectors"):
        write_vcd(tmp_path / "a.vcd", netlist, [0, 5], [row, row], "1ns")
    with pytest.raises(VcdError, match="timescale 1us"):
        write_vcd(tmp_path / "a.vcd", netlist, [0, 5], [row], "1us")
    with pytest.raises(VcdError, match="times must be whole numbers that rise"):
        write_vcd(tmp_path / "a.vcd", netlist, [5, 5], [row], "1ns")
    with pytest.raises(VcdError, match="no 0 or 1 for y"):
        write_vcd(tmp_path / "a.vcd", netlist, [0, 5], [{**row, "y": None}], "1ns")


def sta_read(netlist, top, vcd, library=LIBRARY):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    environment = dict(os.environ, TRAWLIB_LIBERTY=str(library), TRAWLIB_NETLIST=str(netlist), TRAWLIB_TOP=top,
                       TRAWLIB_VCD=str(vcd))
    return subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(CASES / "read_vcd.tcl")],
                          env=environment, capture_output=True, text=True)


def run_sta(netlist, top, vcd, library=LIBRARY):
    """OpenSTA's reading of a VCD, parsed line by line: any line not understood fails."""
    run = sta_read(netlist, top, vcd, library)
    assert run.returncode == 0 and not run.stderr, run.stdout + run.stderr
    found = {"debug": {}, "activity": {}, "unannotated": None, "annotated": None, "counted": None, "listed": []}
    listing = False
    for line in run.stdout.splitlines():
        if match := re.fullmatch(r"read_vcd: (\S+) transitions ([0-9.]+) activity ([0-9.]+) duty ([0-9.]+)", line):
            found["debug"][match.group(1)] = (float(match.group(2)), match.group(3), match.group(4))
        elif match := re.fullmatch(r"activity (\S+) (\S+) (\S+) (\S+)", line):
            found["activity"][match.group(1)] = match.groups()[1:]
            listing = False
        elif match := re.fullmatch(r"Annotated (\d+) pin activities\.", line):
            found["annotated"] = int(match.group(1))
        elif match := re.fullmatch(r"vcd +(\d+)", line):
            found["counted"] = int(match.group(1))
        elif match := re.fullmatch(r"unannotated +(\d+)", line):
            found["unannotated"] = int(match.group(1))
        elif line == "Unannotated pins:":
            listing = True
        elif listing and (match := re.fullmatch(r" (\S+)", line)):
            found["listed"].append(match.group(1))
        else:
            pytest.fail(f"unexpected line from sta: {line!r}")
    assert None not in (found["annotated"], found["counted"], found["unannotated"]), run.stdout
    return found


def single(value):
    """A double as OpenSTA keeps an activity, in single precision."""
    return struct.unpack("f", struct.pack("f", value))[0]


def plain(name):
    return re.sub(r"\\(.)", r"\1", name)


def agree(ours, theirs, span_seconds):
    annotated = {name for name, (_, _, origin) in theirs["activity"].items() if origin == "vcd"}
    assert annotated == {plain(name) for name in ours}
    for name, activity in ours.items():
        transitions, density, duty = theirs["debug"][plain(name)]
        assert transitions == pytest.approx(activity.density * span_seconds, abs=1e-9), name
        assert density == f"{single(activity.density):.2f}", name
        assert duty == f"{single(activity.duty):.2f}", name
        assert theirs["activity"][plain(name)] == (
            f"{single(activity.density):.5e}", f"{single(activity.duty):.3f}", "vcd"), name


@pytest.mark.parametrize(
    "design, vectors, top, config",
    [("every_cell", "every_cell", "every_cell", "sg13g2_typ"),
     ("small_logic_mapped", "small_logic", "small_logic", "sg13g2_typ"),
     ("escaped", "escaped", "top$1", "sg13g2_typ"), ("one_gate", "one_gate", "one_gate", "sg13g2_typ"),
     ("sky130_every_cell", "sky130_every_cell", "sky130_every_cell", "sky130hd_tt")],
)
def test_opensta_annotates_every_pin_as_trawlib_reads_it(tmp_path, design, vectors, top, config):
    library = committed(config)[0]
    netlist, path = write_design(tmp_path, design, vectors, library)
    theirs = run_sta(CASES / f"{design}.v", top, path, library)
    pins = len(netlist.inputs) + len(netlist.outputs) + sum(
        len(instance.pins) for instance in netlist.instances)
    assert (theirs["annotated"], theirs["counted"], theirs["unannotated"], theirs["listed"]) == (pins, pins, 0, [])
    vcd = read_vcd(path)
    ours = activities(vcd)
    names = set(netlist.inputs) | set(netlist.outputs)
    names |= {f"{instance.name}/{port}" for instance in netlist.instances for port in instance.pins}
    ours = {name: activity for name, activity in ours.items() if name in names}
    agree(ours, theirs, (vcd.end - vcd.start) * vcd.timescale)
    assert activities(vcd, netlist).keys() == set(netlist.nets)


def test_opensta_takes_the_span_from_the_first_time_stamp():
    theirs = run_sta(CASES / "one_gate.v", "one_gate", CASES / "activity_case.vcd")
    assert (theirs["annotated"], theirs["unannotated"]) == (4, 4)
    assert sorted(theirs["listed"]) == ["g/A0", "g/A1", "g/S", "g/X"]
    agree(activities(read_vcd(CASES / "activity_case.vcd")), theirs, 1e-9)


def test_opensta_drops_the_first_value_outside_dumpvars():
    # the standard reading gives d[1] duty 1; OpenSTA loses its only value, which the reader refuses
    theirs = run_sta(CASES / "one_gate.v", "one_gate", BAD / "value_after_stamp.vcd")
    assert theirs["activity"]["d[1]"] == ("0.00000e+00", "0.000", "vcd")
    assert theirs["activity"]["s"] == (f"{single(1 / 15e-9):.5e}", "0.667", "vcd")


def test_opensta_drops_the_last_token_without_a_newline():
    # the span ends at #5, not #15, when the file's last token #15 has no newline after it
    theirs = run_sta(CASES / "one_gate.v", "one_gate", BAD / "no_newline.vcd")
    assert theirs["activity"]["s"] == (f"{single(1 / 5e-9):.5e}", "0.000", "vcd")


def test_opensta_reads_no_microseconds():
    run = sta_read(CASES / "one_gate.v", "one_gate", BAD / "microseconds.vcd")
    assert "Error: 802" in run.stdout + run.stderr and "Unknown timescale unit" in run.stdout + run.stderr
    assert "Annotated" not in run.stdout
