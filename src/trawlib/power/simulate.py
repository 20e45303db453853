"""Zero-delay logic simulation of a flat netlist over a vector file.

A vector file is plain text with one statement a line; ``#`` starts a comment that runs to
the end of the line and blank lines are skipped::

    period 10 ns
    inputs a[3:0] b[3:0] sel
    0101 0011 1
    1100 0011 0

``period`` gives the fixed time between vectors as a whole number of fs, ps or ns (the units
OpenSTA reads in a VCD). ``inputs`` names every input of the netlist once, in the order of
the bits on each vector line: a bit net such as ``a[2]``, a range ``a[3:0]`` taken in the
order written, or a bare vector name ``a`` for all its bits in the order of its declaration.
Every following line is one vector, one character 0 or 1 an input bit; spaces between the
characters are ignored. Vector k holds from k periods to k + 1 periods, and the dump ends
after the last vector.
"""

import os
import re
from dataclasses import dataclass

from trawlib.characterize.logic import Function, FunctionError
from trawlib.liberty import Group, parse_file

from .netlist import CONSTANTS, NetlistError



class VectorError(ValueError):
    pass


@dataclass
class Cell:
    name: str
    inputs: list
    # output pin -> Function
    outputs: dict


@dataclass
class Vectors:
    path: str
    period: int
    unit: str
    inputs: list
    # one dict a vector: input net -> 0 or 1
    rows: list
    # line of each vector in the file
    lines: list

    @property
    def timescale(self):
        return f"1{self.unit}"

    def times(self):
        """The time of each vector and the end of the last, in units of the timescale."""
        return [index * self.period for index in range(len(self.rows) + 1)]


def library_cells(library):
    """The combinational cells of a Liberty library (a path or a parsed group) by name."""
    if not isinstance(library, Group):
        library = parse_file(library)
    cells = {}
    for group in library.groups("cell"):
        name = group.args[0]
        if any(group.groups(kind) for kind in ("ff", "latch", "statetable", "ff_bank", "latch_bank")):
            cells[name] = Cell(name, [], {})
            continue
        inputs, outputs = [], {}
        for pin in group.groups("pin"):
            direction = pin.attribute("direction")
            if direction == "input":
                inputs.append(pin.args[0])
            elif direction == "output" and pin.attribute("function") is not None:
                try:
                    outputs[pin.args[0]] = Function(pin.attribute("function"))
                except FunctionError as error:
                    raise NetlistError(f"cell {name} pin {pin.args[0]}: {error}") from None
        cells[name] = Cell(name, inputs, outputs)
    return cells


class Simulator:
    """Settles every net of a combinational netlist for one assignment of its inputs."""

    def __init__(self, cells, netlist):
        self.netlist = netlist
        self.cells = cells
        where = netlist.path or "netlist"
        drivers = {net: ("input", net) for net in netlist.inputs}

        def drive(net, driver, line):
            if net in drivers:
                raise NetlistError(f"{where}:{line}: net {net} has a second driver")
            drivers[net] = driver

        nodes = []
        for instance in netlist.instances:
            line = netlist.line("instance", instance.name)
            cell = cells.get(instance.cell)
            if cell is None:
                raise NetlistError(f"{where}:{line}: cell {instance.cell} of instance {instance.name} "
                                   "is not in the library")
            if not cell.outputs:
                raise NetlistError(f"{where}:{line}: cell {instance.cell} of instance {instance.name} "
                                   "has no combinational output function")
            for port, net in instance.pins.items():
                if port not in cell.inputs and port not in cell.outputs:
                    raise NetlistError(f"{where}:{line}: {instance.cell} has no pin {port}")
                if port in cell.inputs and net is None:
                    raise NetlistError(f"{where}:{line}: input {port} of {instance.name} is not connected")
                if port in cell.outputs and net in CONSTANTS:
                    raise NetlistError(f"{where}:{line}: output {port} of {instance.name} drives a constant")
            for port in cell.inputs:
                if port not in instance.pins:
                    raise NetlistError(f"{where}:{line}: input {port} of {instance.name} is not connected")
            outputs = {port: net for port, net in instance.pins.items() if port in cell.outputs and net is not None}
            for net in outputs.values():
                drive(net, ("instance", instance.name), line)
            sources = [instance.pins[port] for port in cell.inputs]
            nodes.append((("instance", instance.name), line, sources, instance, cell))
        for net, source in netlist.assigns.items():
            line = netlist.line("assign", net)
            drive(net, ("assign", net), line)
            nodes.append((("assign", net), line, [source], None, None))
        for net in netlist.nets:
            if net not in drivers:
                raise NetlistError(f"{where}:{netlist.line('net', net)}: net {net} is driven by nothing")
        for net in (source for node in nodes for source in node[2]):
            if net not in drivers and net not in CONSTANTS:
                raise NetlistError(f"{where}: net {net} is not declared")
        self.order = self._order(nodes, drivers, where)

    @staticmethod
    def _order(nodes, drivers, where):
        """Nodes in an order where each one's sources are settled before it; a loop is an error."""
        waiting = {}
        users = {}
        ready = []
        for node in nodes:
            pending = {drivers[net] for net in node[2] if net not in CONSTANTS and drivers[net][0] != "input"}
            waiting[node[0]] = pending
            for driver in pending:
                users.setdefault(driver, []).append(node)
            if not pending:
                ready.append(node)
        order = []
        while ready:
            node = ready.pop(0)
            order.append(node)
            for user in users.get(node[0], []):
                waiting[user[0]].discard(node[0])
                if not waiting[user[0]]:
                    ready.append(user)
        if len(order) != len(nodes):
            stuck = [node for node in nodes if waiting[node[0]]]
            kind, name = stuck[0][0]
            raise NetlistError(f"{where}:{stuck[0][1]}: {kind} {name} is on a combinational loop")
        return order

    def settle(self, inputs):
        """Every net's value (0 or 1) for an assignment of every input."""
        values = {"1'b0": 0, "1'b1": 1}
        for net in self.netlist.inputs:
            values[net] = inputs[net]
        for key, _, sources, instance, cell in self.order:
            if instance is None:
                values[key[1]] = values[sources[0]]
                continue
            pins = {port: values[net] for port, net in zip(cell.inputs, sources)}
            for port, function in cell.outputs.items():
                net = instance.pins.get(port)
                if net is not None:
                    values[net] = int(function.evaluate(pins))
        return {net: values[net] for net in self.netlist.nets}


def _expand(name, netlist):
    inputs = netlist.inputs
    if name in inputs:
        return [name]
    match = re.fullmatch(r"(.+)\[(\d+):(\d+)\]", name)
    if match:
        base, left, right = match.group(1), int(match.group(2)), int(match.group(3))
        step = 1 if right >= left else -1
        bits = [f"{base}[{index}]" for index in range(left, right + step, step)]
        return bits if all(bit in inputs for bit in bits) else []
    return [net for net in inputs if net.startswith(name + "[") and re.fullmatch(r"\[\d+\]", net[len(name):])]


def content_lines(path):
    """Line number and text of each line of a list file, comments and blank lines left out."""
    with open(path) as stream:
        text = stream.read()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if line:
            yield number, line


def read_vectors(path, netlist):
    where = os.fspath(path)
    period = unit = None
    inputs = None
    rows, lines = [], []
    for number, line in content_lines(path):
        words = line.split()
        if words[0] == "period":
            match = re.fullmatch(r"period\s+([0-9]+)\s*(fs|ps|ns)", line)
            if match is None or period is not None or rows:
                raise VectorError(f"{where}:{number}: expected one 'period N fs|ps|ns' before the vectors")
            period, unit = int(match.group(1)), match.group(2)
            if period < 1:
                raise VectorError(f"{where}:{number}: the period must be at least 1 {unit}")
        elif words[0] == "inputs":
            if inputs is not None or rows:
                raise VectorError(f"{where}:{number}: 'inputs' must come once, before the vectors")
            inputs = []
            for word in words[1:]:
                bits = _expand(word, netlist)
                if not bits:
                    raise VectorError(f"{where}:{number}: {word} is not an input of {netlist.module}")
                for bit in bits:
                    if bit in inputs:
                        raise VectorError(f"{where}:{number}: input {bit} is named twice")
                    inputs.append(bit)
            missing = [net for net in netlist.inputs if net not in inputs]
            if missing:
                raise VectorError(f"{where}:{number}: inputs of {netlist.module} without a column: "
                                  + ", ".join(missing))
        else:
            if period is None or inputs is None:
                raise VectorError(f"{where}:{number}: a vector before 'period' and 'inputs'")
            bits = "".join(words)
            if len(bits) != len(inputs) or set(bits) - {"0", "1"}:
                raise VectorError(f"{where}:{number}: expected {len(inputs)} characters 0 or 1, found '{line}'")
            rows.append({net: int(bit) for net, bit in zip(inputs, bits)})
            lines.append(number)
    if period is None or inputs is None or not rows:
        raise VectorError(f"{where}: needs 'period', 'inputs' and at least one vector")
    return Vectors(where, period, unit, inputs, rows, lines)


def simulate(cells, netlist, vectors):
    """The value of every net at each vector."""
    simulator = Simulator(cells, netlist)
    return [simulator.settle(row) for row in vectors.rows]
