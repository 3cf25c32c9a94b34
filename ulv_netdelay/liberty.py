import dataclasses
import hashlib
import json
import re
from pathlib import Path

from liberty.parser import parse_liberty

from . import kit
from .cache import ngspice_version, text_digest
from .deck import netlist_path
from .runner import DECKS, build_dir, write_atomic
from .table import lookup
from .waveform import conventions

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition", "rise_power"),
               "fall": ("cell_fall", "fall_transition", "fall_power")}

# supply and body pins as the kit writes them: (pin, pg_type, related_bias_pin, physical_connection)
PG_PINS = (("VGND", "primary_ground", "VNB", None), ("VNB", "pwell", None, "device_layer"),
           ("VPB", "nwell", None, "device_layer"), ("VPWR", "primary_power", "VPB", None))
POWER_DOWN = "(!VPWR + VGND)"


def _numbers(values, scale):
    return ", ".join(f"{value / scale:.7g}" for value in values)


def _table(name, template, slews, loads, values, conv, scale, indent):
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_numbers(row, scale)}"' for row in values)
    return (f"{pad}{name} ({template}) {{\n"
            f'{pad}  index_1 ("{_numbers(slews, conv.time_unit)}");\n'
            f'{pad}  index_2 ("{_numbers(loads, conv.cap_unit)}");\n'
            f"{pad}  values ( \\\n{rows});\n"
            f"{pad}}}\n")


def library_name(corner_name):
    return f"ulv_netdelay_{corner_name}"


def library_path(corner_name):
    """The corner's written library. It raises FileNotFoundError when there is none, and ValueError when it is not
    the file that its summary was written with or holds a cell made from other inputs than today's."""
    path = build_dir() / "lib" / f"{library_name(corner_name)}.lib"
    if not path.is_file():
        raise FileNotFoundError(f"library missing: {path}")
    read_summary(corner_name)
    return path


# the code that turns decks into tables; an edit to any of them makes the stored results stale
MAKERS = ("characterise.py", "corners.py", "deck.py", "timing.py", "capacitance.py", "leakage.py", "arcs.py",
          "table.py", "waveform.py")


def made_from(cell, section, conv=None):
    """Digest of what a cell's tables are made from: its netlist, the kit's model section with every file that it
    includes, the kit's Liberty conventions with the corner's input waveform, the ngspice version, the deck
    templates and the code that measures them."""
    digest = hashlib.sha256()
    digest.update(netlist_path(cell).read_bytes())
    digest.update(text_digest(kit.model_header(section), kit.combined_lib().parent).encode())
    digest.update(json.dumps(dataclasses.asdict(conv or kit.conventions()), sort_keys=True).encode())
    digest.update(ngspice_version().encode())
    package = Path(__file__).parent
    for path in sorted(DECKS.glob("*.sp")) + [package / name for name in MAKERS]:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def summary_path(corner_name):
    return build_dir() / "lib" / f"{corner_name}.json"


def file_sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def library_record(library, section, inputs):
    """What a summary keeps of the library written with it: the kit's model section, the digest of what each cell
    was made from, and the sha256 of the file."""
    library = Path(library)
    return {"section": section, "inputs": dict(inputs),
            "library_sha256": file_sha256(library) if library.is_file() else None}


def read_summary(corner_name):
    """The corner's last summary, written with its library. It is refused when it is missing or not JSON, when the
    library beside it is not the file it was written with, and when a cell in it was made from other inputs than
    today's."""
    path = summary_path(corner_name)
    if not path.is_file():
        raise FileNotFoundError(f"summary missing: {path}; run ulv-netdelay characterise --corner {corner_name}")
    try:
        summary = json.loads(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: not a summary ({error})") from None
    check_summary(corner_name, summary, path)
    return summary


CELL_GROUP = re.compile(r'^\s*cell\s*\(\s*"?([^")\s]+)"?\s*\)', re.M)


def check_summary(corner_name, summary, path):
    library = build_dir() / "lib" / f"{library_name(corner_name)}.lib"
    again = f"run ulv-netdelay characterise --corner {corner_name}"
    try:
        section, inputs, recorded = summary["section"], dict(summary["inputs"]), summary["library_sha256"]
        described = set(summary["cells"])
    except (KeyError, TypeError, ValueError):
        raise ValueError(f"{path}: records no digest of its library and cells (an older summary); {again}") from None

    text = library.read_bytes() if library.is_file() else None
    if text is None and recorded is not None:
        raise FileNotFoundError(f"library missing: {library}, written with {path}; run ulv-netdelay liberty "
                                f"--corner {corner_name}")
    if text is not None and hashlib.sha256(text).hexdigest() != recorded:
        raise ValueError(f"{library} is not the library that {path} was written with (edited, or written since by "
                         f"another run); run ulv-netdelay liberty --corner {corner_name}")
    held = set(CELL_GROUP.findall(text.decode(errors="replace"))) if text is not None else set()
    unrecorded = sorted((described | held) - set(inputs))
    if unrecorded:
        raise ValueError(f"{path}: records no digest for {' '.join(unrecorded)}; {again}")

    stale = [kit.cell_name(cell).removeprefix(kit.LIBRARY + "__") for cell, digest in inputs.items()
             if made_from(cell, section, conventions(corner_name)) != digest]
    if stale:
        names = " ".join(stale)
        raise ValueError(f"{path}: {names} in {library.name} made from other inputs than today's (a netlist, the kit's "
                         f"models or Liberty header, ngspice or the characterisation code changed since); {again} "
                         f"{names}")


def write_library(path, corner, results, conv=None, comment=None):
    """One Liberty file: the corner's operating conditions and every characterised cell."""
    conv = conv or conventions(corner.name)
    units = conv.unit_text
    name = library_name(corner.name)
    shapes = sorted({(len(result.slews), len(result.loads)) for result in results})
    rows_only = sorted({len(result.slews) for result in results if result.disable})
    lines = [f"/* {comment.replace('*/', '* /')} */"] if comment else []
    lines += [
        f"library ({name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        "  in_place_swap_mode : match_footprint;",
        f'  time_unit : "{units["time_unit"]}";',
        f'  voltage_unit : "{units["voltage_unit"]}";',
        f'  current_unit : "{units["current_unit"]}";',
        f'  pulling_resistance_unit : "{units["pulling_resistance_unit"]}";',
        f'  leakage_power_unit : "{units["leakage_power_unit"]}";',
        f"  capacitive_load_unit ({units['capacitive_load_unit'][0]:g}, {units['capacitive_load_unit'][1]});",
        "  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for kind, value in (("input_threshold_pct", conv.input_threshold), ("output_threshold_pct", conv.output_threshold),
                        ("slew_lower_threshold_pct", conv.slew_lower), ("slew_upper_threshold_pct", conv.slew_upper)):
        for edge in ("rise", "fall"):
            lines.append(f"  {kind}_{edge} : {value * 100:g};")
    lines += [
        f"  slew_derate_from_library : {conv.slew_derate:g};",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {corner_max_transition(results, conv):g};",
        '  voltage_map (VPWR, %g);' % corner.vdd,
        '  voltage_map (VPB, %g);' % corner.vdd,
        "  voltage_map (VGND, 0);",
        "  voltage_map (VNB, 0);",
    ]
    for rows, columns in shapes:
        lines += [
            f"  lu_table_template (delay_{rows}x{columns}) {{",
            "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{", ".join(str(n + 1) for n in range(rows))}");',
            f'    index_2 ("{", ".join(str(n + 1) for n in range(columns))}");',
            "  }",
            f"  power_lut_template (energy_{rows}x{columns}) {{",
            "    variable_1 : input_transition_time;",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{", ".join(str(n + 1) for n in range(rows))}");',
            f'    index_2 ("{", ".join(str(n + 1) for n in range(columns))}");',
            "  }",
        ]
    for rows in rows_only:
        lines += [f"  lu_table_template (disable_{rows}) {{", "    variable_1 : input_net_transition;",
                  f'    index_1 ("{", ".join(str(n + 1) for n in range(rows))}");', "  }"]
    lines += driver_waveform(conv, results[0].slews)
    text = "\n".join(lines) + "\n"
    for result in results:
        text += _cell(result, conv)
    text += "}\n"
    write_atomic(path, text)
    return text


def driver_waveform(conv, slews):
    """The input edge that the tables were measured with, at every slew of the index: the kit's straight ramp or
    the corner's shape, its time scaled to each slew."""
    shape = conv.shape
    if shape is None:
        span = conv.slew_upper - conv.slew_lower
        shape = ((0.0, 0.0), (0.5 / span, 0.5), (1.0 / span, 1.0))
    rows = [", ".join(f"{time * slew * conv.slew_derate / conv.time_unit:.7g}" for time, _ in shape) for slew in slews]
    return [
        "  lu_table_template (driver_waveform_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : normalized_voltage;",
        f'    index_1 ("{", ".join(str(n + 1) for n in range(len(slews)))}");',
        f'    index_2 ("{", ".join(str(n + 1) for n in range(len(shape)))}");',
        "  }",
        "  normalized_driver_waveform (driver_waveform_template) {",
        f'    driver_waveform_name : "{conv.waveform_name}";',
        f'    index_1 ("{", ".join(f"{slew / conv.time_unit:.7g}" for slew in slews)}");',
        f'    index_2 ("{", ".join(f"{share:g}" for _, share in shape)}");',
        "    values (" + ", \\\n      ".join(f'"{row}"' for row in rows) + ");",
        "  }",
    ]


def corner_max_transition(results, conv):
    return max(result.slews[-1] for result in results) / conv.time_unit


def _cell(result, conv):
    view = result.view
    energy_unit = conv.cap_unit * conv.voltage_unit ** 2
    shape = f"{len(result.slews)}x{len(result.loads)}"
    if not result.leakage:
        raise ValueError(f"{view.name}: no leakage state measured")
    average = sum(value for _, value in result.leakage) / len(result.leakage)
    absent = [pg for pg, _, _, _ in PG_PINS if pg not in view.ports]
    if absent:
        raise ValueError(f"{view.name}: no {' '.join(absent)} among the ports {' '.join(view.ports)}")
    out = [f"  cell ({view.name}) {{",
           f"    area : {view.area:g};",
           f'    cell_footprint : "{kit.cell_footprint(view.name)}";',
           f'    driver_waveform_rise : "{conv.waveform_name}";',
           f'    driver_waveform_fall : "{conv.waveform_name}";',
           f"    cell_leakage_power : {average / conv.leakage_unit:.7g};"]
    for when, value in result.leakage:
        out += ["    leakage_power () {", f'      when : "{when}";',
                f"      value : {value / conv.leakage_unit:.7g};", "    }"]
    for pg, kind, bias, connection in PG_PINS:
        out += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};"]
        out += [f"      related_bias_pin : {bias};"] if bias else []
        out += [f"      physical_connection : {connection};"] if connection else []
        out.append("    }")
    for pin in view.inputs:
        cap = result.capacitance[pin]
        out += [f"    pin ({pin}) {{", "      direction : input;",
                f"      capacitance : {(cap['rise'] + cap['fall']) / 2 / conv.cap_unit:.7g};",
                f"      rise_capacitance : {cap['rise'] / conv.cap_unit:.7g};",
                f"      fall_capacitance : {cap['fall'] / conv.cap_unit:.7g};",
                "      related_power_pin : VPWR;", "      related_ground_pin : VGND;", "    }"]
    out += [f"    pin ({view.output}) {{", "      direction : output;", f'      function : "{view.function}";']
    if view.three_state:
        largest = max(result.output_capacitance.values())
        out += [f'      three_state : "{view.three_state}";', f"      capacitance : {largest / conv.cap_unit:.7g};"]
    out += [f"      max_capacitance : {result.max_capacitance / conv.cap_unit:.7g};",
            f"      max_transition : {result.slews[-1] / conv.time_unit:.7g};",
            f'      power_down_function : "{POWER_DOWN}";',
            "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    text = "\n".join(out) + "\n"

    groups = {}
    for pin, kind, sense, edge in list(result.tables) + list(result.disable):
        groups.setdefault((pin, kind, sense), []).append(edge)
    for pin in view.inputs:
        for (group_pin, kind, sense), edges in groups.items():
            if group_pin != pin:
                continue
            text += ("      timing () {\n"
                     f'        related_pin : "{pin}";\n'
                     f"        timing_sense : {sense};\n"
                     f"        timing_type : {kind};\n")
            for edge in ("rise", "fall"):
                if edge not in edges:
                    continue
                delay_name, slew_name, _ = EDGE_TABLES[edge]
                key = (pin, kind, sense, edge)
                if key in result.disable:
                    delays = result.disable[key]
                    text += (f"        {delay_name} (disable_{len(result.slews)}) {{\n"
                             f'          index_1 ("{_numbers(result.slews, conv.time_unit)}");\n'
                             f'          values ("{_numbers(delays, conv.time_unit)}");\n'
                             "        }\n"
                             f'        {slew_name} (scalar) {{\n          values ("0");\n        }}\n')
                    continue
                table = result.tables[key]
                text += _table(delay_name, f"delay_{shape}", result.slews, result.loads, table["delay"], conv,
                               conv.time_unit, 8)
                text += _table(slew_name, f"delay_{shape}", result.slews, result.loads, table["slew"], conv,
                               conv.time_unit, 8)
            text += "      }\n"
        energy = {edge: pin_energy(result, pin, edge) for edge in ("rise", "fall")}
        if any(energy.values()):
            text += "      internal_power () {\n" f'        related_pin : "{pin}";\n'
            for edge in ("rise", "fall"):
                if energy[edge]:
                    text += _table(EDGE_TABLES[edge][2], f"energy_{shape}", result.slews, result.loads, energy[edge],
                                   conv, energy_unit, 8)
            text += "      }\n"
    text += "    }\n  }\n"
    return text


def pin_energy(result, pin, edge):
    """Energy of the arc whose delay is the larger at each point, where a pin has more than one arc."""
    tables = [table for (table_pin, _, _, table_edge), table in result.tables.items()
              if table_pin == pin and table_edge == edge]
    if not tables:
        return None
    return [[max(tables, key=lambda table: table["delay"][i][j])["energy"][i][j] for j in range(len(result.loads))]
            for i in range(len(result.slews))]


def _pins(path, direction):
    """(cell name, pin group) of every pin of a direction in a written library."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"library missing: {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise ValueError(f"{path}: does not parse: {error}") from None
    return [(str(cell.args[0]).strip('"'), pin) for cell in library.get_groups("cell")
            for pin in cell.get_groups("pin") if str(pin["direction"]).strip('"') == direction]


def read_capacitance(path):
    """capacitance, rise_capacitance and fall_capacitance of every input pin of a library, in farads:
    {(cell, pin): {"capacitance": F, "rise": F, "fall": F}}."""
    unit = kit.conventions().cap_unit
    found = {}
    for cell, pin in _pins(path, "input"):
        key = (cell, str(pin.args[0]).strip('"'))
        values = {name: pin[attribute] for name, attribute in
                  (("capacitance", "capacitance"), ("rise", "rise_capacitance"), ("fall", "fall_capacitance"))}
        if any(value is None for value in values.values()):
            raise ValueError(f"{path}: {key[0]} pin {key[1]} lacks a capacitance, rise or fall")
        found[key] = {name: float(value) * unit for name, value in values.items()}
    if not found:
        raise ValueError(f"{path}: no input pin")
    return found


def read_max_capacitance(path):
    """max_capacitance of every cell's output in a library, in farads: {cell: F}."""
    found = {}
    for cell, pin in _pins(path, "output"):
        if pin["max_capacitance"] is None:
            raise ValueError(f"{path}: {cell} has no max_capacitance")
        found[cell] = float(pin["max_capacitance"]) * kit.conventions().cap_unit
    return found


def read_disable(path):
    """three_state_disable tables of every cell of a library, in seconds: {(cell, related pin, edge): (slews,
    delays)}, edge being that of the output's last driven level leaving (rise: from low)."""
    unit = kit.conventions().time_unit
    found = {}
    for cell, pin in _pins(path, "output"):
        for timing in pin.get_groups("timing"):
            if str(timing["timing_type"]).strip('"') != "three_state_disable":
                continue
            related = str(timing["related_pin"]).strip('"')
            for edge in ("rise", "fall"):
                tables = timing.get_groups(f"cell_{edge}")
                if len(tables) != 1 or tables[0]["index_1"] is None:
                    raise ValueError(f"{path}: {cell} disable from {related} has no one-axis cell_{edge}")
                slews = [float(value) * unit for value in str(tables[0]["index_1"][0]).strip('"').split(",")]
                delays = [float(value) * unit for value in str(tables[0]["values"][0]).strip('"').split(",")]
                if len(slews) != len(delays):
                    raise ValueError(f"{path}: {cell} disable cell_{edge} has {len(slews)} slews, {len(delays)} values")
                found[(cell, related, edge)] = (slews, delays)
    return found


def pin_capacitance(corner_name, cell):
    """The input capacitance of a one-input cell in the corner's library, in farads, by edge and as the mean."""
    path = library_path(corner_name)
    found = [values for (name, _), values in read_capacitance(path).items() if name == kit.cell_name(cell)]
    if len(found) != 1:
        raise ValueError(f"{path}: {cell} has {len(found)} input pins, one is expected")
    return found[0]


def table_times(corner_name, cell, load, slew, out_edge):
    """Delay and output slew of a one-input cell's output edge from the corner's library at one slew and lumped
    load, in seconds."""
    conv = kit.conventions()
    path = library_path(corner_name)
    values = {}
    for (_, _, _, name), (index_1, index_2, table) in kit.liberty_timing(path, kit.cell_name(cell)).items():
        if name in (f"cell_{out_edge}", f"{out_edge}_transition"):
            values[name] = lookup(index_1, index_2, table, slew / conv.time_unit, load / conv.cap_unit)
    if len(values) != 2 or not values[f"{out_edge}_transition"] > 0:
        raise ValueError(f"{cell} has no single {out_edge} delay and positive slew in {path}")
    return values[f"cell_{out_edge}"] * conv.time_unit, values[f"{out_edge}_transition"] * conv.time_unit
