import json

import pytest

from trawlib.characterize.kit import KitError, subckt_ports
from trawlib.characterize.raw import RawError, read_raw


def test_a_continued_subckt_line_gives_every_port(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* case\n.SUBCKT Case_Cell Y A\n+ B VDD\n+   VSS params: w=1u\nX0 Y A VSS VSS nmos\n.ends\n")
    assert subckt_ports(netlist, "case_cell") == ["Y", "A", "B", "VDD", "VSS"]


def test_a_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(KitError, match="no extracted netlist"):
        subckt_ports(tmp_path / "absent.spice", "case_cell")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other Y A VDD VSS\n.ends\n")
    with pytest.raises(KitError, match="no .subckt case_cell"):
        subckt_ports(netlist, "case_cell")


def test_raw_measurements_of_another_cell_or_garbled_ones_fail(tmp_path):
    path = tmp_path / "case.json"
    path.write_text(json.dumps({"cell": "case_inv_1", "config": "case", "points": [], "pins": {}}))
    assert read_raw(path, "case_inv_1", "case")["cell"] == "case_inv_1"
    with pytest.raises(RawError, match="holds case_inv_1 of case"):
        read_raw(path, "case_buf_1", "case")
    path.write_text('{"cell": "case_inv_1", "config": "case", "points": [')
    with pytest.raises(RawError):
        read_raw(path, "case_inv_1", "case")
    path.write_text(json.dumps({"cell": "case_inv_1", "config": "case"}))
    with pytest.raises(RawError, match="garbled"):
        read_raw(path, "case_inv_1", "case")
    with pytest.raises(RawError, match="no raw measurements"):
        read_raw(tmp_path / "absent.json", "case_inv_1", "case")
