# -----------------------------------------------------------------------------
# liberty.py    Liberty library in the kit's form
# -----------------------------------------------------------------------------

from .corners import INDEX, MAX_CAPACITANCE, MAX_TRANSITION


def templates(index):
    """Delay and power template names, in the kit's pattern."""
    return f"TIMING_DELAY_{index.size}ds1", f"POWER_{index.size}ds1"


def number(value):
    return f"{value:.6g}"


def _index(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def _table(name, template, rows, indent, index):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({_index(index.transitions)});",
             f"{pad}  index_2 ({_index(index.loads)});",
             f"{pad}  values ( \\"]
    for number_row, row in enumerate(rows):
        tail = ", \\" if number_row < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(number(value) for value in row)}"{tail}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def condition(cell, vector):
    return "&".join(("" if vector >> index & 1 else "!") + name for index, name in enumerate(cell.inputs))


# -----------------------------------------------------------------------------
# Header
# -----------------------------------------------------------------------------

def header(library, corner, index=INDEX):
    delay_template, power_template = templates(index)
    threshold = [f"  {name}_{edge} : {value};" for name, value in (
        ("input_threshold_pct", 50), ("output_threshold_pct", 50),
        ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)) for edge in ("fall", "rise")]
    return [
        "/* ------------------------------------------------------------------------",
        f"   {library}.lib    Written by jerkfree.charz, not to be edited",
        "   ------------------------------------------------------------------------ */",
        "",
        f"library ({library}) {{",
        '  comment : "ngspice on the netlists of signoff extract (parasitics c), kit PSP models";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_leakage_power_density : 0;",
        f"  default_max_capacitance : {number(MAX_CAPACITANCE)};",
        f"  default_max_transition : {number(MAX_TRANSITION)};",
        "  default_output_pin_cap : 0;",
        *threshold,
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        "  slew_derate_from_library : 1;",
        f"  operating_conditions ({library}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {library};",
        f"  lu_table_template ({delay_template}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(index.transitions)});",
        f"    index_2 ({_index(index.loads)});",
        "  }",
        f"  power_lut_template ({power_template}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({_index(index.transitions)});",
        f"    index_2 ({_index(index.loads)});",
        "  }",
    ]


# -----------------------------------------------------------------------------
# Cells
# -----------------------------------------------------------------------------

def cell_group(cell, arcs, capacitances, leakage, index=INDEX):
    """arcs: ArcTables of the cell; capacitances: {pin: PinCapacitance}; leakage: {vector: pW}."""
    delay_template, power_template = templates(index)
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {number(cell.area)};",
             "    dont_use : true;",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};"]
    for vector in sorted(leakage):
        lines += ["    leakage_power () {",
                  f"      value : {number(leakage[vector])};",
                  f'      when : "{condition(cell, vector)}";',
                  "    }"]

    for output in cell.outputs:
        lines += [f"    pin ({output}) {{",
                  '      direction : "output";',
                  f'      function : "{cell.functions[output]}";',
                  f"      max_capacitance : {number(MAX_CAPACITANCE)};",
                  f"      max_transition : {number(MAX_TRANSITION)};"]
        ours = [tables for tables in arcs if tables.arc.output == output]
        for tables in ours:
            grid = tables.tables
            lines += ["      timing () {",
                      f'        related_pin : "{tables.arc.pin}";',
                      f"        timing_sense : {tables.arc.sense};",
                      "        timing_type : combinational;"]
            for name, edge, field in (("cell_rise", "rise", "delay"), ("rise_transition", "rise", "transition"),
                                      ("cell_fall", "fall", "delay"), ("fall_transition", "fall", "transition")):
                rows = [[getattr(sample, field) for sample in row] for row in grid[edge]]
                lines += _table(name, delay_template, rows, 8, index)
            lines.append("      }")
        for tables in ours:
            grid = tables.tables
            lines += ["      internal_power () {",
                      f'        related_pin : "{tables.arc.pin}";']
            for name, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                rows = [[sample.energy for sample in row] for row in grid[edge]]
                lines += _table(name, power_template, rows, 8, index)
            lines.append("      }")
        lines.append("    }")

    for pin in cell.inputs:
        capacitance = capacitances[pin]
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";',
                  f"      capacitance : {number(capacitance.value)};",
                  f"      rise_capacitance : {number(sum(capacitance.rise) / len(capacitance.rise))};",
                  f"      rise_capacitance_range ({number(min(capacitance.rise))}, {number(max(capacitance.rise))});",
                  f"      fall_capacitance : {number(sum(capacitance.fall) / len(capacitance.fall))};",
                  f"      fall_capacitance_range ({number(min(capacitance.fall))}, {number(max(capacitance.fall))});",
                  f"      max_transition : {number(MAX_TRANSITION)};",
                  "    }"]
    lines.append("  }")
    return lines


def library_text(library, corner, groups, index=INDEX, templates=()):
    lines = header(library, corner, index) + list(templates)
    for group in groups:
        lines += group
    lines.append("}")
    return "\n".join(lines) + "\n"
