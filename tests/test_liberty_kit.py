import os
import time
from pathlib import Path

import numpy as np
import pytest

from trawlib.liberty import parse_file, parse_text, write_text

# the kit is read where it lies, never copied here
TYPICAL = (
    Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
)


@pytest.fixture(scope="module")
def typical():
    assert TYPICAL.is_file(), f"sg13g2 typ library missing: {TYPICAL}"
    started = time.perf_counter()
    tree = parse_file(TYPICAL)
    return tree, time.perf_counter() - started


def test_contents(typical):
    library = typical[0]
    assert library.name == "library"
    assert library.args == ["sg13g2_stdcell_typ_1p20V_25C"]
    assert library.attribute("nom_voltage") == "1.2"
    assert len(library.groups("cell")) == 84
    selection = library.find("wire_load_selection", "4_metls_routing")
    assert selection.children[-1].values == ["1.27008e+06", "3.1752e+06", "500k"]
    inverter = library.find("cell", "sg13g2_inv_1")
    assert inverter.attribute("area") == "5.4432"
    pin = inverter.find("pin", "Y")
    assert pin.attribute("function") == '"!(A)"'
    cell_rise = pin.groups("timing")[0].groups("cell_rise")[0]
    values = cell_rise.table()
    assert values.shape == (7, 7)
    assert values[0, 0] == 0.0205647
    assert values[6, 6] == 2.05537
    np.testing.assert_array_equal(cell_rise.table("index_2"), [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3])


def test_round_trip(typical):
    library = typical[0]
    assert parse_text(write_text(library)) == library
