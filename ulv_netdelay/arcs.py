import itertools
import re
from dataclasses import dataclass

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|(.))")


class FunctionError(ValueError):
    pass


def parse_function(text, pins):
    """A Liberty function as a callable of a dict of pin levels."""
    tokens = []
    for match in TOKEN.finditer(text.strip()):
        name, symbol = match.groups()
        if name:
            if name not in pins:
                raise FunctionError(f"function {text!r} names unknown pin {name}")
            tokens.append(("pin", name))
        elif symbol in "!&|^*+()'":
            tokens.append(("op", symbol))
        elif symbol.strip():
            raise FunctionError(f"function {text!r} has unknown symbol {symbol!r}")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            inner = primary()
            node = lambda levels: not inner(levels)
        elif kind == "op" and value == "(":
            take()
            node = expression()
            if peek() != ("op", ")"):
                raise FunctionError(f"function {text!r} has an unclosed bracket")
            take()
        elif kind == "pin":
            take()
            node = lambda levels, name=value: bool(levels[name])
        else:
            raise FunctionError(f"function {text!r} is garbled near token {position}")
        while peek() == ("op", "'"):
            take()
            node = (lambda inner: lambda levels: not inner(levels))(node)
        return node

    def conjunction():
        node = primary()
        while True:
            kind, value = peek()
            if kind == "op" and value in "&*":
                take()
            elif kind == "pin" or (kind == "op" and value in "!("):
                pass
            else:
                return node
            right = primary()
            node = (lambda left, right: lambda levels: left(levels) and right(levels))(node, right)

    def exclusive():
        node = conjunction()
        while peek() == ("op", "^"):
            take()
            right = conjunction()
            node = (lambda left, right: lambda levels: left(levels) != right(levels))(node, right)
        return node

    def expression():
        node = exclusive()
        while peek() in (("op", "|"), ("op", "+")):
            take()
            right = exclusive()
            node = (lambda left, right: lambda levels: left(levels) or right(levels))(node, right)
        return node

    if not tokens:
        raise FunctionError("empty function")
    result = expression()
    if position != len(tokens):
        raise FunctionError(f"function {text!r} has trailing tokens")
    return result


@dataclass(frozen=True)
class SideState:
    pin: str
    levels: tuple          # (pin, level) for every other input
    positive: bool         # output follows the pin in this state

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.levels)


@dataclass(frozen=True)
class Arc:
    pin: str
    states: tuple

    @property
    def sense(self):
        senses = {state.positive for state in self.states}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"


def sensitising_states(function, inputs, pin):
    """Side states of the other inputs that make the output follow the pin (Boolean difference)."""
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        low = function({**levels, pin: 0})
        high = function({**levels, pin: 1})
        if low != high:
            states.append(SideState(pin, tuple(zip(others, values)), positive=high))
    return tuple(states)


def cell_arcs(view):
    function = parse_function(view.function, view.inputs)
    arcs = []
    for pin in view.inputs:
        if view.three_state and pin in parse_pins(view.three_state):
            continue
        states = sensitising_states(function, view.inputs, pin)
        if states:
            arcs.append(Arc(pin, states))
    return arcs


def parse_pins(text):
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text))


def input_edge(state, output_edge):
    """The input edge that gives the output edge in this side state."""
    if state.positive:
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


def slowest(values_by_state):
    """The state with the largest value; ties keep the first."""
    best = None
    for state, value in values_by_state:
        if best is None or value > best[1]:
            best = (state, value)
    if best is None:
        raise ValueError("no side state to pick from")
    return best


def output_edge(state, in_edge):
    """The output edge that the input edge gives in this side state."""
    return input_edge(state, in_edge)
