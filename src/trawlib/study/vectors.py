"""Test vectors of the chains: an initial state and single-input toggles.

A vector list is plain text with one chain a line; ``#`` starts a comment that runs to the end
of the line and blank lines are skipped::

    chain_007 initial i0_A=1 i0_B=0 i1_B=1 toggles i0_A i1_B i0_A

Vector 0 is the initial state of every primary input. Vector k (k >= 1) is vector k - 1 with
toggle k flipped, so consecutive vectors differ in exactly one input.
"""

import os
import re
from dataclasses import dataclass, field

from trawlib.power.simulate import content_lines


class VectorError(ValueError):
    pass


@dataclass
class Vectors:
    chain: str
    # primary input net -> 0 or 1
    initial: dict
    # the input flipped by vector k, for k = 1 .. len(toggles)
    toggles: list
    path: str = field(default="", compare=False)
    line: int = field(default=0, compare=False)

    def states(self):
        """Every vector as a dict input -> 0 or 1, the initial state first."""
        state = dict(self.initial)
        found = [dict(state)]
        for net in self.toggles:
            state[net] = 1 - state[net]
            found.append(dict(state))
        return found

    def text(self):
        initial = " ".join(f"{net}={level}" for net, level in self.initial.items())
        return f"{self.chain} initial {initial} toggles {' '.join(self.toggles)}"


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


def check_vectors(vectors, chain, cells, count=None):
    """Vectors whose inputs are exactly the chain's primary inputs; count is the vectors a chain."""
    where = f"{vectors.path or 'vectors'}:{vectors.line}"
    inputs = chain.primary_inputs(cells)
    unknown = [net for net in list(vectors.initial) + list(vectors.toggles) if net not in inputs]
    if unknown:
        raise VectorError(f"{where}: {vectors.chain} names {unknown[0]}, which is not an input of the chain")
    missing = [net for net in inputs if net not in vectors.initial]
    if missing:
        raise VectorError(f"{where}: {vectors.chain} gives no initial level of {', '.join(missing)}")
    if count is not None and len(vectors.toggles) + 1 != count:
        raise VectorError(f"{where}: {vectors.chain} has {len(vectors.toggles) + 1} vectors, not {count}")
    return vectors


def read_vectors(path, chains=None, cells=None, count=None):
    """Vectors of a list file by chain name; with chains and cells every entry is checked against its chain."""
    where = os.fspath(path)
    found = {}
    for number, line in content_lines(path):
        words = line.split()
        if len(words) < 3 or not _NAME.fullmatch(words[0]) or words[1] != "initial" or "toggles" not in words:
            raise VectorError(f"{where}:{number}: expected 'CHAIN initial NET=0|1 ... toggles NET ...', "
                              f"found '{line}'")
        name = words[0]
        if name in found:
            raise VectorError(f"{where}:{number}: chain {name} appears twice")
        split = words.index("toggles")
        initial = {}
        for word in words[2:split]:
            match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)=([01])", word)
            if match is None:
                raise VectorError(f"{where}:{number}: '{word}' is not NET=0 or NET=1")
            if match.group(1) in initial:
                raise VectorError(f"{where}:{number}: input {match.group(1)} is given twice")
            initial[match.group(1)] = int(match.group(2))
        toggles = words[split + 1:]
        for word in toggles:
            if not _NAME.fullmatch(word):
                raise VectorError(f"{where}:{number}: toggle '{word}' is not a net name")
            if word not in initial:
                raise VectorError(f"{where}:{number}: toggle {word} has no initial level")
        found[name] = Vectors(name, initial, toggles, where, number)
    if not found:
        raise VectorError(f"{where}: no vectors")
    if chains is not None:
        for chain in chains:
            if chain.name not in found:
                raise VectorError(f"{where}: no vectors for {chain.name}")
            if cells is not None:
                check_vectors(found[chain.name], chain, cells, count)
    return found


def write_vectors(path, vectors, header):
    text = "".join(f"# {line}".rstrip() + "\n" for line in header.splitlines())
    text += "".join(entry.text() + "\n" for entry in vectors)
    with open(path, "w") as stream:
        stream.write(text)


# vector sequences drawn for a chain before it fails
DRAW_ATTEMPTS = 100


def draw_vectors(chain, cells, seed, count, attempts=DRAW_ATTEMPTS):
    """Vectors of one chain whose sequence toggles every stage's output at least once.

    The generator is seeded by the study seed and the chain's name. The initial state is
    uniform. Each toggle is drawn uniformly among the inputs that flip the output of a stage
    not yet toggled, and among all inputs once every stage has toggled or no single input
    does. A sequence that leaves a stage still is drawn again. Each stage's inputs other than
    the driven one are its own primary inputs, so with cells whose functions are not constant
    every stage can toggle.
    """
    import random

    from trawlib.power.simulate import Simulator
    from trawlib.study.chains import netlist

    description = netlist(chain, cells)
    simulator = Simulator(cells, description)
    inputs = description.inputs
    outputs = [chain.output_net(k) for k in range(len(chain.stages))]
    generator = random.Random(f"{seed} {chain.name}")
    for _ in range(attempts):
        initial = {net: generator.randint(0, 1) for net in inputs}
        state = dict(initial)
        values = simulator.settle(state)
        still = set(outputs)
        toggles = []
        for _ in range(count - 1):
            useful = []
            if still:
                for net in inputs:
                    flipped = simulator.settle({**state, net: 1 - state[net]})
                    if any(flipped[output] != values[output] for output in still):
                        useful.append(net)
            net = generator.choice(useful or inputs)
            state[net] = 1 - state[net]
            after = simulator.settle(state)
            still -= {output for output in outputs if after[output] != values[output]}
            values = after
            toggles.append(net)
        if not still:
            return Vectors(chain.name, initial, toggles)
    raise VectorError(f"{chain.name}: no draw of {count} vectors toggled "
                      f"{', '.join(sorted(still))} within {attempts} attempts")


def toggled_outputs(chain, cells, vectors):
    """Stage outputs that change at least once over the sequence."""
    from trawlib.power.simulate import Simulator
    from trawlib.study.chains import netlist

    simulator = Simulator(cells, netlist(chain, cells))
    values = [simulator.settle(state) for state in vectors.states()]
    outputs = [chain.output_net(k) for k in range(len(chain.stages))]
    return [net for net in outputs if any(before[net] != after[net] for before, after in zip(values, values[1:]))]
