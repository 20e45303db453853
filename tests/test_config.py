import shutil
from pathlib import Path

import pytest

from trawlib.characterize import config

CONFIG = Path(__file__).parent.parent / "configs" / "sg13g2_typ.toml"


def variant(tmp_path, old, new):
    text = CONFIG.read_text()
    assert old in text
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_project_config_loads():
    loaded = config.load(CONFIG)
    assert loaded.name == "sg13g2_typ"
    assert loaded.vdd == 1.2
    assert loaded.raw_path("sg13g2_inv_1") == Path("build/raw/sg13g2_typ/sg13g2_inv_1.json")


def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(config.ConfigError, match="nokit"):
        config.load(variant(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"'))


def test_unknown_key_is_refused(tmp_path):
    with pytest.raises(config.ConfigError, match="unknown keys"):
        config.load(variant(tmp_path, "reltol = 1e-4", "reltol = 1e-4\nmaxord = 2"))


def test_missing_key_is_refused(tmp_path):
    with pytest.raises(config.ConfigError, match="lacks"):
        config.load(variant(tmp_path, "window_doublings = 3\n", ""))


def test_garbled_and_missing_configs_are_refused(tmp_path):
    with pytest.raises(config.ConfigError):
        config.load(variant(tmp_path, "[corner]", "[corner"))
    with pytest.raises(config.ConfigError, match="no such config"):
        config.load(tmp_path / "absent.toml")


def test_unset_environment_variable_is_named(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(config.ConfigError, match="PDK_ROOT"):
        config.load(CONFIG).kit_file("liberty")


SAMPLE = CONFIG.parent / "sg13g2_typ_sample.toml"


def test_sample_takes_its_bases_settings_and_raw_measurements():
    base, sample = config.load(CONFIG), config.load(SAMPLE)
    assert sample.cells == ["sg13g2_nor2b_2", "sg13g2_xnor2_1", "sg13g2_buf_8"]
    assert sample.library_path() != base.library_path()
    assert sample.raw_path("sg13g2_buf_8") == base.raw_path("sg13g2_buf_8")
    assert {key: value for key, value in sample.data.items() if key not in ("library", "cells")} == {
        key: value for key, value in base.data.items() if key not in ("library", "cells")
    }


def sample_variant(tmp_path, text):
    shutil.copy(CONFIG, tmp_path / "sg13g2_typ.toml")
    path = tmp_path / "sample.toml"
    path.write_text(text)
    return path


def test_sample_may_set_only_its_library_and_cells(tmp_path):
    with pytest.raises(config.ConfigError, match="only"):
        config.load(sample_variant(tmp_path, SAMPLE.read_text() + "\n[unseen]\npoints = 1\n"))
    with pytest.raises(config.ConfigError, match="lacks"):
        config.load(sample_variant(tmp_path, 'base = "sg13g2_typ.toml"\ncells = ["sg13g2_buf_8"]\n'))


def test_sample_cells_and_library_must_differ_from_its_base(tmp_path):
    text = SAMPLE.read_text()
    with pytest.raises(config.ConfigError, match="not in its base"):
        config.load(sample_variant(tmp_path, text.replace("sg13g2_buf_8", "sg13g2_nand2_1")))
    with pytest.raises(config.ConfigError, match="library of its base"):
        config.load(sample_variant(tmp_path, text.replace("typ_sample_", "typ_")))
    with pytest.raises(config.ConfigError, match="no such config"):
        config.load(sample_variant(tmp_path, text.replace('"sg13g2_typ.toml"', '"absent.toml"')))


def test_supplies_give_the_deck_sources_in_order():
    loaded = config.load(CONFIG)
    assert [(supply.pin, supply.volts, supply.power) for supply in loaded.supplies] == [
        ("VDD", 1.2, True), ("VSS", 0.0, False)]
    assert loaded.supply_lines() == "vvdd vdd 0 1.2\nvvss vss 0 0"
    assert loaded.primary_power == "VDD" and loaded.environment == {"PDK": "ihp-sg13g2"}


def test_bias_pins_are_sources_of_their_own(tmp_path):
    loaded = config.load(variant(tmp_path, 'power = ["VDD"]\nground = ["VSS"]',
                                 'power = ["VPWR", "VPB"]\nground = ["VGND", "VNB"]'))
    assert loaded.supply_lines() == "vvpwr vpwr 0 1.2\nvvpb vpb 0 1.2\nvvgnd vgnd 0 0\nvvnb vnb 0 0"
    assert [supply.source for supply in loaded.power_supplies] == ["vvpwr", "vvpb"]


def test_supplies_without_a_pin_or_with_one_twice_are_refused(tmp_path):
    with pytest.raises(config.ConfigError, match="one pin name or more"):
        config.load(variant(tmp_path, 'ground = ["VSS"]', "ground = []"))
    with pytest.raises(config.ConfigError, match="twice"):
        config.load(variant(tmp_path, 'ground = ["VSS"]', 'ground = ["vdd"]'))


def test_short_names_drop_the_shared_prefix():
    loaded = config.load(CONFIG)
    assert [loaded.short_name(cell) for cell in ("sg13g2_inv_1", "sg13g2_a221oi_1")] == ["inv_1", "a221oi_1"]


def test_grid_source_must_be_named(tmp_path):
    with pytest.raises(config.ConfigError, match="indices must be one of"):
        config.load(variant(tmp_path, 'indices = "template"', 'indices = "kit"'))
    with pytest.raises(config.ConfigError, match=r"\[templates\] lacks \['indices'\]"):
        config.load(variant(tmp_path, 'indices = "template"\n', ""))


def test_a_library_without_a_chain_study():
    loaded = config.load(CONFIG.parent / "sky130hd_tt.toml")
    assert loaded.power_supplies[1].pin == "VPB" and loaded.vdd == 1.8
    with pytest.raises(config.ConfigError, match=r"no section \[study\]"):
        loaded.section("study")


def test_paths_with_fanout_are_optional_and_checked_as_any_section(tmp_path):
    loaded = config.load(CONFIG.parent / "sky130hd_tt.toml")
    with pytest.raises(config.ConfigError, match=r"no section \[fanout_paths\]"):
        loaded.section("fanout_paths")
    section = config.load(CONFIG).section("fanout_paths")
    assert section["loads"][0] == {"receivers": 3, "wire_ff": 5.0, "transitions_ns": [0.1, 0.5]}
    assert section["pin_loaded_bound_pct"] == 20.0
    with pytest.raises(config.ConfigError, match=r"\[fanout_paths\] has unknown keys \['wires'\]"):
        config.load(variant(tmp_path, "pin_loaded_bound_pct = 20.0", "pin_loaded_bound_pct = 20.0\nwires = 2"))
    with pytest.raises(config.ConfigError, match=r"\[fanout_paths\] lacks \['bound_pct'\]"):
        config.load(variant(tmp_path, "\nbound_pct = 10.0\n", "\n"))
    with pytest.raises(config.ConfigError, match=r"\[fanout_paths\] lacks \['pin_loaded_bound_pct'\]"):
        config.load(variant(tmp_path, "\npin_loaded_bound_pct = 20.0\n", "\n"))


def test_the_old_keys_of_paths_with_fanout_are_refused(tmp_path):
    loads = ("loads = [\n  { receivers = 3, wire_ff = 5.0, transitions_ns = [0.1, 0.5] },\n"
             "  { receivers = 5, wire_ff = 0.0, transitions_ns = [0.1] },\n]\n")
    with pytest.raises(config.ConfigError, match=r"\[fanout_paths\] lacks \['loads'\]"):
        config.load(variant(tmp_path, loads, "receivers = 3\nwire_ff = 5.0\ntransitions_ns = [0.1, 0.5]\n"))
    with pytest.raises(config.ConfigError, match=r"\[fanout_paths\] has unknown keys \['receivers'\]"):
        config.load(variant(tmp_path, loads, f"{loads}receivers = 3\n"))


def test_model_file_path_is_expanded(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/case/pdk")
    fields = config.load(CONFIG.parent / "sky130hd_tt.toml").model_fields()
    assert fields["models"] == "/case/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    assert config.load(CONFIG).model_fields()["models"] == "cornerMOSlv.lib"


@pytest.mark.parametrize("name", ["sg13g2_typ", "sg13g2_slow", "sg13g2_fast", "sky130hd_tt"])
def test_sample_cells_come_last_in_their_base(name):
    # merge appends the fresh sample to the subset of the rest, which then holds the order of a whole build
    base, sample = config.load(CONFIG.parent / f"{name}.toml"), config.load(CONFIG.parent / f"{name}_sample.toml")
    assert base.cells[-len(sample.cells):] == sample.cells
