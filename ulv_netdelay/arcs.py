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
    edges: tuple = ()      # (input edge, output edge) pairs that this state gives
    kind: str = "combinational"
    driving: tuple = ()    # enable arcs: (pin, level) of the other inputs that drive the opposite level first

    def __post_init__(self):
        if not self.edges:
            pairs = (("rise", "rise"), ("fall", "fall")) if self.positive else (("rise", "fall"), ("fall", "rise"))
            object.__setattr__(self, "edges", pairs)

    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.levels)


@dataclass(frozen=True)
class Arc:
    pin: str
    states: tuple
    kind: str = "combinational"
    timing_sense: str = ""

    @property
    def sense(self):
        if self.timing_sense:
            return self.timing_sense
        senses = {state.positive for state in self.states}
        if senses == {True}:
            return "positive_unate"
        if senses == {False}:
            return "negative_unate"
        return "non_unate"


def sensitising_states(function, inputs, pin, disabled=None):
    """Side states of the other inputs that make the output follow the pin (Boolean difference)."""
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        if disabled and (disabled({**levels, pin: 0}) or disabled({**levels, pin: 1})):
            continue
        low = function({**levels, pin: 0})
        high = function({**levels, pin: 1})
        if low != high:
            states.append(SideState(pin, tuple(zip(others, values)), positive=high))
    return tuple(states)


def cell_arcs(view):
    """One arc a pin and sense; a non-unate pin gives a positive and a negative arc, as the kit writes them."""
    function = parse_function(view.function, view.inputs)
    disabled = parse_function(view.three_state, view.inputs) if view.three_state else None
    controls = parse_pins(view.three_state) if view.three_state else set()
    arcs = []
    for pin in view.inputs:
        if pin in controls:
            arcs += three_state_arcs(function, disabled, view.inputs, pin)
            continue
        states = sensitising_states(function, view.inputs, pin, disabled)
        for positive, sense in ((True, "positive_unate"), (False, "negative_unate")):
            chosen = tuple(state for state in states if state.positive == positive)
            if chosen:
                arcs.append(Arc(pin, chosen, "combinational", sense))
    return arcs


def three_state_arcs(function, disabled, inputs, pin):
    """Enable arcs end at the level the function gives; disable arcs start from it."""
    others = [name for name in inputs if name != pin]
    enable, disable = [], []
    enable_edge = None
    for values in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, values))
        off_low, off_high = disabled({**levels, pin: 0}), disabled({**levels, pin: 1})
        if off_low == off_high:
            continue
        on_level = 1 if off_low else 0
        edge_on = "rise" if on_level else "fall"
        edge_off = "fall" if on_level else "rise"
        if enable_edge not in (None, edge_on):
            raise FunctionError(f"{pin} enables the output on both edges")
        enable_edge = edge_on
        level = function({**levels, pin: on_level})
        out = "rise" if level else "fall"
        pairs = tuple(zip(others, values))
        driving = opposite_state(function, disabled, others, pin, on_level, levels, level)
        enable.append(SideState(pin, pairs, positive=edge_on == out, edges=((edge_on, out),), kind="three_state_enable",
                                driving=driving))
        # a disable arc's rise is the output leaving 0 for z, its fall leaving 1
        disable.append(SideState(pin, pairs, positive=edge_off == out, edges=((edge_off, "fall" if level else "rise"),),
                                 kind="three_state_disable"))
    if not enable:
        return []
    enable_sense = "positive_unate" if enable_edge == "rise" else "negative_unate"
    disable_sense = "negative_unate" if enable_edge == "rise" else "positive_unate"
    return [Arc(pin, tuple(enable), "three_state_enable", enable_sense),
            Arc(pin, tuple(disable), "three_state_disable", disable_sense)]


def opposite_state(function, disabled, others, pin, on_level, levels, level):
    """Levels of the other inputs, closest to the side state, that drive the enabled output to the other level."""
    best = None
    for values in itertools.product((0, 1), repeat=len(others)):
        trial = dict(zip(others, values))
        if disabled({**trial, pin: on_level}) or function({**trial, pin: on_level}) == level:
            continue
        changed = sum(trial[name] != levels[name] for name in others)
        if best is None or changed < best[0]:
            best = (changed, tuple(zip(others, values)))
    if best is None:
        raise FunctionError(f"no input state drives the output to {int(not level)} with {pin} enabling it")
    return best[1]


def parse_pins(text):
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", text))


def input_edge(state, output_edge):
    """The input edge that gives the output edge in this side state, or None."""
    for in_edge, out_edge in state.edges:
        if out_edge == output_edge:
            return in_edge
    return None


def output_edge(state, in_edge):
    """The output edge that the input edge gives in this side state, or None."""
    for edge, out_edge in state.edges:
        if edge == in_edge:
            return out_edge
    return None


def slowest(values_by_state):
    """The state with the largest value; ties keep the first."""
    best = None
    for state, value in values_by_state:
        if best is None or value > best[1]:
            best = (state, value)
    if best is None:
        raise ValueError("no side state to pick from")
    return best
