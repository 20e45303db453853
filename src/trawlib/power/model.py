import itertools
import re
from dataclasses import dataclass, field

import numpy as np

from trawlib.characterize.logic import Function, FunctionError
from trawlib.liberty import ComplexAttribute, TableError, lookup, lookup_1d, table_rows, unquote

from .activity import Activity
from .netlist import CONSTANTS

EDGES = ("rise", "fall")
KINDS = ("internal", "switching", "leakage")
_OPPOSITE = {"rise": "fall", "fall": "rise"}
_SLEW = ("input_net_transition", "input_transition_time")
_LOAD = ("total_output_net_capacitance",)
_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
PG_TYPES = ("primary_power", "primary_ground", "backup_power", "backup_ground", "internal_power",
            "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell")


class PowerError(ValueError):
    pass


def _unit(text, symbol, where):
    match = re.fullmatch(rf"\s*([0-9.eE+-]*)\s*([munpf]?){symbol}\s*", unquote(text or ""), re.I)
    if match is None:
        raise PowerError(f"{where}: cannot read the unit {text!r}")
    number = float(match.group(1)) if match.group(1) else 1.0
    return number * _PREFIX[match.group(2).lower()]


def _number(text, where):
    try:
        return float(unquote(text))
    except (TypeError, ValueError):
        raise PowerError(f"{where}: {text!r} is not a number") from None


@dataclass
class Units:
    time: float
    capacitance: float
    voltage: float
    leakage: float | None

    @property
    def energy(self):
        return self.capacitance * self.voltage**2


@dataclass
class Table:
    """One table of a timing or power group, read by slew and load in library units."""

    where: str
    axes: list
    values: np.ndarray

    def at(self, slew, load):
        point = {"slew": slew, "load": load}
        try:
            if not self.axes:
                return float(self.values[0][0])
            if len(self.axes) == 1:
                kind, index = self.axes[0]
                return lookup_1d(index, self.values, point[kind])
            (kind_1, index_1), (kind_2, index_2) = self.axes
            return lookup(index_1, index_2, self.values, point[kind_1], point[kind_2])
        except ValueError as error:
            raise PowerError(f"{self.where}: {error}") from None


@dataclass
class Arc:
    related: str
    sense: str
    transition: dict


@dataclass
class PowerGroup:
    related: str | None
    # the text of the when attribute until the cell's pins are known, then a Function
    when: object
    pg_pin: str | None
    energy: dict


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: dict = field(default_factory=dict)
    function: Function | None = None
    power_pin: str | None = None
    arcs: list = field(default_factory=list)
    groups: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    pins: dict
    voltages: dict
    leakage: float | None
    # (when, value) of every leakage_power group that counts
    leakage_groups: list
    # the same groups by related_pg_pin, None for groups without one
    leakage_supplies: dict = field(default_factory=dict)

    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]


class PowerLibrary:
    """The cells of a parsed Liberty library as far as OpenSTA's average power uses them."""

    def __init__(self, library):
        self.name = unquote(library.args[0]) if library.args else "library"
        self.units = Units(
            time=_unit(library.attribute("time_unit") or "1ns", "s", "time_unit"),
            capacitance=self._capacitance_unit(library),
            voltage=_unit(library.attribute("voltage_unit") or "1V", "V", "voltage_unit"),
            leakage=(_unit(library.attribute("leakage_power_unit"), "W", "leakage_power_unit")
                     if library.attribute("leakage_power_unit") else None),
        )
        self.templates = {}
        for kind in ("lu_table_template", "power_lut_template"):
            for template in library.groups(kind):
                self.templates[unquote(template.args[0])] = template
        self.supplies = {}
        for attribute in library.children:
            if isinstance(attribute, ComplexAttribute) and attribute.name == "voltage_map":
                if len(attribute.values) != 2:
                    raise PowerError(f"voltage_map ({', '.join(attribute.values)}) needs a name and a voltage")
                name, value = attribute.values
                self.supplies[unquote(name)] = _number(value, f"voltage_map ({name})")
        self.default_voltage = self._operating_voltage(library)
        self._groups = {unquote(cell.args[0]): cell for cell in library.groups("cell")}
        self._cells = {}

    @staticmethod
    def _capacitance_unit(library):
        attribute = library.complex_attribute("capacitive_load_unit")
        if attribute is None or len(attribute.values) != 2:
            raise PowerError("the library has no capacitive_load_unit")
        scale, unit = attribute.values
        return _number(scale, "capacitive_load_unit") * _unit(unit, "F", "capacitive_load_unit")

    @staticmethod
    def _operating_voltage(library):
        name = library.attribute("default_operating_conditions")
        if name is None:
            return None
        conditions = library.find("operating_conditions", name)
        if conditions is None or conditions.attribute("voltage") is None:
            raise PowerError(f"default_operating_conditions {unquote(name)} has no voltage")
        return _number(conditions.attribute("voltage"), f"operating_conditions ({unquote(name)})")

    def __contains__(self, name):
        return name in self._groups

    def cell(self, name):
        if name not in self._cells:
            self._cells[name] = self._read_cell(self._groups[name])
        return self._cells[name]

    def _read_cell(self, group):
        name = unquote(group.args[0])
        where = f"cell {name}"
        for kind in ("ff", "latch", "statetable", "bus", "bundle"):
            if group.groups(kind):
                raise PowerError(f"{where}: {kind} groups are not modelled")
        voltages, pg_types = {}, {}
        for pg_pin in group.groups("pg_pin"):
            pg_name = unquote(pg_pin.args[0])
            voltage_name = pg_pin.attribute("voltage_name")
            if voltage_name is not None and unquote(voltage_name) in self.supplies:
                voltages[pg_name] = self.supplies[unquote(voltage_name)]
            pg_type = pg_pin.attribute("pg_type")
            pg_types[pg_name] = unquote(pg_type) if pg_type is not None else None
            if pg_types[pg_name] is not None and pg_types[pg_name] not in PG_TYPES:
                raise PowerError(f"{where}: pg_pin {pg_name} has the unknown pg_type {pg_types[pg_name]}")
        pins = {}
        for pin_group in group.groups("pin"):
            for pin_name in pin_group.args:
                pin = self._read_pin(name, unquote(pin_name), pin_group)
                pins[pin.name] = pin
        cell = Cell(name, pins, voltages, None, [])
        if group.attribute("cell_leakage_power") is not None:
            cell.leakage = _number(group.attribute("cell_leakage_power"), f"{where} cell_leakage_power")
        for leakage in group.groups("leakage_power"):
            value = leakage.attribute("value")
            if value is None:
                raise PowerError(f"{where}: a leakage_power group has no value")
            condition = self._condition(cell, leakage.attribute("when"), where)
            value = _number(value, f"{where} leakage_power")
            supply = leakage.attribute("related_pg_pin")
            if supply is not None:
                supply = unquote(supply)
                if supply not in pg_types:
                    raise PowerError(f"{where}: leakage_power related_pg_pin {supply} is not a pg_pin of the cell")
                if pg_types[supply] is None:
                    raise PowerError(f"{where}: pg_pin {supply} of a leakage_power group has no pg_type")
                # OpenSTA 3.1.0 leaves out the groups of well, ground, backup and internal pg pins
                if pg_types[supply] != "primary_power":
                    continue
            groups = cell.leakage_supplies.setdefault(supply, [])
            if condition is None and any(when is None for when, _ in groups):
                # OpenSTA would keep the last one alone
                raise PowerError(f"{where}: two leakage_power groups without when "
                                 + (f"on pg_pin {supply}" if supply else "and without related_pg_pin"))
            groups.append((condition, value))
            cell.leakage_groups.append((condition, value))
        if (cell.leakage is not None or cell.leakage_groups) and self.units.leakage is None:
            raise PowerError(f"{where}: leakage without a leakage_power_unit in the library")
        self._check(cell)
        return cell

    def _read_pin(self, cell, name, group):
        where = f"cell {cell} pin {name}"
        direction = unquote(group.attribute("direction") or "")
        if direction not in ("input", "output"):
            raise PowerError(f"{where}: direction '{direction}' is not modelled")
        pin = Pin(name, direction)
        if direction == "input":
            if group.attribute("capacitance") is None:
                raise PowerError(f"{where}: no capacitance")
            plain = _number(group.attribute("capacitance"), f"{where} capacitance")
            for edge in EDGES:
                value = group.attribute(f"{edge}_capacitance")
                pin.capacitance[edge] = plain if value is None else _number(value, f"{where} {edge}_capacitance")
        else:
            if group.attribute("capacitance") is not None:
                raise PowerError(f"{where}: the capacitance of an output pin is not modelled")
            if group.attribute("three_state") is not None:
                raise PowerError(f"{where}: three_state outputs are not modelled")
            if group.attribute("function") is None:
                raise PowerError(f"{where}: an output without a function")
            try:
                pin.function = Function(unquote(group.attribute("function")))
            except FunctionError as error:
                raise PowerError(f"{where}: {error}") from None
            power_pin = group.attribute("related_power_pin")
            pin.power_pin = unquote(power_pin) if power_pin is not None else None
        for timing in group.groups("timing"):
            kind = unquote(timing.attribute("timing_type") or "combinational")
            if kind != "combinational":
                raise PowerError(f"{where}: timing_type {kind} is not modelled")
            sense = unquote(timing.attribute("timing_sense") or "")
            if sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise PowerError(f"{where}: a timing group without a timing_sense")
            transition = {edge: self._table(timing, f"{edge}_transition", f"{where} timing") for edge in EDGES}
            for related in unquote(timing.attribute("related_pin") or "").split():
                pin.arcs.append(Arc(related, sense, transition))
        for power in group.groups("internal_power"):
            related = unquote(power.attribute("related_pin") or "").split()
            if len(related) > 1:
                raise PowerError(f"{where}: an internal_power group with several related pins")
            pg_pin = power.attribute("related_pg_pin")
            energy = {edge: self._table(power, f"{edge}_power", f"{where} internal_power") for edge in EDGES}
            pin.groups.append(PowerGroup(related[0] if related else None, power.attribute("when"),
                                         unquote(pg_pin) if pg_pin is not None else None, energy))
        return pin

    @staticmethod
    def _condition(cell, text, where):
        """A when attribute as a function of input pins of the cell, or None."""
        if text is None:
            return None
        try:
            function = Function(unquote(text))
        except FunctionError as error:
            raise PowerError(f"{where}: when: {error}") from None
        for name in function.pins:
            if name not in cell.pins:
                raise PowerError(f"{where}: when '{function.text}' names {name}, which is not a pin")
            if cell.pins[name].direction != "input":
                raise PowerError(f"{where}: when '{function.text}' names the output {name}; not modelled")
        return function

    def _check(self, cell):
        """Related pins and conditions name input pins of the cell."""
        for pin in cell.pins.values():
            where = f"cell {cell.name} pin {pin.name}"
            for arc in pin.arcs:
                if arc.related not in cell.pins or cell.pins[arc.related].direction != "input":
                    raise PowerError(f"{where}: timing related_pin {arc.related} is not an input")
            for group in pin.groups:
                if group.related is not None and (
                        group.related not in cell.pins or cell.pins[group.related].direction != "input"):
                    raise PowerError(f"{where}: internal_power related_pin {group.related} is not an input")
                group.when = self._condition(cell, group.when, where)
            if pin.function is not None:
                for name in pin.function.pins:
                    if name not in cell.pins or cell.pins[name].direction != "input":
                        raise PowerError(f"{where}: function names {name}, which is not an input")
            if pin.direction == "output" and not pin.arcs:
                raise PowerError(f"{where}: no timing arc into the output")

    def _table(self, group, name, where):
        tables = group.groups(name)
        if not tables:
            raise PowerError(f"{where}: no {name} table")
        table = tables[0]
        where = f"{where} {name}"
        if table.pos:
            where = "{}:{}: ".format(*table.pos[:2]) + where
        template_name = unquote(table.args[0]) if table.args else "scalar"
        rows = _rows(table, "values", where)
        if template_name == "scalar":
            if len(rows) != 1 or len(rows[0]) != 1:
                raise PowerError(f"{where}: a scalar table needs one value")
            return Table(where, [], np.array(rows, dtype=float))
        template = self.templates.get(template_name)
        if template is None:
            raise PowerError(f"{where}: no template {template_name}")
        if template.attribute("variable_3") is not None:
            raise PowerError(f"{where}: three-dimensional tables are not modelled")
        axes = []
        for number in (1, 2):
            variable = template.attribute(f"variable_{number}")
            if variable is None:
                continue
            variable = unquote(variable)
            if variable in _SLEW:
                kind = "slew"
            elif variable in _LOAD:
                kind = "load"
            else:
                raise PowerError(f"{where}: the table variable {variable} is not modelled")
            source = table if table.complex_attribute(f"index_{number}") is not None else template
            index = _rows(source, f"index_{number}", where)
            if len(index) != 1 or not index[0]:
                raise PowerError(f"{where}: index_{number} needs one row of points")
            axes.append((kind, np.array(index[0], dtype=float)))
        if not axes:
            raise PowerError(f"{where}: template {template_name} has no variables")
        if len(axes) == 1:
            points = len(axes[0][1])
            flat = [value for row in rows for value in row]
            if len(flat) != points:
                raise PowerError(f"{where}: {len(flat)} values for {points} points of index_1")
            return Table(where, axes, np.array(flat, dtype=float))
        first, second = len(axes[0][1]), len(axes[1][1])
        if len(rows) != first:
            raise PowerError(f"{where}: {len(rows)} rows of values for {first} points of index_1")
        for number, row in enumerate(rows, 1):
            if len(row) != second:
                raise PowerError(f"{where}: row {number} has {len(row)} values for {second} points of index_2")
        return Table(where, axes, np.array(rows, dtype=float))


def _rows(group, name, where):
    """The rows of a complex attribute as lists of floats."""
    attribute = group.complex_attribute(name)
    if attribute is None:
        raise PowerError(f"{where}: no {name}")
    try:
        return table_rows(attribute)
    except TableError as error:
        raise PowerError(f"{where}: {error}") from None


def probability(function, duties):
    """P(function = 1) with independent inputs at the given duties."""
    names = function.pins
    # inputs held at a level: the function's value, without the sum over every state
    if all(duties[name] in (0.0, 1.0) for name in names):
        return float(function.evaluate({name: int(duties[name]) for name in names}))
    total = 0.0
    for levels in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, levels))
        if function.evaluate(state):
            total += _weight(state, duties)
    return total


def sensitivity(function, pin, duties):
    """P(the Boolean difference of function with respect to pin is 1)."""
    if pin not in function.pins:
        return 0.0
    others = [name for name in function.pins if name != pin]
    total = 0.0
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        if function.evaluate({**state, pin: 0}) != function.evaluate({**state, pin: 1}):
            total += _weight(state, duties)
    return total


def _weight(state, duties):
    weight = 1.0
    for name, level in state.items():
        weight *= duties[name] if level else 1.0 - duties[name]
    return weight


@dataclass
class NetState:
    """Slews (min, max) per edge in library time units and pin capacitance per edge of one net."""

    slew: dict
    load: dict


@dataclass
class PowerSum:
    # instance -> {"internal", "switching", "leakage", "total"} in W
    instances: dict
    total: dict
    nets: dict
    # (instance, pin) -> the Activity that the sum used
    activities: dict


def _net_names(netlist):
    """Each net mapped to the net that stands for it after the assigns."""
    def resolve(net, seen):
        if net not in netlist.assigns:
            return net
        if net in seen:
            raise PowerError(f"{netlist.path or netlist.module}: the assigns of {net} form a loop")
        return resolve(netlist.assigns[net], seen | {net})

    return {net: resolve(net, frozenset()) for net in list(netlist.nets) + list(netlist.assigns)}


def _where(netlist, instance):
    line = netlist.line("instance", instance.name)
    if netlist.path and line:
        return f"{netlist.path}:{line}: instance {instance.name}"
    return f"instance {instance.name}"


def power_sum(library, netlist, activities, input_transition_ns):
    """OpenSTA 3.1.0's average power of each instance of a flat netlist, in W.

    activities maps "INSTANCE/PIN" or a net to an Activity. A pin takes its own entry, or else
    the entry of its net, as OpenSTA takes an annotated pin's activity and copies a port's
    activity along its net. The input transition in ns applies to every primary input.
    """
    cells = library if isinstance(library, PowerLibrary) else PowerLibrary(library)
    units = cells.units
    names = _net_names(netlist)
    for net, name in names.items():
        if name in CONSTANTS:
            raise PowerError(f"{netlist.path or netlist.module}: net {net} is the constant {name}; "
                             "OpenSTA gives a constant pin the default input activity, which is not modelled")

    # instances, their cells and nets
    drivers, loads, placed = {}, {}, []
    for instance in netlist.instances:
        where = _where(netlist, instance)
        if instance.cell not in cells:
            raise PowerError(f"{where}: cell {instance.cell} is not in library {cells.name}")
        cell = cells.cell(instance.cell)
        unknown = sorted(set(instance.pins) - set(cell.pins))
        if unknown:
            raise PowerError(f"{where}: cell {cell.name} has no pin {unknown[0]}")
        pins = {}
        for pin in cell.pins.values():
            net = instance.pins.get(pin.name)
            if net in CONSTANTS:
                raise PowerError(f"{where}: pin {pin.name} is tied to {net}; "
                                 "OpenSTA gives a constant pin the default input activity, which is not modelled")
            if net is None:
                if pin.direction == "input":
                    raise PowerError(f"{where}: input pin {pin.name} is not connected")
                net = f"{instance.name}/{pin.name}"
            else:
                net = names.get(net, net)
            pins[pin.name] = net
            if pin.direction == "output":
                if net in drivers or net in netlist.inputs:
                    raise PowerError(f"{where}: net {net} has a second driver at pin {pin.name}")
                drivers[net] = instance
            else:
                loads.setdefault(net, []).append(pin)
        placed.append((instance, cell, pins))

    def load(net):
        pins = loads.get(net, [])
        return {edge: sum(pin.capacitance[edge] for pin in pins) for edge in EDGES}

    # slews from the primary inputs on, instances in the order of their inputs
    nets = {}
    transition = input_transition_ns * 1e-9 / units.time
    for net in netlist.inputs:
        nets[names.get(net, net)] = NetState({edge: (transition, transition) for edge in EDGES}, load(net))
    pending = list(placed)
    while pending:
        ready = [item for item in pending if all(item[2][pin.name] in nets for pin in item[1].inputs())]
        if not ready:
            instance, cell, pins = pending[0]
            missing = next(pins[pin.name] for pin in cell.inputs() if pins[pin.name] not in nets)
            if missing in drivers:
                raise PowerError(f"{_where(netlist, instance)}: a combinational loop through net {missing}")
            raise PowerError(f"{_where(netlist, instance)}: net {missing} has no driver")
        for item in ready:
            pending.remove(item)
            _propagate(item, nets, load)

    # activities of the pins
    used = {}
    for instance, cell, pins in placed:
        for pin in cell.pins.values():
            net = instance.pins.get(pin.name)
            activity = activities.get(f"{instance.name}/{pin.name}")
            if activity is None and net is not None:
                activity = activities.get(net, activities.get(pins[pin.name]))
            if activity is None:
                raise PowerError(f"{_where(netlist, instance)}: pin {pin.name} (net {pins[pin.name]}) "
                                 "has no activity")
            # OpenSTA limits a pin's density to one toggle per mean of its fastest rise and fall slews
            slew = nets[pins[pin.name]].slew
            mean = (slew["rise"][0] + slew["fall"][0]) / 2 * units.time
            if mean > 0 and activity.density > 1.0 / mean:
                activity = Activity(1.0 / mean, activity.duty)
            used[instance.name, pin.name] = activity

    results = {}
    for instance, cell, pins in placed:
        pin_activities = {name: used[instance.name, name] for name in cell.pins}
        results[instance.name] = _instance_power(cells, cell, pins, nets, pin_activities)
    total = {kind: sum(result[kind] for result in results.values()) for kind in KINDS + ("total",)}
    return PowerSum(results, total, nets, used)


def _propagate(item, nets, load):
    """Output slews of one instance from the slews of its input nets: least and greatest over the arcs."""
    _, cell, pins = item
    for pin in cell.outputs():
        net = pins[pin.name]
        loads = load(net)
        slew = {edge: [float("inf"), float("-inf")] for edge in EDGES}
        for arc in pin.arcs:
            source = nets[pins[arc.related]].slew
            for from_edge, to_edge in _arc_edges(arc.sense):
                for bound, pick in ((0, min), (1, max)):
                    value = arc.transition[to_edge].at(source[from_edge][bound], loads[to_edge])
                    slew[to_edge][bound] = pick(slew[to_edge][bound], value)
        nets[net] = NetState({edge: tuple(slew[edge]) for edge in EDGES}, loads)


def _arc_edges(sense):
    if sense == "positive_unate":
        return (("rise", "rise"), ("fall", "fall"))
    if sense == "negative_unate":
        return (("rise", "fall"), ("fall", "rise"))
    return tuple(itertools.product(EDGES, EDGES))


def _first_sense(pin, related):
    """The sense of the first timing group from related to pin; non_unate and none count as positive."""
    for arc in pin.arcs:
        if arc.related == related:
            return "negative_unate" if arc.sense == "negative_unate" else "positive_unate"
    return "positive_unate"


def _instance_power(cells, cell, pins, nets, activities):
    units = cells.units
    duties = {pin.name: activities[pin.name].duty for pin in cell.inputs()}
    internal = switching = 0.0
    for pin in cell.outputs():
        state = nets[pins[pin.name]]
        load = max(state.load.values())
        density = activities[pin.name].density
        # weights share the related pins' toggles among the groups of one related_pg_pin
        shares = []
        for group in pin.groups:
            if group.related is None:
                shares.append(0.0)
                continue
            if group.related in pin.function.pins:
                sensitive = sensitivity(pin.function, group.related, duties)
            elif group.when is not None:
                sensitive = probability(group.when, duties)
            else:
                sensitive = 0.5
            shares.append(activities[group.related].density * sensitive)
        sums = {}
        for group, share in zip(pin.groups, shares):
            if group.related is not None:
                sums[group.pg_pin] = sums.get(group.pg_pin, 0.0) + share
        for group, share in zip(pin.groups, shares):
            if group.related is None or sums[group.pg_pin] == 0:
                continue
            sense = _first_sense(pin, group.related)
            slew = nets[pins[group.related]].slew
            energy = 0.0
            for to_edge in EDGES:
                from_edge = to_edge if sense == "positive_unate" else _OPPOSITE[to_edge]
                energy += group.energy[to_edge].at(slew[from_edge][1], load)
            internal += share / sums[group.pg_pin] * energy / 2 * units.energy * density
        voltage = cell.voltages.get(pin.power_pin, cells.default_voltage)
        if voltage is None:
            raise PowerError(f"cell {cell.name} pin {pin.name}: no supply voltage "
                             "(related_power_pin with a voltage_map entry, or default_operating_conditions)")
        switching += 0.5 * load * units.capacitance * (voltage * units.voltage) ** 2 * density
    for pin in cell.inputs():
        state = nets[pins[pin.name]]
        for group in pin.groups:
            energy = sum(group.energy[edge].at(state.slew[edge][1], 0.0) for edge in EDGES) / 2
            duty = 1.0 if group.when is None else probability(group.when, duties)
            internal += energy * units.energy * duty * activities[pin.name].density
    leakage = cell_leakage(cell, duties) * (units.leakage or 0.0)
    return {"internal": internal, "switching": switching, "leakage": leakage,
            "total": internal + switching + leakage}


def cell_leakage(cell, duties):
    """Each related pg pin on its own: conditional groups by P(when) and cell_leakage_power for the
    states they leave, or else the unconditional group; cell_leakage_power alone without groups."""
    if not cell.leakage_supplies:
        return cell.leakage or 0.0
    leakage = 0.0
    for groups in cell.leakage_supplies.values():
        conditional = [(when, value) for when, value in groups if when is not None]
        if not conditional:
            leakage += sum(value for _, value in groups)
            continue
        covered = 0.0
        for when, value in conditional:
            share = probability(when, duties)
            leakage += value * share
            # a group of zero leakage leaves its states to cell_leakage_power
            if value > 0:
                covered += share
        if cell.leakage is not None:
            leakage += cell.leakage * (1.0 - covered)
    return leakage
