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
