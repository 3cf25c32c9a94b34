from pathlib import Path

from . import kit

EDGE_TABLES = {"rise": ("cell_rise", "rise_transition", "rise_power"),
               "fall": ("cell_fall", "fall_transition", "fall_power")}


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


def write_library(path, corner, results, conv=None):
    """One Liberty file: the corner's operating conditions and every characterised cell."""
    conv = conv or kit.conventions()
    units = conv.unit_text
    name = library_name(corner.name)
    shapes = sorted({(len(result.slews), len(result.loads)) for result in results})
    lines = [
        f"library ({name}) {{",
        "  technology (cmos);",
        "  delay_model : table_lookup;",
        f'  time_unit : "{units["time_unit"]}";',
        f'  voltage_unit : "{units["voltage_unit"]}";',
        f'  current_unit : "{units["current_unit"]}";',
        f'  pulling_resistance_unit : "{units["pulling_resistance_unit"]}";',
        f'  leakage_power_unit : "{units["leakage_power_unit"]}";',
        f"  capacitive_load_unit ({units['capacitive_load_unit'][0]:g}, {units['capacitive_load_unit'][1]});",
        f"  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        f"    process : 1;",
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
    text = "\n".join(lines) + "\n"
    for result in results:
        text += _cell(result, conv)
    text += "}\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return text


def corner_max_transition(results, conv):
    return max(result.slews[-1] for result in results) / conv.time_unit


def _cell(result, conv):
    view = result.view
    energy_unit = conv.cap_unit * conv.voltage_unit ** 2
    shape = f"{len(result.slews)}x{len(result.loads)}"
    if not result.leakage:
        raise ValueError(f"{view.name}: no leakage state measured")
    average = sum(value for _, value in result.leakage) / len(result.leakage)
    out = [f"  cell ({view.name}) {{",
           f"    area : {view.area:g};",
           f"    cell_leakage_power : {average / conv.leakage_unit:.7g};"]
    for when, value in result.leakage:
        out += ["    leakage_power () {", f'      when : "{when}";',
                f"      value : {value / conv.leakage_unit:.7g};", "    }"]
    for pg, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        out += [f"    pg_pin ({pg}) {{", f"      pg_type : {kind};", f"      voltage_name : {pg};", "    }"]
    for pin in view.inputs:
        cap = result.capacitance[pin]
        out += [f"    pin ({pin}) {{", "      direction : input;",
                f"      capacitance : {(cap['rise'] + cap['fall']) / 2 / conv.cap_unit:.7g};",
                f"      rise_capacitance : {cap['rise'] / conv.cap_unit:.7g};",
                f"      fall_capacitance : {cap['fall'] / conv.cap_unit:.7g};",
                "      related_power_pin : VPWR;", "      related_ground_pin : VGND;", "    }"]
    out += [f"    pin ({view.output}) {{", "      direction : output;", f'      function : "{view.function}";',
            f"      max_capacitance : {result.max_capacitance / conv.cap_unit:.7g};",
            f"      max_transition : {result.slews[-1] / conv.time_unit:.7g};",
            "      related_power_pin : VPWR;", "      related_ground_pin : VGND;"]
    text = "\n".join(out) + "\n"
    for pin in view.inputs:
        edges = [edge for edge in ("rise", "fall") if (pin, edge) in result.tables]
        if not edges:
            continue
        text += ("      timing () {\n"
                 f'        related_pin : "{pin}";\n'
                 f"        timing_sense : {result.senses[pin]};\n"
                 "        timing_type : combinational;\n")
        for edge in edges:
            delay_name, slew_name, _ = EDGE_TABLES[edge]
            table = result.tables[(pin, edge)]
            text += _table(delay_name, f"delay_{shape}", result.slews, result.loads, table["delay"], conv,
                           conv.time_unit, 8)
            text += _table(slew_name, f"delay_{shape}", result.slews, result.loads, table["slew"], conv,
                           conv.time_unit, 8)
        text += "      }\n"
        text += "      internal_power () {\n" f'        related_pin : "{pin}";\n'
        for edge in edges:
            text += _table(EDGE_TABLES[edge][2], f"energy_{shape}", result.slews, result.loads,
                           result.tables[(pin, edge)]["energy"], conv, energy_unit, 8)
        text += "      }\n"
    text += "    }\n  }\n"
    return text
