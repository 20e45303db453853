import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))

# the kit files are read where they lie, never copied here
KIT_FOLDERS = [
    (PDK_ROOT / "ihp-sg13g2" / "libs.ref", "*/lib/*.lib"),
    (PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib", "*.lib"),
    (PDK_ROOT / "sky130_fd_sc_hdll", "**/*.lib"),
    (PDK_ROOT / "sky130_fd_sc_hdll", "**/*.lib.gz"),
]


def kit_files():
    files = []
    for folder, pattern in KIT_FOLDERS:
        files += sorted(folder.glob(pattern))
    return files


FILES = kit_files()


@pytest.fixture(scope="module")
def outcomes():
    """`trawlib roundtrip` on every kit file, as many at once as there are cores."""

    def run(path):
        result = subprocess.run(
            [sys.executable, "-m", "trawlib", "roundtrip", str(path)],
            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), capture_output=True, text=True,
        )
        return path, result

    with ThreadPoolExecutor(os.cpu_count() or 1) as pool:
        return dict(pool.map(run, FILES))


def test_every_kit_folder_has_liberty_files():
    for folder, pattern in KIT_FOLDERS[:3]:
        assert any(folder.glob(pattern)) or any(folder.glob(pattern + ".gz")), f"no {pattern} under {folder}"
    assert len(FILES) >= 100, f"only {len(FILES)} kit Liberty files found under {PDK_ROOT}"


@pytest.mark.parametrize("path", FILES, ids=[path.name for path in FILES])
def test_kit_file_round_trips(outcomes, path):
    result = outcomes[path]
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"{path}: round trip equal, ")
