import itertools
import re


class FunctionError(ValueError):
    pass


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None or match.end() == position:
            break
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol and not symbol.isspace():
            tokens.append(("op", symbol))
        position = match.end()
    return tokens


class Function:
    """A Liberty function string as a boolean expression over named pins."""

    def __init__(self, text):
        self.text = text.strip().strip('"')
        self._tokens = _tokens(self.text)
        self._position = 0
        if not self._tokens:
            raise FunctionError(f"empty function '{text}'")
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"cannot parse function '{self.text}' at token {self._position + 1}")
        self.pins = sorted(self._names(self.tree))

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in (("op", "+"), ("op", "|")):
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "*"), ("op", "&")):
                self._take()
                node = ("and", node, self._not())
            elif kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!")):
                node = ("and", node, self._not())
            else:
                return node

    def _not(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"unbalanced parenthesis in '{self.text}'")
            return node
        raise FunctionError(f"unexpected '{value}' in function '{self.text}'")

    def _names(self, node):
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def evaluate(self, values):
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "pin":
            if node[1] not in values:
                raise FunctionError(f"no value for pin {node[1]} in '{self.text}'")
            return bool(values[node[1]])
        if kind == "const":
            return node[1]
        if kind == "not":
            return not self._evaluate(node[1], values)
        left = self._evaluate(node[1], values)
        right = self._evaluate(node[2], values)
        if kind == "and":
            return left and right
        if kind == "or":
            return left or right
        return left != right


def side_states(function, inputs, pin):
    """Assignments of the other inputs, split into sensitizing and non-sensitizing states."""
    others = [name for name in inputs if name != pin]
    sensitizing, still = [], []
    for levels in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, levels))
        low = function.evaluate({**state, pin: 0})
        high = function.evaluate({**state, pin: 1})
        if low != high:
            sensitizing.append((state, "positive_unate" if high else "negative_unate"))
        else:
            still.append((state, int(low)))
    return sensitizing, still


def when_text(state):
    return "&".join(name if level else "!" + name for name, level in state.items())


def when_of_class(states):
    return "+".join(when_text(state) for state in states)


def input_group_kind(when, function, inputs, pin):
    """What an internal_power group of an input pin holds, by the states of its when.

    trawlib writes the late input charge in the group without when and in groups whose when names states that
    move the output, and hidden power in groups whose when names states that leave it still.
    """
    if when is None:
        return "late"
    condition = Function(when)
    sensitizing, still = side_states(function, inputs, pin)
    moving = [state for state, _ in sensitizing if condition.evaluate({**state, pin: 0})]
    staying = [state for state, _ in still if condition.evaluate({**state, pin: 0})]
    if moving and staying:
        raise FunctionError(f"the when '{when}' of an input group of {pin} holds in states that move the output "
                            "and in states that leave it still")
    if not moving and not staying:
        raise FunctionError(f"the when '{when}' of an input group of {pin} holds in no state")
    return "late" if moving else "hidden"
