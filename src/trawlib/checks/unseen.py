import hashlib
import itertools
import math
import sys
import time
from bisect import bisect_left
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from trawlib.characterize import config as config_module
from trawlib.characterize.kit import subckt_ports
from trawlib.characterize.logic import Function, when_text
from trawlib.characterize.raw import read_raw
from trawlib.liberty import LibertyError, lookup, lookup_1d, parse_file, unquote
from trawlib.reporting import provenance, write_report
from trawlib.spice.deck import held_source, integration_options, template, toggle_pairs
from trawlib.spice.ngspice import NgspiceError
from trawlib.spice.pool import ChildPool, run_workers, transient_cost
from trawlib.spice.session import Session

TABLES = ("rise_power", "fall_power")
LEAD_NS = 0.1
# window in longest neighbour segments
WINDOW_SEGMENTS = 4
# fine span after each ramp
OUTPUT_SPAN_NS = 1.0
# breakpoints this share of a fine step apart; ngspice merges a breakpoint with a source
# corner closer than its minimum break, a few femtoseconds, which must not stretch a step
BREAKPOINT_SHARE = 0.99
# rounding slack on fine steps
STEP_SLACK = 1e-6
# runaway factor on time points
RUNAWAY = 4
DRAW_ATTEMPTS = 1000
# relative distance to grid values
NEAR = 1e-6
# rail band, share of supply
RAIL = 0.1
# last-quarter gain, share of allowance
SETTLED_SHARE = 0.05


class UnseenError(ValueError):
    pass


class EdgeError(UnseenError):
    pass


@dataclass(frozen=True)
class Table:
    """One power table of the library and the states its group names."""

    cell: str
    # pin holding the group
    owner: str
    # input whose edge it describes
    pin: str
    related: str
    when: str
    name: str
    kind: str
    index_1: tuple
    index_2: tuple | None
    values: tuple
    states: tuple

    @property
    def group(self):
        """The internal_power group that holds the table; its tables share their points."""
        return "/".join((self.cell, self.owner, self.related, self.when))

    @property
    def identity(self):
        return f"{self.group}/{self.name}"

    def value(self, slew, load):
        if self.index_2 is None:
            return lookup_1d(self.index_1, self.values, slew)
        return lookup(self.index_1, self.index_2, self.values, slew, load)


@dataclass(frozen=True)
class LateCharge:
    """What the library charges an input's rising edge beyond rise_capacitance times VDD squared, at one kind of
    point: the sum of the input's late-charge groups that hold in the point's state."""

    cell: str
    pin: str
    # hidden or arc, the kind of the points it is compared at
    points: str
    tables: tuple
    # pF, as written
    rise_capacitance: float

    @property
    def whens(self):
        return " + ".join(table.when for table in self.tables) or "none"

    @property
    def identity(self):
        return f"{self.cell}/{self.pin}/late charge at {self.points} points ({self.whens})"

    def value(self, slew, load):
        return sum((table.value(slew, load) for table in self.tables), 0.0)


@dataclass(frozen=True)
class Transient:
    """Two cycles of one input with the side inputs held; the second cycle is measured."""

    pin: str
    side: tuple
    slew: float
    load: float
    window: float

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def stop(self):
        return LEAD_NS + 4 * self.window

    def describe(self):
        state = when_text(dict(self.side)) or "no side input"
        return f"{self.pin} at slew {self.slew:.6g} ns, load {self.load:.6g} pF ({state})"

    def as_dict(self):
        return {"pin": self.pin, "side": dict(self.side), "slew_ns": self.slew, "load_pf": self.load,
                "window_ns": self.window}


@dataclass
class CellJob:
    cell: str
    run_dir: str
    spiceinit: str
    deck: str
    environment: dict
    # power supply sources
    supplies: list
    vdd: float
    output: str
    bound_pct: float
    bound_fj: float
    # characteriser settings, for costs
    simulation: dict
    # step settings of the reference
    step: dict
    transients: list


@dataclass
class Comparison:
    table: Table | LateCharge
    side: tuple
    slew: float
    load: float
    table_pj: float
    reference_pj: float
    error_pj: float
    allowed_pj: float
    ratio: float

    @property
    def missed(self):
        return self.ratio > 1.0

    @property
    def verdict(self):
        return "miss" if self.missed else "pass"

    @property
    def percent(self):
        return 100 * self.error_pj / abs(self.reference_pj) if self.reference_pj else float("inf")

    def point(self):
        state = when_text(dict(self.side)) or "-"
        return f"slew {self.slew:.5g} ns, load {self.load:.5g} pF, state {state}"


def judge(table_pj, reference_pj, bound_pct, bound_fj):
    """Error, allowance and their ratio of one point, all energies in pJ."""
    error = abs(table_pj - reference_pj)
    allowed = max(bound_pct / 100 * abs(reference_pj), bound_fj * 1e-3)
    return error, allowed, error / allowed


def worst(comparisons):
    return max(comparisons, key=lambda comparison: comparison.ratio)


def group_stream(seed, identity):
    """A random stream of its own for each group, so no group's draw depends on another's."""
    digest = hashlib.sha256(identity.encode()).digest()
    words = [int.from_bytes(digest[start:start + 4], "little") for start in range(0, 16, 4)]
    return np.random.default_rng(np.random.SeedSequence([seed, *words]))


def is_near(value, excluded):
    return any(abs(value - other) <= NEAR * abs(other) for other in excluded)


def draw_value(rng, index, excluded):
    """Log-uniform inside an interval of the index picked at random, away from every excluded value."""
    for _ in range(DRAW_ATTEMPTS):
        lower = int(rng.integers(len(index) - 1))
        value = float(np.exp(rng.uniform(np.log(index[lower]), np.log(index[lower + 1]))))
        if not is_near(value, excluded):
            return value
    raise UnseenError(f"no value off the grid and probes in {DRAW_ATTEMPTS} draws over {list(index)}")


def draw_points(table, seed, count, excluded_slews, excluded_loads, hidden_load):
    """Points of the table's group; the rise_power and fall_power tables of one group get the same."""
    rng = group_stream(seed, table.group)
    points = []
    for _ in range(count):
        slew = draw_value(rng, table.index_1, excluded_slews)
        load = hidden_load if table.index_2 is None else draw_value(rng, table.index_2, excluded_loads)
        points.append((slew, load))
    return points


def _axis(group, name, where):
    try:
        values = group.table(name)
    except (KeyError, ValueError) as error:
        raise UnseenError(f"{where}: {error}") from None
    if values.ndim != 1 or values.size < 2:
        raise UnseenError(f"{where}: {name} needs two or more values in one row")
    if not np.all(np.isfinite(values)) or values[0] <= 0 or not np.all(np.diff(values) > 0):
        raise UnseenError(f"{where}: {name} is not positive and strictly increasing: {values.tolist()}")
    return tuple(float(value) for value in values)


def _values(group, shape, where):
    try:
        values = group.table("values")
    except (KeyError, ValueError) as error:
        raise UnseenError(f"{where}: {error}") from None
    if values.shape != shape:
        raise UnseenError(f"{where}: values have shape {values.shape}, the indices ask for {shape}")
    if not np.all(np.isfinite(values)):
        raise UnseenError(f"{where}: values hold a number that is not finite")
    return tuple(map(tuple, values)) if values.ndim == 2 else tuple(values)


def group_states(when, function, inputs, pin, moving):
    """Side-input states a group stands for; without a when, those the function gives its kind."""
    others = [name for name in inputs if name != pin]
    condition = None
    if when is not None:
        condition = Function(when)
        unknown = set(condition.pins) - set(others)
        if unknown:
            raise UnseenError(f"when '{when}' names {sorted(unknown)}, which are not side inputs of {pin}")
    states = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if condition is not None:
            named = condition.evaluate(state)
        else:
            named = (function.evaluate({**state, pin: 0}) != function.evaluate({**state, pin: 1})) == moving
        if named:
            states.append(tuple(sorted(state.items())))
    if not states:
        raise UnseenError(f"the group of {pin} ({when or 'no when'}) stands for no state")
    return tuple(states)


def _moves(function, pin, state):
    state = dict(state)
    return function.evaluate({**state, pin: 0}) != function.evaluate({**state, pin: 1})


def _states_text(states):
    return ", ".join(when_text(dict(state)) or "no side input" for state in states)


def input_group(when, function, inputs, pin):
    """The kind of an input pin's group in a library that trawlib writes, and the states it holds in.

    A group without when is late input charge and holds in every state. A group with a when is hidden power
    if every state it covers leaves the output still, late input charge if every state it covers moves it.
    """
    if when is None:
        others = [name for name in inputs if name != pin]
        every = itertools.product((0, 1), repeat=len(others))
        return "late", tuple(tuple(sorted(zip(others, levels))) for levels in every)
    states = group_states(when, function, inputs, pin, moving=False)
    moving = [state for state in states if _moves(function, pin, state)]
    if not moving:
        return "hidden", states
    if len(moving) == len(states):
        return "late", states
    still = [state for state in states if state not in moving]
    raise UnseenError(
        f"the group of {pin} when '{when}' covers states that move the output ({_states_text(moving)}) and states "
        f"that leave it still ({_states_text(still)}), so it is neither hidden power nor late input charge"
    )


def _group_tables(cell, owner, pin, related, when, kind, group, states, complete=False):
    """The group's tables; complete asks for both, as every group of a library that trawlib writes has them."""
    tables = []
    for name in TABLES:
        found = group.groups(name)
        if len(found) > 1:
            raise UnseenError(f"{cell}/{owner}: an internal_power group has {len(found)} {name} tables")
        if not found and complete:
            raise UnseenError(f"{cell}/{owner} {related} {when or '-'}: an internal_power group has no {name}")
        if not found:
            continue
        where = f"{cell}/{owner} {related} {when or '-'} {name}"
        index_1 = _axis(found[0], "index_1", where)
        index_2 = None
        if kind == "arc":
            index_2 = _axis(found[0], "index_2", where)
            values = _values(found[0], (len(index_1), len(index_2)), where)
        elif found[0].complex_attribute("index_2") is not None:
            raise UnseenError(f"{where}: {kind} power has an index_2")
        else:
            values = _values(found[0], (len(index_1),), where)
        tables.append(Table(cell, owner, pin, related, when or "-", name, kind, index_1, index_2, values, states))
    return tables


def _cell_pins(library, cell_name):
    """A cell's group, inputs, one output and its function."""
    cell = library.find("cell", cell_name)
    if cell is None:
        raise UnseenError(f"the library has no cell {cell_name}")
    directions = {unquote(pin.args[0]): unquote(pin.attribute("direction") or "") for pin in cell.groups("pin")}
    inputs = [name for name, direction in directions.items() if direction == "input"]
    outputs = [name for name, direction in directions.items() if direction == "output"]
    if len(outputs) != 1 or not inputs:
        raise UnseenError(f"{cell_name}: needs one output and at least one input, has {directions}")
    output = cell.find("pin", outputs[0])
    if output.attribute("function") is None:
        raise UnseenError(f"{cell_name}/{outputs[0]}: no function")
    return cell, inputs, outputs[0], Function(unquote(output.attribute("function")))


def read_tables(library, cell_name, late_charge=False):
    """Every power table of a cell, output and input pins, in library order.

    With late_charge the library is one that trawlib writes, and its input groups of late input charge are
    left out: the group without when, and groups whose when covers only states that move the output.
    """
    # pins and function
    cell, inputs, output_name, function = _cell_pins(library, cell_name)
    output = cell.find("pin", output_name)

    # output power groups
    tables = []
    for group in output.groups("internal_power"):
        related = group.attribute("related_pin")
        if related is None or unquote(related) not in inputs:
            raise UnseenError(f"{cell_name}/{output_name}: internal_power with related_pin {related}")
        related = unquote(related)
        when = unquote(group.attribute("when")) if group.attribute("when") else None
        states = group_states(when, function, inputs, related, moving=True)
        tables.extend(_group_tables(cell_name, output_name, related, related, when, "arc", group, states,
                                    late_charge))

    # hidden power of each input
    for name in inputs:
        for group in cell.find("pin", name).groups("internal_power"):
            when = unquote(group.attribute("when")) if group.attribute("when") else None
            if late_charge:
                kind, states = input_group(when, function, inputs, name)
                if kind == "late":
                    continue
            else:
                states = group_states(when, function, inputs, name, moving=False)
            tables.extend(_group_tables(cell_name, name, name, "-", when, "hidden", group, states, late_charge))
    if not tables:
        raise UnseenError(f"{cell_name} has no power tables in the library")
    return tables, inputs, output_name


def _rise_capacitance(pin, where):
    text = pin.attribute("rise_capacitance")
    if text is None:
        raise UnseenError(f"{where}: no rise_capacitance, which the late input charge is counted beyond")
    try:
        value = float(unquote(text))
    except ValueError:
        raise UnseenError(f"{where}: rise_capacitance {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise UnseenError(f"{where}: rise_capacitance {value} is not a positive number")
    return value


def read_late_charge(library, cell_name):
    """The rise_power tables of a cell's late-charge groups, in library order, and each input's rise_capacitance."""
    cell, inputs, _, function = _cell_pins(library, cell_name)
    tables, capacitances = [], {}
    for name in inputs:
        pin = cell.find("pin", name)
        capacitances[name] = _rise_capacitance(pin, f"{cell_name}/{name}")
        for group in pin.groups("internal_power"):
            when = unquote(group.attribute("when")) if group.attribute("when") else None
            kind, states = input_group(when, function, inputs, name)
            if kind != "late":
                continue
            rise = [table for table in _group_tables(cell_name, name, name, "-", when, "late", group, states)
                    if table.name == "rise_power"]
            if not rise:
                named = f"when '{when}'" if when else "without when"
                raise UnseenError(f"{cell_name}/{name}: the late-charge group {named} has no rise_power")
            tables.extend(rise)
    return tables, capacitances


def read_points(path, cell, config_name):
    """The axes and points of a cell's raw measurements; energies are never read."""
    raw = read_raw(path, cell, config_name)
    try:
        pins = {
            name: {
                "slews": [float(value) for value in axes["slews"]],
                "loads": [float(value) for value in axes["loads"]],
                "hidden_slews": [float(value) for value in axes["hidden_slews"]],
                "hidden_load": float(axes["hidden_load"]),
            }
            for name, axes in raw["pins"].items()
        }
        points = [
            {
                "pin": str(point["pin"]),
                "kind": str(point["kind"]),
                "side": tuple(sorted((str(name), int(level)) for name, level in point["side"].items())),
                "slew_ns": float(point["slew_ns"]),
                "load_pf": float(point["load_pf"]),
                "segment_ns": float(point["segment_ns"]),
            }
            for point in raw["points"]
        ]
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise UnseenError(f"{path}: garbled raw measurements ({type(error).__name__}: {error})") from None
    return {"cell": cell, "pins": pins, "points": points}


def excluded_values(raw, pin):
    """Every grid and probe slew and load the characteriser simulated, as seen from one pin."""
    slews, loads = set(), set()
    for axes in raw["pins"].values():
        slews.update(axes["slews"] + axes["hidden_slews"])
        loads.update(axes["loads"] + [axes["hidden_load"]])
    for point in raw["points"]:
        if point["pin"] == pin:
            slews.add(point["slew_ns"])
            loads.add(point["load_pf"])
    return sorted(slews), sorted(loads)


def _neighbours(values, value):
    """The values next to value on either side, or value itself where it is one of them."""
    index = bisect_left(values, value)
    if index < len(values) and values[index] == value:
        return {value}
    return set(values[max(index - 1, 0):index + 1])


def neighbour_segment(raw, pin, kind, side, slew, load):
    """The longest segment of the characterised points that bracket a drawn point in its own state."""
    records = [
        point for point in raw["points"] if point["pin"] == pin and point["kind"] == kind and point["side"] == side
    ]
    state = when_text(dict(side)) or "no side input"
    if not records:
        raise UnseenError(f"{raw['cell']}: the raw file has no {kind} point of {pin} ({state})")
    slews = _neighbours(sorted({point["slew_ns"] for point in records}), slew)
    loads = _neighbours(sorted({point["load_pf"] for point in records}), load)
    segments = [point["segment_ns"] for point in records if point["slew_ns"] in slews and point["load_pf"] in loads]
    if not segments:
        raise UnseenError(
            f"{raw['cell']}: no {kind} point of {pin} ({state}) next to slew {slew:.6g} ns, load {load:.6g} pF"
        )
    longest = max(segments)
    if not longest > 0 or not np.isfinite(longest):
        raise UnseenError(f"{raw['cell']}: a {kind} point of {pin} ({state}) has a segment of {longest} ns")
    return longest


def _level(value, vdd, what, where):
    if abs(value) <= RAIL * vdd:
        return 0
    if abs(value - vdd) <= RAIL * vdd:
        return 1
    raise EdgeError(f"the {what} is at {value:.4g} V at the {where} of the window, at neither rail")


def _direction(first, last):
    return "still" if first == last else ("rise" if last else "fall")


def read_edge(time, v_in, v_out, vdd, start, end):
    """Directions of the input and the output over one window, read from the waveform."""
    # waveform checks
    time, v_in, v_out = (np.asarray(vector, dtype=float) for vector in (time, v_in, v_out))
    if time.ndim != 1 or time.size < 2 or v_in.shape != time.shape or v_out.shape != time.shape:
        raise EdgeError("the waveform needs time, input and output vectors of one length, two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v_in)) and np.all(np.isfinite(v_out))):
        raise EdgeError("the waveform holds a number that is not finite")
    slack = 1e-9 * (time[-1] - time[0])
    if np.any(np.diff(time) < 0) or not time[0] - slack <= start < end <= time[-1] + slack:
        raise EdgeError(f"the window {start:.4g} s to {end:.4g} s does not lie in an ordered run")

    # levels at both ends
    directions = {}
    for what, vector in (("input", v_in), ("output", v_out)):
        first = _level(float(np.interp(start, time, vector)), vdd, what, "start")
        last = _level(float(np.interp(end, time, vector)), vdd, what, "end")
        directions[what] = _direction(first, last)
    input_direction, output_direction = directions["input"], directions["output"]

    # switching checks
    if input_direction == "still":
        raise EdgeError("the input did not switch in the window")
    if output_direction == "still":
        inside = v_out[(time >= start) & (time <= end)]
        if np.any(inside >= 0.5 * vdd) and np.any(inside < 0.5 * vdd):
            raise EdgeError("the output passed half supply and came back")
    return input_direction, output_direction


def half_crossing(time, value, vdd, start, end):
    inside = (time >= start) & (time <= end)
    times, offsets = time[inside], value[inside] - 0.5 * vdd
    above = offsets >= 0
    found = np.nonzero(above[:-1] != above[1:])[0]
    if found.size != 1:
        raise EdgeError(f"the input passes half supply {found.size} times in the window")
    index = found[0]
    share = -offsets[index] / (offsets[index + 1] - offsets[index])
    return float(times[index] + share * (times[index + 1] - times[index]))


def charge(time, current, start, end):
    """Trapezoid integral of a current from start to end, both ends interpolated."""
    inside = (time > start) & (time < end)
    cut = np.concatenate(([start], time[inside], [end]))
    part = np.interp(cut, time, current)
    return float(np.sum(0.5 * (part[1:] + part[:-1]) * np.diff(cut)))


def edge_energy(time, v_in, supply, meter, vdd, start, end, output, leak_before, leak_after):
    """Internal energy of one edge in pJ.

    Leakage is taken off state by state, the old state's up to the input's half-supply
    crossing and the new state's after it, so the energy does not grow with the window.
    """
    switch = half_crossing(time, v_in, vdd, start, end)
    leaked = leak_before * (switch - start) + leak_after * (end - switch)
    energy = vdd * (charge(time, supply, start, end) - leaked)
    if output == "rise":
        energy -= vdd * charge(time, meter, start, end)
    return energy * 1e12


def late_measured(input_charge_c, vdd, rise_capacitance):
    """What a rising input takes beyond rise_capacitance (pF) times VDD squared, in pJ, from the charge its source
    delivers over the edge's window."""
    return vdd * input_charge_c * 1e12 - rise_capacitance * vdd**2


def edge_table(kind, input_direction, output_direction):
    """The table an edge belongs to in a group of the kind, None when it belongs to none."""
    if kind == "arc":
        return None if output_direction == "still" else f"{output_direction}_power"
    return f"{input_direction}_power" if output_direction == "still" else None


def fine_step(slew, step):
    return min(step["fraction"] * slew / 0.6, step["ceiling_ns"])


def time_point_limit(transient, step):
    return math.ceil(step["runaway"] * transient.stop / fine_step(transient.slew, step))


def fine_spans(transient, step):
    """Stretches in ns held at the fine step: each input ramp and the output's motion after it."""
    length = min(transient.ramp + step["span_ns"], transient.window / 4)
    return [(LEAD_NS + index * transient.window, LEAD_NS + index * transient.window + length) for index in range(4)]


def breakpoint_times(transient, step):
    """Breakpoints in ns less than one fine step apart over each fine span; no step can cross one."""
    spacing = BREAKPOINT_SHARE * fine_step(transient.slew, step)
    times = []
    for start, end in fine_spans(transient, step):
        count = max(math.ceil((end - start) / spacing - 1e-9), 1)
        times.extend(start + (end - start) * k / count for k in range(1, count + 1))
    # a breakpoint one settle step before the stop, as in the characteriser: otherwise ngspice
    # may fail a sliver left at the stop as "timestep too small"
    last = transient.stop - step["settle_ns"]
    if last > times[-1]:
        times.append(last)
    return times


def largest_fine_ratio(time_s, transient, step):
    """The longest step inside the fine spans over the fine step, at most one while ngspice keeps the breakpoints."""
    time_ns = np.asarray(time_s) * 1e9
    lengths = np.diff(time_ns)
    inside = np.zeros(lengths.shape, dtype=bool)
    for start, end in fine_spans(transient, step):
        inside |= (time_ns[:-1] >= start) & (time_ns[1:] <= end)
    return float(lengths[inside].max() / fine_step(transient.slew, step)) if inside.any() else 0.0


def check_fine_steps(time_s, transient, step):
    ratio = largest_fine_ratio(time_s, transient, step)
    if ratio > 1 + STEP_SLACK:
        fine_ps = fine_step(transient.slew, step) * 1e3
        raise UnseenError(f"a step inside a fine span was {ratio:.7g} times the fine step of {fine_ps:.4g} ps")


def source_name(pin):
    return f"vpin_{pin.lower()}"


def estimated_points(job, transient):
    return transient_cost(transient.ramp, transient.window, fine_step(transient.slew, job.step), job.simulation)


def failed_record(transient, reason):
    return {"status": "failed", "reason": reason}


class Bench:
    """One cell's unseen deck loaded in a session; forked children run its transients."""

    def __init__(self, job):
        self.job = job
        self.vdd = job.vdd
        self.step = job.step
        self.supplies = list(job.supplies)
        self.session = Session(job.run_dir, "unseen.sp", job.deck, job.spiceinit, job.environment)

    def _hold(self, pin, level):
        self.session.hold(source_name(pin), level * self.vdd)

    def supply_leakage(self, state):
        """Current the power supplies deliver at the DC operating point of a full input state."""
        levels = {source_name(pin): self.vdd * level for pin, level in state.items()}
        return self.session.supply_current(levels, self.supplies)

    def all_leakage(self, transients):
        """The leakage of every state the transients pass through, taken before the children fork."""
        for transient in transients:
            for level in (0, 1):
                self.supply_leakage({**dict(transient.side), transient.pin: level})

    def waveforms(self, transient):
        # stimulus and load
        starts = [LEAD_NS + k * transient.window for k in range(4)]
        for pin, level in transient.side:
            self._hold(pin, level)
        self.session.drive(source_name(transient.pin), toggle_pairs(starts, transient.ramp, self.vdd))
        self.session.alter("cload", transient.load * 1e-12)

        # run and waveforms
        branches = [f"{source}#branch" for source in self.supplies]
        node, output = transient.pin.lower(), self.job.output.lower()
        driver = f"{source_name(transient.pin)}#branch"
        vectors = self.session.transient(
            transient.stop, fine_step(transient.slew, self.step), self.step["settle_ns"],
            breakpoint_times(transient, self.step), time_point_limit(transient, self.step),
            [node, output, *branches, "vmeter#branch", driver],
        )
        return {
            "time": vectors["time"],
            "in": vectors[node],
            "out": vectors[output],
            "supply": sum(-vectors[branch] for branch in branches),
            "meter": vectors["vmeter#branch"],
            "input": -vectors[driver],
        }

    def _input_charge(self, waves, start, end):
        """Charge the input's source delivers over a rising edge's window, settled as the edge's energy must be."""
        charges = [charge(waves["time"], waves["input"], start, at) for at in (end - 0.25 * (end - start), end)]
        moved = self.vdd * abs(charges[1] - charges[0]) * 1e12
        allowed = self.job.bound_fj * 1e-3
        if moved > SETTLED_SHARE * allowed:
            raise EdgeError(
                f"the input's charge times the supply still moved {moved * 1e3:.3g} fJ in the last quarter of its "
                f"window, more than {SETTLED_SHARE:.0%} of the {allowed * 1e3:.3g} fJ floor"
            )
        return charges[1]

    def _edges(self, transient, waves):
        side = dict(transient.side)
        leakage = {level: self.supply_leakage({**side, transient.pin: level}) for level in (0, 1)}
        starts = [LEAD_NS + k * transient.window for k in range(4)]
        edges = []
        for index in (2, 3):
            start = starts[index] * 1e-9
            end = (starts[index + 1] if index < 3 else transient.stop) * 1e-9
            input_direction, output_direction = read_edge(
                waves["time"], waves["in"], waves["out"], self.vdd, start, end
            )
            before = 0 if input_direction == "rise" else 1

            # settled energy
            energies = [
                edge_energy(
                    waves["time"], waves["in"], waves["supply"], waves["meter"], self.vdd, start, at,
                    output_direction, leakage[before], leakage[1 - before],
                )
                for at in (end - 0.25 * (end - start), end)
            ]
            moved = abs(energies[1] - energies[0])
            _, allowed, _ = judge(energies[1], energies[1], self.job.bound_pct, self.job.bound_fj)
            if moved > SETTLED_SHARE * allowed:
                raise EdgeError(
                    f"the input-{input_direction} energy still moved {moved * 1e3:.3g} fJ in the last quarter "
                    f"of its window, more than {SETTLED_SHARE:.0%} of the {allowed * 1e3:.3g} fJ allowed"
                )
            edge = {"input": input_direction, "output": output_direction, "energy_pj": energies[1]}
            if input_direction == "rise":
                edge["input_charge_c"] = self._input_charge(waves, start, end)
            edges.append(edge)
        return edges

    def run(self, transient):
        """One record: the two measured edges, or the reason the transient failed."""
        try:
            waves = self.waveforms(transient)
        except NgspiceError as error:
            return failed_record(transient, str(error))
        record = {
            "status": "ok",
            "time_points": int(len(waves["time"])),
            "simulated_ns": transient.stop,
        }
        try:
            check_fine_steps(waves["time"], transient, self.step)
            record["edges"] = self._edges(transient, waves)
        except UnseenError as error:
            return failed_record(transient, str(error))
        return record


def load_bench(job, bench_type=Bench):
    """The cell's one model load, in its run folder, with the leakage of every state it needs."""
    bench = bench_type(job)
    bench.all_leakage(job.transients)
    return bench


def simulate_cell(bench, link, jobs):
    """The cell's transients in children forked after the load, one record each in plan order."""
    job = bench.job
    pool = ChildPool(bench.session, bench.run, failed_record, lambda transient: estimated_points(job, transient),
                     link, jobs)
    found = pool.simulate(list(enumerate(job.transients)))
    missing = [index for index in range(len(job.transients)) if index not in found]
    if missing:
        raise UnseenError(f"no record for {len(missing)} transients")
    return {
        "records": [found[index] for index in range(len(job.transients))],
        "children": pool.children,
        "deaths": [cause for _, cause in pool.deaths],
        "model_loads": max(bench.session.loads, pool.model_loads),
    }


def cell_worker(job, link, jobs):
    begun = time.monotonic()
    bench = load_bench(job)
    link.send("free")
    result = simulate_cell(bench, link, jobs)
    result["wall_seconds"] = time.monotonic() - begun
    return result


def simulate_cells(jobs, slots, target=cell_worker):
    """One spawned worker a cell; all their children together hold at most slots at a time."""
    by_cell = {job.cell: job for job in jobs}
    failures = []

    def handle(cell, message):
        if message[0] == "result":
            failures.extend(record_failures(by_cell[cell], message[1]))
            print(cell_summary(cell, message[1]), file=sys.stderr)
        elif message[0] != "progress":
            raise UnseenError(f"unexpected message from the worker of {cell}: {message!r}")

    # one worker a cell
    costs = {job.cell: sum(estimated_points(job, transient) for transient in job.transients) for job in jobs}
    outcome = run_workers([(job.cell, costs[job.cell], job) for job in jobs], slots, target, handle,
                          expected=(UnseenError, NgspiceError))
    failures.extend(f"{cell}: {text}" for cell, text in outcome.failures)
    return outcome.results, failures


def record_failures(job, result):
    return [
        f"{job.cell}: {transient.describe()}: {record.get('reason', 'no reason given')}"
        for transient, record in zip(job.transients, result["records"])
        if record.get("status") != "ok"
    ]


def cell_totals(result):
    records = result["records"]
    return {
        "transients": sum(record.get("transients", 0) for record in records),
        "simulated_us": sum(record.get("simulated_ns", 0.0) for record in records) * 1e-3,
        "cpu_seconds": sum(record.get("cpu_seconds", 0.0) for record in records),
        "wall_seconds": result["wall_seconds"],
        "children": result["children"],
        "model_loads": result["model_loads"],
    }


def cell_summary(cell, result):
    totals = cell_totals(result)
    loads = totals["model_loads"]
    deaths = f", {len(result['deaths'])} children died" if result["deaths"] else ""
    return (
        f"{cell}: {totals['transients']} transients, {totals['simulated_us']:.1f} us simulated, "
        f"{totals['cpu_seconds']:.1f} s CPU in ngspice, {totals['wall_seconds']:.1f} s wall, "
        f"{totals['children']} children, {loads} model load{'' if loads == 1 else 's'}{deaths}"
    )


def bench_deck(config, cell, inputs, output):
    netlist = config.netlist(cell)
    return template("unseen.sp").format(
        cell=cell,
        **config.model_fields(),
        netlist=Path(netlist).resolve(),
        options=integration_options(config.section("simulation")),
        supplies=config.supply_lines(),
        drivers="\n".join(held_source(source_name(pin), pin.lower()) for pin in inputs),
        ports=" ".join(port.lower() for port in subckt_ports(netlist, cell)),
        output=output.lower(),
        load="1f",
    )


def window_ns(segment):
    """WINDOW_SEGMENTS segments, rounded up to whole picoseconds so that the deck's times are exact in its text."""
    return math.ceil(WINDOW_SEGMENTS * segment * 1000 - 1e-6) / 1000


def reference_step(simulation):
    """The reference's steps, each no coarser than the characteriser's."""
    return {
        "fraction": simulation["step_fraction"],
        "ceiling_ns": simulation["step_ceiling_ns"],
        "span_ns": max(OUTPUT_SPAN_NS, simulation["fine_span_ns"]),
        "settle_ns": simulation["settle_step_ns"],
        "runaway": RUNAWAY,
    }


def group_tables(tables):
    """Tables by group, in library order; the tables of a group must share their axes."""
    groups = {}
    for table in tables:
        groups.setdefault(table.group, []).append(table)
    for members in groups.values():
        if any((table.index_1, table.index_2) != (members[0].index_1, members[0].index_2) for table in members):
            raise UnseenError(f"{members[0].group}: the rise_power and fall_power tables have different indices")
    return list(groups.values())


def late_plan(cell, late_tables, capacitances, kinds):
    """The late charge compared at each transient's rising input edge; the points of one input and kind that
    sum the same groups share one item."""
    items, planned = {}, []
    for transient, kind in kinds.items():
        holding = tuple(table for table in late_tables if table.pin == transient.pin and transient.side in table.states)
        key = (transient.pin, kind, holding)
        if key not in items:
            items[key] = LateCharge(cell, transient.pin, kind, holding, capacitances[transient.pin])
        planned.append((items[key], transient))
    return planned


def plan_cell(config, library, cell):
    """The tables of a cell, their drawn points, the transients that cover them and the late charge at each."""
    # tables and raw points
    unseen = config.section("unseen")
    tables, inputs, output = read_tables(library, cell, late_charge=True)
    late_tables, capacitances = read_late_charge(library, cell)
    raw = read_points(config.raw_path(cell), cell, config.name)
    missing = [name for name in inputs if name not in raw["pins"]]
    if missing:
        raise UnseenError(f"{config.raw_path(cell)}: no axes for {missing}")

    # drawn points and their transients
    planned = []
    transients = {}
    kinds = {}
    for members in group_tables(tables):
        first = members[0]
        slews, loads = excluded_values(raw, first.pin)
        hidden_load = raw["pins"][first.pin]["hidden_load"]
        for slew, load in draw_points(first, unseen["seed"], unseen["points"], slews, loads, hidden_load):
            for side in first.states:
                segment = neighbour_segment(raw, first.pin, first.kind, side, slew, load)
                transient = Transient(first.pin, side, slew, load, window_ns(segment))
                transients.setdefault(transient, len(transients))
                kinds.setdefault(transient, first.kind)
                planned.extend((table, transient) for table in members)

    # the cell's job
    simulation = config.section("simulation")
    job = CellJob(
        cell=cell,
        run_dir=str((Path("build/run") / config.name / "unseen" / cell).resolve()),
        spiceinit=config.spiceinit(),
        deck=bench_deck(config, cell, inputs, output),
        environment=config.environment,
        supplies=[supply.source for supply in config.power_supplies],
        vdd=config.vdd,
        output=output,
        bound_pct=unseen["bound_pct"],
        bound_fj=unseen["bound_fj"],
        simulation=dict(simulation),
        step=reference_step(simulation),
        transients=list(transients),
    )
    return job, planned, late_plan(cell, late_tables, capacitances, kinds)


def compare(planned, job, result, bound_pct, bound_fj):
    """The table against the reference at every planned point, the edge taken from the waveform."""
    order = {transient: index for index, transient in enumerate(job.transients)}
    comparisons = []
    for table, transient in planned:
        edges = result["records"][order[transient]]["edges"]
        matching = [edge for edge in edges if edge_table(table.kind, edge["input"], edge["output"]) == table.name]
        if len(matching) != 1:
            seen = " and ".join(f"input {edge['input']} with output {edge['output']}" for edge in edges)
            raise UnseenError(
                f"{table.identity} at {transient.describe()}: the waveform shows {seen}; "
                f"{len(matching)} of them belong to {table.name}"
            )
        reference = matching[0]["energy_pj"]
        value = table.value(transient.slew, transient.load)
        error, allowed, ratio = judge(value, reference, bound_pct, bound_fj)
        comparisons.append(
            Comparison(table, transient.side, transient.slew, transient.load, value, reference, error, allowed, ratio)
        )
    return comparisons


def compare_late(planned, job, result, bound_pct, bound_fj):
    """The library's late charge against the reference at the rising input edge of every simulated point."""
    order = {transient: index for index, transient in enumerate(job.transients)}
    comparisons = []
    for late, transient in planned:
        edges = result["records"][order[transient]]["edges"]
        where = f"{late.identity} at {transient.describe()}"
        rising = [edge for edge in edges if edge["input"] == "rise"]
        if len(rising) != 1:
            raise UnseenError(f"{where}: the waveform shows {len(rising)} rising input edges, not one")
        edge = rising[0]
        if (edge["output"] == "still") != (late.points == "hidden"):
            raise UnseenError(f"{where}: the output is {edge['output']} on the rising input edge")
        input_charge = edge.get("input_charge_c")
        if not isinstance(input_charge, float) or not math.isfinite(input_charge):
            raise UnseenError(f"{where}: no input charge was measured over the rising input edge")
        reference = late_measured(input_charge, job.vdd, late.rise_capacitance)
        value = late.value(transient.slew, transient.load)
        error, allowed, ratio = judge(value, reference, bound_pct, bound_fj)
        comparisons.append(
            Comparison(late, transient.side, transient.slew, transient.load, value, reference, error, allowed, ratio)
        )
    return comparisons


def table_rows(comparisons):
    """The worst point of each table, in the order the tables were read."""
    by_table = {}
    for comparison in comparisons:
        by_table.setdefault(comparison.table, []).append(comparison)
    return [worst(group) for group in by_table.values()]


HEADINGS = ("cell", "pin", "related pin", "when", "table", "worst error fJ", "worst error %", "ratio", "point", "result")


def row_fields(comparison):
    table = comparison.table
    return (
        table.cell, table.owner, table.related, table.when, table.name,
        f"{comparison.error_pj * 1e3:.3f}", f"{comparison.percent:.2f}", f"{comparison.ratio:.3f}",
        comparison.point(), comparison.verdict,
    )


LATE_HEADINGS = ("cell", "pin", "points", "groups", "library fJ", "reference fJ", "worst error fJ", "worst error %",
                 "ratio", "point", "result")


def late_fields(comparison):
    late = comparison.table
    return (
        late.cell, late.pin, late.points, late.whens,
        f"{comparison.table_pj * 1e3:.3f}", f"{comparison.reference_pj * 1e3:.3f}",
        f"{comparison.error_pj * 1e3:.3f}", f"{comparison.percent:.2f}", f"{comparison.ratio:.3f}",
        comparison.point(), comparison.verdict,
    )


def command_text(args):
    words = ["trawlib check unseen", str(args.config)]
    if args.cells:
        words.append("--cells " + " ".join(args.cells))
    if args.library:
        words.append(f"--library {args.library}")
    words.append(f"-j {args.jobs}")
    if args.report:
        words.append(f"--report {args.report}")
    return " ".join(words)


def overall_text(overall):
    return (
        f"overall worst: {overall.table.identity} at {overall.point()}: {overall.error_pj * 1e3:.3f} fJ "
        f"({overall.percent:.2f} %), {overall.ratio:.3f} of the allowance, {overall.verdict}"
    )


def late_text(worst_late):
    return (
        f"the worst late charge is {worst_late.table.identity} at {worst_late.point()}, where the library charges "
        f"{worst_late.table_pj * 1e3:.3f} fJ and ngspice gives {worst_late.reference_pj * 1e3:.3f} fJ, "
        f"{worst_late.ratio:.3f} of the allowance, {worst_late.verdict}"
    )


def outcome_text(comparisons, late_comparisons):
    counts = [
        (sum(comparison.missed for comparison in items), len(items), what)
        for items, what in ((comparisons, "table points"), (late_comparisons, "late-charge points"))
    ]
    if not any(missed for missed, _, _ in counts):
        return " and ".join(f"all {total} {what}" for _, total, what in counts) + " pass"
    return " and ".join(f"{missed} of {total} {what}" for missed, total, what in counts) + " miss the bound"


def markdown_table(headings, rows):
    return ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)] + [
        "| " + " | ".join(row) + " |" for row in rows
    ]


def report_text(args, config, library_path, cells, rows, late_rows, closing):
    unseen = config.section("unseen")
    simulation = config.section("simulation")
    step = reference_step(simulation)

    # heading and method
    lines = [
        "# Power tables at unseen points",
        "",
        provenance(command_text(args)),
        "",
        f"Library `{library_path}`, cells {', '.join(cells)}. Each internal_power group of an output, and each "
        "hidden power group of an input, gets "
        f"{unseen['points']} points drawn log-uniformly inside its intervals (seed {unseen['seed']}), away from "
        "every grid and probe "
        "value, and its rise_power and fall_power tables are both compared there, since one transient measures "
        "both edges. Each point is simulated in every state its group names, with windows four times the longest "
        "segment that the characteriser used at the grid and probe points next to it in that state. No step is "
        f"longer than {simulation['step_fraction'] * 100:g} % of the ramp or {simulation['step_ceiling_ns']:g} ns "
        f"over each input ramp and the {step['span_ns']:g} ns after it, nor longer than "
        f"{simulation['settle_step_ns']:g} ns elsewhere. An edge's reference energy is what the power supplies "
        "deliver less the leakage of the state before and after the input's half-supply crossing, less the supply "
        "voltage times the load charge through an ammeter on a rising output. "
        f"A point passes within {unseen['bound_pct']:g} % of the reference or {unseen['bound_fj']:g} fJ, whichever "
        "is larger. Each row is the table's worst point by error over allowance. No point is drawn in the "
        "groups of late input charge, which the second table checks at these same points.",
        "",
        *markdown_table(HEADINGS, [row_fields(row) for row in rows]),
        "",
        "## Late input charge",
        "",
        "On a rising edge an input takes charge from its driver, whose supply delivers the supply voltage times "
        "that charge. The switching energy of the driving net counts rise_capacitance times the supply voltage "
        "squared of this energy, and the library charges the rest as late input charge, in the rise_power of the "
        "input's groups without `when` and of its groups whose `when` covers only states that move the output. A "
        "group whose `when` covers only states that leave the output still is hidden power, as above, and a group "
        "that covers both fails the check. At every point of the table above, hidden points with the output still "
        "and arc points with it moving, the bench integrates the current of the input's source over the window of "
        "the rising input edge, the window whose energy the table above compares. The reference is the supply "
        "voltage times that charge, less the input's rise_capacitance as written times the supply voltage "
        "squared. The library's figure is the sum of rise_power at the point's slew over the input's late-charge "
        "groups that hold in the point's state. The bound is the same. Each row is the worst point of one input "
        "at one kind of point, and its groups column gives the `when` of each group summed there, with - for the "
        "group without `when`.",
        "",
        *markdown_table(LATE_HEADINGS, [late_fields(row) for row in late_rows]),
    ]

    # closing lines
    for line in closing:
        lines += ["", line[0].upper() + line[1:] + "."]
    return "\n".join(lines) + "\n"


def print_rows(headings, rows):
    fields = [headings] + rows
    widths = [max(len(line[column]) for line in fields) for column in range(len(headings))]
    for line in fields:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip())


def check(args):
    begun = time.monotonic()
    config = config_module.load(args.config)

    # cells and library
    cells = args.cells or config.cells
    unknown = [cell for cell in cells if cell not in config.cells]
    if unknown:
        raise UnseenError(f"{', '.join(unknown)} not in {args.config}")
    library_path = Path(args.library) if args.library else config.library_path()
    if not library_path.is_file():
        raise UnseenError(f"{library_path}: no library (run trawlib characterize or trawlib build first)")
    library = parse_file(library_path)
    if library.name != "library":
        raise UnseenError(f"{library_path}: the top group is {library.name}, not library")
    plans = {cell: plan_cell(config, library, cell) for cell in cells}

    # simulate every cell
    results, failures = simulate_cells([job for job, _, _ in plans.values()], args.jobs)
    missing = [cell for cell in cells if cell not in results]
    if missing and not failures:
        failures = [f"{cell}: no result" for cell in missing]
    if failures:
        raise UnseenError("simulation failed:\n  " + "\n  ".join(failures))

    # compare at every point
    unseen = config.section("unseen")
    comparisons, late_comparisons = [], []
    for cell, (job, planned, late) in plans.items():
        comparisons.extend(compare(planned, job, results[cell], unseen["bound_pct"], unseen["bound_fj"]))
        late_comparisons.extend(compare_late(late, job, results[cell], unseen["bound_pct"], unseen["bound_fj"]))
    rows = table_rows(comparisons)
    late_rows = table_rows(late_comparisons)
    misses = sum(comparison.missed for comparison in comparisons + late_comparisons)
    transients = sum(cell_totals(result)["transients"] for result in results.values())
    closing = [
        overall_text(worst(rows)),
        late_text(worst(late_rows)),
        f"{outcome_text(comparisons, late_comparisons)}; {transients} transients in {time.monotonic() - begun:.1f} s",
    ]

    # print and report
    print_rows(HEADINGS, [row_fields(row) for row in rows])
    print()
    print_rows(LATE_HEADINGS, [late_fields(row) for row in late_rows])
    print("\n".join(closing))
    report = Path(args.report) if args.report else Path("reports") / config.name / "unseen_energy.md"
    write_report(report, report_text(args, config, library_path, cells, rows, late_rows, closing))
    print(f"wrote {report}")
    return 1 if misses else 0


def main(args):
    try:
        return check(args)
    except (LibertyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
