"""OpenSTA's average power of a chain over its vectors, as an energy over the sequence."""

from dataclasses import dataclass
from pathlib import Path

from trawlib.checks.sta_power import StaPowerError, run_sta
from trawlib.power.simulate import Simulator
from trawlib.power.vcd import write_vcd

from .chains import netlist, verilog_text
from .events import FEMTO, RAMP_SLEW

# the VCD counts in ps so that a spacing in ns with up to three decimals is a whole number
TIMESCALE = "1ps"
PER_NS = 1000


@dataclass
class StaEnergy:
    chain: str
    # OpenSTA's design figures in W
    design: dict
    duration_ns: float
    annotated: int

    @property
    def energy_fj(self):
        return self.design["total"] * self.duration_ns * 1e-9 / FEMTO


def vcd_times(count, spacing_ns):
    step = spacing_ns * PER_NS
    if abs(step - round(step)) > 1e-9 or round(step) < 1:
        raise StaPowerError(f"a spacing of {spacing_ns:g} ns is not a whole number of ps")
    return [index * round(step) for index in range(count + 1)]


def write_chain(chain, vectors, cells, config, folder):
    """The chain's Verilog and the VCD of its vectors from the zero-delay simulation."""
    study = config.section("study")
    description = netlist(chain, cells)
    simulator = Simulator(cells, description)
    values = [simulator.settle(row) for row in vectors.states()]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog_path = folder / f"{chain.name}.v"
    vcd_path = folder / f"{chain.name}.vcd"
    verilog_path.write_text(verilog_text(description))
    write_vcd(vcd_path, description, vcd_times(len(values), float(study["spacing_ns"])), values, TIMESCALE,
              comment=f"Vectors of {chain.name} from trawlib's zero-delay simulation.")
    return verilog_path, vcd_path, len(values)


def sta_energy(liberty, chain, vectors, cells, config, folder):
    """OpenSTA's report_power of the chain with read_vcd, times the length of the sequence."""
    study = config.section("study")
    verilog_path, vcd_path, count = write_chain(chain, vectors, cells, config, folder)
    spacing = float(study["spacing_ns"])
    report = run_sta(liberty, verilog_path, chain.name, vcd_path, RAMP_SLEW * float(study["ramp_ns"]), spacing,
                     load_ff=float(study["last_load_ff"]))
    description = netlist(chain, cells)
    missing = [instance.name for instance in description.instances if instance.name not in report.instances]
    if missing:
        raise StaPowerError(f"{chain.name}: OpenSTA reports no power for {', '.join(missing)}")
    # read_vcd annotates every port and every instance pin
    pins = len(description.inputs) + len(description.outputs)
    pins += sum(len(instance.pins) for instance in description.instances)
    if report.annotated != pins:
        raise StaPowerError(f"{chain.name}: OpenSTA annotated {report.annotated} pin activities, not {pins}")
    return StaEnergy(chain.name, report.design, count * spacing, report.annotated)
