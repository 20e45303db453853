"""Value change dumps: written for OpenSTA's read_vcd, read back into activities.

The reader takes the span and the counts the way OpenSTA 3.1.0 does, so that the two give
each net the same activity. The span starts at the time stamp before the initial values and
ends at the last time stamp. A change to a different value is a toggle, the initial value is
not. Where OpenSTA would read a file differently from the VCD standard, the reader stops with
an error instead of guessing (see the manual, section Activities).
"""

import os
import re
from dataclasses import dataclass

from .activity import Activity, ActivityError
from .netlist import CONSTANTS

UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9}


class VcdError(ActivityError):
    pass


@dataclass
class Variable:
    # scopes from the outermost, the top module first
    scope: tuple
    # name as written, with a range joined on for a vector
    name: str
    code: str
    width: int
    line: int
    # OpenSTA's name of each bit, from the rightmost character of a value
    bits: list


@dataclass
class Vcd:
    path: str
    # seconds per time unit
    timescale: float
    variables: list
    # code -> [(time, bits with the rightmost character of the value first)]
    changes: dict
    start: int
    end: int


def _codes():
    """Identifier codes in the printable range, shortest first."""
    alphabet = [chr(code) for code in range(33, 127)]
    length = 1
    while True:
        indices = [0] * length
        while True:
            code = "".join(alphabet[index] for index in indices)
            if code != "$end":
                yield code
            position = length - 1
            while position >= 0 and indices[position] == len(alphabet) - 1:
                indices[position] = 0
                position -= 1
            if position < 0:
                break
            indices[position] += 1
        length += 1


def write_vcd(path, netlist, times, values, timescale, comment=None):
    """Write every net of the module, and every pin of each instance, as scalar wires.

    values[k] gives every net 0 or 1 from times[k] to times[k + 1]; the last entry of times ends
    the dump, so there is one more time than there are values. Names are OpenSTA's (a[0],
    escaped identifiers with backslashes) so that read_vcd -scope MODULE finds them, and each
    instance is a scope of its own whose pins share the code of their net: OpenSTA annotates
    instance pins only through such scopes.
    """
    if not re.fullmatch(r"(1|10|100)(fs|ps|ns)", timescale):
        raise VcdError(f"timescale {timescale} is not 1, 10 or 100 fs, ps or ns")
    if len(times) != len(values) + 1 or not values:
        raise VcdError(f"{len(times)} times for {len(values)} vectors; give one more time than vectors")
    if any(not isinstance(time, int) or time < 0 for time in times) or sorted(set(times)) != list(times):
        raise VcdError("times must be whole numbers that rise")
    for name in [netlist.module, *netlist.nets, *(instance.name for instance in netlist.instances)]:
        if name.startswith("\\") or re.search(r"\s", name):
            raise VcdError(f"name {name!r} cannot be written so that OpenSTA finds it")
    codes = _codes()
    code = {net: next(codes) for net in netlist.nets}
    for constant in CONSTANTS:
        if any(net == constant for instance in netlist.instances for net in instance.pins.values()):
            code[constant] = next(codes)
    lines = []
    if comment:
        lines += ["$comment", f"  {comment}", "$end"]
    lines += ["$version trawlib vcd $end", f"$timescale {timescale} $end", f"$scope module {netlist.module} $end"]
    lines += [f"$var wire 1 {code[net]} {net} $end" for net in netlist.nets]
    for instance in netlist.instances:
        lines.append(f"$scope module {instance.name} $end")
        for port, net in instance.pins.items():
            if net is not None:
                lines.append(f"$var wire 1 {code[net]} {port} $end")
        lines.append("$upscope $end")
    lines += ["$upscope $end", "$enddefinitions $end"]
    previous = {"1'b0": 0, "1'b1": 1}
    for index, (time, row) in enumerate(zip(times, values)):
        missing = [net for net in netlist.nets if row.get(net) not in (0, 1)]
        if missing:
            raise VcdError(f"vector {index} has no 0 or 1 for {', '.join(missing[:5])}")
        current = {"1'b0": 0, "1'b1": 1, **{net: row[net] for net in netlist.nets}}
        # OpenSTA drops the first value after a time stamp outside $dumpvars
        if index == 0:
            lines += [f"#{time}", "$dumpvars"]
            lines += [f"{current[net]}{key}" for net, key in code.items()]
            lines.append("$end")
        else:
            changed = [f"{current[net]}{key}" for net, key in code.items() if current[net] != previous[net]]
            if changed:
                lines.append(f"#{time}")
                lines += changed
        previous = current
    lines.append(f"#{times[-1]}")
    # OpenSTA loses the last token of a file that does not end in white space
    temporary = f"{os.fspath(path)}.tmp"
    with open(temporary, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(temporary, path)


def verilog_to_sta(name):
    """OpenSTA's name for a name in a VCD: an escaped identifier loses its backslash and escapes
    brackets, slashes and backslashes."""
    if not name.startswith("\\"):
        return name
    return re.sub(r"([\[\]/\\])", r"\\\1", name[1:].rstrip())


def _tokens(text):
    for number, line in enumerate(text.split("\n"), 1):
        for token in line.split():
            yield number, token


class _Reader:
    def __init__(self, path, text):
        self.path = os.fspath(path)
        self.tokens = _tokens(text)
        self.line = 0
        self.ends_in_space = text[-1:].isspace()

    def error(self, message, line=None):
        return VcdError(f"{self.path}:{line or self.line}: {message}")

    def next(self):
        for line, token in self.tokens:
            self.line = line
            return token
        return None

    def statement(self):
        """The tokens up to $end."""
        start = self.line
        words = []
        while True:
            token = self.next()
            if token is None:
                raise self.error("statement has no $end", start)
            if token == "$end":
                return words
            words.append(token)

    def variable(self, scope, words, line):
        if len(words) not in (4, 5):
            raise self.error("expected $var TYPE WIDTH CODE NAME [RANGE] $end", line)
        kind, width, code, name = words[:4]
        if kind not in ("wire", "reg"):
            raise self.error(f"variable type {kind} is not read (wire and reg are)", line)
        if not width.isdigit() or int(width) < 1:
            raise self.error(f"width {width} is not a whole number", line)
        width = int(width)
        if len(words) == 5:
            name += (" " if name.startswith("\\") else "") + words[4]
        if width == 1:
            return Variable(tuple(scope), name, code, 1, line, [verilog_to_sta(name)])
        match = re.fullmatch(r"(.*?)\s?\[(\d+):(\d+)\]", name)
        if match is None:
            raise self.error(f"vector {name} of width {width} has no [MSB:LSB] range", line)
        base, left, right = verilog_to_sta(match.group(1)), int(match.group(2)), int(match.group(3))
        if abs(left - right) + 1 != width:
            raise self.error(f"range of {name} does not hold {width} bits", line)
        step = 1 if right < left else -1
        bits = [f"{base}[{right + step * index}]" for index in range(width)]
        return Variable(tuple(scope), name, code, width, line, bits)

    def read(self):
        timescale = None
        scope = []
        variables = []
        widths = {}
        changes = {}
        time = start = 0
        in_values = False
        defined = False
        while True:
            token = self.next()
            if token is None:
                break
            line = self.line
            if not in_values:
                if token in ("$date", "$comment", "$version"):
                    self.statement()
                elif token == "$timescale":
                    words = self.statement()
                    match = re.fullmatch(r"(1|10|100)\s*([a-z]+)", " ".join(words))
                    if match is None:
                        raise self.error(f"timescale '{' '.join(words)}' is not read", line)
                    if match.group(2) not in UNITS:
                        raise self.error(f"timescale unit {match.group(2)}: OpenSTA 3.1.0 reads only fs, ps "
                                         "and ns", line)
                    timescale = int(match.group(1)) * UNITS[match.group(2)]
                elif token == "$scope":
                    words = self.statement()
                    if len(words) != 2:
                        raise self.error("expected $scope TYPE NAME $end", line)
                    scope.append(words[1])
                elif token == "$upscope":
                    if self.statement() or not scope:
                        raise self.error("$upscope without an open scope", line)
                    scope.pop()
                elif token == "$var":
                    variable = self.variable(scope, self.statement(), line)
                    if widths.setdefault(variable.code, variable.width) != variable.width:
                        raise self.error(f"code {variable.code} declared with two widths", line)
                    variables.append(variable)
                elif token == "$enddefinitions":
                    if self.statement():
                        raise self.error("$enddefinitions takes no words", line)
                    if scope:
                        raise self.error(f"scope {scope[-1]} is still open", line)
                    defined = True
                elif token.startswith("#"):
                    time = start = self.time(token, time, line)
                elif token == "$dumpvars":
                    if not defined:
                        raise self.error("$dumpvars before $enddefinitions", line)
                    in_values = True
                elif token.startswith("$"):
                    raise self.error(f"{token} is not read", line)
                elif re.fullmatch(r"[01xXzZuUbB].*", token):
                    raise self.error("a value outside $dumpvars before any other value; OpenSTA "
                                     "3.1.0 drops this first one, so give the initial values inside $dumpvars", line)
                else:
                    raise self.error(f"cannot read '{token}'", line)
                continue
            if token.startswith("#"):
                time = self.time(token, time, line)
            elif token in ("$end", "$dumpvars"):
                pass
            elif token[0] in "01":
                self.change(token[1:], token[0], time, line, widths, changes)
            elif token[0] in "bB":
                code = self.next()
                if code is None or self.line != line:
                    raise self.error(f"vector value {token} has no code on its line", line)
                self.change(code, token[1:], time, line, widths, changes)
            elif token[0] in "xXzZuU":
                raise self.error(f"unknown value {token[0]}: activities need 0 or 1", line)
            else:
                raise self.error(f"cannot read '{token}'", line)
        if not self.ends_in_space:
            raise self.error("the file does not end in a newline; OpenSTA 3.1.0 drops its last token")
        if timescale is None:
            raise self.error("no $timescale")
        if not variables:
            raise self.error("no variables")
        if not in_values:
            raise self.error("no values")
        return Vcd(self.path, timescale, variables, changes, start, time)

    def time(self, token, previous, line):
        if not re.fullmatch(r"#[0-9]+", token):
            raise self.error(f"cannot read time stamp {token}", line)
        time = int(token[1:])
        if time < previous:
            raise self.error(f"time {time} goes back from {previous}", line)
        return time

    def change(self, code, value, time, line, widths, changes):
        if code not in widths:
            raise self.error(f"value for undeclared code {code!r}", line)
        width = widths[code]
        if not value or set(value) - {"0", "1"}:
            raise self.error(f"value {value or 'missing'} of {code}: activities need 0 or 1", line)
        if len(value) > width:
            raise self.error(f"value {value} is wider than the {width} bits of {code}", line)
        if len(value) == 1 and width > 1 and value == "1":
            raise self.error(f"short value b1 for {width} bits: OpenSTA 3.1.0 sets every bit to 1, the standard "
                             "only the last; write every bit", line)
        bits = value[::-1].ljust(width, value if len(value) == 1 else "0")
        changes.setdefault(code, []).append((time, bits))


def read_vcd(path):
    with open(path) as stream:
        text = stream.read()
    return _Reader(path, text).read()


def _activity(vcd, variable, bit):
    span = vcd.end - vcd.start
    changes = vcd.changes.get(variable.code)
    if not changes or changes[0][0] > vcd.start:
        raise VcdError(f"{vcd.path}:{variable.line}: {variable.name} has no value at the start, time {vcd.start}")
    toggles = 0
    high = 0
    previous_time, previous = changes[0][0], changes[0][1][bit]
    for time, bits in changes[1:]:
        if previous == "1":
            high += time - previous_time
        if bits[bit] != previous:
            toggles += 1
        previous_time, previous = time, bits[bit]
    if previous == "1":
        high += vcd.end - previous_time
    return Activity(toggles / (span * vcd.timescale), high / span)


def activities(vcd, netlist=None, scope=None):
    """Each signal's toggle density and duty under one scope, by OpenSTA's names.

    Without a netlist: every variable in the scope (default: the first top scope), a pin of an
    instance scope named INSTANCE/PIN. With a netlist: the scope defaults to its module, every
    name must be a net of the module or a pin of one of its instances, every net must be there,
    and a pin must toggle as its net does; the result has the nets only.
    """
    if vcd.end <= vcd.start:
        raise VcdError(f"{vcd.path}: the dump spans no time (from {vcd.start} to {vcd.end})")
    if scope is None:
        scope = netlist.module if netlist is not None else "/".join(vcd.variables[0].scope[:1])
    path = tuple(scope.split("/")) if scope else ()
    # (instance or None, name) -> Activity
    found = {}
    lines = {}
    inside = [variable for variable in vcd.variables if variable.scope[:len(path)] == path]
    if not inside:
        raise VcdError(f"{vcd.path}: no variables under scope {scope}")
    for variable in inside:
        below = variable.scope[len(path):]
        if len(below) > 1 or (below and below[0].startswith("\\")):
            raise VcdError(f"{vcd.path}:{variable.line}: scope {'/'.join(variable.scope)} is not an instance "
                           f"of {scope} that OpenSTA 3.1.0 finds")
        for index, bit in enumerate(variable.bits):
            key = (below[0] if below else None, bit)
            activity = _activity(vcd, variable, index)
            if key in found and found[key] != activity:
                raise VcdError(f"{vcd.path}:{variable.line}: {bit} appears twice with different values")
            found[key] = activity
            lines[key] = variable.line
    if netlist is None:
        return {(f"{instance}/{name}" if instance else name): activity for (instance, name), activity in found.items()}
    nets = set(netlist.nets)
    instances = {instance.name: instance for instance in netlist.instances}
    result = {}
    for (instance_name, name), activity in found.items():
        where = f"{vcd.path}:{lines[instance_name, name]}"
        if instance_name is None:
            if name not in nets:
                raise VcdError(f"{where}: {name} is not a net of {netlist.module}")
            result[name] = activity
            continue
        if instance_name not in instances:
            raise VcdError(f"{where}: {instance_name} is not an instance of {netlist.module}")
        net = instances[instance_name].pins.get(name)
        if net is None:
            raise VcdError(f"{where}: {name} is not a connected pin of {instance_name}")
        if net in CONSTANTS:
            expected = Activity(0.0, float(net == "1'b1"))
        else:
            expected = found.get((None, net))
        if expected is not None and expected != activity:
            raise VcdError(f"{where}: pin {instance_name}/{name} toggles differently from its net {net}")
    missing = [net for net in netlist.nets if net not in result]
    if missing:
        raise VcdError(f"{vcd.path}: nets of {netlist.module} without a signal: {', '.join(missing[:5])}")
    return result
