import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases" / "merge"


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_merge_refuses_headers_that_differ_in_a_default(tmp_path, order):
    # the cell of b inherits default_max_transition 1.0; under the header of a it would allow 2.5 ns
    inputs = [CASES / f"defaults_{letter}.lib" for letter in order]
    output = tmp_path / "merged.lib"
    run = subprocess.run(
        [sys.executable, "-m", "trawlib", "merge", *map(str, inputs), "-o", str(output)],
        env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), capture_output=True, text=True,
    )
    assert run.returncode == 1
    assert "default_max_transition" in run.stderr
    assert "2.5" in run.stderr and "1.0" in run.stderr
    assert not output.exists()
