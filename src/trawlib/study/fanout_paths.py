"""Two-stage paths with fanout, one for every input of every cell of a config, against ngspice.

A driver cell takes the path input as a straight ramp and drives one input of the cell on test, whose output
drives the input of a number of receivers, copies of the driver, and a wire capacitance. OpenSTA's delay from
the path input to that output is gated against ngspice's on both input edges. The energy of one cycle is
reported beside it: OpenSTA's report_power over the cycle, with the switching of the input net that a driver
would supply, against the energy that ngspice's supplies and the rising input source deliver.
"""

import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.characterize.kit import KitError
from trawlib.checks.sta_power import StaPowerError
from trawlib.checks.sta_power import run_sta as run_power
from trawlib.liberty import LibertyError, parse_file
from trawlib.power.model import PowerError, PowerLibrary
from trawlib.power.netlist import NetlistError
from trawlib.power.simulate import Simulator, library_cells
from trawlib.power.vcd import write_vcd
from trawlib.reporting import provenance, write_report
from trawlib.spice.pool import run_workers
from trawlib.spice.program import DeckError, read_measures, run_deck
from trawlib.study import chains as chains_module
from trawlib.study import timed_paths
from trawlib.study.timed_paths import EDGES, SLEW_SHARE, Row, Setting, TimedPathError

SECTION = "fanout_paths"
FEMTO = 1e-15
# the VCD of the cycle counts in ps
TIMESCALE = "1ps"


@dataclass
class FanoutRow(Row):
    """One input edge of one path at one input transition, and the path's energy of a cycle."""

    transition_ns: float = 0.0
    sta_fj: float | None = None
    spice_fj: float | None = None

    @property
    def energy_error_pct(self):
        if self.reason or self.sta_fj is None or self.spice_fj is None or not self.spice_fj > 0:
            return math.inf
        return (self.sta_fj - self.spice_fj) / self.spice_fj * 100

    def line(self):
        return f"{self.transition_ns:g} ns  " + super().line()


def fanout_chains(config, cells):
    """One path for each input of each cell of the config, in the config's order of cells and pins."""
    section = config.section(SECTION)
    driver = cells.get(section["driver"])
    if driver is None:
        raise TimedPathError(f"the driver {section['driver']} is not in the library")
    if len(driver.inputs) != 1 or len(driver.outputs) != 1:
        raise TimedPathError(f"the driver {driver.name} must have one input and one output")
    receivers = section["receivers"]
    if isinstance(receivers, bool) or not isinstance(receivers, int) or receivers < 0:
        raise TimedPathError(f"[{SECTION}] receivers must be a count, not {receivers!r}")
    chains = []
    for name in config.cells:
        cell = cells.get(name)
        if cell is None:
            raise TimedPathError(f"cell {name} of the config is not in the library")
        for pin in cell.inputs:
            stages = (chains_module.Stage(driver.name, None), chains_module.Stage(name, pin))
            chains.append(chains_module.Chain(f"{name}_{pin}", stages, fanout=((driver.name, driver.inputs[0]),) * receivers))
    return chains


def transitions(config):
    """The input transitions of the section, each a positive number of ns, none twice."""
    values = config.section(SECTION)["transitions_ns"]
    if not isinstance(values, list) or not values:
        raise TimedPathError(f"[{SECTION}] transitions_ns must be a list of transitions in ns")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise TimedPathError(f"[{SECTION}] transitions_ns holds {value!r}, not a positive number of ns")
    if len(set(values)) != len(values):
        raise TimedPathError(f"[{SECTION}] transitions_ns names a transition twice")
    return [float(value) for value in values]


def energy_measures(config):
    """ngspice measures of the charge each power supply delivers over the run, and the path source over its rise."""
    lines = [f".meas tran charge_{supply.source} integ i({supply.source}) from=0 to={{stop}}"
             for supply in config.power_supplies]
    lines.append(".meas tran charge_vpath integ i(vpath) from={rise_start} to={fall_start}")
    return "\n".join(lines)


def spice_energy(measures, config):
    """Energy in J that the power supplies deliver over the run and the path source over its rising edge."""
    energy = sum(-measures[f"charge_{supply.source}"] * supply.volts for supply in config.power_supplies)
    return energy - measures["charge_vpath"] * config.power_supplies[0].volts


def run_spice(setting, chain, timed, run_dir):
    """Delays of both input edges and the energy of the cycle."""
    config = setting.config
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(config.spiceinit())
    deck = run_dir / "path.sp"
    deck.write_text(timed_paths.deck_text(setting, chain, timed, energy_measures(config)))
    names = (*timed_paths.MEASURES, *(f"charge_{supply.source}" for supply in config.power_supplies), "charge_vpath")
    max_points = config.section("simulation")["max_time_points"]
    measures = read_measures(run_deck(deck, config.environment, max_points), names)
    delays = timed_paths.spice_delays(measures, timed, config.power_supplies[0].volts)
    return delays, spice_energy(measures, config)


def cycle_vcd(path, description, cells, timed, setting):
    """The VCD of the cycle that ngspice runs: side inputs held, the path input low, high and low again."""
    simulator = Simulator(cells, description)
    rows = []
    for level in (0, 1, 0):
        row = {net: 0 for net in description.inputs}
        row.update(timed.side)
        row[timed.input] = level
        rows.append(simulator.settle(row))
    lead = round(timed_paths.LEAD_NS * 1000)
    window = round(setting.window_ns * 1000)
    times = [0, lead, lead + window, lead + 2 * window]
    write_vcd(path, description, times, rows, TIMESCALE, comment="One cycle of the path input from trawlib.")
    return times[-1] * 1e-12


def sta_energy(setting, chain, timed, run_dir, input_capacitance_pf):
    """OpenSTA's energy of the cycle in J, with the input net's switching that its driver would supply."""
    description = chains_module.netlist(chain, setting.cells)
    verilog_path = run_dir / f"{chain.name}.v"
    vcd_path = run_dir / f"{chain.name}.vcd"
    duration_s = cycle_vcd(vcd_path, description, setting.cells, timed, setting)
    report = run_power(setting.liberty, verilog_path, chain.name, vcd_path, setting.transition_ns,
                       duration_s * 1e9, load_ff=setting.load_ff)
    missing = [instance.name for instance in description.instances if instance.name not in report.instances]
    if missing:
        raise StaPowerError(f"{chain.name}: OpenSTA reports no power for {', '.join(missing)}")
    # OpenSTA gives a net that a port drives no switching power; a cell driving it would supply C VDD^2 a cycle
    rail = setting.config.power_supplies[0].volts
    return report.design["total"] * duration_s + input_capacitance_pf * 1e-12 * rail**2


def check_path(setting, chain, run_dir, bound_pct, input_capacitance_pf):
    """Rows of both edges of one path at the setting's transition; a path that cannot run fails both."""
    started = time.perf_counter()
    rows = [FanoutRow(chain.name, len(chain.stages), edge, bound_pct=bound_pct, transition_ns=setting.transition_ns)
            for edge in EDGES]
    try:
        timed = timed_paths.sensitise(chain, setting.cells)
        for row in rows:
            row.output_edge = timed.output_edge(row.edge)
        run_dir.mkdir(parents=True, exist_ok=True)
        netlist_path = run_dir / f"{chain.name}.v"
        netlist_path.write_text(chains_module.verilog(chain, setting.cells))
        sta = timed_paths.run_sta(setting.liberty, netlist_path, chain.name, timed, setting.transition_ns,
                                  setting.load_ff * 1e-3)
        spice, spice_joules = run_spice(setting, chain, timed, run_dir)
        sta_joules = sta_energy(setting, chain, timed, run_dir, input_capacitance_pf)
    except (TimedPathError, DeckError, chains_module.ChainError, NetlistError, KitError, StaPowerError, OSError,
            config_module.ConfigError) as error:
        for row in rows:
            row.reason = str(error)
        return rows, time.perf_counter() - started
    for row in rows:
        row.sta = sta[row.edge]["max"]
        row.sta_min = sta[row.edge]["min"]
        row.spice = spice[row.edge]
        row.sta_fj = sta_joules / FEMTO
        row.spice_fj = spice_joules / FEMTO
    return rows, time.perf_counter() - started


def check_job(job, link, slots):
    """check_path in a worker of its own."""
    return check_path(*job)


def input_capacitance(liberty, driver):
    """The larger of the rise and fall capacitance of the driver's input in pF, as OpenSTA loads a net."""
    library = PowerLibrary(parse_file(liberty))
    cell = library.cell(driver)
    pins = cell.inputs()
    if len(pins) != 1:
        raise TimedPathError(f"the driver {driver} has {len(pins)} inputs in the library")
    scale = library.units.capacitance / 1e-12
    return max(pins[0].capacitance[edge] for edge in ("rise", "fall")) * scale


def _ns(value):
    return "-" if value is None else f"{value * 1e9:.6f}"


def report_text(command, rows, elapsed, config, bound_pct):
    section = config.section(SECTION)
    lines = [
        f"# Paths with fanout against ngspice, {config.name}",
        "",
        provenance(command),
        "",
        f"For each input of each cell of the config, a path from an input port through {section['driver']} to that "
        f"input, with the cell's other inputs held by `set_case_analysis` at the first state, counted from all "
        f"zeros, that lets the input move the output. The output drives the input of {section['receivers']} "
        f"{section['driver']} and {section['wire_ff']:g} fF of wire. OpenSTA 3.1.0 gives the delay from the input "
        f"port to the output at each input transition (20 % to 80 % of a straight ramp). ngspice simulates the "
        f"extracted netlists with the same ramp, rising and then falling, at a largest step of "
        f"{timed_paths.STEP_PS:g} ps. The gate compares OpenSTA's max path with ngspice and passes within "
        f"{bound_pct:g} %.",
        "",
        "The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run "
        "and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, "
        "read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD "
        "squared, which OpenSTA gives a port's net no share of.",
        "",
        "| path | transition ns | input | output | OpenSTA ns | ngspice ns | error % | result | OpenSTA fJ | ngspice fJ | energy error % |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row.reason:
            reason = " ".join(row.reason.split()).replace("|", "/")
            lines.append(f"| {row.chain} | {row.transition_ns:g} | {row.edge} | {row.output_edge or '-'} | - | - | - | "
                         f"fail: {reason} | - | - | - |")
            continue
        lines.append(
            f"| {row.chain} | {row.transition_ns:g} | {row.edge} | {row.output_edge} | {_ns(row.sta)} | "
            f"{_ns(row.spice)} | {(row.sta - row.spice) / row.spice * 100:+.3f} | {'pass' if row.passed else 'miss'} | "
            f"{row.sta_fj:.3f} | {row.spice_fj:.3f} | {row.energy_error_pct:+.2f} |"
        )
    found = timed_paths.worst(rows)
    failed = [row for row in rows if not row.passed]
    energies = [row for row in rows if row.edge == EDGES[0] and not row.reason]
    lines.append("")
    if found.reason:
        lines.append(f"The worst is {found.chain} at {found.transition_ns:g} ns with a {found.edge} at the input, "
                     f"which did not run.")
    else:
        lines.append(f"The worst is {found.chain} at {found.transition_ns:g} ns with a {found.edge} at the input, "
                     f"{found.error_pct:.3f} %.")
    if energies:
        low = min(energies, key=lambda row: row.energy_error_pct)
        high = max(energies, key=lambda row: row.energy_error_pct)
        lines.append(f"Energy errors run from {low.energy_error_pct:+.2f} % ({low.chain} at {low.transition_ns:g} ns) "
                     f"to {high.energy_error_pct:+.2f} % ({high.chain} at {high.transition_ns:g} ns).")
    lines.append(f"{len(failed)} of {len(rows)} rows fail. The {len(rows) // 2} runs took {elapsed:.1f} s.")
    return "\n".join(lines) + "\n"


def main(args):
    started = time.perf_counter()
    try:
        config = config_module.load(args.config)
        config.section(SECTION)
        liberty = Path(args.library) if getattr(args, "library", None) else config.library_path()
        cells = library_cells(liberty)
        chains = fanout_chains(config, cells)
        if args.chains:
            chains = timed_paths.choose(chains, args.chains, len(chains))
        section = config.section(SECTION)
        ports = chains_module.library_ports(config, sorted({name for chain in chains
                                                             for name in [stage.cell for stage in chain.stages]}))
        capacitance = input_capacitance(liberty, section["driver"])
        step = timed_paths.STEP_PS if getattr(args, "step", None) is None else args.step
        if not (math.isfinite(step) and step > 0):
            raise TimedPathError(f"the step must be a positive number of ps, not {step:g}")
        settings = [Setting(config, liberty, cells, ports, transition / SLEW_SHARE, float(section["wire_ff"]), step)
                    for transition in transitions(config)]
    except (TimedPathError, chains_module.ChainError, NetlistError, KitError, LibertyError, PowerError, OSError,
            KeyError, config_module.ConfigError) as error:
        print(f"paths: fail: {error}")
        return 1

    # one worker a path and transition
    bound_pct = float(section["bound_pct"])
    run_root = Path("build/run") / config.name / "fanout_paths"
    jobs = []
    for setting in settings:
        for chain in chains:
            name = f"{chain.name}@{setting.transition_ns:g}"
            jobs.append((name, 1, (setting, chain, run_root / f"{chain.name}_{setting.transition_ns:g}ns", bound_pct,
                                   capacitance)))

    def handle(name, message):
        for row in message[1][0]:
            print(row.line())
        sys.stdout.flush()

    outcome = run_workers(jobs, args.jobs, check_job, handle)
    by_name = {name: job for name, _, job in jobs}
    rows = timed_paths.gathered_rows(list(by_name), outcome, lambda name, reason: [
        FanoutRow(by_name[name][1].name, 2, edge, reason=reason, bound_pct=bound_pct,
                  transition_ns=by_name[name][0].transition_ns) for edge in EDGES])

    elapsed = time.perf_counter() - started
    found = timed_paths.worst(rows)
    failed = [row for row in rows if not row.passed]
    print(f"paths: {len(chains)} fanout paths at {len(settings)} transitions, {len(rows)} rows, {len(failed)} failed, worst {found.chain} "
          f"{found.transition_ns:g} ns {found.edge} {found.error_pct:.3f} %, limit {bound_pct:g} %, {elapsed:.1f} s")
    if args.report:
        command = " ".join(["trawlib", *getattr(args, "argv", ["check", "paths", args.config, "--fanout"])])
        write_report(args.report, report_text(command, rows, elapsed, config, bound_pct))
        print(f"wrote {args.report}")
    return 1 if failed else 0
