import re
from dataclasses import dataclass

import numpy as np

from trawlib.characterize import model
from trawlib.characterize.logic import when_of_class, when_text
from trawlib.characterize.plan import side_key
from trawlib.characterize.raw import RawError, read_raw
from trawlib.liberty import Attribute, ComplexAttribute, Group, quote, unquote, write_file

# kit header items left out
_DROPPED = {
    "comment", "date", "revision",
    "default_wire_load", "default_wire_load_area", "default_wire_load_capacitance",
    "default_wire_load_mode", "default_wire_load_resistance", "default_wire_load_selection",
    "wire_load", "wire_load_selection", "wire_load_table",
    "lu_table_template", "power_lut_template", "operating_conditions", "default_operating_conditions",
    "voltage_map",
}
# a ramp's time at each share of the swing within this share of its full swing time
_RAMP_TOLERANCE = 1e-3


_POWER_UNIT = re.compile(r"^\s*(\d+(?:\.\d*)?)\s*([munpf]?)W\s*$")
_PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BuildError(ValueError):
    pass


@dataclass
class Missing:
    """An item left out of the library, with its reason."""

    key: str
    reason: str

    def row(self):
        return f"arc:{self.key}  {self.reason}"


def _table(name, template, slews, loads, values):
    group = Group(name, [template])
    group.add(ComplexAttribute.from_array("index_1", slews))
    if loads is not None:
        group.add(ComplexAttribute.from_array("index_2", loads))
        values = np.asarray(values, dtype=float).reshape(len(slews), len(loads))
    group.add(ComplexAttribute.from_array("values", values))
    return group


def header(kit, config):
    # kit header and voltage maps
    source = kit.library
    name = config.data["library"]
    corner = config.section("corner")
    library = Group("library", [name])
    for child in source.children:
        if isinstance(child, Group) or child.name in _DROPPED:
            continue
        library.add(_copy(child))
    for supply in config.supplies:
        library.add(ComplexAttribute("voltage_map", [supply.pin, f"{supply.volts:g}"]))

    # operating conditions, the kit's own where they are the corner
    operating = _kit_conditions(source, corner)
    if operating is None:
        conditions = f"{corner['name']}_{corner['vdd']:g}V_{corner['temp']:g}C".replace(".", "p")
        operating = Group("operating_conditions", [conditions])
        operating.add(Attribute("process", "1"))
        operating.add(Attribute("temperature", f"{corner['temp']:g}"))
        operating.add(Attribute("voltage", f"{corner['vdd']:g}"))
    library.add(operating)
    library.add(Attribute("default_operating_conditions", operating.args[0]))

    # kit templates, and the driver waveform where it is the stimulus's ramp
    templates = config.section("templates")
    for role in ("delay", "power", "hidden"):
        library.add(kit.template(templates[role]))
    for waveform in source.groups("normalized_driver_waveform"):
        if straight_ramp(waveform):
            library.add(kit.template(unquote(waveform.args[0])))
            library.add(_ramp_waveform(waveform))
    return library


def _ramp_waveform(waveform):
    """The stimulus's own ramp on the index of the kit's waveform, its times written here."""
    slews, shares = waveform.table("index_1"), waveform.table("index_2")
    group = Group(waveform.name, list(waveform.args))
    for name in ("index_1", "index_2"):
        group.add(_copy(waveform.complex_attribute(name)))
    for child in waveform.children:
        if isinstance(child, Attribute):
            group.add(_copy(child))
    group.add(ComplexAttribute.from_array("values", np.outer(slews / 0.6, shares)))
    return group


def straight_ramp(waveform):
    """A normalized_driver_waveform whose every row is a straight ramp with its 20 % to 80 % time the slew.

    signoff drives its runs with the library's waveform, so only the stimulus's own ramp is kept.
    """
    try:
        slews = waveform.table("index_1")
        shares = waveform.table("index_2")
        times = np.atleast_2d(waveform.table("values"))
    except (KeyError, ValueError) as error:
        raise BuildError(f"normalized_driver_waveform: {error}") from None
    if times.shape != (len(slews), len(shares)):
        raise BuildError(f"normalized_driver_waveform: values of shape {times.shape} for an index of "
                         f"{len(slews)} by {len(shares)}")
    ramps = np.outer(slews / 0.6, shares)
    return bool(np.all(np.abs(times - ramps) <= _RAMP_TOLERANCE * (slews / 0.6)[:, None]))


def _kit_conditions(source, corner):
    """A copy of the kit's operating_conditions group at process 1 and the corner's voltage and temperature."""
    for group in source.groups("operating_conditions"):
        values = {}
        for name in ("process", "temperature", "voltage"):
            try:
                values[name] = float(unquote(group.attribute(name) or ""))
            except ValueError:
                values[name] = None
        if values == {"process": 1.0, "temperature": float(corner["temp"]), "voltage": float(corner["vdd"])}:
            return Group(group.name, list(group.args), [_copy(child) for child in group.children])
    return None


def _copy(node):
    if isinstance(node, Group):
        return Group(node.name, list(node.args), [_copy(child) for child in node.children])
    if isinstance(node, Attribute):
        return Attribute(node.name, node.value)
    return type(node)(node.name, list(node.values))


@dataclass(frozen=True)
class Supplies:
    """The pg pins a written cell carries, primary power and ground first."""

    power: tuple
    ground: tuple

    @classmethod
    def of(cls, config):
        supplies = config.section("supplies")
        return cls(tuple(supplies["power"]), tuple(supplies["ground"]))

    def pg_pins(self):
        # further power pins are n-well bias, further ground pins p-well bias
        yield self.power[0], "primary_power"
        yield self.ground[0], "primary_ground"
        for pin in self.power[1:]:
            yield pin, "nwell"
        for pin in self.ground[1:]:
            yield pin, "pwell"


def _supply_pins(cell, supplies):
    for pin, kind in supplies.pg_pins():
        group = cell.add(Group("pg_pin", [pin]))
        group.add(Attribute("voltage_name", pin))
        group.add(Attribute("pg_type", kind))


def _kit_pg_pins(cell, kit_cell, supplies):
    """The kit's own pg_pin groups in place of the written ones, where the kit has them for the same supplies."""
    kit_pins = kit_cell.groups("pg_pin")
    if not kit_pins:
        return
    name = unquote(cell.args[0])
    kinds = {unquote(group.args[0]): unquote(group.attribute("pg_type") or "") for group in kit_pins}
    written = dict(supplies.pg_pins())
    if kinds != written:
        raise BuildError(f"{name}: the kit's pg pins {kinds} differ from the config's supplies {written}")
    first = next(index for index, node in enumerate(cell.children) if getattr(node, "name", "") == "pg_pin")
    cell.children = [node for node in cell.children if getattr(node, "name", "") != "pg_pin"]
    cell.children[first:first] = [_copy(group) for group in kit_pins]


def _signal_pin(cell, name, direction, supplies):
    pin = cell.add(Group("pin", [name]))
    pin.add(Attribute("direction", direction))
    pin.add(Attribute("related_power_pin", quote(supplies.power[0])))
    pin.add(Attribute("related_ground_pin", quote(supplies.ground[0])))
    return pin


def _capacitance(points, pin, vdd):
    """Rise and fall capacitance in pF, the median over the pin's grid arc points.

    A point's capacitance is the whole charge that the input source delivers over the edge, over the whole swing.
    A driver's delay sees only the charge up to the input's delay threshold; the rest flows as the receiving cell
    switches. Taking it all errs on the side of the larger capacitance and the slower driver.
    """
    capacitances = {"rise": [], "fall": []}
    for record in points:
        if record["kind"] == "arc" and record["pin"] == pin and record["role"] == "grid" and record["status"] == "ok":
            for direction, edge in record["edges"].items():
                if "input_charge_c" not in edge:
                    raise BuildError(f"{pin}: a raw {direction} edge holds no input charge; characterise the cell again")
                capacitances[direction].append(abs(edge["input_charge_c"]) / vdd)
    if not capacitances["rise"] or not capacitances["fall"]:
        return None
    return tuple(float(np.median(capacitances[direction])) * 1e12 for direction in ("rise", "fall"))


def _rise_charge_energy(record, vdd):
    """VDD times the charge that the input source delivers over the rising edge's window, in pJ."""
    return vdd * abs(record["edges"]["rise"]["input_charge_c"]) * 1e12


def _late_rise(points, kind, pin, states, slews, loads, vdd, rise_capacitance):
    """The median energy of a rising input over the states and loads at each slew, less rise_capacitance * VDD^2."""
    rise = np.zeros(len(slews))
    for i, slew in enumerate(slews):
        energies = []
        for state in states:
            for load in loads:
                record = points.get(model.point_key(kind, pin, state, slew, load))
                if record is None or record["status"] != "ok":
                    raise BuildError(f"{pin}: no measured {kind} point at slew {slew:.6g} ns, load {load:.6g} pF")
                energies.append(_rise_charge_energy(record, vdd))
        rise[i] = float(np.median(energies)) - rise_capacitance * vdd**2
    return rise


def late_charge_groups(points, pin_name, pin, vdd, rise_capacitance, grouping):
    """The late input charge of a pin in pJ: the table of its group without when, and a class table for each group
    with a when, as (states, slews, {rise_power, fall_power}).

    On a rising input the driver's supply delivers VDD times the charge that the pin takes over the whole edge,
    where the net's switching energy counts only rise_capacitance times VDD squared. The group without when holds
    the rest in the states that leave the output still, the median over them at the hidden slews. Where the
    output moves, the input also takes the Miller charge of the output's swing, so each class of sensitizing
    states gets a group with its when that holds what it takes beyond the group without when. A pin whose every
    state moves the output has the one group, the median over its states and loads. A falling input draws
    nothing from the driver's supply, so every fall_power is zero.
    """
    sensitizing = [state for state, _ in pin["sensitizing"]]
    still = [state for state, _ in pin["still"]]
    if not still:
        rise = _late_rise(points, "arc", pin_name, sensitizing, pin["slews"], pin["loads"], vdd, rise_capacitance)
        return (None, pin["slews"], {"rise_power": rise, "fall_power": np.zeros(len(rise))}), []

    # states that leave the output still
    hidden_slews = pin["hidden_slews"]
    base = _late_rise(points, "hidden", pin_name, still, hidden_slews, [pin["hidden_load"]], vdd, rise_capacitance)
    base_at_arcs = np.interp(pin["slews"], hidden_slews, base)

    # sensitizing classes beyond it
    tables = {}
    for state in sensitizing:
        rise = _late_rise(points, "arc", pin_name, [state], pin["slews"], pin["loads"], vdd, rise_capacitance)
        tables[side_key(state)] = {"rise_power": rise, "fall_power": np.zeros(len(rise))}
    classes = []
    for members in model.group_states(sensitizing, tables, grouping):
        values = model.class_tables(members, tables)
        values["rise_power"] = values["rise_power"] - base_at_arcs
        classes.append((members, pin["slews"], values))
    return (None, hidden_slews, {"rise_power": base, "fall_power": np.zeros(len(base))}), classes


def _state_name(state):
    return when_text(state) or "-"


def leakage_unit(library):
    """The header's leakage_power_unit in W."""
    attribute = library.attribute("leakage_power_unit")
    match = _POWER_UNIT.match(unquote(attribute or ""))
    if match is None:
        raise BuildError(f"leakage_power_unit is {attribute!r}, not a power such as 1pW")
    return float(match.group(1)) * _PREFIX[match.group(2)]


def _leakage(cell, raw, unit, supplies, missing):
    """One leakage_power group a state and their mean, or the cell's leakage listed as left out."""
    leakage = raw.get("leakage")
    if not isinstance(leakage, dict) or not isinstance(leakage.get("states"), list):
        raise BuildError(f"{raw['cell']}: the raw measurements hold no leakage states; characterise the cell again")
    states = leakage["states"]
    expected = 2 ** len(raw["inputs"])
    if len(states) != expected or len({state["when"] for state in states}) != expected:
        raise BuildError(f"{raw['cell']}: {len(states)} leakage states in the raw measurements, not {expected}")
    failed = [state for state in states if state["status"] != "ok"]
    if failed:
        reasons = "; ".join(f"{state['when']}: {state['reason']}" for state in failed)
        missing.append(Missing(f"{raw['cell']}/leakage", f"{len(failed)} of {expected} leakage states failed ({reasons})"))
        return
    values = [state["power_w"] / unit for state in states]
    cell.add(Attribute("cell_leakage_power", f"{sum(values) / len(values):.6g}"))
    for state, value in zip(states, values):
        group = cell.add(Group("leakage_power"))
        group.add(Attribute("when", quote(state["when"])))
        group.add(Attribute("value", f"{value:.6g}"))
        group.add(Attribute("related_pg_pin", supplies.power[0]))


def build_cell(raw, kit_function_text, templates, grouping, supplies, unit):
    """The cell group and the items left out, from one cell's raw measurements; unit is the leakage unit in W."""
    vdd = raw["vdd"]
    points = model.index_points(raw["points"])
    cell_name = raw["cell"]

    # cell, leakage and supply pins
    cell = Group("cell", [cell_name])
    cell.add(Attribute("area", f"{raw['area']:g}"))
    missing = []
    _leakage(cell, raw, unit, supplies, missing)
    _supply_pins(cell, supplies)

    # output pin
    output = _signal_pin(cell, raw["output"], "output", supplies)
    output.add(Attribute("function", quote(kit_function_text)))
    largest_load = max(max(pin["loads"]) for pin in raw["pins"].values())
    output.add(Attribute("max_capacitance", f"{largest_load:g}"))

    # timing and power per input
    for pin_name in raw["inputs"]:
        pin = raw["pins"][pin_name]
        sensitizing = [(state, sense) for state, sense in pin["sensitizing"]]
        prefix = f"{cell_name}/{pin_name}"
        if pin["arc_status"] != "ok":
            for state, _ in sensitizing:
                missing.append(Missing(f"{prefix}/{_state_name(state)}/timing", pin["arc_status"]))
                missing.append(Missing(f"{prefix}/{_state_name(state)}/power", pin["arc_status"]))
            continue
        tables = {
            side_key(state): model.arc_tables(points, pin_name, state, pin["slews"], pin["loads"], vdd)
            for state, _ in sensitizing
        }
        has_side = len(raw["inputs"]) > 1
        # the group without when goes first: OpenSTA takes the first group's sense for the
        # related pin's slew edge in every power group of the pin
        senses = {sense for _, sense in sensitizing}
        slowest = {
            name: np.max([tables[side_key(state)][name] for state, _ in sensitizing], axis=0)
            for name in model.TIMING_TABLES
        }
        _timing_group(output, pin_name, senses.pop() if len(senses) == 1 else "non_unate", None, slowest, pin, templates)
        for state, sense in sensitizing:
            if has_side:
                _timing_group(output, pin_name, sense, when_text(state), tables[side_key(state)], pin, templates)

        # power groups by class
        classes = model.group_states([state for state, _ in sensitizing], tables, grouping)
        for members in classes:
            power = output.add(Group("internal_power"))
            power.add(Attribute("related_pin", quote(pin_name)))
            if has_side:
                power.add(Attribute("when", quote(when_of_class(members))))
            power.add(Attribute("related_pg_pin", supplies.power[0]))
            values = model.class_tables(members, tables)
            for name in model.POWER_TABLES:
                power.add(_table(name, templates["power"], pin["slews"], pin["loads"], values[name]))

    # input pins and hidden power
    for pin_name in raw["inputs"]:
        pin = raw["pins"][pin_name]
        group = _signal_pin(cell, pin_name, "input", supplies)
        capacitance = _capacitance(raw["points"], pin_name, vdd)
        if capacitance is None:
            missing.append(Missing(f"{cell_name}/{pin_name}/capacitance", "no measured input charge"))
        else:
            rise, fall = capacitance
            group.add(Attribute("capacitance", f"{0.5 * (rise + fall):.6g}"))
            group.add(Attribute("rise_capacitance", f"{rise:.6g}"))
            group.add(Attribute("fall_capacitance", f"{fall:.6g}"))
        group.add(Attribute("max_transition", f"{max(pin['slews']):g}"))
        prefix = f"{cell_name}/{pin_name}"
        still = [state for state, _ in pin["still"]]
        if still and pin["hidden_status"] != "ok":
            for state in still:
                missing.append(Missing(f"{prefix}/{_state_name(state)}/hidden", pin["hidden_status"]))
        elif still:
            # hidden power by class
            tables = {
                side_key(state): model.hidden_tables(points, pin_name, state, pin["hidden_slews"], pin["hidden_load"],
                                                     vdd)
                for state in still
            }
            for members in model.group_states(still, tables, grouping):
                power = group.add(Group("internal_power"))
                power.add(Attribute("when", quote(when_of_class(members))))
                power.add(Attribute("related_pg_pin", supplies.power[0]))
                values = model.class_tables(members, tables)
                for name in model.POWER_TABLES:
                    power.add(_table(name, templates["hidden"], pin["hidden_slews"], None, values[name]))

        # the late input charge, after the hidden groups
        sensitizing = [state for state, _ in pin["sensitizing"]]
        hidden_failed = bool(pin["still"]) and pin["hidden_status"] != "ok"
        if pin["arc_status"] != "ok" or hidden_failed or capacitance is None or not sensitizing:
            if pin["arc_status"] != "ok":
                reason = pin["arc_status"]
            elif hidden_failed:
                reason = pin["hidden_status"]
            else:
                reason = "no measured input charge"
            missing.append(Missing(f"{prefix}/late", reason))
            continue
        # against the rise_capacitance as written, which OpenSTA's switching energy takes
        written = float(f"{capacitance[0]:.6g}")
        base, classes = late_charge_groups(points, pin_name, pin, vdd, written, grouping)
        for members, slews, values in [base, *classes]:
            power = group.add(Group("internal_power"))
            if members is not None:
                power.add(Attribute("when", quote(when_of_class(members))))
            power.add(Attribute("related_pg_pin", supplies.power[0]))
            for name in model.POWER_TABLES:
                power.add(_table(name, templates["hidden"], slews, None, values[name]))
    return cell, missing


def _timing_group(output, pin_name, sense, when, tables, pin, templates):
    timing = output.add(Group("timing"))
    timing.add(Attribute("related_pin", quote(pin_name)))
    timing.add(Attribute("timing_sense", sense))
    timing.add(Attribute("timing_type", "combinational"))
    if when:
        timing.add(Attribute("when", quote(when)))
    for name in model.TIMING_TABLES:
        timing.add(_table(name, templates["delay"], pin["slews"], pin["loads"], tables[name]))


_SIZE = re.compile(r"\d+x\d+")
_TEMPLATES = ("lu_table_template", "power_lut_template")


def _index_length(group, which):
    attribute = group.complex_attribute(which)
    return 0 if attribute is None else len(unquote(attribute.values[0]).split(","))


def sized_templates(library):
    """Point each table at a template of its own size, adding such templates after the kit's.

    Liberty lets a table's own index override its template's, but ABC asserts that the
    two have the same length, so a refined 13x13 table cannot name a 7x7 template.
    A sized template belongs to one cell, so that a library assembled by subset and
    merge from the same cells carries the same templates.
    """
    templates = {unquote(group.args[0]): group for group in library.children
                 if getattr(group, "name", "") in _TEMPLATES}
    added = {}

    def visit(group, cell):
        for child in group.groups():
            template = templates.get(unquote(child.args[0])) if child.args else None
            if template is not None and child.complex_attribute("index_1") is not None:
                size = (_index_length(child, "index_1"), _index_length(child, "index_2"))
                if size != (_index_length(template, "index_1"), _index_length(template, "index_2")):
                    text = f"{size[0]}x{size[1] or 1}"
                    kit_name = unquote(template.args[0])
                    name = _SIZE.sub(text, kit_name, count=1)
                    if name == kit_name:
                        name = f"{kit_name}_{text}"
                    name = f"{name}_{cell}"
                    if name in templates:
                        raise BuildError(f"template {name} of the kit does not have the size {text}")
                    if name not in added:
                        sized = Group(template.name, [name])
                        for node in template.children:
                            if node.name.startswith("variable_"):
                                sized.add(node)
                        for which in ("index_1", "index_2"):
                            if child.complex_attribute(which) is not None:
                                sized.add(child.complex_attribute(which))
                        added[name] = sized
                    child.args = [name]
            visit(child, cell)

    # sized templates after the kit's
    for cell in library.groups("cell"):
        visit(cell, unquote(cell.args[0]))
    last = max(index for index, node in enumerate(library.children) if getattr(node, "name", "") in _TEMPLATES)
    library.children[last + 1 : last + 1] = [added[name] for name in sorted(added)]


def build_library(config, kit):
    library = header(kit, config)
    templates = config.section("templates")
    grouping = config.section("grouping")
    supplies = Supplies.of(config)
    try:
        unit = leakage_unit(library)
    except BuildError as error:
        raise BuildError(f"{config.kit_file('liberty')}: {error}") from None

    # cells from their raw files
    missing = []
    for cell_name in config.cells:
        try:
            raw = read_raw(config.raw_path(cell_name), cell_name, config.name)
        except RawError as error:
            raise BuildError(str(error)) from None
        kit_cell = kit.kit_cell(cell_name)
        kit_output = kit_cell.find("pin", raw["output"])
        function = unquote(kit_output.attribute("function"))
        try:
            cell, left_out = build_cell(raw, function, templates, grouping, supplies, unit)
        except model.ModelError as error:
            raise BuildError(f"{cell_name}: {error}") from None
        _kit_pg_pins(cell, kit_cell, supplies)
        # the layout's footprint, for in_place_swap_mode
        footprint = kit_cell.attribute("cell_footprint")
        if footprint is not None:
            cell.children.insert(1, Attribute("cell_footprint", footprint))
        library.add(cell)
        missing.extend(left_out)

    sized_templates(library)
    return library, missing


def write_library(config, kit):
    """Build the config's library, write it and its list of items left out; the path and that list."""
    library, missing = build_library(config, kit)
    path = config.library_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    note = (
        f"Generated by 'trawlib characterize {config.path}' from trawlib's own ngspice runs\n"
        "on the extracted kit layouts. Do not edit; rebuild it."
    )
    write_file(library, path, header_comment=note)

    # items left out, beside it
    missing_path = path.with_suffix(".missing")
    temporary = missing_path.with_suffix(".missing.tmp")
    temporary.write_text("".join(item.row() + "\n" for item in missing))
    temporary.replace(missing_path)
    return path, library, missing
