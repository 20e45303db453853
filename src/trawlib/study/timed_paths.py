import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from trawlib.characterize import config as config_module
from trawlib.characterize.kit import KitError
from trawlib.characterize.logic import side_states
from trawlib.checks.consumers import opensta
from trawlib.liberty import LibertyError
from trawlib.power.netlist import NetlistError
from trawlib.power.simulate import library_cells
from trawlib.reporting import provenance, write_report
from trawlib.spice.deck import dc_source, integration_options, pwl_source, seconds, template, toggle_pairs
from trawlib.spice.pool import run_workers
from trawlib.spice.program import DeckError, read_measures, run_deck
from trawlib.study import chains as chains_module

ROOT = Path(__file__).resolve().parents[3]
SCRIPT = ROOT / "sta" / "path_delay.tcl"
EDGES = ("rise", "fall")
# slew over the full ramp
SLEW_SHARE = 0.6
STEP_PS = 5.0
LEAD_NS = 0.2
# input edge to the next and to the end; the output must settle within it
WINDOW_NS = 3.0
# run past the last level, which ngspice cannot find at the final time point
TAIL_NS = 0.1
# settled band, share of swing
SETTLED_SHARE = 0.02
MEASURES = ("delay_rise", "delay_fall", "level_start", "level_between", "level_end")


class TimedPathError(ValueError):
    pass


@dataclass
class TimedPath:
    """One sensitised path of a chain: the input, the constant side inputs, each stage's arc."""

    chain: str
    input: str
    output: str
    # side input net to level
    side: dict
    # per stage: (cell, input pin, output pin, +1 or -1)
    arcs: list
    # from the input port to the output port, as OpenSTA names them
    pins: list
    # net to wire capacitance in fF
    wires: dict = field(default_factory=dict)

    @property
    def sense(self):
        return math.prod(sign for *_, sign in self.arcs)

    def output_edge(self, input_edge):
        if input_edge not in EDGES:
            raise TimedPathError(f"no edge {input_edge}")
        if self.sense > 0:
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


def sensitise(chain, cells):
    """The path from the first stage's first input through each driven pin to the output.

    Each stage's other inputs take the levels the stage holds them at, or else the first sensitizing
    state of its path input, in the order the inputs are listed in the library. The held inputs of
    the receivers follow those of the stages.
    """
    # one arc a stage
    side = {}
    arcs = []
    pins = []
    for k, stage in enumerate(chain.stages):
        cell = cells.get(stage.cell)
        if cell is None:
            raise TimedPathError(f"{chain.name}: cell {stage.cell} is not in the library")
        if len(cell.outputs) != 1:
            raise TimedPathError(f"{chain.name}: {stage.cell} has {len(cell.outputs)} outputs")
        output, function = next(iter(cell.outputs.items()))
        pin = cell.inputs[0] if k == 0 else stage.driven
        if pin not in cell.inputs:
            raise TimedPathError(f"{chain.name} stage {k}: {stage.cell} has no input {pin}")
        sensitizing, _ = side_states(function, cell.inputs, pin)
        if not sensitizing:
            raise TimedPathError(f"{chain.name} stage {k}: no state of {stage.cell} lets {pin} move {output}")
        state, sense = sensitizing[0]
        if stage.held is not None:
            chosen = [(found, found_sense) for found, found_sense in sensitizing if found == dict(stage.held)]
            if not chosen:
                raise TimedPathError(f"{chain.name} stage {k}: the held inputs of {stage.cell} do not let {pin} "
                                     f"move {output}")
            state, sense = chosen[0]
        for name, level in state.items():
            side[chain.primary_input(k, name)] = level
        arcs.append((stage.cell, pin, output, 1 if sense == "positive_unate" else -1))
        pins += [f"{chain.instance(k)}/{pin}", f"{chain.instance(k)}/{output}"]

    # input port to output port
    side.update(chain.held_levels())
    start = chain.primary_input(0, arcs[0][1])
    end = chain.output_net(len(chain.stages) - 1)
    return TimedPath(chain.name, start, end, side, arcs, [start, *pins, end], chain.wires())


_PATHS = re.compile(r"trawlib: paths (rise|fall) (\d+)")
_PATH = re.compile(r"trawlib: path (rise|fall) (min|max) ([\^v]) (\S+)((?: \S+)+)")


def parse_sta(text, timed):
    """Max and min delay in seconds of each input edge; any other line, or a path that differs, fails."""
    # counts and paths by line
    counts = {}
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        match = _PATHS.fullmatch(stripped)
        if match:
            if match.group(1) in counts:
                raise TimedPathError(f"line {number}: paths of {match.group(1)} counted twice")
            counts[match.group(1)] = int(match.group(2))
            continue
        match = _PATH.fullmatch(stripped)
        if match is None:
            raise TimedPathError(f"line {number}: unexpected output from OpenSTA: {stripped}")
        edge, kind, end, value, pins = match.groups()
        if edge not in counts:
            raise TimedPathError(f"line {number}: a path before its count")
        if (edge, kind) in found:
            raise TimedPathError(f"line {number}: a second {kind} path for a {edge} at {timed.input}")
        try:
            arrival = float(value)
        except ValueError:
            raise TimedPathError(f"line {number}: arrival '{value}' is not a number") from None
        if not math.isfinite(arrival) or arrival <= 0:
            raise TimedPathError(f"line {number}: arrival {value} is not a positive delay")
        expected = "^" if timed.output_edge(edge) == "rise" else "v"
        if end != expected:
            raise TimedPathError(f"line {number}: OpenSTA ends the {edge} path with '{end}', the function with "
                                 f"'{expected}'")
        through = list(reversed(pins.split()))
        if through != timed.pins:
            raise TimedPathError(f"line {number}: OpenSTA's {edge} path runs through {' '.join(through)}, "
                                 f"not {' '.join(timed.pins)}")
        found[(edge, kind)] = arrival

    # both paths of each edge
    delays = {}
    for edge in EDGES:
        if edge not in counts:
            raise TimedPathError(f"OpenSTA's output has no path count for a {edge} at {timed.input}")
        for kind in ("max", "min"):
            if (edge, kind) not in found:
                raise TimedPathError(f"OpenSTA found no {kind} path from a {edge} at {timed.input} to {timed.output}")
        if counts[edge] != 2:
            raise TimedPathError(f"OpenSTA counted {counts[edge]} paths from a {edge} at {timed.input}, not 2")
        delays[edge] = {kind: found[(edge, kind)] for kind in ("max", "min")}
    return delays


def run_sta(liberty, netlist_path, top, timed, transition_ns, load_pf, script=SCRIPT):
    settings = {
        "LIBERTY": str(Path(liberty).resolve()), "NETLIST": str(Path(netlist_path).resolve()), "TOP": top,
        "INPUT": timed.input, "OUTPUT": timed.output,
        "CASES": " ".join(f"{name}={level}" for name, level in timed.side.items()),
        "INPUT_TRANSITION": f"{transition_ns:.9g}", "LOAD": f"{load_pf:.9g}",
        "NET_LOADS": " ".join(f"{net}={wire_ff * 1e-3:.9g}" for net, wire_ff in timed.wires.items()),
    }
    return parse_sta(opensta(script, settings, TimedPathError), timed)


@dataclass
class Setting:
    """What every chain's runs share."""

    config: object
    liberty: Path
    cells: dict
    ports: dict
    ramp_ns: float
    load_ff: float
    step_ps: float = STEP_PS
    window_ns: float = WINDOW_NS
    # cycles of the path input ahead of the measured rise and fall
    leading_cycles: int = 0

    @property
    def transition_ns(self):
        return SLEW_SHARE * self.ramp_ns


def deck_text(setting, chain, timed, extra=""):
    """The path's deck; extra holds further lines, such as measures, that may name {stop}, {rise_start} and
    {fall_start}."""
    config = setting.config
    rail = config.power_supplies[0].volts
    starts = [LEAD_NS + index * setting.window_ns for index in range(2 * setting.leading_cycles + 2)]
    rise_start, fall_start = starts[-2:]
    stop = fall_start + setting.window_ns

    # path input and side sources
    pairs = toggle_pairs(starts, setting.ramp_ns, rail)
    sources = [pwl_source("vpath", timed.input, pairs)]
    sources += [dc_source(f"vside_{name}", name, level * rail) for name, level in timed.side.items()]

    # extracted cells of the chain
    kinds = sorted(chain.cells())
    includes = [f".include {Path(config.netlist(cell)).resolve()}" for cell in kinds]
    instances = chains_module.spice(chain, setting.cells, setting.ports, config.supplies, setting.load_ff)
    return template("timed_path.sp").format(
        **config.model_fields(),
        chain=chain.name, input=timed.input, output=timed.output, includes="\n".join(includes),
        options=integration_options(config.section("simulation")), supplies=config.supply_lines(),
        sources="\n".join(sources), instances="\n".join(instances),
        step=f"{setting.step_ps * 1e-12:.6g}", stop=seconds(stop), finish=seconds(stop + TAIL_NS),
        half=f"{0.5 * rail:.6g}",
        rise_output=timed.output_edge("rise"), fall_output=timed.output_edge("fall"),
        rise_start=seconds(rise_start), fall_start=seconds(fall_start), edge=setting.leading_cycles + 1,
        extra=extra.format(stop=seconds(stop), rise_start=seconds(rise_start), fall_start=seconds(fall_start)),
    )


def spice_delays(measures, timed, rail):
    """Delay in seconds of each input edge, once the output is seen settled at the right rail each time."""
    low_first = timed.sense > 0
    expected = {"level_start": 0.0 if low_first else rail, "level_between": rail if low_first else 0.0,
                "level_end": 0.0 if low_first else rail}
    for name, level in expected.items():
        if abs(measures[name] - level) > SETTLED_SHARE * rail:
            raise TimedPathError(f"{timed.output} is at {measures[name]:.4g} V for {name}, "
                                 f"not settled at {level:.4g} V")
    delays = {}
    for edge in EDGES:
        value = measures[f"delay_{edge}"]
        if not value > 0:
            raise TimedPathError(f"ngspice delay of the {edge} is {value:.6g} s, not positive")
        delays[edge] = value
    return delays


def run_spice(setting, chain, timed, run_dir):
    config = setting.config
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(config.spiceinit())
    deck = run_dir / "path.sp"
    deck.write_text(deck_text(setting, chain, timed))
    max_points = config.section("simulation")["max_time_points"]
    measures = read_measures(run_deck(deck, config.environment, max_points), MEASURES)
    return spice_delays(measures, timed, config.power_supplies[0].volts)


@dataclass
class Row:
    chain: str
    stages: int
    edge: str
    output_edge: str = ""
    sta: float | None = None
    sta_min: float | None = None
    spice: float | None = None
    reason: str = ""
    bound_pct: float = 10.0

    @property
    def error_pct(self):
        if self.reason or self.sta is None or self.spice is None or not self.spice > 0:
            return math.inf
        return abs(self.sta - self.spice) / self.spice * 100

    @property
    def passed(self):
        return not self.reason and self.error_pct <= self.bound_pct

    def line(self):
        head = f"{self.chain:<10} {self.stages} stages  {self.edge:<4} -> {self.output_edge or '-':<4}"
        if self.reason:
            return f"{head}  fail: {self.reason}"
        return (f"{head}  OpenSTA {self.sta * 1e9:9.6f} ns  ngspice {self.spice * 1e9:9.6f} ns  "
                f"error {self.error_pct:7.3f} %  {'pass' if self.passed else 'miss'}")


def worst(rows):
    """The row with the largest error; the first of equal ones."""
    found = None
    for row in rows:
        if found is None or row.error_pct > found.error_pct:
            found = row
    return found


def check_chain(setting, chain, run_dir, bound_pct):
    """Rows of both edges of one chain, with its time in seconds; a chain that cannot run fails both."""
    started = time.perf_counter()
    rows = [Row(chain.name, len(chain.stages), edge, bound_pct=bound_pct) for edge in EDGES]
    try:
        timed = sensitise(chain, setting.cells)
        for row in rows:
            row.output_edge = timed.output_edge(row.edge)

        # netlist and both tools
        run_dir.mkdir(parents=True, exist_ok=True)
        netlist_path = run_dir / f"{chain.name}.v"
        netlist_path.write_text(chains_module.verilog(chain, setting.cells))
        sta = run_sta(setting.liberty, netlist_path, chain.name, timed, setting.transition_ns,
                      setting.load_ff * 1e-3)
        spice = run_spice(setting, chain, timed, run_dir)
    except (TimedPathError, DeckError, chains_module.ChainError, NetlistError, KitError, OSError,
            config_module.ConfigError) as error:
        for row in rows:
            row.reason = str(error)
        return rows, time.perf_counter() - started
    for row in rows:
        row.sta = sta[row.edge]["max"]
        row.sta_min = sta[row.edge]["min"]
        row.spice = spice[row.edge]
    return rows, time.perf_counter() - started


def check_job(job, link, slots):
    """check_chain in a worker of its own."""
    return check_chain(*job)


def gathered_rows(names, outcome, failed):
    """The rows of each job in order; a job whose worker was lost takes the rows of failed(name, reason)."""
    lost = dict(outcome.failures)
    rows = []
    for name in names:
        if name in outcome.results:
            rows += outcome.results[name][0]
            continue
        for row in failed(name, lost.get(name, "the worker sent no result")):
            print(row.line())
            rows.append(row)
    return rows


def choose(chains, names, count):
    """The first count chains of the list, or the named ones in the order given."""
    if not names:
        if len(chains) < count:
            raise TimedPathError(f"the list has {len(chains)} chains, the check takes {count}")
        return chains[:count]
    by_name = {chain.name: chain for chain in chains}
    unknown = [name for name in names if name not in by_name]
    if unknown:
        raise TimedPathError(f"no chain {', '.join(unknown)} in the list")
    if len(set(names)) != len(names):
        raise TimedPathError("a chain is named twice")
    return [by_name[name] for name in names]


def _ns(value):
    return "-" if value is None else f"{value * 1e9:.6f}"


def report_text(command, rows, elapsed, setting, bound_pct):
    lines = [
        "# Timed paths against ngspice",
        "",
        provenance(command),
        "",
        f"For each chain, OpenSTA 3.1.0 gives the delay of one sensitised path from the first stage's first input "
        f"to y, with every side input held by `set_case_analysis` at the first state that lets the path input "
        f"move its stage. The input has a transition of {setting.transition_ns:g} ns (20 % to 80 % of a "
        f"{setting.ramp_ns:g} ns full-swing ramp) and y carries {setting.load_ff:g} fF. ngspice simulates the "
        f"same chain from the extracted netlists with the same ramp, rising and then falling, at a largest step of "
        f"{setting.step_ps:g} ps, and takes the delay from the input's 50 % crossing to y's. The gate compares "
        f"OpenSTA's max path with ngspice and passes within {bound_pct:g} %. The min path is shown beside it. "
        "Both take each stage's delay from the arc whose `when` holds in the state, but the slew that OpenSTA 3.1.0 "
        "carries to the next stage can come from another arc between the same pins.",
        "",
        "| chain | stages | input | y | OpenSTA max ns | OpenSTA min ns | ngspice ns | error % | result |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        if row.reason:
            reason = " ".join(row.reason.split()).replace("|", "/")
            lines.append(f"| {row.chain} | {row.stages} | {row.edge} | {row.output_edge or '-'} | - | - | - | - | "
                         f"fail: {reason} |")
            continue
        lines.append(
            f"| {row.chain} | {row.stages} | {row.edge} | {row.output_edge} | {_ns(row.sta)} | {_ns(row.sta_min)} | "
            f"{_ns(row.spice)} | {row.error_pct:.3f} | {'pass' if row.passed else 'miss'} |"
        )

    # worst row and closing line
    found = worst(rows)
    failed = [row for row in rows if not row.passed]
    chains = len({row.chain for row in rows})
    if found.reason:
        head = f"The worst is {found.chain} with a {found.edge} at the input, which did not run."
    else:
        head = f"The worst is {found.chain} with a {found.edge} at the input, {found.error_pct:.3f} %."
    lines += ["", f"{head} {len(failed)} of {len(rows)} rows fail. The {chains} chains took {elapsed:.1f} s."]
    return "\n".join(lines) + "\n"


def main(args):
    # config, chains and setting
    started = time.perf_counter()
    try:
        config = config_module.load(args.config)
        study = config.section("study")
        liberty = Path(args.library) if getattr(args, "library", None) else config.library_path()
        cells = library_cells(liberty)
        listed = chains_module.read_chains(config.study_dir() / "chains.txt", cells)
        chosen = choose(listed, args.chains, study["timed_paths"])
        ports = chains_module.library_ports(config, sorted({stage.cell for chain in chosen for stage in chain.stages}))
        step = STEP_PS if getattr(args, "step", None) is None else args.step
        if not (math.isfinite(step) and step > 0):
            raise TimedPathError(f"the step must be a positive number of ps, not {step:g}")
        setting = Setting(config, liberty, cells, ports, study["ramp_ns"], study["last_load_ff"], step)
    except (TimedPathError, chains_module.ChainError, NetlistError, KitError, LibertyError, OSError,
            config_module.ConfigError) as error:
        print(f"paths: fail: {error}")
        return 1

    # one worker a chain
    bound_pct = study["timed_bound_pct"]
    run_root = Path("build/run") / config.name / "paths"
    jobs = [(chain.name, len(chain.stages), (setting, chain, run_root / chain.name, bound_pct)) for chain in chosen]

    def handle(name, message):
        chain_rows, chain_seconds = message[1]
        for row in chain_rows:
            print(row.line())
        print(f"{name}: {chain_seconds:.1f} s")
        sys.stdout.flush()

    outcome = run_workers(jobs, args.jobs, check_job, handle)
    stages = {chain.name: len(chain.stages) for chain in chosen}
    rows = gathered_rows([chain.name for chain in chosen], outcome, lambda name, reason: [
        Row(name, stages[name], edge, reason=reason, bound_pct=bound_pct) for edge in EDGES])

    # summary and report
    elapsed = time.perf_counter() - started
    found = worst(rows)
    failed = [row for row in rows if not row.passed]
    print(f"paths: {len(chosen)} chains, {len(rows)} rows, {len(failed)} failed, worst {found.chain} {found.edge} "
          f"{found.error_pct:.3f} %, limit {bound_pct:g} %, {elapsed:.1f} s")
    if args.report:
        command = " ".join(["trawlib", *getattr(args, "argv", ["check", "paths", args.config])])
        write_report(args.report, report_text(command, rows, elapsed, setting, bound_pct))
        print(f"wrote {args.report}")
    return 1 if failed else 0
