import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent
GARBLED = ROOT / "tests" / "cases" / "unterminated_group.lib"


def trawlib(*args, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run(
        [sys.executable, "-m", "trawlib", *args], cwd=cwd, env=environment, capture_output=True, text=True
    )


def test_read_of_a_garbled_file_names_file_line_and_column():
    result = trawlib("read", str(GARBLED))
    assert result.returncode == 1
    assert f"{GARBLED}:" in result.stderr
    line, column = result.stderr.split(f"{GARBLED}:")[1].split(":")[:2]
    assert line.isdigit() and column.isdigit()


def test_build_from_a_garbled_kit_file_writes_nothing(tmp_path):
    config = (ROOT / "configs" / "sg13g2_typ.toml").read_text()
    kit_line = next(line for line in config.splitlines() if line.startswith("liberty = "))
    config = config.replace(kit_line, f'liberty = "{GARBLED}"')
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "garbled.toml").write_text(config)
    result = trawlib("build", "configs/garbled.toml", cwd=tmp_path)
    assert result.returncode == 1
    assert f"{GARBLED}:" in result.stderr
    assert not (tmp_path / "build").exists()


def test_build_without_raw_measurements_fails(tmp_path):
    (tmp_path / "configs").mkdir()
    (tmp_path / "configs" / "typ.toml").write_text((ROOT / "configs" / "sg13g2_typ.toml").read_text())
    result = trawlib("build", "configs/typ.toml", cwd=tmp_path)
    assert result.returncode == 1
    assert "no raw measurements" in result.stderr
    assert not (tmp_path / "build" / "lib").exists()


def test_unknown_cell_is_refused():
    result = trawlib("characterize", "configs/sg13g2_typ.toml", "--cells", "nokit_inv_1")
    assert result.returncode == 1
    assert "nokit_inv_1" in result.stderr
