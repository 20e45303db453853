import os
import subprocess
import sys
from pathlib import Path

import pytest

from trawlib.characterize import config as config_module

ROOT = Path(__file__).parent.parent
LIBRARY = ROOT / "lib" / "trawlib_sg13g2_typ_1p20V_25C.lib"
# the configs whose seven-cell library is committed in lib/, as the Makefile names them
LIBRARIES = ("sg13g2_typ", "sky130hd_tt")
# the further corners of sg13g2, whose written libraries the consumers read too
CORNER_LIBRARIES = ("sg13g2_slow", "sg13g2_fast")


# the committed typical library and its config, where a test module does not name its own
@pytest.fixture(scope="module")
def cells():
    from trawlib.power.simulate import library_cells

    return library_cells(LIBRARY)


@pytest.fixture(scope="module")
def config():
    return config_module.load(ROOT / "configs" / "sg13g2_typ.toml")


def committed(name):
    """The committed library of a config, and its cells by their name less the kit's prefix."""
    config = config_module.load(ROOT / "configs" / f"{name}.toml")
    return ROOT / "lib" / f"{config.data['library']}.lib", {config.short_name(cell): cell for cell in config.cells}


def trawlib(*args, cwd=ROOT):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run(
        [sys.executable, "-m", "trawlib", *map(str, args)], cwd=cwd, env=environment, capture_output=True, text=True
    )


def run_script(script, *args, timeout=300):
    """Run a Python script in a process of its own (one libngspice load a process) and return its last line."""
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join([str(ROOT / "src"), str(ROOT / "tests")]))
    run = subprocess.run(
        [sys.executable, "-c", script, *map(str, args)], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=timeout,
    )
    assert run.returncode == 0, run.stderr[-3000:]
    return run.stdout.strip().splitlines()[-1]


def write_cases(folder, name="sg13g2_typ"):
    """Derived libraries written by each command from the committed library of a config."""
    library, cells = committed(name)
    commands = {
        "subset_nand3.lib": ["subset", library, "--cell", cells["nand3_1"]],
        "subset_inv_buf.lib": ["subset", library, "--cell", cells["inv_1"], cells["buf_8"]],
        "scaled.lib": ["scale", library, "--cell", cells["inv_1"], "--group", "internal_power", "--factor", "1.25"],
        "set.lib": ["set", library, f"cell({cells['inv_1']})/pin(A)/capacitance", "0.005"],
    }
    for name, command in commands.items():
        result = trawlib(*command, "-o", folder / name)
        assert result.returncode == 0, result.stderr
    result = trawlib("merge", folder / "subset_nand3.lib", folder / "subset_inv_buf.lib", "-o", folder / "merged.lib")
    assert result.returncode == 0, result.stderr
    return [folder / name for name in [*commands, "merged.lib"]]


@pytest.fixture(scope="session")
def derived(tmp_path_factory):
    return write_cases(tmp_path_factory.mktemp("derived"))


@pytest.fixture(scope="session")
def derived_of(tmp_path_factory, derived):
    """The derived libraries of a config, written once a session."""
    written = {LIBRARIES[0]: derived}

    def of(name):
        if name not in written:
            written[name] = write_cases(tmp_path_factory.mktemp(f"derived_{name}"), name)
        return written[name]

    return of
