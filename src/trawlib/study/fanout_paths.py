"""Two-stage paths with fanout, one for every input of every cell of a config and every load, against ngspice.

A driver cell takes the path input as a straight ramp and drives one input of the cell on test, whose output
drives the input of a number of receivers, copies of the driver, and a wire capacitance. OpenSTA's delay from
the path input to that output is gated against ngspice's on both input edges, and the kit's own library is
timed on the same netlist beside it. The energy of one cycle is reported too: OpenSTA's report_power over the
cycle, with the switching of the input net that a driver would supply, against the energy that ngspice's
supplies and the rising input source deliver.

The chains of a list, whose every net drives receivers and a wire, are gated the same way without the energy.
"""

import math
import re
import sys
import time
import tomllib
from dataclasses import asdict, dataclass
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
# the chains with fanout on every net, shared by every corner
CHAINS = Path("study") / "fanout_chains.toml"
CHAIN_KEYS = {
    "name": str, "cell": str, "pin": str, "stages": int, "held": dict, "receiver": str, "receiver_pin": str,
    "receiver_held": dict, "receivers": int, "wire_ff": float,
}
KINDS = {str: "a string", int: "an integer", dict: "a table", float: "a number"}
LOAD_KEYS = ("receivers", "wire_ff", "transitions_ns")
CHAIN_STEP_PS = 1.0
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
FEMTO = 1e-15
# the VCD of the cycle counts in ps
TIMESCALE = "1ps"


@dataclass
class FanoutRow(Row):
    """One input edge of one path at one input transition, and the path's energy of a cycle."""

    transition_ns: float = 0.0
    sta_fj: float | None = None
    spice_fj: float | None = None
    # OpenSTA on the kit's own library of the corner
    kit: float | None = None

    @property
    def kit_error_pct(self):
        if self.reason or self.kit is None or self.spice is None or not self.spice > 0:
            return math.inf
        return (self.kit - self.spice) / self.spice * 100

    @property
    def energy_error_pct(self):
        if self.reason or self.sta_fj is None or self.spice_fj is None or not self.spice_fj > 0:
            return math.inf
        return (self.sta_fj - self.spice_fj) / self.spice_fj * 100

    def line(self):
        return f"{self.transition_ns:g} ns  " + super().line()


def _driver(config, cells):
    section = config.section(SECTION)
    driver = cells.get(section["driver"])
    if driver is None:
        raise TimedPathError(f"the driver {section['driver']} is not in the library")
    if len(driver.inputs) != 1 or len(driver.outputs) != 1:
        raise TimedPathError(f"the driver {driver.name} must have one input and one output")
    return driver


@dataclass(frozen=True)
class Load:
    """What the output of the cell on test drives, and the input transitions it is timed at."""

    receivers: int
    wire_ff: float
    transitions: tuple

    @property
    def suffix(self):
        wire = f"_{self.wire_ff:g}fF".replace(".", "p") if self.wire_ff else ""
        return f"into_{self.receivers}{wire}"


def loads(config):
    """The loads of the section, each a count of receivers, a wire and its input transitions, none twice."""
    entries = config.section(SECTION)["loads"]
    if not isinstance(entries, list) or not entries:
        raise TimedPathError(f"[{SECTION}] loads must be a list of tables")
    found = []
    for index, entry in enumerate(entries):
        where = f"[{SECTION}] load {index}"
        if not isinstance(entry, dict) or sorted(entry) != sorted(LOAD_KEYS):
            raise TimedPathError(f"{where} must be a table of {', '.join(LOAD_KEYS)}")
        receivers = entry["receivers"]
        if not _typed(receivers, int) or receivers < 0:
            raise TimedPathError(f"{where}: receivers must be a count, not {receivers!r}")
        wire = entry["wire_ff"]
        if not _typed(wire, float) or wire < 0:
            raise TimedPathError(f"{where}: wire_ff must be a capacitance in fF, not {wire!r}")
        load = Load(receivers, float(wire), tuple(_transitions(entry["transitions_ns"], f"{where}:")))
        if not NAME.fullmatch(load.suffix):
            raise TimedPathError(f"{where}: wire_ff = {wire!r} gives no name for its paths")
        if any(load.suffix == other.suffix for other in found):
            raise TimedPathError(f"{where} gives its paths the names of another load's")
        found.append(load)
    return found


def fanout_chains(config, cells):
    """One path for each input of each cell of the config and each load, in the config's order of loads, cells
    and pins, with its load."""
    driver = _driver(config, cells)
    paths = []
    for load in loads(config):
        for name in config.cells:
            cell = cells.get(name)
            if cell is None:
                raise TimedPathError(f"cell {name} of the config is not in the library")
            for pin in cell.inputs:
                stages = (chains_module.Stage(driver.name, None), chains_module.Stage(name, pin))
                chain = chains_module.Chain(f"{name}_{pin}_{load.suffix}", stages,
                                            fanout=((driver.name, driver.inputs[0]),) * load.receivers)
                paths.append((chain, load))
    return paths


def side_pins(chain, cells):
    """The input pins that each net of the path drives besides the path's own, by net.

    The path's nets are its input and each stage's output, and its own pins are the input of each stage that
    the path runs through.
    """
    description = chains_module.netlist(chain, cells)
    first = cells[chain.stages[0].cell].inputs[0]
    own = {(chain.instance(k), first if k == 0 else stage.driven) for k, stage in enumerate(chain.stages)}
    counts = {chain.primary_input(0, first): 0}
    counts.update((chain.output_net(k), 0) for k in range(len(chain.stages)))
    for instance in description.instances:
        for pin in cells[instance.cell].inputs:
            net = instance.pins[pin]
            if net in counts and (instance.name, pin) not in own:
                counts[net] += 1
    return counts


def bounds(section):
    """The section's bound and pin-loaded bound in %; the wider one lies between the bound and twice it."""
    found = []
    for key in ("bound_pct", "pin_loaded_bound_pct"):
        value = section[key]
        if not _typed(value, float) or value <= 0:
            raise TimedPathError(f"[{SECTION}] {key} must be a positive number of %, not {value!r}")
        found.append(float(value))
    if not found[0] <= found[1] <= 2 * found[0]:
        raise TimedPathError(f"[{SECTION}] pin_loaded_bound_pct = {found[1]:g} must lie between bound_pct = "
                             f"{found[0]:g} and twice it")
    return tuple(found)


def path_bound(chain, cells, section):
    """The gate's bound in % for a path: the wider one where a net of the path drives an input pin off it."""
    plain, pin_loaded = bounds(section)
    return pin_loaded if any(side_pins(chain, cells).values()) else plain


def _transitions(values, where):
    if not isinstance(values, list) or not values:
        raise TimedPathError(f"{where} transitions_ns must be a list of transitions in ns")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
            raise TimedPathError(f"{where} transitions_ns holds {value!r}, not a positive number of ns")
    if len(set(values)) != len(values):
        raise TimedPathError(f"{where} transitions_ns names a transition twice")
    return [float(value) for value in values]


def _typed(value, kind):
    if isinstance(value, bool):
        return False
    if kind is float:
        return isinstance(value, (int, float)) and math.isfinite(value)
    return isinstance(value, kind)


def _chain_entry(entry, path, index, driver, cells):
    """One [[chain]] table as a chain of the driver and its stages."""
    where = f"{path}: chain {index}"
    if not isinstance(entry, dict):
        raise chains_module.ChainError(f"{where}: a chain must be a table")
    missing = [key for key in CHAIN_KEYS if key not in entry]
    if missing:
        raise chains_module.ChainError(f"{where}: lacks {', '.join(missing)}")
    unknown = [key for key in entry if key not in CHAIN_KEYS]
    if unknown:
        raise chains_module.ChainError(f"{where}: unknown keys {', '.join(unknown)}")
    for key, kind in CHAIN_KEYS.items():
        if not _typed(entry[key], kind):
            raise chains_module.ChainError(f"{where}: {key} = {entry[key]!r} is not {KINDS[kind]}")
    if not NAME.fullmatch(entry["name"]):
        raise chains_module.ChainError(f"{where}: name {entry['name']!r} is not a name")
    where = f"{path}: {entry['name']}"
    for key in ("stages", "receivers"):
        if entry[key] < 1:
            raise chains_module.ChainError(f"{where}: {key} = {entry[key]} is not a count of one or more")
    if entry["wire_ff"] < 0:
        raise chains_module.ChainError(f"{where}: wire_ff = {entry['wire_ff']!r} is negative")

    # cells, pins and held inputs in the library
    for key, pin_key in (("cell", "pin"), ("receiver", "receiver_pin")):
        cell = cells.get(entry[key])
        if cell is None:
            raise chains_module.ChainError(f"{where}: {key} {entry[key]} is not in the library")
        if entry[pin_key] not in cell.inputs:
            raise chains_module.ChainError(f"{where}: {entry[key]} has no input {entry[pin_key]}")
    held = {}
    for key, name in (("held", entry["cell"]), ("receiver_held", entry["receiver"])):
        unknown = [pin for pin in entry[key] if pin not in cells[name].inputs]
        if unknown:
            raise chains_module.ChainError(f"{where}: {key} names {', '.join(unknown)}, not an input of {name}")
        held[key] = tuple((pin, entry[key][pin]) for pin in cells[name].inputs if pin in entry[key])

    receiver = chains_module.Receiver(entry["receiver"], entry["receiver_pin"], held["receiver_held"])
    stage = chains_module.Stage(entry["cell"], entry["pin"], held["held"], (receiver,) * entry["receivers"],
                                float(entry["wire_ff"]))
    chain = chains_module.Chain(entry["name"], (chains_module.Stage(driver.name, None), *[stage] * entry["stages"]),
                                path=str(path))
    return chains_module.check_chain(chain, cells)


def read_fanout_chains(path, config, cells):
    """The chains of the list and their input transitions, each checked against the library."""
    where = str(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except tomllib.TOMLDecodeError as error:
        raise chains_module.ChainError(f"{where}: {error}") from None
    except FileNotFoundError:
        raise chains_module.ChainError(f"{where}: no such list of chains") from None
    unknown = [key for key in data if key not in ("transitions_ns", "chain")]
    if unknown:
        raise chains_module.ChainError(f"{where}: unknown keys {', '.join(unknown)}")
    for key in ("transitions_ns", "chain"):
        if key not in data:
            raise chains_module.ChainError(f"{where}: lacks {key}")
    entries = data["chain"]
    if not isinstance(entries, list) or not entries:
        raise chains_module.ChainError(f"{where}: no chains")
    values = _transitions(data["transitions_ns"], f"{where}:")

    driver = _driver(config, cells)
    chains = [_chain_entry(entry, where, index, driver, cells) for index, entry in enumerate(entries)]
    names = [chain.name for chain in chains]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise chains_module.ChainError(f"{where}: chain {', '.join(twice)} appears twice")
    return chains, values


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


def kit_delays(setting, chain, timed, run_dir, kit_liberty):
    """OpenSTA's max delay of each input edge on the kit's own library, on the netlist that the path wrote."""
    try:
        sta = timed_paths.run_sta(kit_liberty, run_dir / f"{chain.name}.v", chain.name, timed, setting.transition_ns,
                                  setting.load_ff * 1e-3)
    except TimedPathError as error:
        raise TimedPathError(f"the kit's library {kit_liberty}: {error}") from None
    return {edge: sta[edge]["max"] for edge in EDGES}


def check_path(setting, chain, run_dir, bound_pct, input_capacitance_pf, kit_liberty):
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
        kit = kit_delays(setting, chain, timed, run_dir, kit_liberty)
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
        row.kit = kit[row.edge]
        row.sta_fj = sta_joules / FEMTO
        row.spice_fj = spice_joules / FEMTO
    return rows, time.perf_counter() - started


def check_chain(setting, chain, run_dir, bound_pct, kit_liberty):
    """Rows of both edges of one chain with fanout on every net, at the setting's transition, with the kit's
    library timed on the same netlist."""
    found, seconds = timed_paths.check_chain(setting, chain, run_dir, bound_pct)
    rows = [FanoutRow(**asdict(row), transition_ns=setting.transition_ns) for row in found]
    if any(row.reason for row in rows):
        return rows, seconds
    started = time.perf_counter()
    try:
        kit = kit_delays(setting, chain, timed_paths.sensitise(chain, setting.cells), run_dir, kit_liberty)
    except (TimedPathError, OSError) as error:
        for row in rows:
            row.reason = str(error)
        return rows, seconds + time.perf_counter() - started
    for row in rows:
        row.kit = kit[row.edge]
    return rows, seconds + time.perf_counter() - started


def check_job(job, link, slots):
    """check_path or check_chain in a worker of its own."""
    check, arguments = job
    return check(*arguments)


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


def _held_text(held):
    return " and ".join(f"{pin} {'high' if level else 'low'}" for pin, level in held) or "none"


def bounds_text(section):
    """How the gate picks the bound of a path."""
    return (f"The gate compares OpenSTA's max path with ngspice. A path passes within {section['bound_pct']:g} % "
            f"where its nets drive no input pin besides the path's own, and within "
            f"{section['pin_loaded_bound_pct']:g} % where a net of the path also drives input pins off the path "
            f"(a pin-loaded path), as the bound column says. The kit's own library of the corner is timed by "
            f"OpenSTA on the same netlist and reported beside, not gated.")


def chains_text(chains, step_ps, section):
    """The description and table of the chains with fanout on every net."""
    lines = [
        f"The chains of {CHAINS} start at an input port that drives {chains[0].stages[0].cell}, whose output drives "
        f"the first of a series of equal stages. Every stage output, the last one included, also drives its "
        f"receivers and carries its wire, and the path ends at the last stage output with no other load. OpenSTA "
        f"holds the other inputs of the stages and receivers by `set_case_analysis` and sets the wire on each net "
        f"by `set_load`. ngspice drives the same ramp through one full cycle first and takes the delays of the "
        f"second rise and fall, from the input's 50 % crossing to the output's, at a largest step of "
        f"{step_ps:g} ps. {bounds_text(section)}",
        "",
        "| chain | stage | stages | held | receiver | held | receivers a net | wire fF a net |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for chain in chains:
        stage = chain.stages[-1]
        receiver = stage.receivers[0]
        lines.append(f"| {chain.name} | {stage.cell} {stage.driven} | {len(chain.stages) - 1} | "
                     f"{_held_text(stage.held)} | {receiver.cell} {receiver.pin} | "
                     f"{_held_text(receiver.held)} | {len(stage.receivers)} | {stage.wire_ff:g} |")
    return lines


def _worst_text(found, head):
    where = f"{head} {found.chain} at {found.transition_ns:g} ns with a {found.edge} at the input"
    if found.reason:
        return f"{where}, which did not run."
    return f"{where}, {found.error_pct:.3f} % against its bound of {found.bound_pct:g} %."


def kit_text(rows, section):
    """The spread of the kit library's errors and its misses at both bounds."""
    timed = [row for row in rows if not row.reason]
    if not timed:
        return "The kit's library was not timed."
    low = min(timed, key=lambda row: row.kit_error_pct)
    high = max(timed, key=lambda row: row.kit_error_pct)
    limits = bounds(section)
    misses = [sum(abs(row.kit_error_pct) > limit for row in timed) for limit in limits]
    return (f"On the kit's library the errors run from {low.kit_error_pct:+.2f} % ({low.chain} at "
            f"{low.transition_ns:g} ns, {low.edge}) to {high.kit_error_pct:+.2f} % ({high.chain} at "
            f"{high.transition_ns:g} ns, {high.edge}), and {misses[0]} of {len(timed)} rows miss "
            f"{limits[0]:g} %, {misses[1]} miss {limits[1]:g} %.")


DELAY_HEADINGS = ("transition ns", "input", "output", "OpenSTA ns", "ngspice ns", "error %", "bound %", "result",
                  "kit ns", "kit error %")


def _delay_cells(row):
    if row.reason:
        reason = " ".join(row.reason.split()).replace("|", "/")
        return (f"| {row.chain} | {row.transition_ns:g} | {row.edge} | {row.output_edge or '-'} | - | - | - | "
                f"{row.bound_pct:g} | fail: {reason} | - | - |")
    return (f"| {row.chain} | {row.transition_ns:g} | {row.edge} | {row.output_edge} | {_ns(row.sta)} | "
            f"{_ns(row.spice)} | {(row.sta - row.spice) / row.spice * 100:+.3f} | {row.bound_pct:g} | "
            f"{'pass' if row.passed else 'miss'} | {_ns(row.kit)} | {row.kit_error_pct:+.3f} |")


def _heading(first, extra=()):
    names = (first, *DELAY_HEADINGS, *extra)
    return [f"| {' | '.join(names)} |", "|" + "---|" * len(names)]


def paths_text(rows, section, loads_):
    """The description, loads, table and worst row of the two-stage paths."""
    lines = [
        f"For each input of each cell of the config and each load below, a path from an input port through "
        f"{section['driver']} to that input, with the cell's other inputs held by `set_case_analysis` at the first "
        f"state, counted from all zeros, that lets the input move the output. The output drives the input of the "
        f"load's copies of {section['driver']} and its wire, and the path's name ends in the load. OpenSTA 3.1.0 "
        f"gives the delay from the input port to the output at each input transition of the load (20 % to 80 % of "
        f"a straight ramp). ngspice simulates the extracted netlists with the same ramp, rising and then falling, "
        f"at a largest step of {timed_paths.STEP_PS:g} ps. {bounds_text(section)}",
        "",
        "| load | receivers | wire fF | transitions ns |",
        "|---|---|---|---|",
        *[f"| {load.suffix} | {load.receivers} | {load.wire_ff:g} | {', '.join(f'{value:g}' for value in load.transitions)} |"
          for load in loads_],
        "",
        "The energy of a cycle is reported, not gated. ngspice's is what the power supplies deliver over the run "
        "and what the path input's source delivers over its rise. OpenSTA's is `report_power` over the same cycle, "
        "read from a VCD of it, plus the switching of the input net, the driver's input capacitance times VDD "
        "squared, which OpenSTA gives a port's net no share of.",
        "",
        *_heading("path", ("OpenSTA fJ", "ngspice fJ", "energy error %")),
    ]
    for row in rows:
        if row.reason:
            lines.append(_delay_cells(row) + " - | - | - |")
            continue
        lines.append(f"{_delay_cells(row)} {row.sta_fj:.3f} | {row.spice_fj:.3f} | {row.energy_error_pct:+.2f} |")
    lines += ["", _worst_text(timed_paths.worst(rows), "The worst is"), kit_text(rows, section)]
    energies = [row for row in rows if row.edge == EDGES[0] and not row.reason]
    if energies:
        low = min(energies, key=lambda row: row.energy_error_pct)
        high = max(energies, key=lambda row: row.energy_error_pct)
        lines.append(f"Energy errors run from {low.energy_error_pct:+.2f} % ({low.chain} at {low.transition_ns:g} ns) "
                     f"to {high.energy_error_pct:+.2f} % ({high.chain} at {high.transition_ns:g} ns).")
    return lines


def report_text(command, rows, elapsed, config, chain_rows=(), chains=(), chain_step_ps=CHAIN_STEP_PS):
    section = config.section(SECTION)
    lines = [f"# Paths with fanout against ngspice, {config.name}", "", provenance(command)]
    if rows:
        lines += ["", *paths_text(rows, section, loads(config))]

    # chains with fanout on every net
    if chain_rows:
        lines += ["", "## Chains with fanout on every net", "", *chains_text(chains, chain_step_ps, section), "",
                  *_heading("chain"), *[_delay_cells(row) for row in chain_rows], "",
                  _worst_text(timed_paths.worst(chain_rows), "The worst chain is"), kit_text(chain_rows, section)]

    every = [*rows, *chain_rows]
    failed = [row for row in every if not row.passed]
    lines.append(f"{len(failed)} of {len(every)} rows fail. The {len(every) // 2} runs took {elapsed:.1f} s.")
    return "\n".join(lines) + "\n"


def _chosen(paths, chains, names):
    """The named paths with their loads and the named chains, or all of both."""
    shared = sorted({path.name for path, _ in paths} & {chain.name for chain in chains})
    if shared:
        raise TimedPathError(f"{CHAINS} names a chain like a path: {', '.join(shared)}")
    if not names:
        return paths, chains
    chosen = {chain.name for chain in timed_paths.choose([*(path for path, _ in paths), *chains], names, 0)}
    return [(path, load) for path, load in paths if path.name in chosen], [chain for chain in chains
                                                                          if chain.name in chosen]


def main(args):
    started = time.perf_counter()
    try:
        config = config_module.load(args.config)
        section = config.section(SECTION)
        liberty = Path(args.library) if getattr(args, "library", None) else config.library_path()
        kit_liberty = config.kit_file("liberty")
        if not kit_liberty.is_file():
            raise TimedPathError(f"the kit's library {kit_liberty} is not a file")
        cells = library_cells(liberty)
        listed, chain_transitions = read_fanout_chains(CHAINS, config, cells)
        paths, chains = _chosen(fanout_chains(config, cells), listed, args.chains)
        ports = chains_module.library_ports(config, sorted({name for chain in [*(path for path, _ in paths), *chains]
                                                             for name in chain.cells()}))
        capacitance = input_capacitance(liberty, section["driver"])
        given = getattr(args, "step", None)
        step = timed_paths.STEP_PS if given is None else given
        chain_step = CHAIN_STEP_PS if given is None else given
        if not (math.isfinite(step) and step > 0):
            raise TimedPathError(f"the step must be a positive number of ps, not {step:g}")
        path_bounds = {chain.name: path_bound(chain, cells, section)
                       for chain in [*(path for path, _ in paths), *chains]}
        chain_settings = [Setting(config, liberty, cells, ports, transition / SLEW_SHARE, 0.0, chain_step,
                                  leading_cycles=1) for transition in chain_transitions]
    except (TimedPathError, chains_module.ChainError, NetlistError, KitError, LibertyError, PowerError, OSError,
            KeyError, config_module.ConfigError) as error:
        print(f"paths: fail: {error}")
        return 1

    # one worker a path or chain and transition
    run_root = Path("build/run") / config.name / "fanout_paths"
    jobs = []
    for path, load in paths:
        for transition in load.transitions:
            setting = Setting(config, liberty, cells, ports, transition / SLEW_SHARE, load.wire_ff, step)
            run_dir = run_root / f"{path.name}_{setting.transition_ns:g}ns"
            jobs.append((f"{path.name}@{setting.transition_ns:g}", 1,
                         (check_path, (setting, path, run_dir, path_bounds[path.name], capacitance, kit_liberty))))
    for setting in chain_settings:
        for chain in chains:
            run_dir = run_root / f"{chain.name}_{setting.transition_ns:g}ns"
            jobs.append((f"{chain.name}@{setting.transition_ns:g}", 1,
                         (check_chain, (setting, chain, run_dir, path_bounds[chain.name], kit_liberty))))

    def handle(name, message):
        for row in message[1][0]:
            print(row.line())
        sys.stdout.flush()

    outcome = run_workers(jobs, args.jobs, check_job, handle)
    by_name = {name: job[1] for name, _, job in jobs}
    every = timed_paths.gathered_rows(list(by_name), outcome, lambda name, reason: [
        FanoutRow(by_name[name][1].name, len(by_name[name][1].stages), edge, reason=reason,
                  bound_pct=path_bounds[by_name[name][1].name], transition_ns=by_name[name][0].transition_ns)
        for edge in EDGES])
    chain_names = {chain.name for chain in chains}
    rows = [row for row in every if row.chain not in chain_names]
    chain_rows = [row for row in every if row.chain in chain_names]

    elapsed = time.perf_counter() - started
    found = timed_paths.worst(every)
    failed = [row for row in every if not row.passed]
    print(f"paths: {len(paths)} fanout paths, {len(chains)} chains at {len(chain_settings)} transitions, "
          f"{len(every)} rows, {len(failed)} failed, worst {found.chain} {found.transition_ns:g} ns {found.edge} "
          f"{found.error_pct:.3f} % against {found.bound_pct:g} %, {elapsed:.1f} s")
    if args.report:
        command = " ".join(["trawlib", *getattr(args, "argv", ["check", "paths", args.config, "--fanout"])])
        write_report(args.report, report_text(command, rows, elapsed, config, chain_rows, chains, chain_step))
        print(f"wrote {args.report}")
    return 1 if failed else 0
