from dataclasses import dataclass, field

from trawlib.characterize.logic import Function, FunctionError
from trawlib.liberty import Group, parse_file, unquote
from trawlib.power.model import EDGES, PowerError, PowerLibrary, cell_leakage
from trawlib.power.simulate import Simulator

from .chains import ChainError, netlist

PARTS = ("internal", "hidden", "switching", "leakage")
# slew over the full ramp
RAMP_SLEW = 0.6
FEMTO = 1e-15


class EventError(ValueError):
    pass


@dataclass
class Timing:
    related: str
    # a Function, or None for the group without when
    when: object
    transition: dict


@dataclass
class EventCell:
    name: str
    cell: object
    output: object
    timing: list
    voltage: float


@dataclass
class Event:
    time_ns: float
    instance: str
    cell: str
    pin: str
    edge: str
    # other inputs: pin to level
    state: dict
    # "rise", "fall", or None when the output stays
    output: str | None
    # when of the arc and hidden groups, "" for a group without when
    group: str | None
    hidden_group: str | None
    # in library units; load and output slew None when the output stays
    slew: float
    load: float | None
    output_slew: float | None
    internal_fj: float
    hidden_fj: float
    switching_fj: float

    @property
    def energy_fj(self):
        return self.internal_fj + self.hidden_fj + self.switching_fj

    def row(self):
        return {
            "time_ns": self.time_ns, "instance": self.instance, "cell": self.cell, "pin": self.pin,
            "edge": self.edge, "state": self.state, "output": self.output or "still", "group": self.group,
            "hidden_group": self.hidden_group, "slew": self.slew, "load": self.load,
            "output_slew": self.output_slew, "internal_fj": self.internal_fj, "hidden_fj": self.hidden_fj,
            "switching_fj": self.switching_fj, "energy_fj": self.energy_fj,
        }


@dataclass
class ChainPrediction:
    chain: str
    events: list
    # fJ by cell kind and part
    kinds: dict
    total: dict
    duration_ns: float
    leakage_in_library: bool = field(default=False)

    @property
    def energy_fj(self):
        return self.total["total"]

    def vector(self, cells):
        """The chain's energy of each cell kind in fJ, in the order given."""
        return [self.kinds[cell]["total"] if cell in self.kinds else 0.0 for cell in cells]


class EventLibrary:
    """The cells of a library with the when of each timing group, which PowerLibrary does not keep."""

    def __init__(self, library):
        if not isinstance(library, Group):
            library = parse_file(library)
        self.group = library
        self.power = PowerLibrary(library)
        self.units = self.power.units
        self.has_leakage = False
        self._cells = {}

    def __contains__(self, name):
        return name in self.power

    def cell(self, name):
        if name not in self._cells:
            self._cells[name] = self._read(name)
        return self._cells[name]

    def _read(self, name):
        try:
            cell = self.power.cell(name)
        except PowerError as error:
            raise EventError(str(error)) from None
        outputs = cell.outputs()
        if len(outputs) != 1:
            raise EventError(f"cell {name}: {len(outputs)} outputs, the event sum needs one")
        output = outputs[0]
        raw = self.group.find("cell", name).find("pin", output.name)
        timing = []
        arcs = iter(output.arcs)
        # PowerLibrary keeps the arcs in the order of the timing groups and their related pins
        for group in raw.groups("timing"):
            condition = _condition(group.attribute("when"), f"cell {name} pin {output.name} timing")
            for related in unquote(group.attribute("related_pin") or "").split():
                arc = next(arcs, None)
                if arc is None or arc.related != related:
                    raise EventError(f"cell {name} pin {output.name}: timing groups out of step with the arcs")
                timing.append(Timing(related, condition, arc.transition))
        voltage = cell.voltages.get(output.power_pin, self.power.default_voltage)
        if voltage is None:
            raise EventError(f"cell {name} pin {output.name}: no supply voltage")
        if cell.leakage or any(value for _, value in cell.leakage_groups):
            self.has_leakage = True
        return EventCell(name, cell, output, timing, voltage)


def _condition(text, where):
    if text is None:
        return None
    try:
        return Function(unquote(text))
    except FunctionError as error:
        raise EventError(f"{where}: when: {error}") from None


def _text(when):
    return "" if when is None else when.text


def _state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state.items()) or "no other inputs"


def _holding(groups, state):
    """The groups whose when holds; the group without when only where no group has one."""
    conditional = [group for group in groups if group.when is not None]
    if not conditional:
        return list(groups)
    return [group for group in conditional if group.when.evaluate(state)]


def _one(groups, state, what, cell, pin, edge, others):
    found = _holding(groups, state)
    if not found:
        raise EventError(f"cell {cell} pin {pin} {edge} with {_state_text(others)}: no {what}")
    if len(found) > 1:
        raise EventError(f"cell {cell} pin {pin} {edge} with {_state_text(others)}: {len(found)} {what}s hold "
                         f"({', '.join(_text(group.when) for group in found)})")
    return found[0]


def _late_groups(receivers, before, after):
    """The late input charge groups of the receivers of a toggling net, in the state before the toggle.

    The group without when holds in every state. A group with a when is late charge where the receiver's output
    moves, and hidden power, which the receiver's own event counts, where it stays.
    """
    groups = []
    for instance, entry, pin in receivers:
        state = {name: before[net] for name, net in instance.pins.items() if name != entry.output.name}
        output_net = instance.pins[entry.output.name]
        moves = before[output_net] != after[output_net]
        groups += [group for group in pin.groups
                   if group.when is None or (moves and group.when.evaluate(state))]
    return groups


def _leakage_w(entry, state, units):
    """Leakage power in one state: the power sum's leakage with every input held at its level."""
    return cell_leakage(entry.cell, {pin: float(level) for pin, level in state.items()}) * (units.leakage or 0.0)


def event_sum(library, chain, vectors, cells, config):
    """The event sum of one chain over its vectors.

    library is an EventLibrary, a parsed Liberty group or a path; cells is library_cells of the
    same library; config gives the [study] section (spacing_ns, ramp_ns, last_load_ff).
    """
    if not isinstance(library, EventLibrary):
        library = EventLibrary(library)
    study = config.section("study")
    units = library.units
    spacing = float(study["spacing_ns"])
    for k, stage in enumerate(chain.stages):
        if stage.cell not in library:
            raise ChainError(f"{chain.name} stage {k}: cell {stage.cell} is not in library {library.power.name}")

    # settled states and stage cells
    description = netlist(chain, cells)
    states = [Simulator(cells, description).settle(row) for row in vectors.states()]
    entries = [library.cell(stage.cell) for stage in chain.stages]

    # net loads by edge
    femto_farads = FEMTO / units.capacitance
    loads = {net: {edge: 0.0 for edge in EDGES} for net in description.nets}
    for instance, entry in zip(description.instances, entries):
        for pin in entry.cell.inputs():
            for edge in EDGES:
                loads[instance.pins[pin.name]][edge] += pin.capacitance[edge]
    for net in description.outputs:
        for edge in EDGES:
            loads[net][edge] += float(study["last_load_ff"]) * femto_farads
    # the input pins on each net, whose late input charge the net's driver supplies
    receivers = {net: [] for net in description.nets}
    for instance, entry in zip(description.instances, entries):
        for pin in entry.cell.inputs():
            receivers[instance.pins[pin.name]].append((instance, entry, pin))

    # events of each toggle
    slews = {net: RAMP_SLEW * float(study["ramp_ns"]) * 1e-9 / units.time for net in description.inputs}
    energy_fj = units.energy / FEMTO
    events = []
    for k in range(1, len(states)):
        before, after = states[k - 1], states[k]
        for instance, entry in zip(description.instances, entries):
            pins = [pin.name for pin in entry.cell.inputs()]
            changed = [pin for pin in pins if before[instance.pins[pin]] != after[instance.pins[pin]]]
            if not changed:
                continue
            if len(changed) > 1:
                raise EventError(f"{chain.name} vector {k}: inputs {', '.join(changed)} of {instance.name} "
                                 "change together, which the event sum does not order")
            pin = changed[0]
            net = instance.pins[pin]
            edge = "rise" if after[net] else "fall"
            # groups are chosen in the state before the toggle
            state = {name: before[instance.pins[name]] for name in pins}
            others = {name: level for name, level in state.items() if name != pin}
            output_net = instance.pins[entry.output.name]
            output = None
            if before[output_net] != after[output_net]:
                output = "rise" if after[output_net] else "fall"
            slew = slews.get(net)
            if slew is None:
                raise EventError(f"{chain.name} vector {k}: net {net} toggles before it has a slew")

            # output power and slew
            internal = hidden = switching = 0.0
            group_text = hidden_text = load = output_slew = None
            where = (entry.name, pin, edge, others)
            if output is not None:
                arcs = [group for group in entry.output.groups if group.related == pin]
                group = _one(arcs, state, "output power group", *where)
                load = loads[output_net][output]
                internal = group.energy[output].at(slew, load) * energy_fj
                group_text = _text(group.when)
                timing = [item for item in entry.timing if item.related == pin]
                arc = _one(timing, state, "timing group", *where)
                output_slew = arc.transition[output].at(slew, load)
                slews[output_net] = output_slew
                # rising nets that a cell drives, and the late charge of the pins on each edge of them; the ideal
                # sources charge the primary inputs
                if output == "rise":
                    switching = (load * units.capacitance * (entry.voltage * units.voltage) ** 2) / FEMTO
                switching += sum(group.energy[output].at(output_slew, 0.0)
                                 for group in _late_groups(receivers[output_net], before, after)) * energy_fj

            # hidden power: the group with a when that holds while the output stays; the groups without when, and
            # those that hold while it moves, are the late charge, counted above
            input_pin = entry.cell.pins[pin]
            holding = [group for group in input_pin.groups if group.when is not None and group.when.evaluate(state)]
            if output is not None:
                holding = []

            if output is None and not holding:
                raise EventError(f"cell {entry.name} pin {pin} {edge} with {_state_text(others)}: "
                                 "the output stays and no hidden power group holds")
            if len(holding) > 1:
                raise EventError(f"cell {entry.name} pin {pin} {edge} with {_state_text(others)}: "
                                 f"{len(holding)} hidden power groups hold")
            if holding:
                hidden = holding[0].energy[edge].at(slew, 0.0) * energy_fj
                hidden_text = _text(holding[0].when)
            events.append(Event(k * spacing, instance.name, entry.name, pin, edge, others, output, group_text,
                                hidden_text, slew, load, output_slew, internal, hidden, switching))

    # leakage, one spacing a vector
    leakage = {}
    for instance, entry in zip(description.instances, entries):
        pins = [pin.name for pin in entry.cell.inputs()]
        for state in states:
            levels = {name: state[instance.pins[name]] for name in pins}
            leakage[instance.name] = leakage.get(instance.name, 0.0) + (
                _leakage_w(entry, levels, units) * spacing * 1e-9 / FEMTO)

    # sums by cell kind
    kinds = {}
    for instance, entry in zip(description.instances, entries):
        figures = kinds.setdefault(entry.name, {part: 0.0 for part in PARTS})
        figures["leakage"] += leakage[instance.name]
    cell_of = {instance.name: entry.name for instance, entry in zip(description.instances, entries)}
    for event in events:
        figures = kinds[cell_of[event.instance]]
        figures["internal"] += event.internal_fj
        figures["hidden"] += event.hidden_fj
        figures["switching"] += event.switching_fj
    for figures in kinds.values():
        figures["total"] = sum(figures[part] for part in PARTS)
    total = {part: sum(figures[part] for figures in kinds.values()) for part in (*PARTS, "total")}
    return ChainPrediction(chain.name, events, kinds, total, len(states) * spacing, library.has_leakage)
