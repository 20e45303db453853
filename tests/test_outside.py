import argparse
import gzip
import shutil
from pathlib import Path

import pytest

from trawlib.checks import outside
from trawlib.checks.outside import OutsideError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "configs/outside_liberty.toml"
CASES = ROOT / "tests/cases"
GOOD = CASES / "small.lib"
# refused by trawlib and OpenSTA
BOTH = CASES / "bytes/byte_before_name.lib"
# refused by trawlib, read by OpenSTA
STA_ONLY = CASES / "outside/include_file.lib"


def write_config(folder, paths, ci=None):
    lines = []
    for number, path in enumerate(paths):
        lines += [
            "[[folder]]", f'name = "kit{number}"', f'path = "{path}"', 'patterns = ["**/*.lib", "**/*.lib.gz"]', "",
        ]
    if ci is not None:
        lines += ["[ci]", "files = [" + ", ".join(f'"{file}"' for file in ci) + "]"]
    config = folder / "outside.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def kit(tmp_path, *files):
    folder = tmp_path / "kit"
    folder.mkdir()
    for file in files:
        shutil.copy(file, folder / file.name)
    return folder


def check(tmp_path, config, rows=()):
    pending = tmp_path / "pending"
    pending.write_text("miss:*  the family row is not a file\n" + "".join(f"{row}  a reason\n" for row in rows))
    report = tmp_path / "report.md"
    args = argparse.Namespace(config=str(config), jobs=2, pending=str(pending), report=str(report))
    return outside.main(args), report.read_text() if report.is_file() else ""


# the fixed CI list

def test_ci_list_round_trips():
    assert outside.round_trip_ci(CONFIG, jobs=3) == len(outside.load(CONFIG).folders)


def test_ci_list_with_a_missing_file_fails(tmp_path):
    folder = kit(tmp_path, GOOD)
    config = write_config(tmp_path, [folder], ci=[folder / "small.lib"])
    assert outside.round_trip_ci(config) == 1

    config = write_config(tmp_path, [folder], ci=[folder / "missing.lib"])
    with pytest.raises(OutsideError, match="missing.lib: listed file is missing"):
        outside.round_trip_ci(config)


def test_ci_list_needs_a_file_of_every_folder(tmp_path):
    folder = kit(tmp_path, GOOD)
    config = write_config(tmp_path, [folder, tmp_path / "other"], ci=[folder / "small.lib"])
    with pytest.raises(OutsideError, match="one file of folder kit1, it has 0"):
        outside.round_trip_ci(config)


# the check on small folders

def test_good_files_pass(tmp_path):
    folder = kit(tmp_path, GOOD)
    with gzip.open(folder / "packed.lib.gz", "wb") as stream:
        stream.write(GOOD.read_bytes())
    status, report = check(tmp_path, write_config(tmp_path, [folder]))
    assert status == 0
    assert f"| kit0 | `{folder}` | 2 | 2 | 0 | 0 | 0 |" in report
    assert "with -j 2. The check passes." in report


def test_file_refused_by_both_passes(tmp_path):
    status, report = check(tmp_path, write_config(tmp_path, [kit(tmp_path, GOOD, BOTH)]))
    assert status == 0
    assert "| 2 | 1 | 1 | 0 | 0 |" in report
    assert "| byte_before_name.lib | kit0 | byte_before_name.lib:17:1: byte 0xdd" in report


def test_file_read_by_opensta_only_needs_its_row(tmp_path, capsys):
    config = write_config(tmp_path, [kit(tmp_path, GOOD, STA_ONLY)])
    status, report = check(tmp_path, config)
    assert status == 1
    assert "list miss:outside:include_file.lib" in capsys.readouterr().out
    assert "| 2 | 1 | 0 | 0 | 1 |" in report

    status, report = check(tmp_path, config, rows=["miss:outside:include_file.lib"])
    assert status == 0
    assert "| 2 | 1 | 0 | 1 | 0 |" in report


@pytest.mark.parametrize("row", ["miss:outside:include_file.lib", "miss:outside:byte_before_name.lib"])
def test_stale_pending_row_fails(tmp_path, capsys, row):
    status, _ = check(tmp_path, write_config(tmp_path, [kit(tmp_path, GOOD, BOTH)]), rows=[row])
    assert status == 1
    assert f"pending row {row} names no file that fails: remove it" in capsys.readouterr().out


def test_absent_folder_is_reported(tmp_path, monkeypatch):
    monkeypatch.delenv("TRAWLIB_NO_KIT", raising=False)
    paths = [kit(tmp_path, GOOD), tmp_path / "gone", "$TRAWLIB_NO_KIT/lib"]
    status, report = check(tmp_path, write_config(tmp_path, paths))
    assert status == 0
    assert f"| kit1 | `{tmp_path / 'gone'}` | absent |" in report
    assert "| kit2 | `$TRAWLIB_NO_KIT/lib` | absent: '$TRAWLIB_NO_KIT/lib' names 'TRAWLIB_NO_KIT'" in report


def test_folders_without_files_fail(tmp_path, capsys):
    folder = kit(tmp_path)
    (folder / "notes.txt").write_text("no Liberty here\n")
    status, _ = check(tmp_path, write_config(tmp_path, [folder, tmp_path / "gone"]))
    assert status == 1
    assert "hold no Liberty file" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path, capsys):
    folder = kit(tmp_path, GOOD)
    (folder / "broken.lib.gz").write_bytes(b"not a gzip stream\n")
    status, report = check(tmp_path, write_config(tmp_path, [folder]))
    assert status == 1
    assert "broken.lib.gz" in capsys.readouterr().out
    assert "| 2 | 1 | 0 | 0 | 1 |" in report


@pytest.mark.parametrize(
    "text",
    [
        "[[folder]\nname = 'kit'\n",
        "[[folder]]\nname = 'kit'\npath = '/tmp'\n",
        "[[folder]]\nname = 'kit'\npath = '/tmp'\npatterns = []\n",
        "[[folder]]\nname = 'kit'\npath = '/tmp'\npatterns = ['/tmp/*.lib']\n",
        "[[folder]]\nname = 'kit'\npath = '/tmp'\npatterns = ['*.lib']\n[ci]\nfiles = '/tmp/a.lib'\n",
        "folders = []\n",
        "",
    ],
)
def test_garbled_config_fails(tmp_path, capsys, text):
    config = tmp_path / "outside.toml"
    config.write_text(text)
    assert check(tmp_path, config)[0] == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_missing_config_pending_list_or_sta_fails(tmp_path, monkeypatch, capsys):
    config = write_config(tmp_path, [kit(tmp_path, GOOD)])
    assert check(tmp_path, tmp_path / "none.toml")[0] == 1

    args = argparse.Namespace(config=str(config), jobs=1, pending=str(tmp_path / "none"), report=None)
    assert outside.main(args) == 1
    assert "no pending list" in capsys.readouterr().err

    monkeypatch.setenv("PATH", str(tmp_path))
    assert check(tmp_path, config)[0] == 1
    assert "sta is not on PATH" in capsys.readouterr().err
