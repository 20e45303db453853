import re
from dataclasses import dataclass, field
from pathlib import Path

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
            return [float(value) for value in self.template(name).table(which)]
        except KeyError:
            raise KitError(f"template {name} has no {which}") from None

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
