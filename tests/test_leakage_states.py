import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

DIODE = r"""
import json, sys
from trawlib.spice.session import Session

deck = "* reverse biased diode\nvr n 0 -1\nd1 n 0 dm\n.model dm d is=1e-14\n.options gmin=1e-12\n.end\n"
session = Session(sys.argv[1], "diode.sp", deck, "", {})
currents = []
for options in ("gmin=1e-18", "gmin=1e-12"):
    currents.append(session.operating_point(["vr"])[0]["vr"])
    session.options(options)
currents.append(session.operating_point(["vr"])[0]["vr"])
print(json.dumps(currents))
"""

STATES = r"""
import json, sys
from pathlib import Path
from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit
from trawlib.characterize.worker import CellSimulator
from trawlib.spice.ngspice import NgspiceError

config = config_module.load("configs/sg13g2_typ.toml")
config.run_dir = lambda cell: Path(sys.argv[1])
simulator = CellSimulator(config, Kit(config).cell("sg13g2_inv_1"))
options = []
set_options = simulator.session.options
simulator.session.options = lambda text: (options.append(text), set_options(text))
result = {"states": simulator.leakage_states(), "options": list(options)}

# a function of the other sense puts every output off its rail
simulator.cell.function.evaluate = lambda state, evaluate=simulator.cell.function.evaluate: 1 - evaluate(state)
result["wrong_rail"] = simulator.leakage_states()

# an operating point that fails
def fail(*args):
    raise NgspiceError("'op': gmin stepping failed")
simulator.session.operating_point = fail
result["failed"] = simulator.leakage_states()
print(json.dumps(result))
"""


def run_script(script, tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run([sys.executable, "-c", script, str(tmp_path)], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    return json.loads(run.stdout.strip().splitlines()[-1])


def test_gmin_reaches_the_operating_point_and_is_set_back(tmp_path):
    default, lowered, restored = run_script(DIODE, tmp_path)
    # 1 V across gmin: 1 pA at 1e-12 S, none to speak of at 1e-18 S, beside the 0.01 pA of the junction
    assert default == pytest.approx(-1.01e-12, rel=1e-3)
    assert lowered == pytest.approx(-1.0e-14, rel=1e-3)
    assert restored == default


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return run_script(STATES, tmp_path_factory.mktemp("inv"))


def test_every_source_of_a_state_delivers_its_share(inverter):
    leakage = inverter["states"]
    assert leakage["gmin"] == 1e-18
    assert leakage["input_sources"] == {"A": "vin_a"}
    assert leakage["supply_sources"] == {"VDD": "vvdd", "VSS": "vvss"}
    low, high = leakage["states"]
    assert (low["when"], high["when"]) == ("!A", "A")
    assert low["status"] == high["status"] == "ok"

    # level times current of each source: VDD at 1.2 V and A at 1.2 V when high, VSS and a low A at 0 V deliver
    # none; the power is read against the 1.2 V top, where only the sources at 0 V count
    for state, input_volts in ((low, 0.0), (high, 1.2)):
        currents = state["currents_a"]
        delivered = 1.2 * currents["vvdd"] + input_volts * currents["vin_a"]
        returned = -1.2 * currents["vvss"] - (1.2 if input_volts == 0.0 else 0.0) * currents["vin_a"]
        assert state["power_w"] == pytest.approx(returned, rel=1e-12)
        assert state["power_w"] == pytest.approx(delivered, rel=1e-5)
        assert sum(currents.values()) == pytest.approx(0.0, abs=1e-6 * currents["vvdd"])

    # the gate share of A high is a quarter of the state, as the design measured (45.0 pA and 20.4 pA)
    assert high["currents_a"]["vvdd"] == pytest.approx(45.0e-12, rel=0.01)
    assert high["currents_a"]["vin_a"] == pytest.approx(20.4e-12, rel=0.01)
    assert high["power_w"] == pytest.approx(78.5e-12, rel=0.01)
    assert low["power_w"] == pytest.approx(37.5e-12, rel=0.01)
    assert high["output_v"] == pytest.approx(0.0, abs=1e-3) and low["output_v"] == pytest.approx(1.2, abs=1e-3)


def test_transient_options_are_set_again_after_the_states(inverter):
    assert inverter["options"] == ["gmin=1e-18 reltol=0.0001", "gmin=1e-12 reltol=0.0001"]


def test_output_off_its_rail_fails_the_state(inverter):
    for state in inverter["wrong_rail"]["states"]:
        assert state["status"] == "failed"
        assert "not at the" in state["reason"] and "rail of the function" in state["reason"]


def test_operating_point_that_fails_gives_no_value(inverter):
    for state in inverter["failed"]["states"]:
        assert state["status"] == "failed"
        assert state["reason"] == "the operating point did not converge: 'op': gmin stepping failed"
        assert "power_w" not in state
