import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trawlib.characterize import config as config_module
from trawlib.characterize.kit import KitError, subckt_ports
from trawlib.characterize.logic import Function, FunctionError, input_group_kind
from trawlib.characterize.raw import RawError, read_raw
from trawlib.liberty import LibertyError, parse_file, unquote
from trawlib.spice.deck import dc_source, pwl_source, seconds, template, toggle_pairs
from trawlib.spice.program import DeckError, read_measures, run_deck

LIMIT_PCT = 1.0
LEAD_NS = 0.1
TAIL_NS = 0.1
# slew over the full ramp
SLEW_SHARE = 0.6
# .meas reads a crossing on the straight line between two time points, so the timing decks hold their
# step far below the fastest output edge: a 39 ps output fall read 7 % long at 20 ps steps and 0.01 %
# long at 1 ps
TIMING_STEP_NS = 0.001

# each kind's deck and figures
DECKS = {
    "delay": ("second_delay.sp", (("cell_rise", "cell_rise"), ("cell_fall", "cell_fall")), "ns", 1e9),
    "transition": (
        "second_transition.sp",
        (("rise_transition", "rise_transition"), ("fall_transition", "fall_transition")),
        "ns", 1e9,
    ),
    "rise_energy": ("second_rise_energy.sp", (("rise_power", "rise_power"),), "pJ", 1e12),
    "fall_energy": ("second_fall_energy.sp", (("fall_power", "fall_power"),), "pJ", 1e12),
    "hidden": (
        "second_hidden.sp",
        (("hidden rise_power", "rise_power"), ("hidden fall_power", "fall_power")),
        "pJ", 1e12,
    ),
    "capacitance": (
        "second_capacitance.sp",
        (("rise_capacitance", "rise_capacitance"), ("fall_capacitance", "fall_capacitance")),
        "pF", 1e12,
    ),
    "late": ("second_capacitance.sp", (("rising input energy", "input_rise_energy"),), "pJ", 1e12),
}


class SecondError(ValueError):
    pass


def difference_pct(library, second):
    """Difference over the smaller magnitude, so either order gives the worse figure."""
    if not (math.isfinite(library) and math.isfinite(second)):
        return math.inf
    if library == second:
        return 0.0
    smaller = min(abs(library), abs(second))
    if smaller == 0.0:
        return math.inf
    return 100.0 * abs(library - second) / smaller


def compare(library, second, limit_pct=LIMIT_PCT):
    difference = difference_pct(library, second)
    return difference, difference <= limit_pct


@dataclass
class Point:
    kind: str
    pin: str
    side: dict
    slew: float
    load: float
    segment: float

    def text(self):
        when = "&".join(name if level else "!" + name for name, level in self.side.items())
        where = f"pin {self.pin}" + (f" when {when}" if when else "")
        return f"{where}, slew {self.slew:.6g} ns, load {self.load:.6g} pF"


@dataclass
class Figure:
    cell: str
    name: str
    unit: str
    point: str = ""
    library: float | None = None
    second: float | None = None
    reason: str = ""

    @property
    def difference(self):
        if self.library is None or self.second is None:
            return math.inf
        return difference_pct(self.library, self.second)

    @property
    def passed(self):
        if self.reason or self.library is None or self.second is None:
            return False
        return compare(self.library, self.second)[1]

    def line(self):
        head = f"{self.cell:<15} {self.name:<18} {self.point:<50}"
        library = "-" if self.library is None else f"{self.library:.6g}"
        second = "-" if self.second is None else f"{self.second:.6g}"
        values = f"library {library:>11} {self.unit}  second {second:>11} {self.unit}"
        if self.reason:
            return f"{head} {values}  fail: {self.reason}"
        verdict = "pass" if self.passed else "fail"
        return f"{head} {values}  difference {self.difference:7.3f} %  {verdict}"


def node_names(ports, inputs, output, supplies, prefix="", power=None):
    """Nodes of a cell's ports: its pins with the prefix, its supply pins on their supplies' nodes,
    or every power pin on one node when power names it."""
    nodes = {supply.pin.upper(): power if power and supply.power else supply.node for supply in supplies}
    signals = {name.upper() for name in inputs + [output]}
    names = []
    for port in ports:
        if port.upper() in nodes:
            names.append(nodes[port.upper()])
        elif port.upper() in signals:
            names.append(prefix + port.lower())
        else:
            raise SecondError(f"port {port} is neither a pin nor a supply")
    return " ".join(names)


def state_of(when, inputs, pin):
    """Levels of the side inputs in the first state a when names."""
    term = unquote(when).split("+")[0]
    state = {}
    for literal in term.split("&"):
        literal = literal.strip()
        name = literal.lstrip("!").strip()
        state[name] = 0 if literal.startswith("!") else 1
    others = [name for name in inputs if name != pin]
    if sorted(state) != sorted(others):
        raise SecondError(f"when '{unquote(when)}' does not name each side input of {pin} once")
    return {name: state[name] for name in others}


def output_pin(cell):
    pins = [pin for pin in cell.groups("pin") if unquote(pin.attribute("direction") or "") == "output"]
    if len(pins) != 1:
        raise SecondError(f"{len(pins)} output pins")
    return pins[0]


def table(group, name):
    tables = group.groups(name)
    if len(tables) != 1:
        raise SecondError(f"{len(tables)} {name} tables")
    try:
        return tables[0].table("index_1"), tables[0].table("values"), tables[0]
    except (KeyError, ValueError) as error:
        raise SecondError(str(error)) from None


def loads_of(group):
    try:
        return group.table("index_2")
    except (KeyError, ValueError) as error:
        raise SecondError(str(error)) from None


def sense_in(raw, pin, side):
    """+1 or -1: the sense of the pin's arc in one side state, from the cell function the raw file carries."""
    for state, sense in raw["pins"][pin]["sensitizing"]:
        if state == side:
            if sense == "negative_unate":
                return -1
            if sense == "positive_unate":
                return 1
            raise SecondError(f"{pin} is {sense} when {side}")
    raise SecondError(f"{pin} does not move the output when {side}")


def raw_record(raw, kind, pin, side, slew, load):
    """The raw record a library entry was made from; the last of equal keys, as the library takes."""
    chosen = None
    for record in raw["points"]:
        if (
            record["kind"] == kind and record["pin"] == pin and record["side"] == side
            and math.isclose(record["slew_ns"], slew, rel_tol=1e-5)
            and math.isclose(record["load_pf"], load, rel_tol=1e-5)
        ):
            chosen = record
    if chosen is None:
        raise SecondError(f"no raw {kind} point of {pin} at slew {slew:.6g} ns, load {load:.6g} pF")
    if chosen["status"] != "ok":
        raise SecondError(f"raw point failed: {chosen.get('reason', '')}")
    return chosen


def raw_point(raw, kind, pin, side, slew, load):
    chosen = raw_record(raw, kind, pin, side, slew, load)
    return Point(kind, pin, dict(side), chosen["slew_ns"], chosen["load_pf"], chosen["segment_ns"])


class States:
    """The points of one figure that is a median over the pin's states."""

    def __init__(self, points, note=""):
        self.points = points
        self.note = note

    def text(self):
        first = self.points[0]
        if len(self.points) == 1:
            return first.text() + self.note
        return (f"pin {first.pin}, median of {len(self.points)} states, "
                f"slew {first.slew:.6g} ns, load {first.load:.6g} pF{self.note}")


def middle_pin(raw):
    return raw["inputs"][len(raw["inputs"]) // 2]


def timing_choice(cell, raw, names):
    """Delay and transition point: the middle input at the middle slew and load of its grid."""
    # middle input's timing group
    inputs = raw["inputs"]
    output = output_pin(cell)
    pin = middle_pin(raw)
    groups = [group for group in output.groups("timing") if unquote(group.attribute("related_pin") or "") == pin]
    with_when = [group for group in groups if group.attribute("when")]
    if not groups:
        raise SecondError(f"no timing group of {pin}")
    group = (with_when or groups)[0]
    side = state_of(group.attribute("when"), inputs, pin) if group.attribute("when") else {}

    # middle of each table
    values = {}
    for name in names:
        slews, tables, found = table(group, name)
        loads = loads_of(found)
        if tables.shape != (len(slews), len(loads)):
            raise SecondError(f"{name} of {pin} does not match its indices")
        i, j = len(slews) // 2, len(loads) // 2
        values[name] = float(tables[i, j])
    point = raw_point(raw, "arc", pin, side, slews[i], loads[j])
    return point, sense_in(raw, pin, side), values


# a library figure and the same figure recomputed from the raw points agree to the written digits
AGGREGATE_RTOL = 1e-5


def _grid_arcs(raw, pin):
    return [record for record in raw["points"] if record["kind"] == "arc" and record["pin"] == pin
            and record["role"] == "grid" and record["status"] == "ok"]


def point_capacitance(record, direction, vdd):
    """Capacitance of one raw edge in pF: the charge of the whole edge over the whole swing."""
    return abs(record["edges"][direction]["input_charge_c"]) / vdd * 1e12


def _aggregate(library_value, recomputed, what):
    if not math.isclose(library_value, recomputed, rel_tol=AGGREGATE_RTOL, abs_tol=1e-12):
        raise SecondError(f"the library's {what} {library_value:.6g} is not {recomputed:.6g}, the median of its raw "
                          "points")


def capacitance_choice(cell, raw):
    """Capacitance points: the middle input at the grid middle in each of its sensitizing states.

    The library writes one figure a pin, the median over all its grid points, which no single point
    gives exactly. So the second simulation is
    compared with the raw records of the same points, the median over the states, and the library's
    figure must be the median of the raw grid points to the digits written.
    """
    pin = middle_pin(raw)
    grid = raw["pins"][pin]
    if not grid["sensitizing"]:
        raise SecondError(f"{pin} has no sensitizing state")
    slew = grid["slews"][len(grid["slews"]) // 2]
    load = grid["loads"][len(grid["loads"]) // 2]
    points = [raw_point(raw, "arc", pin, side, slew, load) for side, _ in grid["sensitizing"]]

    # the library's figures are the medians of the raw grid
    group = cell.find("pin", pin)
    if group is None:
        raise SecondError(f"no pin {pin}")
    records = _grid_arcs(raw, pin)
    values = {}
    for direction in ("rise", "fall"):
        name = f"{direction}_capacitance"
        text = group.attribute(name)
        if text is None:
            raise SecondError(f"pin {pin} has no {name}")
        try:
            median = float(np.median([point_capacitance(record, direction, raw["vdd"]) for record in records]))
        except KeyError as error:
            raise SecondError(f"a raw point of {pin} has no {error}") from None
        _aggregate(float(unquote(text)), median, name)
        chosen = [raw_record(raw, "arc", pin, point.side, slew, load) for point in points]
        values[name] = float(np.median([point_capacitance(record, direction, raw["vdd"]) for record in chosen]))
    return points, values


def _late_groups(cell, raw, pin):
    """The pin's late charge groups: the one without when, and those whose when names states that move the output."""
    group = cell.find("pin", pin)
    function = Function(unquote(output_pin(cell).attribute("function")))
    plain, moving = [], []
    for power in group.groups("internal_power"):
        when = power.attribute("when")
        try:
            kind = input_group_kind(None if when is None else unquote(when), function, raw["inputs"], pin)
        except FunctionError as error:
            raise SecondError(str(error)) from None
        if when is None:
            plain.append(power)
        elif kind == "late":
            moving.append(power)
    if len(plain) != 1:
        raise SecondError(f"pin {pin} has {len(plain)} internal_power groups without when, not 1")
    return plain[0], moving


def _entry(group, slew, what):
    slews, values, _ = table(group, "rise_power")
    found = [index for index, value in enumerate(slews) if math.isclose(value, slew, rel_tol=1e-5)]
    if len(found) != 1:
        raise SecondError(f"{what} has no entry at slew {slew:.6g} ns")
    return float(values[found[0]])


def late_choice(cell, raw):
    """The energy of a rising input at the capacitance points, VDD times the charge that its source delivers.

    The late rise_power is that energy less rise_capacitance times VDD^2, which at the whole swing's
    capacitance leaves a small difference of two large figures; the second simulation therefore checks the
    energy, and the library's late tables are held to the raw points.

    The library's tables must be the medians of the raw points: with states that leave the output still, the
    group without when at each hidden slew over those states, and each class of moving states at the grid's
    middle slew the mean over its states of their medians over the loads; without such states, the group
    without when at that slew over every state and load. The second simulation is compared with the raw
    records of its points.
    """
    points, _ = capacitance_choice(cell, raw)
    pin, slew = points[0].pin, points[0].slew
    grid = raw["pins"][pin]
    rise_capacitance = float(unquote(cell.find("pin", pin).attribute("rise_capacitance")))
    plain, moving = _late_groups(cell, raw, pin)
    vdd = raw["vdd"]

    def energy(record):
        try:
            return vdd * abs(record["edges"]["rise"]["input_charge_c"]) * 1e12
        except KeyError as error:
            raise SecondError(f"a raw point of {pin} has no {error}") from None

    def late(record):
        return energy(record) - rise_capacitance * vdd**2

    at_slew = [record for record in _grid_arcs(raw, pin) if math.isclose(record["slew_ns"], slew, rel_tol=1e-9)]
    if not grid["still"]:
        if moving:
            raise SecondError(f"pin {pin} moves the output in every state but has late charge groups with a when")
        _aggregate(_entry(plain, slew, f"the late charge of {pin}"),
                   float(np.median([late(record) for record in at_slew])), "late rise_power")
    else:
        # states that leave the output still
        for hidden_slew in grid["hidden_slews"]:
            records = [raw_record(raw, "hidden", pin, side, hidden_slew, grid["hidden_load"])
                       for side, _ in grid["still"]]
            _aggregate(_entry(plain, hidden_slew, f"the late charge of {pin}"),
                       float(np.median([late(record) for record in records])), "late rise_power without when")

        # each class of moving states beyond it
        slews, base, _ = table(plain, "rise_power")
        beneath = float(np.interp(slew, slews, base))
        covered = []
        for power in moving:
            states = [state for state, _ in grid["sensitizing"]
                      if Function(unquote(power.attribute("when"))).evaluate({**state, pin: 0})]
            medians = [float(np.median([late(record) for record in at_slew if record["side"] == state]))
                       for state in states]
            _aggregate(beneath + _entry(power, slew, f"the late charge of {pin} when {unquote(power.attribute('when'))}"),
                       float(np.mean(medians)), f"late rise_power when {unquote(power.attribute('when'))}")
            covered += states
        if sorted(map(str, covered)) != sorted(str(state) for state, _ in grid["sensitizing"]):
            raise SecondError(f"the late charge groups of {pin} do not cover each moving state once")
    chosen = [raw_record(raw, "arc", pin, point.side, slew, point.load) for point in points]
    return points, {"input_rise_energy": float(np.median([energy(record) for record in chosen]))}


def energy_choice(cell, raw):
    """The output power grid point where rise_power and fall_power differ most, over every group:
    a swapped edge there misses by that gap, a dropped load term by more."""
    # largest rise and fall gap
    output = output_pin(cell)
    best = None
    groups = output.groups("internal_power")
    if not groups:
        raise SecondError("no output internal_power group")
    for group in groups:
        pin = unquote(group.attribute("related_pin") or "")
        slews, rise, first = table(group, "rise_power")
        _, fall, _ = table(group, "fall_power")
        loads = loads_of(first)
        if rise.shape != fall.shape or rise.shape != (len(slews), len(loads)):
            raise SecondError(f"power tables of {pin} do not match their indices")
        gap = np.abs(rise - fall)
        i, j = np.unravel_index(int(np.argmax(gap)), gap.shape)
        if best is None or gap[i, j] > best[0]:
            best = (gap[i, j], group, pin, slews[i], loads[j], float(rise[i, j]), float(fall[i, j]))

    # its raw point
    _, group, pin, slew, load, rise_value, fall_value = best
    when = group.attribute("when")
    side = state_of(when, raw["inputs"], pin) if when else {}
    point = raw_point(raw, "arc", pin, side, slew, load)
    return point, sense_in(raw, pin, side), {"rise_power": rise_value, "fall_power": fall_value}


def hidden_choice(cell, raw):
    """First input pin with hidden power, first state of its when, smallest slew."""
    for pin in raw["inputs"]:
        group = cell.find("pin", pin)
        if group is None:
            raise SecondError(f"no pin {pin}")
        # the late input charge is in the group without when and in those that hold while the output moves
        function = Function(unquote(output_pin(cell).attribute("function")))
        powers = [power for power in group.groups("internal_power") if power.attribute("when")
                  and input_group_kind(unquote(power.attribute("when")), function, raw["inputs"], pin) == "hidden"]
        if not powers:
            continue
        power = powers[0]
        side = state_of(power.attribute("when"), raw["inputs"], pin)
        slews, rise, _ = table(power, "rise_power")
        _, fall, _ = table(power, "fall_power")
        load = raw["pins"][pin]["hidden_load"]
        point = raw_point(raw, "hidden", pin, side, slews[0], load)
        return point, {"rise_power": float(rise[0]), "fall_power": float(fall[0])}
    raise SecondError("no input pin carries hidden power")


class Deck:
    """Decks of one cell: stimulus, static copies and the fields every template takes."""

    def __init__(self, config, cell, raw, ports, run_dir):
        self.config = config
        self.cell = cell
        self.raw = raw
        self.ports = ports
        self.run_dir = run_dir
        self.supplies = config.supplies
        self.rail = config.power_supplies[0].volts

    def edges(self, point):
        starts = [LEAD_NS + index * point.segment for index in range(4)]
        return starts, LEAD_NS + 4 * point.segment

    def step(self, point, ceiling=None):
        simulation = self.config.section("simulation")
        step = min(simulation["step_fraction"] * point.slew / SLEW_SHARE, simulation["step_ceiling_ns"])
        return step if ceiling is None else min(step, ceiling)

    def ports_of(self, prefix="", power=None):
        return node_names(self.ports, self.raw["inputs"], self.raw["output"], self.supplies, prefix, power)

    def sources(self, point):
        starts, _ = self.edges(point)
        pairs = toggle_pairs(starts, point.slew / SLEW_SHARE, self.rail)
        lines = [pwl_source(f"vin_{point.pin.lower()}", point.pin.lower(), pairs)]
        for name, level in point.side.items():
            lines.append(dc_source(f"vside_{name.lower()}", name.lower(), level * self.rail))
        return "\n".join(lines)

    def static(self, point, prefix, pin_level):
        """A copy held in one state, its power pins on one source of its own."""
        power = f"{prefix}_power"
        lines = [dc_source(f"v{prefix}", power, self.rail)]
        for name, level in {**point.side, point.pin: pin_level}.items():
            lines.append(dc_source(f"v{prefix}_{name.lower()}", f"{prefix}_{name.lower()}", level * self.rail))
        return "\n".join(lines), self.ports_of(f"{prefix}_", power)

    def fields(self, point, ceiling=None):
        simulation = self.config.section("simulation")
        starts, stop = self.edges(point)
        step = self.step(point, ceiling)
        return {
            **self.config.model_fields(),
            "cell": self.cell,
            "pin": point.pin.lower(),
            "output": self.raw["output"].lower(),
            "netlist": Path(self.config.netlist(self.cell)).resolve(),
            "options": f"reltol={simulation['reltol']} method={simulation['method']}",
            "rail": f"{self.rail:.6g}",
            "supplies": self.config.supply_lines(),
            "supply_charge": "\n".join(f"fcharge_{supply.node} charge 0 {supply.source} 1"
                                        for supply in self.config.power_supplies),
            "sources": self.sources(point),
            "ports": self.ports_of(),
            "load": f"{point.load * 1e-12:.9g}",
            "step": f"{step * 1e-9:.6g}",
            "stop": seconds(stop),
            "finish": seconds(stop + TAIL_NS),
            "window": seconds(point.segment),
            "rise_start": seconds(starts[2]),
            "fall_start": seconds(starts[3]),
        }

    def write(self, kind, fields, index=None):
        path = self.run_dir / (f"{kind}.sp" if index is None else f"{kind}_{index}.sp")
        path.write_text(template(DECKS[kind][0]).format(**fields))
        return path


def energy_fields(deck, point, sense, output_rises):
    """Window and static state of the input edge that moves the output the given way."""
    fields = deck.fields(point)
    starts, stop = deck.edges(point)
    input_rises = output_rises == (sense > 0)
    start, end = (starts[2], starts[3]) if input_rises else (starts[3], stop)
    fields["start"] = seconds(start)
    fields["end"] = seconds(end)
    fields["still_sources"], fields["still_ports"] = deck.static(point, "still", 0 if input_rises else 1)
    return fields


def plans(cell, raw, deck):
    """Each deck to run: its kind, point text, library values, fields; or the reason it cannot run."""
    result = []

    def attempt(kind, build):
        try:
            point, values, fields = build()
            result.append((kind, point.text(), values, fields if isinstance(fields, list) else [fields], ""))
        except (SecondError, KeyError, ValueError) as error:
            result.append((kind, "", {}, None, str(error)))

    def timing(kind):
        point, sense, values = timing_choice(cell, raw, [measure for _, measure in DECKS[kind][1]])
        fields = deck.fields(point, TIMING_STEP_NS)
        fields.update(
            half=f"{0.5 * deck.rail:.6g}", low=f"{0.2 * deck.rail:.6g}", high=f"{0.8 * deck.rail:.6g}",
            rise_cause="rise" if sense > 0 else "fall", fall_cause="fall" if sense > 0 else "rise",
        )
        return point, values, fields

    def energy(kind):
        point, sense, values = energy_choice(cell, raw)
        return point, values, energy_fields(deck, point, sense, kind == "rise_energy")

    def hidden():
        point, values = hidden_choice(cell, raw)
        fields = deck.fields(point)
        fields["low_sources"], fields["low_ports"] = deck.static(point, "low", 0)
        fields["high_sources"], fields["high_ports"] = deck.static(point, "high", 1)
        return point, values, fields

    def capacitance(choice):
        points, values = choice(cell, raw)
        runs = []
        for point in points:
            fields = deck.fields(point)
            fields["pin_source"] = f"vin_{point.pin.lower()}"
            runs.append(fields)
        # the figure on the library's side is that of the raw records of the points
        return States(points, ", raw points"), values, runs

    # each deck in turn
    attempt("delay", lambda: timing("delay"))
    attempt("transition", lambda: timing("transition"))
    attempt("rise_energy", lambda: energy("rise_energy"))
    attempt("fall_energy", lambda: energy("fall_energy"))
    if has_hidden(raw):
        attempt("hidden", hidden)
    attempt("capacitance", lambda: capacitance(capacitance_choice))
    attempt("late", lambda: capacitance(late_choice))
    return result


def has_hidden(raw):
    return any(pin.get("still") for pin in raw.get("pins", {}).values())


def expected_figures(cell, raw):
    kinds = [kind for kind in DECKS if kind != "hidden" or raw is None or has_hidden(raw)]
    return [Figure(cell, name, DECKS[kind][2]) for kind in kinds for name, _ in DECKS[kind][1]]


def check_cell(config, library, name, run_dir):
    """Figures of one cell, each with its library value and second simulation or a reason."""
    # raw measurements and the cell
    try:
        raw = read_raw(config.raw_path(name), name, config.name)
    except RawError as error:
        return [_failed(figure, str(error)) for figure in expected_figures(name, None)]
    cell = library.find("cell", name)
    if cell is None:
        return [_failed(figure, "cell not in the library") for figure in expected_figures(name, raw)]

    # ports and run folder
    try:
        ports = subckt_ports(config.netlist(name), name)
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / ".spiceinit").write_text(config.spiceinit())
    except (KitError, OSError, config_module.ConfigError) as error:
        return [_failed(figure, str(error)) for figure in expected_figures(name, raw)]

    # each plan and its runs
    deck = Deck(config, name, raw, ports, run_dir)
    max_points = config.section("simulation")["max_time_points"]
    figures = []
    for kind, point, values, fields, reason in plans(cell, raw, deck):
        _, names, unit, scale = DECKS[kind]
        kind_figures = [Figure(name, label, unit, point, values.get(measure)) for label, measure in names]
        figures += kind_figures
        if reason:
            for figure in kind_figures:
                figure.reason = reason
            continue
        try:
            runs = []
            for index, run_fields in enumerate(fields):
                path = deck.write(kind, run_fields, index if len(fields) > 1 else None)
                output = run_deck(path, config.environment, max_points)
                runs.append(read_measures(output, [measure for _, measure in names]))
        except (DeckError, OSError) as error:
            for figure in kind_figures:
                figure.reason = str(error)
            continue

        # median over the runs
        for figure, (_, measure) in zip(kind_figures, names):
            figure.second = float(np.median([measured[measure] for measured in runs])) * scale
    return figures


def _failed(figure, reason):
    figure.reason = reason
    return figure


def main(args):
    # config and library
    started = time.perf_counter()
    try:
        config = config_module.load(args.config)
        library_path = Path(args.library) if getattr(args, "library", None) else config.library_path()
        library = parse_file(library_path)
    except (config_module.ConfigError, LibertyError, OSError) as error:
        print(f"second: fail: {error}")
        return 1

    # cells asked for
    cells = getattr(args, "cells", None) or config.cells
    unknown = [cell for cell in cells if cell not in config.cells]
    if unknown:
        print(f"second: fail: {', '.join(unknown)} not in {args.config}")
        return 1

    # figures of each cell
    figures = []
    for cell in cells:
        cell_figures = check_cell(config, library, cell, Path("build/run") / config.name / "second" / cell)
        for figure in cell_figures:
            print(figure.line())
        sys.stdout.flush()
        figures += cell_figures

    # verdict and time
    failed = [figure for figure in figures if not figure.passed]
    elapsed = time.perf_counter() - started
    print(f"second: {len(figures)} figures, {len(failed)} failed, limit {LIMIT_PCT:g} %, {elapsed:.1f} s")
    return 1 if failed or not figures else 0
