import fnmatch
import itertools
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.characterize.kit import Kit, KitError
from trawlib.characterize.logic import Function, FunctionError
from trawlib.checks.pending import pending_keys
from trawlib.liberty import Attribute, LibertyError, parse_file, unquote
from trawlib.reporting import provenance, write_report
from trawlib.spice.deck import template
from trawlib.spice.pool import run_workers
from trawlib.spice.program import DeckError, run_operating_point

LIMIT_PCT = 2.0
# output band, share of VDD
RAIL_SHARE = 0.1

_UNIT = re.compile(r"^(1|10|100)([munpf]?)W$")
_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_LITERAL = re.compile(r"^(!?)\s*([A-Za-z_][A-Za-z0-9_]*)$")


class LeakageError(ValueError):
    pass


def power_unit(library):
    """Watts of one leakage_power_unit of the library header."""
    text = library.attribute("leakage_power_unit")
    if text is None:
        raise LeakageError("the library has no leakage_power_unit")
    match = _UNIT.match(unquote(text).strip())
    if match is None:
        raise LeakageError(f"leakage_power_unit '{unquote(text)}' is not a power unit")
    return int(match.group(1)) * _PREFIX[match.group(2)]


def input_states(inputs):
    """Levels of every input state, the first input most significant."""
    return list(itertools.product((0, 1), repeat=len(inputs)))


def state_text(inputs, levels):
    return "&".join(name if level else "!" + name for name, level in zip(inputs, levels))


def read_when(when, inputs):
    """Levels of the one full state that a when names; any other condition is an error."""
    if when is None:
        if inputs:
            raise LeakageError("a leakage_power group has no when")
        return ()
    text = unquote(when)
    levels = {}
    for literal in text.split("&"):
        match = _LITERAL.match(literal.strip())
        if match is None or match.group(2) not in inputs or match.group(2) in levels:
            raise LeakageError(f"when '{text}' is not one full state of {', '.join(inputs)}")
        levels[match.group(2)] = 0 if match.group(1) else 1
    if len(levels) != len(inputs):
        raise LeakageError(f"when '{text}' is not one full state of {', '.join(inputs)}")
    return tuple(levels[name] for name in inputs)


def _attributes(group, name):
    return [child.value for child in group.children if isinstance(child, Attribute) and child.name == name]


def _number(text, what):
    try:
        value = float(unquote(text))
    except ValueError:
        raise LeakageError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise LeakageError(f"{what} '{text}' is not a number")
    return value


def group_value(group, power_pins):
    """The value of one leakage_power group, in library units, and a check of its power pin."""
    values = _attributes(group, "value")
    if len(values) != 1:
        raise LeakageError(f"the group has {len(values)} values")
    pins = [unquote(pin) for pin in _attributes(group, "related_pg_pin")]
    if len(pins) != 1 or pins[0] not in power_pins:
        raise LeakageError(f"related_pg_pin {', '.join(pins) or 'missing'}, not one of {', '.join(power_pins)}")
    return _number(values[0], "value")


def written_states(cell, inputs, unit, power_pins):
    """Leakage of each state the cell's groups write, in watts, and every fault of the groups as (when, reason)."""
    values, problems = {}, []

    # cell total
    total = _attributes(cell, "cell_leakage_power")
    if len(total) != 1:
        problems.append(("-", f"{len(total)} cell_leakage_power attributes"))
    else:
        try:
            _number(total[0], "cell_leakage_power")
        except LeakageError as error:
            problems.append(("-", str(error)))

    # one group a state
    groups = cell.groups("leakage_power")
    if not groups:
        problems.append(("-", "no leakage_power group"))
    for group in groups:
        when = group.attribute("when")
        label = "-" if when is None else unquote(when)
        try:
            levels = read_when(when, inputs)
            value = group_value(group, power_pins)
        except LeakageError as error:
            problems.append((label, str(error)))
            continue
        if levels in values:
            problems.append((label, "state written twice"))
            continue
        values[levels] = value * unit
    return values, problems


def state_power(volts, currents):
    """Power that the sources deliver, each source's voltage times the current it drives into its pin.

    The currents sum to zero, so the voltages are taken against the highest of them: the sources at the
    top drop out. On sky130 the current from VPB is a small difference of currents in the body resistors
    at 1.8 V and reads only to about 7e-18 A, 1.4 % of the smallest state, where the pins near 0 V read it.
    """
    top = max(volts.values())
    return sum((volts[pin] - top) * currents[pin] for pin in volts)


@dataclass
class Reading:
    """The operating point of one copy: each source's voltage and delivered current, and the output."""

    levels: tuple
    volts: dict
    currents: dict
    output: float

    @property
    def power(self):
        return state_power(self.volts, self.currents)


class Bench:
    """One deck of a cell, with a copy of the cell for each input state on sources of its own."""

    def __init__(self, cell, inputs, output, ports, supplies, vdd):
        self.cell = cell
        self.inputs = list(inputs)
        self.output = output
        self.ports = list(ports)
        self.supplies = list(supplies)
        self.vdd = vdd
        self.states = input_states(self.inputs)
        pins = [supply.pin for supply in self.supplies] + self.inputs + [output]
        if sorted(pin.lower() for pin in pins) != sorted(port.lower() for port in self.ports):
            raise LeakageError(f"{cell}: ports {self.ports} are not the supplies, inputs and output {pins}")

    def sources(self, levels):
        """(pin, volts) of each source of one copy: the supplies, then the inputs."""
        return ([(supply.pin, supply.volts) for supply in self.supplies]
                + [(name, level * self.vdd) for name, level in zip(self.inputs, levels)])

    def copy_text(self, index, levels):
        lines = [f"* state {index}: {state_text(self.inputs, levels) or 'no input'}"]
        for pin, volts in self.sources(levels):
            name = f"{index}_{pin.lower()}"
            lines.append(f"vfeed{name} feed{name} 0 dc {volts:.9g}")
            lines.append(f"vmeter{name} feed{name} cell{name} dc 0")
        ports = " ".join(f"cell{index}_{port.lower()}" for port in self.ports)
        lines.append(f"xcell{index} {ports} {self.cell}")
        return "\n".join(lines)

    def text(self, fields):
        copies = "\n\n".join(self.copy_text(index, levels) for index, levels in enumerate(self.states))
        return template("leakage_check.sp").format(**fields, cell=self.cell, count=len(self.states), states=copies)

    def vectors(self, index, levels):
        """Names of the source voltages, ammeter currents and output voltage that one copy prints."""
        pins = [pin for pin, _ in self.sources(levels)]
        volts = {pin: f"v(feed{index}_{pin.lower()})" for pin in pins}
        currents = {pin: f"i(vmeter{index}_{pin.lower()})" for pin in pins}
        return volts, currents, f"v(cell{index}_{self.output.lower()})"

    def names(self):
        names = []
        for index, levels in enumerate(self.states):
            volts, currents, output = self.vectors(index, levels)
            for pin in volts:
                names += [volts[pin], currents[pin]]
            names.append(output)
        return names

    def readings(self, values):
        """A Reading a state from the printed vectors.

        An ammeter's current flows from its + node, on the source side, to its - node, on the pin,
        so a source that delivers power into the cell reads positive.
        """
        readings = []
        for index, levels in enumerate(self.states):
            volts, currents, output = self.vectors(index, levels)
            readings.append(Reading(
                levels,
                {pin: values[name] for pin, name in volts.items()},
                {pin: values[name] for pin, name in currents.items()},
                values[output],
            ))
        return readings


def simulate(config, bench, run_dir):
    """The operating point of every state of a bench by the ngspice program, a Reading a state."""
    gmin = float(config.section("leakage")["gmin"])
    if not (math.isfinite(gmin) and gmin > 0):
        raise LeakageError(f"[leakage] gmin {gmin} is not a positive conductance")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(config.spiceinit())
    deck = run_dir / "leakage_check.sp"
    fields = {**config.model_fields(), "netlist": Path(config.netlist(bench.cell)).resolve(), "gmin": f"{gmin:g}"}
    deck.write_text(bench.text(fields))
    return bench.readings(run_operating_point(deck, config.environment, bench.names()))


def difference_pct(library, simulated):
    """Difference as a share of the simulated power."""
    if library is None or simulated is None or not (math.isfinite(library) and math.isfinite(simulated)):
        return math.inf
    if simulated <= 0:
        return math.inf
    return 100.0 * abs(library - simulated) / simulated


@dataclass
class Result:
    cell: str
    state: str
    # watts
    library: float | None = None
    simulated: float | None = None
    output: float | None = None
    reason: str = ""
    listed: bool = False

    @property
    def difference(self):
        return difference_pct(self.library, self.simulated)

    @property
    def passed(self):
        return not self.reason and (self.listed or self.difference <= LIMIT_PCT)

    def fields(self):
        """Library and simulated power in pW, difference, output and verdict as text."""
        library = "-" if self.library is None else f"{self.library * 1e12:.6g}"
        simulated = "-" if self.simulated is None else f"{self.simulated * 1e12:.6g}"
        difference = "-" if math.isinf(self.difference) else f"{self.difference:.2e}"
        output = "-" if self.output is None else f"{self.output:.4g}"
        if self.listed:
            verdict = f"left out, listed as arc:{self.cell}/leakage"
        else:
            verdict = "pass" if self.passed else (f"fail: {self.reason}" if self.reason else "miss")
        return library, simulated, difference, output, verdict

    def line(self):
        library, simulated, difference, output, verdict = self.fields()
        return (f"{self.cell:<16} {self.state or 'no input':<22} library {library:>10} pW  ngspice {simulated:>10} pW  "
                f"difference {difference:>8} %  output {output:>9} V  {verdict}")


def worst(results):
    """The failed result of the largest difference, or the passed one when none failed; listed cells aside."""
    judged = [result for result in results if not result.listed]
    if not judged:
        raise LeakageError("no state was compared: every cell is listed as left out")
    return max(judged, key=lambda result: (not result.passed, result.difference))


def compare_cell(cell, inputs, function, vdd, written, problems, readings, failure=""):
    """A Result for every input state, then one for every fault of the cell's groups."""
    results = []
    for index, levels in enumerate(input_states(inputs)):
        result = Result(cell, state_text(inputs, levels), written.get(levels))
        reasons = [] if levels in written else ["no leakage_power group"]
        if readings is None:
            reasons.append(failure or "no operating point")
        else:
            reading = readings[index]
            result.simulated = reading.power
            result.output = reading.output
            if not result.simulated > 0:
                reasons.append("ngspice gives no positive leakage")
            rail = vdd if function.evaluate(dict(zip(inputs, levels))) else 0.0
            if abs(reading.output - rail) > RAIL_SHARE * vdd:
                reasons.append(f"output at {reading.output:.4g} V, not at the {rail:g} V rail of the function")
        result.reason = "; ".join(reasons)
        results.append(result)
    results += [Result(cell, label, reason=reason) for label, reason in problems]
    return results


@dataclass
class Plan:
    """One cell's bench and the states its groups write, judged once its readings are back."""

    bench: Bench
    function: Function
    written: dict
    problems: list

    def results(self, readings, failure=""):
        bench = self.bench
        return compare_cell(bench.cell, bench.inputs, self.function, bench.vdd, self.written, self.problems,
                            readings, failure)


def plan_cell(config, kit, library, unit, name, listed=False):
    """The Plan of one cell, or None and the cell's results when it has nothing to simulate.

    A cell whose leakage is left out and listed on the pending list gives one listed row, and fails if it
    carries leakage all the same.
    """
    try:
        cell = kit.cell(name)
        bench = Bench(name, cell.inputs, cell.output, cell.ports, config.supplies, config.vdd)
    except (KitError, FunctionError, LeakageError) as error:
        return None, [Result(name, "-", reason=str(error))]
    group = library.find("cell", name)
    if group is None:
        return None, [Result(name, "-", reason="cell not in the library")]
    if listed:
        if group.groups("leakage_power") or group.attribute("cell_leakage_power") is not None:
            reason = f"arc:{name}/leakage is on the pending list, but the cell has leakage"
            return None, [Result(name, "-", reason=reason)]
        return None, [Result(name, "-", listed=True)]
    power_pins = [supply.pin for supply in config.power_supplies]
    written, problems = written_states(group, cell.inputs, unit, power_pins)
    return Plan(bench, cell.function, written, problems), []


def bench_worker(job, link, slots):
    """One cell's readings, simulated in a worker of its own."""
    return simulate(*job)


def simulate_benches(config, benches, run_root, slots, target=bench_worker):
    """Readings of each bench by cell, and the reason of each cell that gave none.

    One worker a cell runs its deck in its own run folder, and at most slots run at a time.
    """
    jobs = [(bench.cell, len(bench.states), (config, bench, run_root / bench.cell)) for bench in benches]
    outcome = run_workers(jobs, slots, target,
                          expected=(DeckError, LeakageError, config_module.ConfigError, OSError))
    failures = {}
    for name, text in outcome.failures:
        # a traceback goes to stderr whole, its last line into the report
        print(f"{name}: {text}", file=sys.stderr)
        failures[name] = text.strip().splitlines()[-1]
    return outcome.results, failures


def check_cells(config, kit, library, unit, cells, listed, run_root, slots, target=bench_worker):
    """Results of every cell in the order given, the same for any slots and any order the runs end in."""
    plans, results = {}, {}
    for name in cells:
        plans[name], results[name] = plan_cell(config, kit, library, unit, name, listed[name])
    readings, failures = simulate_benches(config, [plan.bench for plan in plans.values() if plan is not None],
                                          run_root, slots, target)
    for name, plan in plans.items():
        if plan is not None:
            results[name] = plan.results(readings.get(name), failures.get(name, ""))
    return [result for name in cells for result in results[name]]


def command_text(args):
    words = ["trawlib check leakage", str(args.config)]
    if getattr(args, "cells", None):
        words.append("--cells " + " ".join(args.cells))
    if getattr(args, "library", None):
        words.append(f"--library {args.library}")
    words.append(f"-j {getattr(args, 'jobs', 1)}")
    if getattr(args, "report", None):
        words.append(f"--report {args.report}")
    return " ".join(words)


HEADINGS = ("Cell", "State", "Library (pW)", "ngspice (pW)", "Difference (%)", "Output (V)", "Verdict")


def report_text(args, config, library_path, results, closing):
    lines = [
        "# Leakage against ngspice",
        "",
        provenance(command_text(args)),
        "",
        f"Library `{library_path}`. Every input state of each cell is held by a copy of the cell in one deck, on "
        "supply and input sources of its own, and solved at the DC operating point by the ngspice program with "
        f"gmin at {config.section('leakage')['gmin']:g} S. The state's leakage is the sum over the sources of "
        "each source's voltage times the current it delivers into its pin, read from a 0 V ammeter in series, "
        "with the voltages taken against the highest so that the sources there, whose currents are the least "
        "exact, drop out of the sum. "
        f"A state passes within {LIMIT_PCT:g} % of that sum with its output within {RAIL_SHARE * 100:g} % of VDD "
        "of the rail the function gives. A state without a group, a group that does not name one full state, "
        "a repeated state and a missing cell fail.",
        "",
        "| " + " | ".join(HEADINGS) + " |",
        "|" + "---|" * len(HEADINGS),
    ]
    for result in results:
        lines.append("| " + " | ".join((result.cell, result.state or "no input") + result.fields()) + " |")
    lines += ["", closing[0].upper() + closing[1:] + "."]
    return "\n".join(lines) + "\n"


def check(args):
    started = time.perf_counter()
    config = config_module.load(args.config)

    # cells and library
    cells = getattr(args, "cells", None) or config.cells
    unknown = [cell for cell in cells if cell not in config.cells]
    if unknown:
        raise LeakageError(f"{', '.join(unknown)} not in {args.config}")
    library_path = Path(args.library) if getattr(args, "library", None) else config.library_path()
    library = parse_file(library_path)
    unit = power_unit(library)
    kit = Kit(config)

    # every cell, one worker each
    run_root = Path("build/run") / config.name / "leakage_check"
    rows = [key[len("arc:"):] for key in pending_keys(getattr(args, "pending", "signoff/pending"), LeakageError)
            if key.startswith("arc:")]
    listed = {name: any(fnmatch.fnmatchcase(f"{name}/leakage", row) for row in rows if row != "*") for name in cells}
    results = check_cells(config, kit, library, unit, cells, listed, run_root, getattr(args, "jobs", 1))
    for result in results:
        print(result.line())
    sys.stdout.flush()

    # verdict and worst state
    failed = [result for result in results if not result.passed]
    chosen = worst(results)
    figures = [] if math.isinf(chosen.difference) else [f"{chosen.difference:.2e} %"]
    difference = ", ".join(figures + ([chosen.reason] if chosen.reason else []))
    closing = (f"leakage: {len(results)} rows, {len(failed)} past the limit of {LIMIT_PCT:g} % or failed, worst "
               f"{chosen.cell} {chosen.state or 'no input'}: {difference}, "
               f"{time.perf_counter() - started:.1f} s")
    print(closing)
    if getattr(args, "report", None):
        write_report(args.report, report_text(args, config, library_path, results, closing))
        print(f"wrote {args.report}")
    return 1 if failed else 0


def main(args):
    try:
        return check(args)
    except (config_module.ConfigError, KitError, LibertyError, LeakageError, OSError) as error:
        print(f"leakage: fail: {error}")
        return 1
