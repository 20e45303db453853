import itertools
import math
from dataclasses import dataclass

import numpy as np

from trawlib.characterize.library import BuildError, leakage_unit
from trawlib.characterize.logic import Function, FunctionError, when_text
from trawlib.characterize.raw import read_raw
from trawlib.liberty import unquote
from trawlib.reporting import provenance

# power_w against the sum of its terms against the top level, which the characteriser writes from the same doubles
POWER_SLACK = 1e-9
MOST_BINS = 12
PICO = 1e12
# the input sources together, beside the supply pins by name
INPUTS = "inputs"


class KitLeakageError(ValueError):
    pass


@dataclass(frozen=True)
class Measured:
    """One state's operating point in the raw measurements, power in W: ((source, power), ...) with each supply
    pin by name and the input sources together, and their sum."""

    sources: tuple
    power: float

    def part(self, name):
        return dict(self.sources).get(name, 0.0)

    def outside(self, primary):
        """The power of every source but the primary power pin."""
        return sum(value for name, value in self.sources if name != primary)


@dataclass(frozen=True)
class State:
    cell: str
    state: tuple
    kit_when: str
    ours: float
    kit: float
    measured: Measured

    @property
    def when(self):
        return when_text(dict(self.state))

    @property
    def error(self):
        return 100 * (self.ours - self.kit) / self.kit


@dataclass(frozen=True)
class Failed:
    cell: str
    state: tuple
    reason: str

    @property
    def when(self):
        return when_text(dict(self.state))


@dataclass(frozen=True)
class CellResult:
    cell: str
    # cell_leakage_power in W, ours None where the library leaves the cell's leakage out
    ours: float | None
    kit: float
    states: tuple
    failed: tuple
    measured: tuple
    count: int
    # the kit's leakage_power groups of the cell, and how many of their conditions name the output
    kit_groups: int
    kit_naming_output: int
    # leakage_power_unit in W, ours and the kit's
    units: tuple

    @property
    def error(self):
        return None if self.ours is None else 100 * (self.ours - self.kit) / self.kit

    @property
    def median(self):
        return median([state.error for state in self.states])

    def power(self, part):
        """The power in W summed over the measured states, of all sources or of one."""
        if part == "power":
            return sum(measured.power for measured in self.measured)
        return sum(measured.part(part) for measured in self.measured)


def median(values):
    return float(np.median(values)) if values else None


def median_magnitude(values):
    return median([abs(value) for value in values])


def worst(states):
    """The state with the largest magnitude of error, the first of equals."""
    return max(states, key=lambda state: abs(state.error)) if states else None


def power_unit(library, path):
    """The header's leakage_power_unit in W."""
    try:
        return leakage_unit(library)
    except BuildError as error:
        raise KitLeakageError(f"{path}: {error}") from None


def number(text, where):
    try:
        value = float(unquote(text))
    except (TypeError, ValueError):
        raise KitLeakageError(f"{where} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise KitLeakageError(f"{where} is {text!r}, not a number")
    return value


def condition(text, where):
    try:
        return Function(text)
    except FunctionError as error:
        raise KitLeakageError(f"{where}: {error}") from None


def cell_pins(library, cell, path):
    """A cell's inputs in library order, its output and the output's function."""
    group = library.find("cell", cell)
    if group is None:
        raise KitLeakageError(f"{path} has no cell {cell}")
    directions = {unquote(pin.args[0]): unquote(pin.attribute("direction") or "") for pin in group.groups("pin")}
    inputs = [name for name, direction in directions.items() if direction == "input"]
    outputs = [name for name, direction in directions.items() if direction == "output"]
    if len(outputs) != 1 or not inputs:
        raise KitLeakageError(f"{path}: {cell} needs one output and at least one input, has {directions}")
    text = group.find("pin", outputs[0]).attribute("function")
    if text is None:
        raise KitLeakageError(f"{path}: {cell}/{outputs[0]} has no function")
    function = condition(unquote(text), f"{path}: {cell}/{outputs[0]}")
    if sorted(function.pins) != sorted(inputs):
        raise KitLeakageError(f"{path}: {cell} function '{function.text}' does not use exactly the inputs {inputs}")
    return group, inputs, outputs[0], function


def full_states(inputs):
    return [tuple(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def leakage_groups(group, where):
    """(when or None, value) of each leakage_power group of a cell."""
    found = []
    for leakage in group.groups("leakage_power"):
        when = leakage.attribute("when")
        when = None if when is None else unquote(when)
        value = leakage.attribute("value")
        if value is None:
            raise KitLeakageError(f"{where}: a leakage_power group when {when} has no value")
        found.append((when, number(value, f"{where}: leakage_power value when {when}")))
    return found


def holds(when, values, where):
    if when is None:
        return True
    try:
        return condition(when, where).evaluate(values)
    except FunctionError as error:
        raise KitLeakageError(f"{where}: {error}") from None


def our_states(groups, inputs, where):
    """Our value in W of each state that a group names, by the logic of its when."""
    states = {}
    for when, value in groups:
        if when is None:
            raise KitLeakageError(f"{where}: a leakage_power group without a when")
        holding = [state for state in full_states(inputs) if holds(when, dict(state), f"{where} when {when}")]
        if len(holding) != 1:
            raise KitLeakageError(f"{where}: leakage_power when {when} holds in {len(holding)} states, not one")
        if holding[0] in states:
            raise KitLeakageError(f"{where}: two leakage_power groups hold in {when_text(dict(holding[0]))}")
        states[holding[0]] = value
    return states


def kit_group(groups, state, output, level, cell, where):
    """The one kit group whose when holds with the state's inputs and the output from the function."""
    values = {**dict(state), output: level}
    holding = [(when, value) for when, value in groups if holds(when, values, f"{where}: {cell} when {when}")]
    name = when_text(dict(state))
    if not holding:
        raise KitLeakageError(f"{where}: no leakage_power group of {cell} holds in {name} with {output}={level}")
    if len(holding) > 1:
        whens = " and ".join("no when" if when is None else when for when, _ in holding)
        raise KitLeakageError(f"{where}: the leakage_power groups of {cell} when {whens} both hold in {name}")
    return holding[0]


def _field(record, key, kind, where):
    value = record.get(key) if isinstance(record, dict) else None
    if not isinstance(value, kind) or isinstance(value, bool):
        raise KitLeakageError(f"{where}: garbled leakage measurements ({key} is {value!r})")
    return value


def _real(value, where):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise KitLeakageError(f"{where}: garbled leakage measurements ({value!r} is not a number)")
    return float(value)


def _sources(leakage, key, where):
    sources = _field(leakage, key, dict, where)
    if not sources or not all(isinstance(name, str) for name in sources.values()):
        raise KitLeakageError(f"{where}: garbled leakage measurements ({key} is {sources!r})")
    return sources


def measure(record, supplies, inputs, where):
    """The power of each supply pin and of the inputs together in one state that converged; supplies maps a pin to
    its source."""
    levels = _field(record, "levels_v", dict, where)
    currents = _field(record, "currents_a", dict, where)
    every = set(supplies.values()) | set(inputs)
    if set(levels) != every or set(currents) != every:
        raise KitLeakageError(
            f"{where}: the sources {sorted(levels)} and {sorted(currents)} are not the supplies and inputs "
            f"{sorted(every)}"
        )
    terms = {}
    for source in every:
        terms[source] = _real(levels[source], f"{where}, {source}") * _real(currents[source], f"{where}, {source}")

    # the characteriser takes every level against the highest, where the terms differ from it by the rounding
    # left in the sum of the currents
    power = _real(record.get("power_w"), where)
    top = max(levels[source] for source in every)
    total = sum((levels[source] - top) * currents[source] for source in every)
    if power <= 0 or abs(total - power) > POWER_SLACK * abs(power):
        raise KitLeakageError(
            f"{where}: power_w {power:.6g} W is not positive or not the sum {total:.6g} W of its terms"
        )
    parts = [(pin, terms[source]) for pin, source in supplies.items()]
    return Measured(tuple(parts) + ((INPUTS, sum(terms[source] for source in inputs)),), power)


def read_leakage(path, cell, config_name, inputs, primary):
    """The measured and the failed states of a cell's raw leakage, and its gmin and reltol."""
    raw = read_raw(path, cell, config_name)
    leakage = raw.get("leakage")
    if not isinstance(leakage, dict):
        raise KitLeakageError(f"{path}: no leakage measurements (run trawlib characterize again)")
    settings = (_real(leakage.get("gmin"), f"{path}: gmin"), _real(leakage.get("reltol"), f"{path}: reltol"))
    supplies = _sources(leakage, "supply_sources", path)
    if primary not in supplies or INPUTS in supplies:
        raise KitLeakageError(f"{path}: supply sources of {sorted(supplies)}, not of the primary power pin {primary}")
    input_sources = _sources(leakage, "input_sources", path)
    if sorted(input_sources) != sorted(inputs):
        raise KitLeakageError(f"{path}: input sources of {sorted(input_sources)}, not of the inputs {inputs}")
    if set(supplies.values()) & set(input_sources.values()):
        raise KitLeakageError(f"{path}: a source is both a supply and an input")

    # states by their levels
    measured, failed = {}, []
    for record in _field(leakage, "states", list, path):
        levels = _field(record, "state", dict, path)
        if sorted(levels) != sorted(inputs) or any(levels[pin] not in (0, 1) for pin in inputs):
            raise KitLeakageError(f"{path}: leakage state {levels!r} is not a full state of {inputs}")
        state = tuple((pin, int(levels[pin])) for pin in inputs)
        where = f"{path}: leakage state {when_text(dict(state))}"
        if state in measured or state in [item.state for item in failed]:
            raise KitLeakageError(f"{where} is measured twice")
        status = _field(record, "status", str, where)
        if status == "ok":
            measured[state] = measure(record, supplies, set(input_sources.values()), where)
        elif status == "failed":
            failed.append(Failed(cell, state, _field(record, "reason", str, where)))
        else:
            raise KitLeakageError(f"{where} has status {status!r}, neither ok nor failed")
    absent = [when_text(dict(state)) for state in full_states(inputs) if state not in measured
              and state not in [item.state for item in failed]]
    if absent:
        raise KitLeakageError(f"{path}: no leakage state {', '.join(absent)}")
    return measured, failed, settings


def compare_cell(library, kit_library, cell, paths, raw_path, config_name, primary):
    library_path, kit_path = paths
    group, inputs, output, function = cell_pins(library, cell, library_path)
    kit_cell, kit_inputs, kit_output, kit_function = cell_pins(kit_library, cell, kit_path)
    if (sorted(inputs), output) != (sorted(kit_inputs), kit_output):
        raise KitLeakageError(
            f"{cell}: inputs {inputs} and output {output} differ from the kit's {kit_inputs} and {kit_output}"
        )
    states = full_states(inputs)
    levels = {state: int(function.evaluate(dict(state))) for state in states}
    if any(int(kit_function.evaluate(dict(state))) != levels[state] for state in states):
        raise KitLeakageError(f"{cell}: function '{function.text}' differs from the kit's '{kit_function.text}'")

    # both sides in W
    ours_unit = power_unit(library, library_path)
    kit_unit = power_unit(kit_library, kit_path)
    ours = our_states(leakage_groups(group, f"{library_path}: {cell}"), inputs, f"{library_path}: {cell}")
    kit_groups = leakage_groups(kit_cell, f"{kit_path}: {cell}")
    kit_total = kit_cell.attribute("cell_leakage_power")
    if kit_total is None:
        raise KitLeakageError(f"{kit_path}: {cell} has no cell_leakage_power")
    kit_total = number(kit_total, f"{kit_path}: {cell} cell_leakage_power") * kit_unit
    ours_total = group.attribute("cell_leakage_power")
    measured, failed, settings = read_leakage(raw_path(cell), cell, config_name, inputs, primary)

    # the library against the raw states
    if failed:
        if ours or ours_total is not None:
            raise KitLeakageError(
                f"{library_path}: {cell} has leakage although its raw state {failed[0].when} failed"
            )
    else:
        if ours_total is None:
            raise KitLeakageError(f"{library_path}: {cell} has no cell_leakage_power (rebuild the library)")
        absent = [when_text(dict(state)) for state in states if state not in ours]
        if absent:
            raise KitLeakageError(f"{library_path}: {cell} has no leakage_power group of {', '.join(absent)}")
        ours_total = number(ours_total, f"{library_path}: {cell} cell_leakage_power") * ours_unit

    # each state against its kit group
    compared = []
    for state in states:
        if state not in ours:
            continue
        when, value = kit_group(kit_groups, state, output, levels[state], cell, kit_path)
        if value <= 0:
            raise KitLeakageError(f"{kit_path}: {cell} leakage when {when} is {value:g}, so no error can be formed")
        compared.append(State(cell, state, when or "no when", ours[state] * ours_unit, value * kit_unit,
                              measured[state]))
    if kit_total <= 0:
        raise KitLeakageError(f"{kit_path}: {cell} cell_leakage_power is {kit_total:g}, so no error can be formed")
    naming = sum(when is not None and output in condition(when, f"{kit_path}: {cell} when {when}").pins
                 for when, _ in kit_groups)
    return CellResult(cell, ours_total, kit_total, tuple(compared), tuple(failed),
                      tuple(measured[state] for state in states if state in measured), len(states),
                      len(kit_groups), naming, (ours_unit, kit_unit)), settings


def compare(libraries, paths, cells, raw_path, config_name, primary):
    """Each cell's leakage against the kit's; libraries and paths are ours and the kit's, raw_path gives a cell's
    raw file, primary is the primary power pin."""
    library, kit_library = libraries
    library_path, kit_path = paths
    results, settings = [], set()
    for cell in cells:
        result, setting = compare_cell(library, kit_library, cell, (library_path, kit_path), raw_path, config_name,
                                       primary)
        results.append(result)
        settings.add(setting)
    return results, sorted(settings)


def bin_width(low, high):
    """The least of 1, 2 and 5 times a power of ten that spans low to high in at most MOST_BINS bins."""
    for exponent in itertools.count(-2):
        for step in (1, 2, 5):
            width = step * 10.0 ** exponent
            if math.floor((high - math.floor(low / width) * width) / width) < MOST_BINS:
                return width


def bins(errors):
    """(lower, upper, count) of each bin, a bin holding its lower bound."""
    low, high = min(errors), max(errors)
    width = bin_width(low, high)
    lower = math.floor(low / width) * width
    counts = [0] * (math.floor((high - lower) / width) + 1)
    for error in errors:
        counts[math.floor((error - lower) / width)] += 1
    return [(lower + index * width, lower + (index + 1) * width, count) for index, count in enumerate(counts)]


def _unit_text(value):
    for prefix, scale in (("", 1.0), ("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)):
        if value >= scale * (1 - 1e-9):
            return f"{value / scale:.6g} {prefix}W"
    return f"{value:.6g} W"


def _picowatts(value):
    return "-" if value is None else f"{value * PICO:.4g}"


def _percent(value):
    return "-" if value is None else f"{value:.2f}"


def _share(part, whole):
    return "-" if not whole else f"{100 * part / whole:.1f}"


def _table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(field.replace("|", "\\|") for field in row) + " |" for row in rows]
    return lines


def cell_fields(result):
    return (
        result.cell, f"{len(result.states)} of {result.count}", _picowatts(result.ours), _picowatts(result.kit),
        _percent(result.error), _percent(result.median),
    )


def _source_text(name):
    return "the input sources" if name == INPUTS else name


def sources(results, primary):
    """The sources that deliver power in some measured state, the primary power pin first, and those that never do."""
    names = [primary]
    for result in results:
        for measured in result.measured:
            names += [name for name, _ in measured.sources if name not in names]
    every = [measured for result in results for measured in result.measured]
    delivering = [name for name in names if name == primary or any(measured.part(name) != 0 for measured in every)]
    return delivering, [name for name in names if name not in delivering]


def share_fields(result, names):
    power = result.power("power")
    return ((result.cell, f"{len(result.measured)} of {result.count}", _picowatts(power))
            + tuple(_share(result.power(name), power) for name in names))


def state_fields(state, names):
    return (
        state.cell, state.when, f"`{state.kit_when}`", _picowatts(state.ours), _picowatts(state.kit),
        _percent(state.error),
    ) + tuple(_share(state.measured.part(name), state.measured.power) for name in names)


def largest_outside(states, primary):
    """The state with the largest share of its power from sources other than the primary power pin, the first of
    equals."""
    return max(states, key=lambda state: state.measured.outside(primary) / state.measured.power)


def _heading(name):
    return f"{name} %"


def _settings_text(settings):
    return " and ".join(f"gmin {gmin:g} S, reltol {reltol:g}" for gmin, reltol in settings)


def _list_text(names):
    names = [_source_text(name) for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def _verbs(names):
    return "deliver" if len(names) > 1 or names == [INPUTS] else "delivers"


def _has(names):
    return "have" if len(names) > 1 or names == [INPUTS] else "has"


def report_text(command, library_path, kit_path, results, settings, primary):
    states = [state for result in results for state in result.states]
    failed = [item for result in results for item in result.failed]
    shown, silent = sources(results, primary)
    others = shown[1:]
    conditions = sum(result.kit_groups for result in results)
    naming = sum(result.kit_naming_output for result in results)
    units = " and ".join(sorted({f"ours {_unit_text(result.units[0])}, the kit's {_unit_text(result.units[1])}"
                                 for result in results}))

    # method and cells
    lines = [
        "# Leakage against the kit",
        "",
        provenance(command),
        "",
        f"Library `{library_path}` against the shipped leakage in `{kit_path}`, cells "
        f"{', '.join(result.cell for result in results)}. Each leakage_power group of our library holds in exactly "
        "one full input state. That state is matched by logic to the kit's leakage_power group whose `when` holds "
        "in it. The kit's conditions are evaluated with the inputs of the state and the output level that the "
        f"cell's function gives, so a condition may name the output pin. The output pin is named in {naming} of "
        f"the kit's {conditions} conditions of these cells. Both values are converted to W with the "
        f"leakage_power_unit of their own file ({units}) and are shown in pW. The error of a state is our value "
        "less the kit's, over the kit's.",
        "",
        "Each row below gives the cell_leakage_power of both libraries, its error and the median error of the "
        "cell's states.",
        "",
    ]
    lines += _table(("cell", "states compared", "ours pW", "kit pW", "error %", "median state error %"),
                    [cell_fields(result) for result in results])

    # all states
    lines.append("")
    if states:
        highest = worst(states)
        lines += [
            f"The median magnitude of the error over all {len(states)} compared states is "
            f"{median_magnitude([state.error for state in states]):.2f} %. The largest is "
            f"{highest.error:.2f} % in {highest.cell} with {highest.when} (ours {_picowatts(highest.ours)} pW, "
            f"kit {_picowatts(highest.kit)} pW). The errors fall into these bins, each of which holds its lower "
            "bound.",
            "",
        ]
        lines += _table(("from %", "to %", "states"),
                        [(f"{lower:g}", f"{upper:g}", str(count)) for lower, upper, count in
                         bins([state.error for state in states])])
    else:
        lines.append("No state was compared, because the library leaves out the leakage of every cell.")

    # shares
    lines += [
        "",
        "## Shares of the sources",
        "",
        "The raw measurements hold the current that each source of the deck delivers at the operating point of "
        f"each state ({_settings_text(settings)}). A state's power is the sum of level times current over every "
        "source, and our library writes that sum with each level taken against the highest, which gives the same "
        "power because the currents sum to zero. The share of a supply pin is the part that its source delivers, "
        "and the share of the input sources is the part that they deliver into the gates of the cell. The shares "
        f"of a cell below are of its power summed over its measured states. {primary} is the primary power pin. "
        + ("" if not silent else
           f"{_list_text(silent)} {_verbs(silent)} no power in any measured state and {_has(silent)} no column."),
        "",
    ]
    lines += _table(("cell", "states measured", "power pW") + tuple(_heading(name) for name in shown),
                    [share_fields(result, shown) for result in results])
    if states:
        share = largest_outside(states, primary)
        if share.measured.outside(primary) != 0:
            lines += [
                "",
                f"Counting {primary} alone would leave out the other sources. In {share.cell} with {share.when}, "
                f"the state with the largest share outside {primary}, {primary} delivers "
                f"{_picowatts(share.measured.part(primary))} pW and all sources together "
                f"{_picowatts(share.measured.power)} pW, where the kit holds {_picowatts(share.kit)} pW.",
            ]
        else:
            lines += ["", f"Every compared state draws its power from {primary} alone."]

    # failed states
    lines += ["", "## Failed states", ""]
    if failed:
        lines += [
            "The operating point of these states failed, so the library leaves out the leakage of their cell and "
            "the cell is not compared.",
            "",
        ]
        lines += _table(("cell", "state", "reason"), [(item.cell, item.when, item.reason) for item in failed])
    else:
        lines.append("Every leakage state of the raw measurements has converged.")

    # every state
    lines += ["", "## Every state", ""]
    lines += _table(("cell", "state", "kit when", "ours pW", "kit pW", "error %")
                    + tuple(_heading(name) for name in others),
                    [state_fields(state, others) for state in states])
    lines += ["", "This comparison is a report and has no bound."]
    return "\n".join(lines) + "\n"


def summary(results):
    for result in results:
        fields = cell_fields(result)
        if result.failed:
            print(f"{result.cell}: leakage left out, {len(result.failed)} of {result.count} states failed")
        else:
            print(f"{result.cell}: cell leakage error {fields[4]} %, median state error {fields[5]} %")
    states = [state for result in results for state in result.states]
    if states:
        print(f"all: median magnitude {median_magnitude([state.error for state in states]):.2f} % "
              f"over {len(states)} states")
