import fnmatch
import sys
from pathlib import Path

from trawlib.characterize.logic import Function, FunctionError, input_group_kind, side_states, when_text
from trawlib.checks.pending import pending_keys
from trawlib.liberty import parse_file, unquote

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = ("rise_power", "fall_power")


class CompletenessError(ValueError):
    pass


def expected_items(cells):
    """Every item a cell must carry: cells maps a name to (function text, input pins)."""
    items = {}
    for name, (function_text, inputs) in cells.items():
        function = Function(function_text)
        items[f"{name}/present"] = ()
        items[f"{name}/leakage"] = tuple(when_text(state) for state in _all_states(inputs))
        for pin in inputs:
            sensitizing, still = side_states(function, inputs, pin)
            items[f"{name}/{pin}/capacitance"] = ()
            if sensitizing:
                items[f"{name}/{pin}/slowest/timing"] = TIMING
                items[f"{name}/{pin}/late"] = POWER
            for state, _ in sensitizing:
                if len(inputs) > 1:
                    items[f"{name}/{pin}/{when_text(state)}/timing"] = TIMING
                items[f"{name}/{pin}/{when_text(state) or '-'}/power"] = POWER
                # the Miller charge of the output's swing, beyond the late charge of the states that leave it still
                if still:
                    items[f"{name}/{pin}/{when_text(state)}/late"] = POWER
            for state, _ in still:
                items[f"{name}/{pin}/{when_text(state)}/hidden"] = POWER
    return items


def _all_states(inputs):
    for levels in range(2 ** len(inputs)):
        yield {name: (levels >> (len(inputs) - 1 - index)) & 1 for index, name in enumerate(inputs)}


def _leakage_states(cell, name, inputs):
    """The states of a cell's leakage groups, which must each name every input once."""
    states = []
    for group in cell.groups("leakage_power"):
        when = group.attribute("when")
        if when is None:
            raise CompletenessError(f"{name}: a leakage_power group without a when")
        function = Function(unquote(when))
        if sorted(function.pins) != sorted(inputs):
            raise CompletenessError(f"{name}: leakage when '{unquote(when)}' does not name every input")
        holding = [state for state in _all_states(inputs) if function.evaluate(state)]
        if len(holding) != 1:
            raise CompletenessError(f"{name}: leakage when '{unquote(when)}' is not one state")
        state = when_text(holding[0])
        if state in states:
            raise CompletenessError(f"{name}: leakage state {state} is written twice")
        states.append(state)
    return states


def _states(when, inputs, pin):
    """The full states a `when` names, as canonical texts over the other inputs."""
    if when is None:
        return ["-"] if len(inputs) == 1 else None
    others = [name for name in inputs if name != pin]
    function = Function(when)
    unknown = set(function.pins) - set(others)
    if unknown:
        raise CompletenessError(f"when '{when}' names {sorted(unknown)}, not side inputs of {pin}")
    states = []
    for levels in range(2 ** len(others)):
        state = {name: (levels >> index) & 1 for index, name in enumerate(others)}
        if function.evaluate(state):
            states.append(when_text(state))
    return states


def library_items(library, inputs_of, functions=None):
    """Items the written library carries, with the tables each one has.

    functions maps a cell to its function text; without it every input group with a when is hidden power.
    """
    items = {}

    def add(key, tables):
        if key in items:
            raise CompletenessError(f"{key} is written twice")
        items[key] = tuple(tables)

    for cell in library.groups("cell"):
        name = unquote(cell.args[0])
        if name not in inputs_of:
            raise CompletenessError(f"cell {name} is not in the config")
        inputs = inputs_of[name]
        add(f"{name}/present", ())
        states = _leakage_states(cell, name, inputs)
        if cell.attribute("cell_leakage_power") is not None:
            add(f"{name}/leakage", states)
        elif states:
            raise CompletenessError(f"{name}: leakage groups without cell_leakage_power")
        for pin in cell.groups("pin"):
            pin_name = unquote(pin.args[0])
            direction = unquote(pin.attribute("direction") or "")
            if direction == "input":
                if pin.attribute("rise_capacitance") and pin.attribute("fall_capacitance"):
                    add(f"{name}/{pin_name}/capacitance", ())
                for power in pin.groups("internal_power"):
                    when = power.attribute("when")
                    tables = [group.name for group in power.groups() if group.name in POWER]
                    # the group without when holds the late input charge
                    if when is None:
                        add(f"{name}/{pin_name}/late", tables)
                        continue
                    states = _states(unquote(when), inputs, pin_name)
                    if not states:
                        raise CompletenessError(f"{name}/{pin_name}: hidden power whose when '{unquote(when)}' "
                                                "holds in no state")
                    kind = _input_group_kind(functions, name, inputs, pin_name, unquote(when))
                    for state in states:
                        add(f"{name}/{pin_name}/{state}/{kind}", tables)
                continue
            for timing in pin.groups("timing"):
                related = unquote(timing.attribute("related_pin") or "")
                when = timing.attribute("when")
                tables = [group.name for group in timing.groups() if group.name in TIMING]
                if when is None:
                    add(f"{name}/{related}/slowest/timing", tables)
                    continue
                states = _states(unquote(when), inputs, related)
                if len(states) != 1:
                    raise CompletenessError(f"{name}/{related}: timing when '{unquote(when)}' is not one state")
                add(f"{name}/{related}/{states[0]}/timing", tables)
            for power in pin.groups("internal_power"):
                related = unquote(power.attribute("related_pin") or "")
                when = power.attribute("when")
                states = _states(unquote(when) if when else None, inputs, related)
                if states is None:
                    raise CompletenessError(f"{name}/{related}: output power without a when on a cell with side inputs")
                tables = [group.name for group in power.groups() if group.name in POWER]
                for state in states:
                    add(f"{name}/{related}/{state}/power", tables)
    return items


def _input_group_kind(functions, name, inputs, pin, when):
    """hidden or late, by the states of the when; hidden where the cell's function is not given."""
    if functions is None or name not in functions:
        return "hidden"
    try:
        return input_group_kind(when, Function(functions[name]), inputs, pin)
    except FunctionError as error:
        raise CompletenessError(f"{name}/{pin}: {error}") from None


def pending_rows(path, config_name):
    """Arc rows and the config's cell rows of the pending list, as key patterns."""
    arcs, cells = [], []
    for key in pending_keys(path, CompletenessError):
        if key.startswith("arc:") and key != "arc:*":
            arcs.append(key[len("arc:"):])
        elif key.startswith(f"{config_name}:liberty:") and key.endswith("/present"):
            cells.append(key.split(":", 2)[2].split("/")[0])
    return arcs, cells


def compare(expected, written, arc_rows, pending_cells):
    """Problems: items neither written nor listed, listed rows that match nothing, items not expected."""
    problems = []
    missing = []
    for key, tables in expected.items():
        if key not in written:
            missing.append(key)
            continue
        absent = [table for table in tables if table not in written[key]]
        if absent:
            missing.append(key)
    for key in missing:
        cell = key.split("/")[0]
        if cell in pending_cells:
            continue
        if not any(fnmatch.fnmatchcase(key, row) for row in arc_rows):
            problems.append(f"{key} is neither in the library nor on the pending list")
    for row in arc_rows:
        if not any(fnmatch.fnmatchcase(key, row) for key in missing):
            problems.append(f"pending row arc:{row} matches nothing left out: remove it")
    for cell in pending_cells:
        if f"{cell}/present" in written:
            problems.append(f"{cell} is in the library but still pending")
    for key in written:
        if key not in expected:
            problems.append(f"{key} is written but not expected from the cell's function")
    return problems


def main(args):
    from trawlib.characterize import config as config_module
    from trawlib.characterize.kit import Kit

    config = config_module.load(args.config)
    kit = Kit(config)
    cells = {}
    for name in config.cells:
        cell = kit.cell(name)
        cells[name] = (cell.function.text, cell.inputs)
    library_path = Path(args.library) if args.library else config.library_path()
    if not library_path.is_file():
        print(f"error: {library_path}: no library", file=sys.stderr)
        return 1
    try:
        written = library_items(parse_file(library_path), {name: inputs for name, (_, inputs) in cells.items()},
                                {name: function for name, (function, _) in cells.items()})
        arc_rows, pending_cells = pending_rows(args.pending, config.name)
    except CompletenessError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    expected = expected_items(cells)
    problems = compare(expected, written, arc_rows, pending_cells)
    listed = len([key for key in expected if key not in written])
    print(f"{len(expected)} items expected, {len(written)} written, {listed} left out and listed")
    for problem in problems:
        print(f"fail: {problem}")
    return 1 if problems else 0
