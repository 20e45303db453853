import os
import re
from dataclasses import dataclass, field


class NetlistError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    cell: str
    # port of the cell -> net, or a constant "1'b0", "1'b1"; None for an unconnected output
    pins: dict


@dataclass
class Netlist:
    """One flat module of a gate-level netlist."""

    module: str
    inputs: list
    outputs: list
    # every net, ports included, in the order of the file
    nets: list
    instances: list
    # net -> net or constant ("1'b0", "1'b1") driven by an assign
    assigns: dict = field(default_factory=dict)
    # where it was read: the file, and ("net" | "instance" | "assign", name) -> line
    path: str = field(default="", compare=False)
    lines: dict = field(default_factory=dict, compare=False)

    def line(self, kind, name):
        return self.lines.get((kind, name), 0)


CONSTANTS = ("1'b0", "1'b1")

_TOKEN = re.compile(
    r"""
    (?P<space>[ \t\r\f\v]+)
  | (?P<newline>\n)
  | (?P<comment>//[^\n]*)
  | (?P<block>/\*)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>[0-9]*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ?_]+)
  | (?P<number>[0-9]+)
  | (?P<punct>[()\[\]:;,.={}])
  | (?P<other>.)
    """,
    re.X,
)

_KEYWORDS = {
    "module", "endmodule", "input", "output", "inout", "wire", "assign", "reg", "logic", "tri", "wand", "wor",
    "supply0", "supply1", "parameter", "localparam", "always", "initial", "generate", "endgenerate", "function",
    "task", "specify", "defparam", "integer", "genvar", "primitive", "signed",
}


def sta_name(escaped):
    """OpenSTA's name for an escaped Verilog identifier: brackets, slash and backslash escaped."""
    return re.sub(r"([\[\]/\\])", r"\\\1", escaped[1:])


def _tokens(text, path):
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = _TOKEN.match(text, position)
        kind = match.lastgroup
        value = match.group()
        if kind == "newline":
            line += 1
        elif kind == "block":
            end = text.find("*/", match.end())
            if end < 0:
                raise NetlistError(f"{path}:{line}: unterminated comment")
            line += text.count("\n", position, end)
            position = end + 2
            continue
        elif kind == "escaped":
            tokens.append(("name", sta_name(value), line))
        elif kind == "name" and value in _KEYWORDS:
            tokens.append(("keyword", value, line))
        elif kind in ("name", "constant", "number", "punct", "other"):
            tokens.append((kind, value, line))
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


class _Reader:
    def __init__(self, path, text):
        self.path = path
        self.tokens = _tokens(text, path)
        self.position = 0
        # name -> None for a scalar, or the list of bit indices from left to right
        self.ranges = {}
        self.directions = {}
        self.nets = []
        self.lines = {}
        self.instances = []
        self.assigns = {}

    def error(self, message, line=None):
        if line is None:
            line = self.peek()[2]
        return NetlistError(f"{self.path}:{line}: {message}")

    def peek(self, offset=0):
        return self.tokens[min(self.position + offset, len(self.tokens) - 1)]

    def at(self, value, offset=0):
        kind, text, _ = self.peek(offset)
        return text == value and kind in ("punct", "keyword", "other")

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def expect(self, value):
        kind, text, line = self.take()
        if text != value or kind not in ("punct", "keyword"):
            raise self.error(f"expected '{value}', found '{text or 'end of file'}'", line)
        return line

    def identifier(self, what):
        kind, text, line = self.take()
        if kind != "name":
            raise self.error(f"expected {what}, found '{text or 'end of file'}'", line)
        return text

    def integer(self):
        kind, text, line = self.take()
        if kind != "number":
            raise self.error(f"expected a number, found '{text or 'end of file'}'", line)
        return int(text)

    def module(self):
        if not self.at("module"):
            raise self.error(f"expected 'module', found '{self.peek()[1] or 'end of file'}'")
        self.take()
        self.name = self.identifier("a module name")
        self.header = []
        if self.at("("):
            self.take()
            if self.peek()[0] == "keyword":
                self.ansi_ports()
            elif not self.at(")"):
                self.header.append(self.port())
                while self.at(","):
                    self.take()
                    self.header.append(self.port())
            self.expect(")")
        self.expect(";")
        while not self.at("endmodule"):
            self.item()
        self.take()
        kind, text, line = self.peek()
        if kind != "end":
            if text == "module":
                raise self.error("more than one module; the netlist must be one flat module")
            raise self.error(f"unexpected '{text}' after endmodule")

    def port(self):
        line = self.peek()[2]
        return self.identifier("a port name"), line

    def range(self):
        if not self.at("["):
            return None
        self.take()
        left = self.integer()
        self.expect(":")
        right = self.integer()
        self.expect("]")
        step = 1 if right >= left else -1
        return list(range(left, right + step, step))

    def declare(self, name, bits, direction, line):
        if name in self.ranges:
            if self.ranges[name] != bits:
                raise self.error(f"'{name}' declared again with another range", line)
        else:
            self.ranges[name] = bits
            for net in self.bits(name, bits):
                self.nets.append(net)
                self.lines[("net", net)] = line
        if direction:
            if self.directions.get(name, direction) != direction:
                raise self.error(f"'{name}' declared both input and output", line)
            self.directions[name] = direction

    @staticmethod
    def bits(name, indices):
        return [name] if indices is None else [f"{name}[{index}]" for index in indices]

    def ansi_ports(self):
        direction = None
        bits = None
        while True:
            kind, text, line = self.peek()
            if kind == "keyword" and text in ("input", "output"):
                self.take()
                direction = text
                if self.at("wire"):
                    self.take()
                bits = self.range()
            elif kind == "keyword":
                raise self.error(f"unsupported port declaration '{text}'")
            name = self.identifier("a port name")
            self.declare(name, bits, direction, line)
            self.header.append((name, line))
            if not self.at(","):
                return
            self.take()

    def item(self):
        kind, text, line = self.peek()
        if kind == "end":
            raise self.error("missing endmodule")
        if kind == "keyword" and text in ("input", "output", "wire"):
            self.take()
            direction = None if text == "wire" else text
            if direction and self.at("wire"):
                self.take()
            bits = self.range()
            self.declare(self.identifier("a net name"), bits, direction, line)
            while self.at(","):
                self.take()
                name, name_line = self.port()
                self.declare(name, bits, direction, name_line)
            if self.at("="):
                raise self.error("a net declaration with an assignment is not read; use assign")
            self.expect(";")
        elif kind == "keyword" and text == "assign":
            self.take()
            self.assignment()
            while self.at(","):
                self.take()
                self.assignment()
            self.expect(";")
        elif kind == "name":
            self.instance()
        else:
            raise self.error(f"unsupported construct '{text}'")

    def expression(self):
        """The bits of an expression from left to right: nets and constants."""
        kind, text, line = self.take()
        if kind == "punct" and text == "{":
            bits = self.expression()
            while self.at(","):
                self.take()
                bits += self.expression()
            if self.at("{"):
                raise self.error("replication is not read", line)
            self.expect("}")
            return bits
        if kind == "constant":
            return self.constant(text, line)
        if kind != "name":
            raise self.error(f"unexpected '{text or 'end of file'}' in an expression", line)
        if text not in self.ranges:
            raise self.error(f"'{text}' is not declared", line)
        indices = self.ranges[text]
        if not self.at("["):
            return self.bits(text, indices)
        if indices is None:
            raise self.error(f"'{text}' is a scalar and has no bits to select", line)
        self.take()
        left = self.integer()
        right = left
        if self.at(":"):
            self.take()
            right = self.integer()
        self.expect("]")
        for index in (left, right):
            if index not in indices:
                raise self.error(f"bit {index} is outside the range of '{text}'", line)
        step = 1 if right >= left else -1
        if (right - left) * (indices[-1] - indices[0]) < 0:
            raise self.error(f"part select of '{text}' runs against its declared range", line)
        return [f"{text}[{index}]" for index in range(left, right + step, step)]

    def constant(self, text, line):
        match = re.fullmatch(r"([0-9]*)'([bBoOdDhH])([0-9a-fA-F_]+)", text)
        if match is None:
            raise self.error(f"constant {text} has x, z or a form that is not read", line)
        size, base, digits = match.groups()
        if not size:
            raise self.error(f"unsized constant {text} is not read", line)
        width = int(size)
        try:
            value = int(digits.replace("_", ""), {"b": 2, "o": 8, "d": 10, "h": 16}[base.lower()])
        except ValueError:
            raise self.error(f"constant {text} has a digit outside its base", line) from None
        if width < 1 or value >= 2 ** width:
            raise self.error(f"constant {text} does not fit its width", line)
        return [CONSTANTS[(value >> bit) & 1] for bit in reversed(range(width))]

    def assignment(self):
        line = self.peek()[2]
        left = self.expression()
        self.expect("=")
        right = self.expression()
        if len(left) != len(right):
            raise self.error(f"assign of {len(right)} bits to {len(left)} bits", line)
        for net, source in zip(left, right):
            if net in CONSTANTS:
                raise self.error("a constant on the left of an assign", line)
            if net in self.assigns:
                raise self.error(f"net {net} is assigned twice", line)
            self.assigns[net] = source
            self.lines[("assign", net)] = line

    def instance(self):
        cell = self.identifier("a cell name")
        line = self.peek()[2]
        if self.at("#"):
            raise self.error("parameters of an instance are not read")
        name = self.identifier("an instance name")
        if self.at("["):
            raise self.error("instance arrays are not read")
        if ("instance", name) in self.lines:
            raise self.error(f"instance {name} appears twice", line)
        self.expect("(")
        pins = {}
        while not self.at(")"):
            if not self.at("."):
                raise self.error("only named port connections .PORT(net) are read")
            self.take()
            port_line = self.peek()[2]
            port = self.identifier("a port name")
            if port in pins:
                raise self.error(f"port {port} of {name} connected twice", port_line)
            self.expect("(")
            if self.at(")"):
                pins[port] = None
            else:
                bits = self.expression()
                if len(bits) != 1:
                    raise self.error(f"port {port} of {name} connected to {len(bits)} bits", port_line)
                pins[port] = bits[0]
            self.expect(")")
            if not self.at(","):
                break
            self.take()
        self.expect(")")
        self.expect(";")
        self.instances.append(Instance(name, cell, pins))
        self.lines[("instance", name)] = line

    def netlist(self):
        self.module()
        for port, line in self.header:
            if port not in self.directions:
                raise self.error(f"port {port} has no input or output declaration", line)
        ports = {port for port, _ in self.header}
        for name, direction in self.directions.items():
            if name not in ports:
                line = self.lines[("net", self.bits(name, self.ranges[name])[0])]
                raise self.error(f"{direction} {name} is not in the port list", line)

        def direction_bits(direction):
            return [net for port, _ in self.header if self.directions[port] == direction
                    for net in self.bits(port, self.ranges[port])]

        return Netlist(
            self.name, direction_bits("input"), direction_bits("output"), self.nets, self.instances,
            self.assigns, os.fspath(self.path), self.lines,
        )


def read_netlist(path):
    """Read one flat structural Verilog module: the subset Yosys writes with -noattr -noexpr.

    Vectors are bit-blasted to nets named a[0], a[1]; escaped identifiers get OpenSTA's names, with
    brackets, slashes and backslashes escaped by a backslash.
    """
    with open(path) as stream:
        text = stream.read()
    return _Reader(os.fspath(path), text).netlist()
