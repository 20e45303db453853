import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from trawlib.characterize.logic import Function
from trawlib.liberty import parse_file, unquote


class KitError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    output: str
    function: Function
    ports: list
    area: float
    drive: int
    kit_directions: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Grid:
    """A cell's first index values: input slews (ns) and loads (pF) of its arcs, and slews of its hidden power."""

    slews: list
    loads: list
    hidden_slews: list


def placeholder(values):
    """An index that only counts its entries, 1 to N."""
    return len(values) > 1 and np.array_equal(np.asarray(values, dtype=float), np.arange(1, len(values) + 1))


def scaled_loads(template_loads, drive):
    """The template's load axis scaled by the drive strength, its first value kept."""
    return [template_loads[0]] + [load * drive for load in template_loads[1:]]


def drive_strength(name):
    match = re.search(r"_(\d+)$", name)
    if not match:
        raise KitError(f"cell {name} has no drive strength after its last underscore")
    return int(match.group(1))


def subckt_ports(netlist, cell):
    """Ports of a cell's .subckt line, continuation lines joined and parameters dropped."""
    path = Path(netlist)
    if not path.is_file():
        raise KitError(f"{path}: no extracted netlist (run signoff extract first)")
    text = re.sub(r"\n[ \t]*\+", " ", path.read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
    raise KitError(f"{path}: no .subckt {cell}")


def lef_sizes(path):
    sizes = {}
    macro = None
    for line in Path(path).read_text().splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "MACRO" and len(words) > 1:
            macro = words[1]
        elif words[0] == "SIZE" and macro and len(words) >= 4 and words[2] == "BY":
            sizes[macro] = (float(words[1]), float(words[3]))
        elif words[0] == "END" and len(words) > 1 and words[1] == macro:
            macro = None
    return sizes


class Kit:
    """The kit's Liberty header, cell functions and LEF sizes."""

    def __init__(self, config):
        self.config = config
        self.liberty_path = config.kit_file("liberty")
        if not self.liberty_path.is_file():
            raise KitError(f"{self.liberty_path}: kit Liberty file not found")
        self.library = parse_file(self.liberty_path)
        lef_path = config.kit_file("lef")
        if not lef_path.is_file():
            raise KitError(f"{lef_path}: kit LEF file not found")
        self.sizes = lef_sizes(lef_path)

    def kit_cell(self, name):
        for group in self.library.groups("cell"):
            if group.args and unquote(group.args[0]) == name:
                return group
        raise KitError(f"{self.liberty_path}: no cell {name}")

    def template(self, name):
        for kind in ("lu_table_template", "power_lut_template"):
            for group in self.library.groups(kind):
                if group.args and unquote(group.args[0]) == name:
                    return group
        raise KitError(f"{self.liberty_path}: no template {name}")

    def template_index(self, name, which):
        try:
            values = [float(value) for value in self.template(name).table(which)]
        except KeyError:
            raise KitError(f"template {name} has no {which}") from None
        if placeholder(values):
            raise KitError(f"{self.liberty_path}: template {name} has the placeholder {which} 1 to {len(values)}, "
                           "which is no grid; take each cell's own indices")
        return values

    def grid(self, name):
        """The first grid of a cell, from the kit's templates or from the cell's own tables."""
        templates = self.config.section("templates")
        if templates["indices"] == "template":
            return Grid(
                self.template_index(templates["delay"], "index_1"),
                scaled_loads(self.template_index(templates["delay"], "index_2"), drive_strength(name)),
                self.template_index(templates["hidden"], "index_1"),
            )
        return self._cell_grid(name)

    def _cell_grid(self, name):
        # every arc table of the output must share one grid
        group = self.kit_cell(name)
        found, hidden = set(), set()
        for pin in group.groups("pin"):
            for timing in pin.groups("timing"):
                for table in timing.groups():
                    if table.name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        found.add(self._cell_index(name, table, "index_1") + self._cell_index(name, table, "index_2"))
            for power in pin.groups("internal_power"):
                for table in power.groups():
                    if table.complex_attribute("index_1") is not None and table.complex_attribute("index_2") is None:
                        hidden.add(self._cell_index(name, table, "index_1"))
        if len(found) != 1:
            raise KitError(f"{self.liberty_path}: cell {name} has {len(found)} grids of timing tables, not one")
        slews, loads = found.pop()
        if len(hidden) > 1:
            raise KitError(f"{self.liberty_path}: cell {name} has {len(hidden)} grids of input-pin power tables, not one")
        # a cell without input-pin power tables takes its arcs' slews for hidden power
        hidden_slews = hidden.pop()[0] if hidden else slews
        return Grid(list(slews), list(loads), list(hidden_slews))

    def _cell_index(self, name, table, which):
        try:
            values = tuple(float(value) for value in table.table(which))
        except (KeyError, ValueError) as error:
            raise KitError(f"{self.liberty_path}: cell {name}: {error}") from None
        if placeholder(values):
            raise KitError(f"{self.liberty_path}: cell {name} has a {table.name} table with the placeholder {which} "
                           f"1 to {len(values)}, which is no grid")
        return (values,)

    def cell(self, name):
        # kit pins and functions
        group = self.kit_cell(name)
        directions, functions = {}, {}
        for pin in group.groups("pin"):
            pin_name = unquote(pin.args[0])
            directions[pin_name] = unquote(pin.attribute("direction") or "")
            if pin.attribute("function"):
                functions[pin_name] = unquote(pin.attribute("function"))

        # one output with a function
        outputs = [pin for pin, direction in directions.items() if direction == "output"]
        inputs = [pin for pin, direction in directions.items() if direction == "input"]
        if len(outputs) != 1 or outputs[0] not in functions:
            raise KitError(f"cell {name} must have exactly one output with a function")
        output = outputs[0]
        function = Function(functions[output])
        if sorted(function.pins) != sorted(inputs):
            raise KitError(f"cell {name}: function '{function.text}' does not use exactly the inputs {inputs}")

        # netlist ports
        ports = subckt_ports(self.config.netlist(name), name)
        expected = set(inputs) | {output} | {supply.pin for supply in self.config.supplies}
        if set(ports) != expected:
            raise KitError(f"cell {name}: netlist ports {ports} differ from the Liberty pins {sorted(expected)}")

        # cell area
        if name not in self.sizes:
            raise KitError(f"cell {name} has no SIZE in the kit LEF")
        width, height = self.sizes[name]
        return Cell(
            name=name,
            inputs=inputs,
            output=output,
            function=function,
            ports=ports,
            area=round(width * height, 6),
            drive=drive_strength(name),
            kit_directions=directions,
        )
