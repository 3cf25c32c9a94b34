import copy
import math
import re
from collections import namedtuple
from pathlib import Path

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.linalg import splu

DRIVER = "DRV"
SINK = re.compile(r"SNK([1-9][0-9]*)")
# capacitors to these nodes go to ground, and supplies count as AC ground
GROUND = {"0", "gnd", "gnd!", "vsubs", "vgnd", "vnb", "vss", "vpwr", "vpb", "vdd", "vcc", "sub", "substrate"}
RESISTOR_MODEL = re.compile(r"sky130_fd_pr__res_generic_m[12]")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}


Pi = namedtuple("Pi", "c_near resistance c_far")


class NetError(ValueError):
    pass


class ReductionMiss(NetError):
    """A reduced net that cannot be written: part names the run of the skeleton whose capacitance no spread over
    its nodes can hold, and value is the run's first moment over its resistance."""

    def __init__(self, net, part, value):
        self.net, self.part, self.value = net, part, value
        super().__init__(f"{net}: the skeleton's {part} cannot hold its capacitance (first moment over resistance "
                         f"{value:.4g} F)")


def parse_number(text):
    """A SPICE number with an optional scale suffix; anything after the suffix is refused."""
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def is_ground(node):
    return node.lower() in GROUND


def _lines(path):
    try:
        text = Path(path).read_text(errors="strict")
    except FileNotFoundError:
        raise NetError(f"{path}: net netlist missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetError(f"{path}: net netlist not readable ({error})") from None
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetError(f"{path} line {number}: continuation without a line to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _join(nodes, resistors):
    """The root of each node once every resistor is joined, and the index of each resistor whose two nodes the
    resistors before it already join, which closes a loop."""
    parent = {node: node for node in nodes}

    def root(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    closing = []
    for index, (a, b, _) in enumerate(resistors):
        if root(a) == root(b):
            closing.append(index)
        parent[root(a)] = root(b)
    return {node: root(node) for node in nodes}, closing


def _spread(wire, moment, total):
    """The run's inner capacitance on its four skeleton nodes, at 0, 1/3, 2/3 and the whole of its resistance, with
    the run's first moment kept: a third on each inner node and the rest on the two ends where that fits, and
    otherwise all of it on the two nodes either side of the capacitance's centre. None when no spread can hold it."""
    if not wire:
        return (0.0, 0.0, 0.0, 0.0)
    at_end = moment / total - wire / 3
    at_start = wire / 3 - at_end
    if min(at_start, at_end) >= -1e-12 * wire:
        return (max(at_start, 0.0), wire / 3, wire / 3, max(at_end, 0.0))
    position = 3 * moment / (total * wire)
    if not -1e-12 <= position <= 3 + 1e-12:
        return None
    position = min(max(position, 0.0), 3.0)
    near = min(int(position), 2)
    share = position - near
    spread = [0.0] * 4
    spread[near], spread[near + 1] = wire * (1 - share), wire * share
    return tuple(spread)


class RCNet:
    def __init__(self, name, path, ports, resistors, capacitors, origins=None):
        """origins, where given, holds the line number and element name each resistor was read from."""
        self.name = name
        self.path = path
        self.ports = list(ports)
        self.resistors = list(resistors)
        self.capacitors = list(capacitors)
        self.origins = list(origins) if origins is not None else None
        if self.origins is not None and len(self.origins) != len(self.resistors):
            raise NetError(f"{path}: {len(self.origins)} origins given for {len(self.resistors)} resistors")
        self.pin_caps = {}
        self.driver = DRIVER
        self.sinks = [port for port in self.ports if SINK.fullmatch(port)]
        seen = [self.driver] + self.sinks
        for a, b, _ in self.resistors:
            seen += [a, b]
        seen += [node for node, _ in self.capacitors]
        self.nodes = list(dict.fromkeys(seen))
        self._check()

    def _check(self):
        roots, _ = _join(self.nodes, self.resistors)
        floating = [node for node in self.nodes if roots[node] != roots[self.driver]]
        if floating:
            raise NetError(f"{self.path}: no resistive path from {self.driver} to {', '.join(floating)}")

    def loop_resistors(self):
        """Each resistor that closes a loop, in the order read, as "line N: NAME" where the net was read from a file,
        else as "resistor A to B"."""
        _, closing = _join(self.nodes, self.resistors)
        found = []
        for index in closing:
            if self.origins is None:
                a, b, _ = self.resistors[index]
                found.append(f"resistor {a} to {b}")
            else:
                number, element = self.origins[index]
                found.append(f"line {number}: {element}")
        return found

    @property
    def wire_capacitance(self):
        return sum(value for _, value in self.capacitors)

    @property
    def total_capacitance(self):
        return self.wire_capacitance + sum(self.pin_caps.values())

    def node_capacitance(self):
        """Grounded capacitance a node, pin capacitance included."""
        totals = dict.fromkeys(self.nodes, 0.0)
        for node, value in self.capacitors + list(self.pin_caps.items()):
            totals[node] += value
        return totals

    def loaded(self, pin_caps):
        """A copy with pin capacitance added at the sinks: one value for every sink, or a dict by sink.

        The wire's own capacitors stay apart in the copy, so a SPEF file written from it still holds the wire alone.
        """
        if not isinstance(pin_caps, dict):
            pin_caps = dict.fromkeys(self.sinks, pin_caps)
        unknown = set(pin_caps) - set(self.sinks)
        if unknown:
            raise NetError(f"{self.path}: pin capacitance given for {', '.join(sorted(unknown))}, which are not sinks")
        result = copy.copy(self)
        result.pin_caps = dict(self.pin_caps)
        for sink, value in pin_caps.items():
            if not value >= 0:
                raise NetError(f"{self.path}: pin capacitance {value!r} at {sink}")
            result.pin_caps[sink] = result.pin_caps.get(sink, 0.0) + float(value)
        return result

    def _voltage_moments(self, order=3):
        """Taylor coefficients in s of the node voltages for a unit source at the driver, from the MNA equations."""
        count = len(self.nodes)
        index = {node: i for i, node in enumerate(self.nodes)}
        rows, columns, values = [], [], []
        for a, b, ohms in self.resistors:
            i, j, g = index[a], index[b], 1.0 / ohms
            rows += [i, j, i, j]
            columns += [i, j, j, i]
            values += [g, g, -g, -g]
        source = index[self.driver]
        rows += [source, count]
        columns += [count, source]
        values += [1.0, 1.0]
        matrix = sparse.csc_matrix((values, (rows, columns)), shape=(count + 1, count + 1))
        capacitance = np.zeros(count + 1)
        for node, value in self.node_capacitance().items():
            capacitance[index[node]] = value
        solver = splu(matrix)
        excitation = np.zeros(count + 1)
        excitation[count] = 1.0
        moments = [solver.solve(excitation)]
        for _ in range(order):
            moments.append(solver.solve(-capacitance * moments[-1]))
        return moments

    def admittance_moments(self):
        """y1, y2, y3 of the driving-point admittance Y(s) = y1 s + y2 s^2 + y3 s^3."""
        moments = self._voltage_moments()
        # the source branch current flows into the driver node, so Y is its negative
        return tuple(-float(moment[-1]) for moment in moments[1:4])

    def pi_model(self):
        """O'Brien and Savarino pi: c_near at the driver, then the resistance, then c_far."""
        y1, y2, y3 = self.admittance_moments()
        if y2 == 0 or y3 == 0:
            return Pi(y1, 0.0, 0.0)
        c_far = y2 ** 2 / y3
        return Pi(y1 - c_far, -y3 ** 2 / y2 ** 3, c_far)

    def transfer_moments(self):
        """First and second moments of each sink's voltage transfer function."""
        moments = self._voltage_moments()
        index = {node: i for i, node in enumerate(self.nodes)}
        return {sink: (float(moments[1][index[sink]]), float(moments[2][index[sink]])) for sink in self.sinks}

    def elmore(self):
        return {sink: -first for sink, (first, _) in self.transfer_moments().items()}

    def d2m(self):
        delays = {}
        for sink, (first, second) in self.transfer_moments().items():
            if second <= 0 and first:
                raise NetError(f"{self.path}: second moment at {sink} is {second:g}, so D2M is undefined")
            delays[sink] = math.log(2) * first ** 2 / math.sqrt(second) if first else 0.0
        return delays

    def skeleton(self):
        """The wire reduced to its skeleton: the driver, every branch point and every sink stay nodes, and each
        unbranched run between two of them becomes three equal resistances. Its capacitance is spread over the
        run's four nodes so that its first moment (every capacitance times its resistance from the run's start) is
        kept (see _spread), which keeps every path resistance and every sink's Elmore delay exact. A stub that
        reaches no sink hangs its capacitance on the node it leaves."""
        if self.pin_caps:
            raise NetError(f"{self.path}: the skeleton is built from the wire alone, not from a loaded net")
        if self.loop_resistors():
            raise NetError(f"{self.path}: the skeleton needs a tree, and {', '.join(self.loop_resistors())} "
                           f"closes a loop")
        neighbours = {node: [] for node in self.nodes}
        for a, b, ohms in self.resistors:
            neighbours[a].append((b, ohms))
            neighbours[b].append((a, ohms))
        capacitance = dict.fromkeys(self.nodes, 0.0)
        for node, value in self.capacitors:
            capacitance[node] += value

        # the tree from the driver, and the nodes that reach a sink
        parent, order = {self.driver: (None, 0.0)}, [self.driver]
        for node in order:
            for other, ohms in neighbours[node]:
                if other not in parent:
                    parent[other] = (node, ohms)
                    order.append(other)
        children = {node: [] for node in self.nodes}
        for node in order[1:]:
            children[parent[node][0]].append(node)
        reaching = set(self.sinks)
        for node in reversed(order):
            if any(child in reaching for child in children[node]):
                reaching.add(node)

        # a stub's capacitance moves to the node it leaves, which keeps every sink's Elmore delay
        for node in reversed(order[1:]):
            if node not in reaching:
                capacitance[parent[node][0]] += capacitance[node]
                capacitance[node] = 0.0
        kept = {self.driver, *self.sinks}
        kept |= {node for node in reaching if len([child for child in children[node] if child in reaching]) > 1}

        resistors, capacitors = [], dict.fromkeys(sorted(kept, key=order.index), 0.0)
        for node in kept:
            capacitors[node] += capacitance[node]
        for end in sorted(kept - {self.driver}, key=order.index):
            # walk up to the kept node that starts the run
            run, node = [], end
            while True:
                up, ohms = parent[node]
                run.append((node, ohms))
                node = up
                if node in kept:
                    break
            start = node
            total = sum(ohms for _, ohms in run)
            # capacitance and first moment of the run's inner nodes, from the start
            wire, moment, reached = 0.0, 0.0, 0.0
            for node, ohms in reversed(run):
                reached += ohms
                if node != end:
                    wire += capacitance[node]
                    moment += reached * capacitance[node]
            third = total / 3
            first, second = f"{end}:1", f"{end}:2"
            resistors += [(start, first, third), (first, second, third), (second, end, third)]
            spread = _spread(wire, moment, total)
            if spread is None:
                raise ReductionMiss(self.name, f"run {start} to {end}", moment / total if total else 0.0)
            for node, value in zip((start, first, second, end), spread):
                capacitors[node] = capacitors.get(node, 0.0) + value
        return RCNet(self.name, self.path, self.ports, resistors, list(capacitors.items()))


def _resistor_table(resistor_values, path):
    if resistor_values is None:
        return {}
    if callable(resistor_values):
        resistor_values = resistor_values(path)
    return dict(resistor_values)


def read_net(path, resistor_values=None, cap_scale=1.0):
    """The RC network of one extracted test net.

    resistor_values maps the names of the sky130_fd_pr__res_generic instances to ohms, or is a callable that
    takes the netlist path and returns that mapping. Plain R lines carry their own value.
    """
    path = Path(path)
    if not cap_scale > 0 or not math.isfinite(cap_scale):
        raise NetError(f"{path}: capacitance scale {cap_scale!r} must be positive")
    table = _resistor_table(resistor_values, path)
    name = None
    ports = None
    ended = False
    resistors, capacitors, origins, used = [], [], [], set()
    # the line that first names each node, for an island
    first = {}

    def fail(number, message):
        raise NetError(f"{path} line {number}: {message}")

    def value(number, text, what):
        try:
            return parse_number(text)
        except ValueError:
            fail(number, f"{what} value {text!r} not understood")

    for number, line in _lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                fail(number, "a second subcircuit")
            if len(words) < 3:
                fail(number, "subcircuit without ports")
            name, ports, header = words[1], words[2:], number
            continue
        if keyword == ".ends":
            ended = True
            continue
        if keyword == ".end":
            continue
        if name is None or ended:
            fail(number, f"element outside the subcircuit: {line}")
        element = keyword[0]
        if element in "xr" and len(words) == 6 and RESISTOR_MODEL.fullmatch(words[3]):
            parameters = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if set(parameters) != {"w", "l"}:
                fail(number, f"resistor parameters not understood: {line}")
            for parameter in ("w", "l"):
                value(number, parameters[parameter], parameter)
            if words[0] not in table:
                fail(number, f"no resistance given for {words[0]}")
            used.add(words[0])
            ohms = float(table[words[0]])
            nodes = words[1:3]
        elif element == "r":
            if len(words) != 4:
                fail(number, f"resistor line not understood: {line}")
            ohms = value(number, words[3], "resistance")
            nodes = words[1:3]
        elif element == "c":
            if len(words) != 4:
                fail(number, f"capacitor line not understood: {line}")
            farads = value(number, words[3], "capacitance") * cap_scale
            if farads < 0:
                fail(number, f"negative capacitance: {line}")
            signal = [node for node in words[1:3] if not is_ground(node)]
            if len(signal) != 1:
                fail(number, f"capacitor must join one signal node and ground: {line}")
            capacitors.append((signal[0], farads))
            first.setdefault(signal[0], number)
            continue
        else:
            fail(number, f"unknown element: {line}")
        if not ohms > 0 or not math.isfinite(ohms):
            fail(number, f"resistance must be positive: {line}")
        if any(is_ground(node) for node in nodes) or nodes[0] == nodes[1]:
            fail(number, f"resistor to ground or to itself: {line}")
        resistors.append((nodes[0], nodes[1], ohms))
        origins.append((number, words[0]))
        for node in nodes:
            first.setdefault(node, number)

    if name is None:
        raise NetError(f"{path}: no subcircuit")
    if not ended:
        raise NetError(f"{path}: subcircuit {name} has no .ends")
    unused = set(table) - used
    if unused:
        raise NetError(f"{path}: resistances given for instances not in the netlist: {', '.join(sorted(unused))}")
    signal_ports = [port for port in ports if not is_ground(port)]
    if DRIVER not in signal_ports:
        fail(header, f"subcircuit {name} has no {DRIVER} port; name the driver's port {DRIVER}")
    sinks = [port for port in signal_ports if port != DRIVER]
    if not sinks:
        fail(header, f"subcircuit {name} has no sink port; name the sinks SNK1 to SNKn")
    expected = [f"SNK{k}" for k in range(1, len(sinks) + 1)]
    if sorted(sinks, key=lambda port: (len(port), port)) != expected:
        fail(header, f"ports {' '.join(ports)} are not {DRIVER} and SNK1 to SNK{len(sinks)}")
    if len(set(ports)) != len(ports):
        fail(header, "a port is named twice")
    if not resistors:
        fail(header, f"no resistor in {name}")

    # an island: nodes that no resistor joins to the driver
    nodes = list(dict.fromkeys([DRIVER] + expected + [node for a, b, _ in resistors for node in (a, b)]
                               + [node for node, _ in capacitors]))
    roots, _ = _join(nodes, resistors)
    floating = [node for node in nodes if roots[node] != roots[DRIVER]]
    if floating:
        shown = ", ".join(floating[:6]) + (f" and {len(floating) - 6} more" if len(floating) > 6 else "")
        fail(first.get(floating[0], header), f"no resistive path from {DRIVER} to {shown}; join them to the net "
                                             f"through a resistor or take them out")
    return RCNet(name, path, [DRIVER] + expected, resistors, capacitors, origins)
