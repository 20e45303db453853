import fnmatch
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from trawlib.characterize import config as config_module
from trawlib.characterize.logic import Function, FunctionError, when_text
from trawlib.checks.pending import pending_keys
from trawlib.liberty import Attribute, LibertyError, TableError, parse_file, table_rows, unquote
from trawlib.reporting import provenance, write_report

# two index values closer than this share of the larger are one point
SAME_POINT = 1e-9
KINDS = ("delay", "slew", "energy", "leakage")
TABLES = {
    "cell_rise": "delay", "cell_fall": "delay",
    "rise_transition": "slew", "fall_transition": "slew",
    "rise_power": "energy", "fall_power": "energy",
}
# only delays gate; the other kinds are reported
GATING = ("delay",)
# failure lines printed before the rest are left to the report
PRINTED = 20
UNITS = ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit", "leakage_power_unit")
AXES = {"input_net_transition": "slew", "input_transition_time": "slew", "total_output_net_capacitance": "load"}


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    """One table or leakage value of a cell, with its axes and entries."""

    kind: str
    cell: str
    pin: str
    related: str
    when: str
    timing_type: str
    name: str
    axes: tuple
    indices: tuple
    values: np.ndarray = field(compare=False)

    @property
    def key(self):
        return (self.cell, self.pin, self.related, self.when, self.timing_type, self.name)

    @property
    def label(self):
        if self.kind == "leakage":
            return f"{self.cell} {self.name}" + (f" when {self.when}" if self.name == "leakage_power" else "")
        text = f"{self.cell} pin {self.pin} related_pin {self.related} when {self.when} {self.name}"
        return text + (f" ({self.timing_type})" if self.timing_type not in ("", "combinational") else "")


@dataclass
class Corner:
    """One position of the command line: its config, corner name, pending row name and library."""

    config_path: Path
    config: object
    library_path: Path
    library: object = None
    templates: dict = field(default_factory=dict)

    @property
    def corner(self):
        return self.config.data["corner"]["name"]

    @property
    def row_name(self):
        return Path(self.config.data["signoff"]).stem

    def cell_row(self, cell):
        return f"{self.row_name}:liberty:{cell}/{self.corner}/present"


@dataclass
class Least:
    ratio: float = math.inf
    where: str = "-"


@dataclass
class Figures:
    """Entries of one kind of a cell: how many, how many out of order, the least ratio of each corner pair."""

    pairs: int
    compared: int = 0
    out_of_order: int = 0
    least: list = field(init=False)

    def __post_init__(self):
        self.least = [Least() for _ in range(self.pairs)]

    def add(self, values, where):
        self.compared += 1
        if not in_order(values):
            self.out_of_order += 1
        for pair, (higher, lower) in enumerate(zip(values, values[1:])):
            if higher > 0 and lower > 0 and higher / lower < self.least[pair].ratio:
                self.least[pair] = Least(higher / lower, where)


@dataclass
class Disorder:
    """The out-of-order entries of one table."""

    table: Table
    compared: int
    entries: list


@dataclass
class Outcome:
    corners: list
    cells: dict = field(default_factory=dict)
    disorders: list = field(default_factory=list)
    left_out: list = field(default_factory=list)
    partial: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def figures(self, kind):
        return [figures[kind] for figures in self.cells.values()]

    def entry_failures(self):
        """A line for every gating entry out of order."""
        return [f"{entry_where(disorder.table, point)}: {order_text(self.corners, values)}"
                for disorder in self.disorders if disorder.table.kind in GATING for point, values in disorder.entries]

    @property
    def failed(self):
        return bool(self.failures) or any(disorder.table.kind in GATING for disorder in self.disorders)


def in_order(values):
    return all(higher > lower for higher, lower in zip(values, values[1:]))


def near(first, second):
    return abs(first - second) <= SAME_POINT * max(abs(first), abs(second))


def number_text(value):
    return f"{value:.6g}"


def point_text(axes, point):
    return ", ".join(f"{axis} {value!r}" for axis, value in zip(axes, point)) or "-"


def entry_where(table, point):
    return f"{table.label} at {point_text(table.axes, point)}" if table.axes else table.label


# reading

def read_library(corner):
    if not corner.library_path.is_file():
        raise CornerError(f"{corner.library_path}: no library (config {corner.config_path})")
    corner.library = parse_file(corner.library_path)
    for kind in ("lu_table_template", "power_lut_template"):
        for template in corner.library.groups(kind):
            if template.args:
                corner.templates[unquote(template.args[0])] = template


def unit_text(library, name):
    simple = library.attribute(name)
    if simple is not None:
        return unquote(simple).replace(" ", "")
    attribute = library.complex_attribute(name)
    if attribute is None:
        return None
    return ",".join(unquote(value).strip() for value in attribute.values)


def check_units(corners):
    for name in UNITS:
        texts = [unit_text(corner.library, name) for corner in corners]
        if len(set(texts)) > 1:
            written = ", ".join(f"{text or 'none'} in {corner.library_path}" for text, corner in zip(texts, corners))
            raise CornerError(f"{name} differs: {written}")


def _rows(group, name, where):
    attribute = group.complex_attribute(name)
    if attribute is None:
        raise CornerError(f"{where}: no {name}")
    try:
        rows = table_rows(attribute)
    except TableError as error:
        raise CornerError(f"{where}: {error}") from None
    if not rows:
        raise CornerError(f"{where}: {name} holds no value")
    return rows


def read_table(group, templates, where):
    """Axes, indices and values of one table; its indices come from the table or else from its template."""
    template_name = unquote(group.args[0]) if group.args else "scalar"
    where = f"{where} ({template_name})"
    rows = _rows(group, "values", where)
    if template_name == "scalar":
        if len(rows) != 1 or len(rows[0]) != 1:
            raise CornerError(f"{where}: a scalar table needs one value")
        return (), (), np.array(rows[0][0])
    template = templates.get(template_name)
    if template is None:
        raise CornerError(f"{where}: no template {template_name}")
    if template.attribute("variable_3") is not None:
        raise CornerError(f"{where}: a table of three variables is not compared")
    axes, indices = [], []
    for number in (1, 2):
        variable = template.attribute(f"variable_{number}")
        if variable is None:
            continue
        name = f"index_{number}"
        source = group if group.complex_attribute(name) is not None else template
        index = _rows(source, name, where)
        if len(index) != 1 or (len(index[0]) > 1 and not np.all(np.diff(index[0]) > 0)):
            raise CornerError(f"{where}: {name} is not one strictly increasing row")
        axes.append(AXES.get(unquote(variable), unquote(variable)))
        indices.append(tuple(index[0]))
    if not axes:
        raise CornerError(f"{where}: template {template_name} has no variables")
    flat = [value for row in rows for value in row]
    shape = tuple(len(index) for index in indices)
    if len(indices) == 2 and any(len(row) != shape[1] for row in rows):
        raise CornerError(f"{where}: a row of values does not have the {shape[1]} points of index_2")
    if len(flat) != math.prod(shape):
        raise CornerError(f"{where}: {len(flat)} values for the {' x '.join(map(str, shape))} points of the indices")
    return tuple(axes), tuple(indices), np.array(flat).reshape(shape)


def _when(group):
    when = group.attribute("when")
    return "-" if when is None else "".join(unquote(when).split())


def _scalar(attribute, where):
    """The one finite number of a simple attribute, by the Liberty reader's rule."""
    try:
        return np.array(table_rows(attribute)[0][0])
    except TableError as error:
        raise CornerError(f"{where}: {error}") from None


def cell_tables(corner, name):
    """Every compared table of a cell in one library, by key."""
    cell = corner.library.find("cell", name)
    where = f"{corner.library_path}: {name}"
    tables = {}

    def add(table):
        if table.key in tables:
            raise CornerError(f"{corner.library_path}: {table.label} is written twice")
        tables[table.key] = table

    # leakage
    for group in cell.groups("leakage_power"):
        values = [child for child in group.children if isinstance(child, Attribute) and child.name == "value"]
        when = _when(group)
        if len(values) != 1:
            raise CornerError(f"{where} leakage_power when {when}: {len(values)} values")
        add(Table("leakage", name, "-", "-", when, "", "leakage_power", (), (),
                  _scalar(values[0], f"{where} leakage_power when {when}")))
    totals = [child for child in cell.children if isinstance(child, Attribute) and child.name == "cell_leakage_power"]
    if totals:
        add(Table("leakage", name, "-", "-", "-", "", "cell_leakage_power", (), (),
                  _scalar(totals[0], f"{where} cell_leakage_power")))

    # timing and power of every pin
    for pin in cell.groups("pin"):
        pin_name = unquote(pin.args[0]) if pin.args else "-"
        for timing in pin.groups("timing"):
            related = unquote(timing.attribute("related_pin") or "-")
            timing_type = unquote(timing.attribute("timing_type") or "combinational")
            for group in timing.groups():
                if TABLES.get(group.name) in ("delay", "slew"):
                    shown = f"{where} pin {pin_name} related_pin {related} when {_when(timing)} {group.name}"
                    add(Table(TABLES[group.name], name, pin_name, related, _when(timing), timing_type, group.name,
                              *read_table(group, corner.templates, shown)))
        for power in pin.groups("internal_power"):
            related = unquote(power.attribute("related_pin") or "-")
            for group in power.groups():
                if TABLES.get(group.name) == "energy":
                    shown = f"{where} pin {pin_name} related_pin {related} when {_when(power)} {group.name}"
                    add(Table("energy", name, pin_name, related, _when(power), "", group.name,
                              *read_table(group, corner.templates, shown)))
    return tables


def input_pins(corner, name):
    cell = corner.library.find("cell", name)
    return [unquote(pin.args[0]) for pin in cell.groups("pin")
            if pin.args and unquote(pin.attribute("direction") or "") == "input"]


# pending rows

def arc_keys(table, inputs):
    """The keys of `check complete` that a timing table's group stands for."""
    prefix = f"{table.cell}/{table.related}"
    if table.when == "-":
        return [f"{prefix}/slowest/timing"]
    others = [pin for pin in inputs if pin != table.related]
    try:
        function = Function(table.when)
    except FunctionError:
        return [f"{prefix}/{table.when}/timing"]
    keys = []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        try:
            holds = function.evaluate(state)
        except (FunctionError, KeyError):
            return [f"{prefix}/{table.when}/timing"]
        if holds:
            keys.append(f"{prefix}/{when_text(state)}/timing")
    return keys or [f"{prefix}/{table.when}/timing"]


def covering_row(keys, arc_rows):
    """The first arc row that covers every key, or None."""
    for row in arc_rows:
        if all(fnmatch.fnmatchcase(key, row) for key in keys):
            return f"arc:{row}"
    return None


# comparison

def shared_positions(indices):
    """Positions, one in each index, of the values that every index holds."""
    first, *others = indices
    positions = []
    for position, value in enumerate(first):
        found = [position]
        for index in others:
            match = next((number for number, other in enumerate(index) if near(value, other)), None)
            if match is None:
                break
            found.append(match)
        else:
            positions.append(tuple(found))
    return positions


def entries(tables):
    """(index values, one value a corner) at every point that all the tables hold."""
    axes = [shared_positions([table.indices[axis] for table in tables]) for axis in range(len(tables[0].axes))]
    found = []
    for point in itertools.product(*axes):
        index = tuple(tables[0].indices[axis][positions[0]] for axis, positions in enumerate(point))
        values = tuple(float(table.values[tuple(positions[corner] for positions in point)])
                       for corner, table in enumerate(tables))
        found.append((index, values))
    return found


def order_text(corners, values):
    shown = ", ".join(f"{corner.corner} {value!r}" for corner, value in zip(corners, values))
    return f"{shown}, not strictly {' > '.join(corner.corner for corner in corners)}"


def compare_cell(outcome, name, arc_rows):
    corners = outcome.corners
    tables = [cell_tables(corner, name) for corner in corners]
    figures = {kind: Figures(len(corners) - 1) for kind in KINDS}
    outcome.cells[name] = figures
    inputs = input_pins(corners[0], name)
    keys = list(dict.fromkeys(key for found in tables for key in found))
    failures_before = len(outcome.failures)
    for key in keys:
        found = [by_key.get(key) for by_key in tables]
        table = next(table for table in found if table is not None)

        # present at some corners only
        if any(other is None for other in found):
            present = ", ".join(corner.corner for corner, other in zip(corners, found) if other is not None)
            row = covering_row(arc_keys(table, inputs), arc_rows) if table.kind in GATING else None
            if table.kind in GATING and row is None:
                verdict = "fail"
                outcome.failures.append(f"{table.label} is only at {present} and on no pending row")
            else:
                verdict = f"left out, listed as {row}" if row else "reported"
            outcome.partial.append((table, present, verdict))
            continue

        # shared points
        if any(other.axes != table.axes for other in found):
            outcome.failures.append(f"{table.label}: the variables differ between the libraries "
                                    f"({'; '.join(', '.join(other.axes) for other in found)})")
            continue
        points = entries(found)
        if not points:
            text = f"{table.label}: no index point is shared by the {len(corners)} libraries"
            if table.kind in GATING:
                outcome.failures.append(text)
            else:
                outcome.notes.append(text)
            continue
        disordered = []
        for point, values in points:
            figures[table.kind].add(values, entry_where(table, point))
            if not in_order(values):
                disordered.append((point, values))
        if disordered:
            outcome.disorders.append(Disorder(table, len(points), disordered))
    if figures["delay"].compared == 0 and len(outcome.failures) == failures_before:
        outcome.failures.append(f"{name}: no delay entry is shared by the {len(corners)} libraries")


def compare_corners(corners, cells, arc_rows, pending):
    outcome = Outcome(corners)
    for name in cells:
        # a cell missing at a corner
        present = [corner.library.find("cell", name) is not None for corner in corners]
        for corner, found in zip(corners, present):
            row = corner.cell_row(name)
            if found and row in pending:
                outcome.notes.append(f"{name} is in the library at {corner.corner}, and {row} is still on the "
                                     "pending list")
            elif not found and row in pending:
                outcome.left_out.append((name, corner.corner, row))
            elif not found:
                outcome.failures.append(f"{name} is not in the library at {corner.corner} ({corner.library_path})")
        if not all(present):
            continue
        try:
            compare_cell(outcome, name, arc_rows)
        except CornerError as error:
            outcome.failures.append(str(error))
    if not outcome.cells:
        outcome.failures.append("no cell was compared")
    return outcome


# summary and report

def ratio_text(least):
    return "-" if math.isinf(least.ratio) else f"{least.ratio:.4f}"


def closing_text(outcome):
    delays = outcome.figures("delay")
    return (f"corners: {len(outcome.cells)} cells compared, {len(outcome.left_out)} left out and listed, "
            f"{sum(figures.compared for figures in delays)} delay entries, "
            f"{sum(figures.out_of_order for figures in delays)} out of order, {len(outcome.failures)} other "
            f"failures: {'fail' if outcome.failed else 'pass'}")


def summary_lines(outcome, report=None):
    lines = []
    pairs = [f"{first.corner}/{second.corner}" for first, second in zip(outcome.corners, outcome.corners[1:])]
    for name, figures in outcome.cells.items():
        parts = []
        for kind in KINDS:
            least = ", ".join(f"{pair} {ratio_text(item)}" for pair, item in zip(pairs, figures[kind].least))
            parts.append(f"{kind} {figures[kind].compared} entries, {figures[kind].out_of_order} out of order, "
                         f"least {least}")
        lines.append(f"{name}: " + "; ".join(parts))
    for name, corner, row in outcome.left_out:
        lines.append(f"{name}: left out at {corner}, listed as {row}")
    lines += [f"note: {note}" for note in outcome.notes]
    failures = outcome.failures + outcome.entry_failures()
    lines += [f"fail: {failure}" for failure in failures[:PRINTED]]
    if len(failures) > PRINTED:
        lines.append(f"fail: {len(failures) - PRINTED} more" + (f", each in {report}" if report else ""))
    return lines


def _table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(str(field).replace("|", "\\|") for field in row) + " |" for row in rows]
    return lines


def command_text(args):
    words = ["trawlib check corners", *map(str, args.configs)]
    if getattr(args, "report", None):
        words.append(f"--report {args.report}")
    if getattr(args, "pending", "signoff/pending") != "signoff/pending":
        words.append(f"--pending {args.pending}")
    return " ".join(words)


def report_text(args, outcome, closing):
    corners = outcome.corners
    names = [corner.corner for corner in corners]
    pairs = [f"{first}/{second}" for first, second in zip(names, names[1:])]
    lines = [
        "# Corners of one kit",
        "",
        provenance(command_text(args)),
        "",
        "The libraries are taken in the order of the command line, slowest corner first.",
        "",
    ]
    lines += _table(("Order", "Config", "Corner", "Library"),
                    [(number, f"`{corner.config_path}`", corner.corner, f"`{corner.library_path}`")
                     for number, corner in enumerate(corners, 1)])
    lines += [
        "",
        "Tables are matched across the libraries by cell, pin, related_pin, `when`, timing type and table name, "
        f"and compared at the index points that every library holds, two index values being one point within a "
        f"relative {SAME_POINT:g}. An entry is in order when it falls strictly from each corner to the next "
        f"({' > '.join(names)}). Every delay entry (`cell_rise`, `cell_fall`) must be in order. Slews "
        "(`rise_transition`, `fall_transition`), the energies of output and input pins (`rise_power`, "
        "`fall_power`) and leakage (`leakage_power` by `when`, and `cell_leakage_power`) are compared in the same "
        "way and reported, and do not gate. The least ratio of two neighbouring corners is taken over the "
        "entries whose two values are both positive.",
        "",
        "## Cells",
        "",
    ]
    headings = ["Cell", "Figure", "Entries", "Out of order"]
    for pair in pairs:
        headings += [f"Least {pair}", "At"]
    rows = []
    for name, figures in outcome.cells.items():
        for kind in KINDS:
            row = [name, kind, figures[kind].compared, figures[kind].out_of_order]
            for least in figures[kind].least:
                row += [ratio_text(least), least.where]
            rows.append(row)
    lines += _table(headings, rows)

    # cells and tables left out
    if outcome.left_out:
        lines += ["", "## Cells left out", ""]
        lines += _table(("Cell", "Corner", "Pending row"), [(name, corner, f"`{row}`")
                                                            for name, corner, row in outcome.left_out])
    if outcome.partial:
        lines += ["", "## Tables at some corners only", ""]
        lines += _table(("Table", "Present at", "Verdict"),
                        [(table.label, present, verdict) for table, present, verdict in outcome.partial])

    # entries out of order
    delays = [disorder for disorder in outcome.disorders if disorder.table.kind in GATING]
    if delays:
        lines += ["", "## Delay entries out of order", ""]
        lines += _table(["Table", "Index", *names],
                        [(disorder.table.label, point_text(disorder.table.axes, point), *map(repr, values))
                         for disorder in delays for point, values in disorder.entries])
    reported = [disorder for disorder in outcome.disorders if disorder.table.kind not in GATING]
    if reported:
        lines += ["", "## Reported entries out of order", "",
                  "One row a table, with the first of its entries out of order.", ""]
        rows = []
        for disorder in reported:
            point, values = disorder.entries[0]
            rows.append((disorder.table.kind, disorder.table.label, len(disorder.entries), disorder.compared,
                         point_text(disorder.table.axes, point), *map(number_text, values)))
        lines += _table(["Figure", "Table", "Out of order", "Entries", "First at", *names], rows)

    # notes and failures
    if outcome.notes:
        lines += ["", "## Notes", ""] + [f"- {note}" for note in outcome.notes]
    if outcome.failures:
        lines += ["", "## Other failures", ""] + [f"- {failure}" for failure in outcome.failures]
    lines += ["", closing[0].upper() + closing[1:] + "."]
    return "\n".join(lines) + "\n"


def failed_report(args, reason):
    lines = ["# Corners of one kit", "", provenance(command_text(args)), "",
             f"The check could not run: {reason}", "", "Corners: fail."]
    return "\n".join(lines) + "\n"


def check(args):
    # configs of one kit
    paths = [Path(path) for path in args.configs]
    configs = [config_module.load(path) for path in paths]
    first_kit = configs[0].data["kit"]
    for path, config in zip(paths[1:], configs[1:]):
        if config.data["kit"] != first_kit:
            raise CornerError(f"{path} names kit {config.data['kit']}, {paths[0]} names kit {first_kit}")
    corners = [Corner(path, config, config.library_path()) for path, config in zip(paths, configs)]
    cells = list(dict.fromkeys(cell for config in configs for cell in config.cells))

    # pending rows and libraries
    keys = pending_keys(args.pending, CornerError)
    arc_rows = [key[len("arc:"):] for key in keys if key.startswith("arc:") and key != "arc:*"]
    for corner in corners:
        read_library(corner)
    check_units(corners)

    # compare, print, report
    outcome = compare_corners(corners, cells, arc_rows, set(keys))
    closing = closing_text(outcome)
    for line in summary_lines(outcome, getattr(args, "report", None)):
        print(line)
    print(closing)
    if getattr(args, "report", None):
        write_report(args.report, report_text(args, outcome, closing))
        print(f"wrote {args.report}")
    return 1 if outcome.failed else 0


def main(args):
    try:
        return check(args)
    except (LibertyError, OSError, ValueError) as error:
        print(f"corners: fail: {error}")
        if getattr(args, "report", None):
            write_report(args.report, failed_report(args, error))
            print(f"wrote {args.report}")
        return 1
