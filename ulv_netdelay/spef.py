import math
import re
import time
from importlib.metadata import version
from pathlib import Path

from .rcnet import RCNet
from .runner import write_atomic

# the units of the project's Liberty
TIME_UNIT, CAP_UNIT, RES_UNIT = 1e-9, 1e-12, 1e3
HEADER = """*SPEF "IEEE 1481-1998"
*DESIGN "{design}"
*DATE "{date}"
*VENDOR "ulv-netdelay"
*PROGRAM "ulv-netdelay"
*VERSION "{version}"
*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 KOHM
*L_UNIT 1 HENRY

"""
DRIVER_CELLS = {"sky130_fd_sc_hd__inv_2": ("A", "Y"), "sky130_fd_sc_hd__buf_8": ("A", "X")}
DRIVER_CELL = RECEIVER_CELL = "sky130_fd_sc_hd__inv_2"
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class SpefError(ValueError):
    pass


def _number(value):
    return f"{value:.8g}"


def check_name(name):
    if not IDENTIFIER.fullmatch(name):
        raise SpefError(f"net name {name!r} is not a plain identifier")
    if re.fullmatch(r"din|drv|dout\d+|snk\d+|module|input|output|wire", name):
        raise SpefError(f"net name {name!r} clashes with a name of the testbench netlist")


def _driver_pins(driver_cell):
    if driver_cell not in DRIVER_CELLS:
        raise SpefError(f"no driver pins known for {driver_cell}")
    return DRIVER_CELLS[driver_cell]


def top_module(name):
    return f"{name}_top"


def driver_pin(driver_cell=DRIVER_CELL):
    """OpenSTA's name of the driver's output pin in the testbench (drv/Y)."""
    return f"drv/{_driver_pins(driver_cell)[1]}"


def pin_names(net, driver_cell=DRIVER_CELL):
    """SPEF names of the driver pin and the sink pins, by node."""
    names = {net.driver: f"drv:{_driver_pins(driver_cell)[1]}"}
    for sink in net.sinks:
        names[sink] = f"snk{sink[3:]}:A"
    return names


def _node_names(net, name, driver_cell):
    names = pin_names(net, driver_cell)
    # internal nodes become NET:k, since extracted names such as a_100_200# are no SPEF identifiers
    internal = [node for node in net.nodes if node not in names]
    names.update({node: f"{name}:{k}" for k, node in enumerate(internal, 1)})
    return names


def write_verilog(net, path, name, driver_cell=DRIVER_CELL):
    """Testbench netlist: the driver cell's output is the net, and an inverter receives it at each sink."""
    check_name(name)
    driver_input, driver_output = _driver_pins(driver_cell)
    outputs = [f"dout{sink[3:]}" for sink in net.sinks]
    lines = [f"module {top_module(name)} (din, {', '.join(outputs)});", "  input din;"]
    lines += [f"  output {output};" for output in outputs]
    lines += [f"  wire {name};", "",
              f"  {driver_cell} drv (.{driver_input}(din), .{driver_output}({name}));"]
    for sink, output in zip(net.sinks, outputs):
        lines.append(f"  {RECEIVER_CELL} snk{sink[3:]} (.A({name}), .Y({output}));")
    lines.append("endmodule")
    return write_atomic(path, "\n".join(lines) + "\n")


def loop_error(net, name):
    """The refusal of a net with a resistor loop, naming the line of each resistor that closes one; None for a
    tree."""
    loops = net.loop_resistors()
    if not loops:
        return None
    place = f"{net.path} {loops[0]}" if loops[0].startswith("line") else f"{net.path}: {loops[0]}"
    also = "".join(f", as does {where}" for where in loops[1:])
    return SpefError(f"{place} closes a resistor loop in net {name}{also}. OpenSTA 3.1 drops the resistor that "
                     f"closes each loop of a *D_NET and would time the net wrong without a warning, so draw the "
                     f"net as a tree")


def write_spef(net, path, name, driver_cell=DRIVER_CELL, allow_loops=False):
    """The net as a *D_NET with every resistor and every grounded capacitor that is not zero.

    The net is an extracted wire or its skeleton (RCNet.skeleton). Pin capacitance of a loaded net is left out, because
    the reader adds it from the Liberty. A net with a resistor loop is refused unless allow_loops is set.
    """
    check_name(name)
    refusal = None if allow_loops else loop_error(net, name)
    if refusal is not None:
        raise refusal
    names = _node_names(net, name, driver_cell)
    lines = [f"*D_NET {name} {_number(net.wire_capacitance / CAP_UNIT)}", "", "*CONN",
             f"*I {names[net.driver]} O"]
    lines += [f"*I {names[sink]} I" for sink in net.sinks]

    lines += ["", "*CAP"]
    capacitors = [(node, farads) for node, farads in net.capacitors if farads != 0]
    for k, (node, farads) in enumerate(capacitors, 1):
        lines.append(f"{k} {names[node]} {_number(farads / CAP_UNIT)}")

    lines += ["", "*RES"]
    for k, (a, b, ohms) in enumerate(net.resistors, 1):
        lines.append(f"{k} {names[a]} {names[b]} {_number(ohms / RES_UNIT)}")
    lines += ["*END", ""]

    header = HEADER.format(design=top_module(name), version=version("ulv-netdelay"),
                           date=time.strftime("%a %b %d %H:%M:%S %Y", time.gmtime()))
    return write_atomic(path, header + "\n".join(lines))


UNITS = {"*C_UNIT": {"PF": 1e-12, "FF": 1e-15}, "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}


def read_spef(path):
    """One *D_NET file as the project writes it, back into an RCNet whose driver pin is DRV and whose sinks are
    SNK1 to SNKn in the order of *CONN. Any line that is not understood fails the read with its number."""
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"SPEF file missing: {path}")
    scale, section, name, ports, nodes = {}, None, None, [], {}
    resistors, capacitors, origins = [], [], []

    def fail(number, message):
        raise SpefError(f"{path} line {number}: {message}")

    def node(number, text):
        if text not in nodes:
            if name is None or not text.startswith(f"{name}:"):
                fail(number, f"node {text} is neither a pin of *CONN nor an internal node of {name}")
            nodes[text] = text
        return nodes[text]

    def value(number, text, unit):
        try:
            number_value = float(text) * scale[unit]
        except (ValueError, KeyError):
            fail(number, f"value {text!r} not understood or no {unit}")
        if not math.isfinite(number_value) or number_value < 0:
            fail(number, f"value {text!r} is not a finite positive number")
        return number_value

    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] in UNITS:
            if len(words) != 3 or words[1] != "1" or words[2] not in UNITS[words[0]]:
                fail(number, f"unit not understood: {line}")
            scale[words[0]] = UNITS[words[0]][words[2]]
        elif words[0] == "*D_NET":
            if name is not None or len(words) != 3:
                fail(number, "a second *D_NET, or one not understood")
            name = words[1]
        elif words[0] in ("*CONN", "*CAP", "*RES"):
            section = words[0]
        elif words[0] == "*END":
            section = "end"
        elif section is None and words[0].startswith("*"):
            continue
        elif section == "*CONN" and words[0] == "*I" and len(words) == 3:
            if words[2] == "O" and not ports:
                nodes[words[1]] = "DRV"
            elif words[2] == "I" and ports:
                nodes[words[1]] = f"SNK{len(ports)}"
            else:
                fail(number, f"pin not understood: {line}")
            ports.append(nodes[words[1]])
        elif section == "*CAP" and len(words) == 3:
            capacitors.append((node(number, words[1]), value(number, words[2], "*C_UNIT")))
        elif section == "*RES" and len(words) == 4:
            ohms = value(number, words[3], "*R_UNIT")
            if not ohms > 0:
                fail(number, f"resistance must be positive: {line}")
            resistors.append((node(number, words[1]), node(number, words[2]), ohms))
            origins.append((number, f"*RES {words[0]}"))
        else:
            fail(number, f"line not understood: {line}")
    if name is None or section != "end":
        raise SpefError(f"{path}: no complete *D_NET")
    if not resistors:
        raise SpefError(f"{path}: no resistor in {name}")
    return RCNet(name, path, ports, resistors, capacitors, origins)
