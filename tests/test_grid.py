from pathlib import Path

import pytest

from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit, KitError, placeholder, scaled_loads
from trawlib.liberty import parse_file

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "grid" / "kit.lib"


class Templates:
    def __init__(self, indices, delay="delay_real", hidden="hidden_real"):
        self.templates = {"delay": delay, "power": delay, "hidden": hidden, "indices": indices}

    def section(self, name):
        assert name == "templates"
        return self.templates


def case_kit(*args, **kwargs):
    kit = Kit.__new__(Kit)
    kit.config = Templates(*args, **kwargs)
    kit.liberty_path = CASE
    kit.library = parse_file(CASE)
    return kit


@pytest.mark.parametrize("values, expected", [
    ([1, 2, 3, 4, 5, 6, 7], True),
    ([1.0, 2.0, 3.0], True),
    ([1, 2, 3.001], False),
    ([0, 1, 2], False),
    ([2, 1, 3], False),
    ([1], False),
])
def test_placeholder_index(values, expected):
    assert placeholder(values) is expected


def test_template_grid_scales_the_loads_by_the_drive():
    grid = case_kit("template").grid("case_buf_4")
    assert grid.slews == [0.02, 0.2, 2.0]
    assert grid.loads == [0.001, 0.04, 0.4]
    assert grid.hidden_slews == [0.02, 0.2, 2.0]
    assert scaled_loads([0.001, 0.01], 8) == [0.001, 0.08]


def test_placeholder_template_is_refused_as_a_grid():
    with pytest.raises(KitError, match="placeholder index_1 1 to 3"):
        case_kit("template", delay="delay_placeholder").grid("case_buf_4")
    with pytest.raises(KitError, match="hidden_placeholder has the placeholder index_1"):
        case_kit("template", hidden="hidden_placeholder").grid("case_buf_4")


def test_cell_grid_comes_from_its_own_tables_unscaled():
    grid = case_kit("cell").grid("case_buf_4")
    assert grid.slews == [0.01, 0.1, 1.5]
    assert grid.loads == [0.0005, 0.02, 0.2]
    # no input-pin power tables: hidden power takes the arcs' slews
    assert grid.hidden_slews == [0.01, 0.1, 1.5]


def test_cell_grid_takes_hidden_slews_from_input_pin_tables():
    grid = case_kit("cell").grid("case_nor2_2")
    assert (grid.slews, grid.loads) == ([0.01, 0.1, 1.5], [0.0005, 0.005, 0.05])
    assert grid.hidden_slews == [0.01, 0.05, 1.5]


def test_placeholder_in_a_cell_table_is_refused():
    with pytest.raises(KitError, match="case_inv_1 has a cell_rise table with the placeholder index_1 1 to 3"):
        case_kit("cell").grid("case_inv_1")


def test_two_grids_in_one_cell_are_refused():
    with pytest.raises(KitError, match="case_nand2_1 has 2 grids"):
        case_kit("cell").grid("case_nand2_1")


def test_garbled_or_missing_cell_fails():
    with pytest.raises(KitError, match="case_and2_1"):
        case_kit("cell").grid("case_and2_1")
    with pytest.raises(KitError, match="case_or2_1: .*no index_2"):
        case_kit("cell").grid("case_or2_1")
    with pytest.raises(KitError, match="no cell nokit_inv_1"):
        case_kit("cell").grid("nokit_inv_1")


def test_sky130_twins_start_from_their_kit_indices():
    config = config_module.load(ROOT / "configs" / "sky130hd_tt.toml")
    grid = Kit(config).grid("sky130_fd_sc_hd__inv_1")
    assert grid.slews[0] == pytest.approx(0.01) and grid.slews[-1] == pytest.approx(1.5)
    assert grid.loads[0] == pytest.approx(0.0005) and grid.loads[-1] == pytest.approx(0.181284, rel=1e-5)
    assert len(grid.slews) == len(grid.loads) == 7


def test_sg13g2_cells_start_from_the_template_scaled():
    config = config_module.load(ROOT / "configs" / "sg13g2_typ.toml")
    grid = Kit(config).grid("sg13g2_buf_8")
    assert grid.slews[0] == pytest.approx(0.0186) and grid.slews[-1] == pytest.approx(2.5074)
    assert grid.loads[0] == pytest.approx(0.001) and grid.loads[-1] == pytest.approx(2.4)
