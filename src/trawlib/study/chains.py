import math
import os
import re
from dataclasses import dataclass, field

from trawlib.characterize.logic import side_states
from trawlib.power.netlist import Instance, Netlist
from trawlib.power.simulate import content_lines, library_cells

OUTPUT = "y"


class ChainError(ValueError):
    pass


@dataclass(frozen=True)
class Receiver:
    cell: str
    # pin the stage output drives
    pin: str
    # the other inputs as (pin, level) pairs
    held: tuple = ()


@dataclass(frozen=True)
class Stage:
    cell: str
    # pin the previous stage drives
    driven: str | None
    # the other inputs as (pin, level) pairs; None leaves them to the first sensitizing state
    held: tuple | None = None
    # what the output drives besides the next stage
    receivers: tuple = ()
    wire_ff: float = 0.0


def _input_pins(entry):
    return list(entry.inputs) if hasattr(entry, "inputs") else list(entry)


@dataclass
class Chain:
    name: str
    stages: tuple
    # where it was read
    path: str = field(default="", compare=False)
    line: int = field(default=0, compare=False)
    # receivers on the output: (cell, pin) of one-input cells whose outputs drive nothing
    fanout: tuple = ()

    def instance(self, k):
        return f"u{k}"

    def output_net(self, k):
        return OUTPUT if k == len(self.stages) - 1 else f"n{k}"

    def primary_input(self, k, pin):
        return f"i{k}_{pin}"

    def receiver(self, j):
        return f"r{j}"

    def receiver_net(self, j):
        return f"z{j}"

    def stage_receiver(self, k, j):
        return f"r{k}_{j}"

    def stage_receiver_net(self, k, j):
        return f"z{k}_{j}"

    def held_input(self, k, j, pin):
        return f"h{k}_{j}_{pin}"

    def primary_inputs(self, library_pins):
        """Primary input nets in stage order, then pin order; library_pins maps cell -> Cell or input pins.

        The held inputs of a stage's receivers follow the stage's own.
        """
        nets = []
        for k, stage in enumerate(self.stages):
            nets.extend(self.primary_input(k, pin) for pin in _input_pins(library_pins[stage.cell])
                        if pin != stage.driven)
            for j, receiver in enumerate(stage.receivers):
                nets.extend(self.held_input(k, j, pin) for pin in _input_pins(library_pins[receiver.cell])
                            if pin != receiver.pin)
        return nets

    def held_levels(self):
        """Level of each held input of the stages' receivers."""
        return {self.held_input(k, j, pin): level for k, stage in enumerate(self.stages)
                for j, receiver in enumerate(stage.receivers) for pin, level in receiver.held}

    def wires(self):
        """Wire capacitance in fF of each stage output that carries one."""
        return {self.output_net(k): stage.wire_ff for k, stage in enumerate(self.stages) if stage.wire_ff}

    def cells(self):
        """Every cell the chain instantiates, receivers included."""
        names = {stage.cell for stage in self.stages}
        names |= {receiver.cell for stage in self.stages for receiver in stage.receivers}
        names |= {name for name, _ in self.fanout}
        return names

    def pin_nets(self, k, pins, output=None):
        """Net of each input pin of stage k, and of its output pin when given."""
        driven = self.stages[k].driven
        nets = {pin: self.output_net(k - 1) if pin == driven else self.primary_input(k, pin) for pin in pins}
        if output is not None:
            nets[output] = self.output_net(k)
        return nets

    def text(self):
        words = [self.name, self.stages[0].cell]
        words += [f"{stage.cell}:{stage.driven}" for stage in self.stages[1:]]
        return " ".join(words)


def _where(chain):
    if chain.path and not chain.line:
        return chain.path
    return f"{chain.path or 'chains'}:{chain.line}"


def _check_held(where, cell, pin, held):
    """Held levels that name exactly the inputs of cell other than pin, each 0 or 1."""
    names = [name for name, _ in held]
    for name, level in held:
        if name not in cell.inputs:
            raise ChainError(f"{where}: held input {name} is not an input of {cell.name}")
        if name == pin:
            raise ChainError(f"{where}: {pin} of {cell.name} is driven and cannot be held")
        if isinstance(level, bool) or level not in (0, 1):
            raise ChainError(f"{where}: {name} of {cell.name} is held at {level!r}, not 0 or 1")
    if len(set(names)) != len(names):
        raise ChainError(f"{where}: an input of {cell.name} is held twice")
    missing = [name for name in cell.inputs if name != pin and name not in names]
    if missing:
        raise ChainError(f"{where}: inputs {', '.join(missing)} of {cell.name} are neither driven nor held")


def _one_output_cell(where, cells, name):
    cell = cells.get(name)
    if cell is None:
        raise ChainError(f"{where}: cell {name} is not in the library")
    if len(cell.outputs) != 1:
        raise ChainError(f"{where}: cell {name} has {len(cell.outputs)} combinational outputs, the study needs one")
    return cell


def check_chain(chain, cells):
    """A chain whose cells are in the library, with one output each, valid driven pins, held inputs and receivers."""
    for k, stage in enumerate(chain.stages):
        cell = _one_output_cell(f"{_where(chain)}: {chain.name} stage {k}", cells, stage.cell)
        if k == 0 and stage.driven is not None:
            raise ChainError(f"{_where(chain)}: {chain.name}: the first stage has no driven pin")
        if k > 0 and stage.driven not in cell.inputs:
            raise ChainError(f"{_where(chain)}: {chain.name} stage {k}: {stage.cell} has no input {stage.driven}")

        # held side inputs must let the path pin move the output
        where = f"{_where(chain)}: {chain.name} stage {k}"
        pin = cell.inputs[0] if k == 0 else stage.driven
        if stage.held is not None:
            _check_held(where, cell, pin, stage.held)
            sensitizing, _ = side_states(next(iter(cell.outputs.values())), cell.inputs, pin)
            if dict(stage.held) not in [state for state, _ in sensitizing]:
                raise ChainError(f"{where}: the held inputs of {stage.cell} do not let {pin} move its output")

        # receivers of the stage output
        if isinstance(stage.wire_ff, bool) or not isinstance(stage.wire_ff, (int, float)) \
                or not (math.isfinite(stage.wire_ff) and stage.wire_ff >= 0):
            raise ChainError(f"{where}: wire of {stage.wire_ff!r} fF is not a capacitance")
        for j, receiver in enumerate(stage.receivers):
            load = _one_output_cell(f"{where} receiver {j}", cells, receiver.cell)
            if receiver.pin not in load.inputs:
                raise ChainError(f"{where} receiver {j}: {receiver.cell} has no input {receiver.pin}")
            _check_held(f"{where} receiver {j}", load, receiver.pin, receiver.held)
    for j, (name, pin) in enumerate(chain.fanout):
        cell = cells.get(name)
        if cell is None:
            raise ChainError(f"{_where(chain)}: {chain.name} receiver {j}: cell {name} is not in the library")
        if list(cell.inputs) != [pin] or len(cell.outputs) != 1:
            raise ChainError(f"{_where(chain)}: {chain.name} receiver {j}: {name} is not a cell with the one input "
                             f"{pin} and one output")
    return chain


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def read_chains(path, cells=None):
    """Chains of a list file; with the library's cells (library_cells) each chain is checked too.

    One chain a line, its name, its first stage's cell, then cell:pin for each later stage, the
    input pin that the previous stage's output drives; every other input is a primary input of
    the chain. ``#`` starts a comment that runs to the end of the line and blank lines are skipped::

        chain_007 nand3_1 inv_1:A mux2_1:S
    """
    where = os.fspath(path)
    chains = []
    names = set()
    for number, line in content_lines(path):
        words = line.split()
        if len(words) < 2 or not _NAME.fullmatch(words[0]):
            raise ChainError(f"{where}:{number}: expected 'NAME CELL CELL:PIN ...', found '{line}'")
        if words[0] in names:
            raise ChainError(f"{where}:{number}: chain {words[0]} appears twice")

        # first cell, then cell:pin
        stages = []
        for index, word in enumerate(words[1:]):
            parts = word.split(":")
            if index == 0 and len(parts) == 1 and _NAME.fullmatch(parts[0]):
                stages.append(Stage(parts[0], None))
            elif index > 0 and len(parts) == 2 and all(_NAME.fullmatch(part) for part in parts):
                stages.append(Stage(parts[0], parts[1]))
            else:
                form = "CELL" if index == 0 else "CELL:PIN"
                raise ChainError(f"{where}:{number}: stage {index} '{word}' is not of the form {form}")

        # checked against the library
        chain = Chain(words[0], tuple(stages), where, number)
        if cells is not None:
            check_chain(chain, cells)
        names.add(chain.name)
        chains.append(chain)
    if not chains:
        raise ChainError(f"{where}: no chains")
    return chains


def _comment(header):
    return "".join(f"# {line}".rstrip() + "\n" for line in header.splitlines())


def write_chains(path, chains, header):
    text = _comment(header) + "".join(chain.text() + "\n" for chain in chains)
    with open(path, "w") as stream:
        stream.write(text)


def netlist(chain, cells):
    """The one description of a chain that its Verilog and SPICE are written from."""
    check_chain(chain, cells)
    inputs = chain.primary_inputs(cells)
    instances = []
    internal = []
    for k, stage in enumerate(chain.stages):
        cell = cells[stage.cell]
        output = next(iter(cell.outputs))
        instances.append(Instance(chain.instance(k), stage.cell, chain.pin_nets(k, cell.inputs, output)))
        internal.append(chain.output_net(k))
    for k, stage in enumerate(chain.stages):
        for j, receiver in enumerate(stage.receivers):
            load = cells[receiver.cell]
            pins = {pin: chain.output_net(k) if pin == receiver.pin else chain.held_input(k, j, pin)
                    for pin in load.inputs}
            pins[next(iter(load.outputs))] = chain.stage_receiver_net(k, j)
            instances.append(Instance(chain.stage_receiver(k, j), receiver.cell, pins))
            internal.append(chain.stage_receiver_net(k, j))
    for j, (name, pin) in enumerate(chain.fanout):
        output = next(iter(cells[name].outputs))
        instances.append(Instance(chain.receiver(j), name, {pin: OUTPUT, output: chain.receiver_net(j)}))
        internal.append(chain.receiver_net(j))
    return Netlist(chain.name, inputs, [OUTPUT], inputs + internal, instances, path=chain.path)


def verilog_text(description):
    """Structural Verilog of a Netlist: ports, wires and one instance a line with named pins."""
    ports = description.inputs + description.outputs
    wires = [net for net in description.nets if net not in ports]
    lines = [f"module {description.module} ({', '.join(ports)});"]
    lines += [f"  input {net};" for net in description.inputs]
    lines += [f"  output {net};" for net in description.outputs]
    lines += [f"  wire {net};" for net in wires]
    for instance in description.instances:
        pins = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({pins});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice_lines(description, ports, supplies, load_ff, wires=None):
    """One X line an instance on the extracted subcircuits, the load on the output and the wire of each net.

    ports maps each cell to its subcircuit's ports in order (trawlib.characterize.kit.subckt_ports);
    wires maps a net to its capacitance in fF.
    """
    # one x line an instance
    nodes = {supply.pin: supply.node for supply in supplies}
    lines = []
    for instance in description.instances:
        order = ports.get(instance.cell)
        if order is None:
            raise ChainError(f"{description.module}: no subcircuit ports for {instance.cell}")
        nets = []
        for port in order:
            if port in nodes:
                nets.append(nodes[port])
            elif port in instance.pins:
                nets.append(instance.pins[port])
            else:
                raise ChainError(f"{description.module}: port {port} of subcircuit {instance.cell} "
                                 f"is not a pin of {instance.name}")
        unknown = set(instance.pins) - set(order)
        if unknown:
            raise ChainError(f"{description.module}: subcircuit {instance.cell} lacks pins {sorted(unknown)}")
        lines.append(f"x{instance.name} {' '.join(nets)} {instance.cell}")

    # load on each output
    for output in description.outputs:
        lines.append(f"cload_{output} {output} 0 {load_ff * 1e-15:.9g}")

    # wire on each net
    for net, wire_ff in (wires or {}).items():
        if net not in description.nets:
            raise ChainError(f"{description.module}: wire on {net}, which is not a net of the chain")
        lines.append(f"cwire_{net} {net} 0 {wire_ff * 1e-15:.9g}")
    return lines


def verilog(chain, cells):
    return verilog_text(netlist(chain, cells))


def spice(chain, cells, ports, supplies, load_ff):
    return spice_lines(netlist(chain, cells), ports, supplies, load_ff, chain.wires())


def library(config):
    """Pins and functions of the cells of the config's built library."""
    path = config.library_path()
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no library (run trawlib characterize {config.path} first)")
    return library_cells(path)


def library_ports(config, cell_names):
    """Subcircuit ports of each cell's extracted netlist."""
    from trawlib.characterize.kit import subckt_ports

    return {name: subckt_ports(config.netlist(name), name) for name in cell_names}


# draws before giving up
DRAW_ATTEMPTS = 100


def draw_chains(cell_names, cells, study, attempts=DRAW_ATTEMPTS):
    """The chain list of [study] seed, and the attempt that met least_per_cell."""
    import random

    # config cells in the library
    for name in cell_names:
        if name not in cells:
            raise ChainError(f"cell {name} of the config is not in the library")

    # redraw until least_per_cell holds
    generator = random.Random(study["seed"])
    least = study["least_per_cell"]
    for attempt in range(1, attempts + 1):
        chains = []
        for index in range(study["chains"]):
            length = generator.randint(study["shortest"], study["longest"])
            stages = []
            for k in range(length):
                cell = generator.choice(cell_names)
                stages.append(Stage(cell, None if k == 0 else generator.choice(cells[cell].inputs)))
            chains.append(Chain(f"chain_{index:03d}", tuple(stages)))
        counts = chain_counts(chains, cell_names)
        if min(counts.values()) >= least:
            return chains, attempt
    fewest = min(counts, key=counts.get)
    raise ChainError(f"no draw of {study['chains']} chains put every cell in {least} chains within {attempts} "
                     f"attempts; the last had {fewest} in {counts[fewest]}")


def chain_counts(chains, cell_names):
    """Chains that hold each cell at least once."""
    return {name: sum(1 for chain in chains if any(stage.cell == name for stage in chain.stages))
            for name in cell_names}
