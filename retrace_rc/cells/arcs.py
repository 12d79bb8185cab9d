import itertools
import re
from dataclasses import dataclass


class FunctionError(Exception):
    pass


# LIBERTY FUNCTIONS
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for match in _TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", int(constant)))
        elif symbol and not symbol.isspace():
            if symbol not in "!'&*|+^()":
                raise FunctionError(f"unexpected {symbol!r} in function {text!r}")
            tokens.append(("op", symbol))
    return tokens


class Function:
    """A Liberty function parsed into a tree of tuples."""

    def __init__(self, text: str):
        self.text = text
        self._tokens = _tokens(text.strip().strip('"'))
        self._position = 0
        if not self._tokens:
            raise FunctionError(f"empty function {text!r}")
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"cannot read function {text!r} past token {self._position}")
        self.inputs = sorted(self._names(self.tree))

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek() in (("op", "|"), ("op", "+")):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            kind, value = self._peek()
            if (kind, value) in (("op", "&"), ("op", "*")):
                self._take()
            elif not (kind in ("name", "const") or (kind, value) in (("op", "("), ("op", "!"))):
                return node
            node = ("and", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek() == ("op", "^"):
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        if self._peek() == ("op", "!"):
            self._take()
            return ("not", self._unary())
        node = self._primary()
        while self._peek() == ("op", "'"):
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            node = self._or()
            if self._take() != ("op", ")"):
                raise FunctionError(f"unbalanced parentheses in {self.text!r}")
            return node
        raise FunctionError(f"cannot read function {self.text!r}")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def __call__(self, values: dict) -> int:
        return self._evaluate(self.tree, values)

    def _evaluate(self, node, values):
        kind = node[0]
        if kind == "name":
            if node[1] not in values:
                raise FunctionError(f"no value for {node[1]} in {self.text!r}")
            return int(bool(values[node[1]]))
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._evaluate(node[1], values)
        left = self._evaluate(node[1], values)
        right = self._evaluate(node[2], values)
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


# ARCS AND SIDE STATES
@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    timing_sense: str                 # positive_unate or negative_unate for each simulated state
    states: tuple                     # side states, each a tuple of (pin, level) pairs
    when: str | None = None
    sdf_cond: str | None = None

    @property
    def label(self):
        suffix = f" when {self.when}" if self.when else ""
        return f"{self.related_pin}->{self.pin}{suffix}"


def state_when(states):
    terms = ["&".join(pin if level else f"!{pin}" for pin, level in state) for state in states]
    return terms[0] if len(terms) == 1 else "|".join(f"({term})" for term in terms)


def state_sdf_cond(states):
    terms = [" && ".join(f"{pin} == 1'b{level}" for pin, level in state) for state in states]
    return terms[0] if len(terms) == 1 else " || ".join(f"({term})" for term in terms)


def enumerate_arcs(pin: str, function_text: str) -> list[Arc]:
    function = Function(function_text)
    arcs = []
    for related in function.inputs:
        side_pins = [name for name in function.inputs if name != related]
        by_sense = {"positive_unate": [], "negative_unate": []}
        for levels in itertools.product((0, 1), repeat=len(side_pins)):
            state = tuple(zip(side_pins, levels))
            low = function({**dict(state), related: 0})
            high = function({**dict(state), related: 1})
            if low != high:
                by_sense["positive_unate" if high else "negative_unate"].append(state)
        senses = [sense for sense, states in by_sense.items() if states]
        if not senses:
            raise FunctionError(f"{related} never reaches {pin} through {function_text!r}")
        if len(senses) == 1:
            arcs.append(Arc(pin, related, senses[0], tuple(by_sense[senses[0]])))
            continue

        # non-unate: one arc a sense, named by its side states
        for sense in senses:
            states = tuple(by_sense[sense])
            arcs.append(Arc(pin, related, sense, states, state_when(states), state_sdf_cond(states)))
    return arcs
