import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from trawlib.characterize import config as config_module
from trawlib.checks.consumers import sta_read, yosys_abc
from trawlib.liberty import parse_file, unquote

ROOT = Path(__file__).parent.parent
CONFIG = config_module.load(ROOT / "configs" / "sg13g2_typ.toml")
LIBRARY = ROOT / "lib" / CONFIG.library_path().name
MANUAL = ROOT / "doc" / "liberty.rst"
MERGED = Path("build") / "swap" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def recipe():
    """The shell block of the manual's cell swap, as written there."""
    text = MANUAL.read_text()
    section = text[text.index("Cell swap\n~~~~~~~~~"):]
    block = re.search(r"\.\. code-block:: sh\n\n((?:    .*\n|\n)+)", section)
    assert block, f"{MANUAL}: the cell swap has no shell block"
    return "\n".join(line[4:] for line in block.group(1).splitlines())


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    folder = tmp_path_factory.mktemp("swap")
    (folder / "lib").symlink_to(ROOT / "lib")

    # trawlib on PATH runs the sources of this tree
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    shim = bin_folder / "trawlib"
    shim.write_text(f'#!/bin/sh\nPYTHONPATH={ROOT / "src"} exec {sys.executable} -m trawlib "$@"\n')
    shim.chmod(0o755)

    environment = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    run = subprocess.run(["bash", "-e", "-c", recipe()], cwd=folder, env=environment, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / MERGED


def names(library):
    return [unquote(cell.args[0]) for cell in library.groups("cell")]


def test_recipe_replaces_the_seven_cells_in_the_kit_library(swapped):
    merged, ours, kit = parse_file(swapped), parse_file(LIBRARY), parse_file(CONFIG.kit_file("liberty"))
    assert sorted(names(merged)) == sorted(names(kit))
    assert len(names(merged)) == 84
    for name in names(merged):
        source = ours if name in CONFIG.cells else kit
        assert merged.find("cell", name) == source.find("cell", name), name
    for name in CONFIG.cells:
        assert merged.find("cell", name).attribute("cell_footprint") == kit.find("cell", name).attribute(
            "cell_footprint")
    assert merged.args == kit.args
    assert merged.attribute("default_operating_conditions") == kit.attribute("default_operating_conditions")
    assert len(merged.groups("wire_load")) == len(kit.groups("wire_load")) > 0


def test_opensta_reads_the_swapped_library_with_no_warning(swapped):
    assert sta_read(swapped) == 84


def test_yosys_maps_the_small_design_with_the_swapped_library(swapped):
    found = yosys_abc(swapped, ROOT / "tests" / "cases" / "mapping" / "small_logic.v", "small_logic")
    assert set(found) <= set(names(parse_file(swapped)))
    assert set(found) & set(CONFIG.cells), found
