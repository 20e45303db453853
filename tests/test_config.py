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
