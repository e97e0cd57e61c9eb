# -----------------------------------------------------------------------------
# floplib.py    Flop tables and its Liberty group
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from .constraints import CONSTRAINT_INDEX
from .corners import INDEX, MAX_CAPACITANCE, MAX_TRANSITION, CharzError
from .decks import START
from .flopdecks import PASSIVE_TRANSITIONS, flop_arcs, leakage_states, passive_states
from .liberty import _index, _table, number, templates
from .tables import edge_sample, internal_energy, slowest

CONSTRAINT_TEMPLATE = f"CONSTRAINT_{len(CONSTRAINT_INDEX)}x{len(CONSTRAINT_INDEX)}"
PULSE_TEMPLATE      = f"mpw_CONSTRAINT_{len(CONSTRAINT_INDEX)}x{len(CONSTRAINT_INDEX)}"   # the kit's name
PASSIVE_TEMPLATE    = f"passive_POWER_{len(PASSIVE_TRANSITIONS)}x1ds1"
LEVEL = 0.1             # of VDD, Q's distance from its rail where it must hold


def flop_templates():
    index = _index(CONSTRAINT_INDEX)
    return [
        f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({index});",
        f"    index_2 ({index});",
        "  }",
        f"  lu_table_template ({PULSE_TEMPLATE}) {{",
        "    variable_1 : constrained_pin_transition;",
        f"    index_1 ({index});",
        "  }",
        f"  power_lut_template ({PASSIVE_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({_index(PASSIVE_TRANSITIONS)});",
        "  }",
    ]


# -----------------------------------------------------------------------------
# Tables from the decks' values
# -----------------------------------------------------------------------------

def flop_arc_tables(arc, per_side, vdd, source, index=INDEX):
    """[row][col] Sample of the slowest side state; per_side: {side: points of its deck}."""
    grid = {}
    for side in range(len(arc.states)):
        points = per_side.get(side)
        if points is None:
            raise CharzError(f"{source}: no deck for side state {side} of {arc.name}")
        for row in range(len(index.transitions)):
            for col in range(len(index.loads)):
                key = ("point", str(side), str(row), str(col))
                if key not in points:
                    raise CharzError(f"{source}: nothing printed at {' '.join(key)}")
                place = f"{arc.name} in side state {side}, row {row}, column {col}"
                sample = edge_sample(points[key], "1", arc.output_edge, index.loads[col] * 1e-12, vdd, side, source,
                                     place)
                grid.setdefault((row, col), []).append(sample)
    return [[slowest(grid[(row, col)]) for col in range(len(index.loads))] for row in range(len(index.transitions))]


def passive_energies(passive, points, vdd, source, transitions=PASSIVE_TRANSITIONS):
    """Energy (pJ) of each transition of an edge that leaves Q where it is."""
    found = []
    for row in range(len(transitions)):
        key = ("point", str(row))
        if key not in points:
            raise CharzError(f"{source}: nothing printed at {' '.join(key)}")
        values = points[key]
        if abs(values["final"] - passive.q * vdd) > LEVEL * vdd:
            raise CharzError(f"{source}: Q moved to {values['final']:.3g} V on a {passive.pin} edge that must "
                             f"leave it at {passive.q}")
        energy = internal_energy(vdd, values["charge"], values["start"], values["end"], values["tend"] - START,
                                 0.0, False)
        found.append(energy * 1e12)
    return found


def flop_leakages(flop, per_q, vdd, source):
    """Leakage power (pW) of each (vector, Q) state; Q must rest where the nodeset put it."""
    found = {}
    for vector, q in leakage_states(flop):
        points = per_q.get(q, {})
        key = ("vector", str(vector), str(q))
        if key not in points:
            raise CharzError(f"{source}: nothing printed at {' '.join(key)}")
        level = points[key]["level"]
        if abs(level - q * vdd) > LEVEL * vdd:
            raise CharzError(f"{source}: Q rests at {level:.3g} V in state {vector} instead of {q}")
        found[(vector, q)] = -points[key]["current"] * vdd * 1e12
    return found


@dataclass
class FlopResults:
    arcs: dict              # FlopArc name: [row][col] Sample
    passive: dict           # Passive: [pJ]
    leakage: dict           # (vector, q): pW
    capacitances: dict      # pin: PinCapacitance
    constraints: dict       # Table name: ConstraintTable


# -----------------------------------------------------------------------------
# Liberty
# -----------------------------------------------------------------------------

def _condition(levels):
    return "&".join(("" if level else "!") + name for name, level in levels)


def _constraint(name, template, found, indent):
    """A constraint table on its own index, which refinement may have made finer than the template's."""
    pad = " " * indent
    rows = found.values
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  index_1 ({_index(found.rows)});"]
    if not found.table.pulse:
        lines.append(f"{pad}  index_2 ({_index(found.columns)});")
    lines.append(f"{pad}  values ( \\")
    for number_row, row in enumerate(rows):
        tail = ", \\" if number_row < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(number(value) for value in row)}"{tail}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _passive_table(name, values, indent):
    pad = " " * indent
    return [f"{pad}{name} ({PASSIVE_TEMPLATE}) {{",
            f"{pad}  index_1 ({_index(PASSIVE_TRANSITIONS)});",
            f'{pad}  values ("{", ".join(number(value) for value in values)}");',
            f"{pad}}}"]


def flop_group(flop, results, index=INDEX):
    delay_template, power_template = templates(index)
    leakage = results.leakage
    lines = [f"  cell ({flop.name}) {{",
             f"    area : {number(flop.area)};",
             "    dont_use : true;",
             f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage))};"]
    for vector, q in sorted(leakage):
        levels = [(name, vector >> position & 1) for position, name in enumerate(flop.inputs)]
        lines += ["    leakage_power () {",
                  f"      value : {number(leakage[(vector, q)])};",
                  f'      when : "{_condition(levels + [(flop.output, q)])}";',
                  "    }"]

    # output
    lines += [f"    pin ({flop.output}) {{",
              '      direction : "output";',
              '      function : "IQ";',
              f"      max_capacitance : {number(MAX_CAPACITANCE)};",
              f"      max_transition : {number(MAX_TRANSITION)};"]
    arcs = flop_arcs(flop)
    for related in (flop.clock, flop.clear):
        ours = [arc for arc in arcs if arc.pin == related]
        lines += ["      timing () {",
                  f'        related_pin : "{related}";',
                  f"        timing_sense : {ours[0].sense};",
                  f"        timing_type : {ours[0].timing_type};"]
        for arc in ours:
            grid = results.arcs[arc.name]
            for name, field in ((f"cell_{arc.output_edge}", "delay"),
                                (f"{arc.output_edge}_transition", "transition")):
                rows = [[getattr(sample, field) for sample in row] for row in grid]
                lines += _table(name, delay_template, rows, 8, index)
        lines.append("      }")
    for related in (flop.clock, flop.clear):
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        for arc in [arc for arc in arcs if arc.pin == related]:
            rows = [[sample.energy for sample in row] for row in results.arcs[arc.name]]
            lines += _table(f"{arc.output_edge}_power", power_template, rows, 8, index)
        lines.append("      }")
    lines.append("    }")

    # inputs
    states = passive_states(flop)
    for pin in flop.inputs:
        capacitance = results.capacitances[pin]
        lines += [f"    pin ({pin}) {{",
                  '      direction : "input";']
        if pin == flop.clock:
            lines.append("      clock : true;")
        if pin == flop.data:
            lines.append('      nextstate_type : "data";')
        lines += [f"      capacitance : {number(capacitance.value)};",
                  f"      rise_capacitance : {number(sum(capacitance.rise) / len(capacitance.rise))};",
                  f"      rise_capacitance_range ({number(min(capacitance.rise))}, {number(max(capacitance.rise))});",
                  f"      fall_capacitance : {number(sum(capacitance.fall) / len(capacitance.fall))};",
                  f"      fall_capacitance_range ({number(min(capacitance.fall))}, {number(max(capacitance.fall))});",
                  f"      max_transition : {number(MAX_TRANSITION)};"]

        for timing_type, related in (("setup_rising", flop.clock), ("hold_rising", flop.clock),
                                     ("recovery_rising", flop.clock), ("removal_rising", flop.clock),
                                     ("min_pulse_width", pin)):
            ours = [found for found in results.constraints.values()
                    if found.table.pin == pin and found.table.timing_type == timing_type]
            if not ours:
                continue
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_type : {timing_type};"]
            for found in sorted(ours, key=lambda found: found.table.edge != "rise"):
                template = PULSE_TEMPLATE if found.table.pulse else CONSTRAINT_TEMPLATE
                lines += _constraint(f"{found.table.edge}_constraint", template, found, 8)
            lines.append("      }")

        for state, q in states[pin]:
            energies = {passive.edge: values for passive, values in results.passive.items()
                        if passive.pin == pin and passive.state == state and passive.q == q}
            lines += ["      internal_power () {",
                      f'        when : "{_condition(list(state) + [(flop.output, q)])}";',
                      *_passive_table("rise_power", energies["rise"], 8),
                      *_passive_table("fall_power", energies["fall"], 8),
                      "      }"]
        lines.append("    }")

    lines += ["    ff (IQ,IQN) {",
              f'      clear : "!{flop.clear}";',
              f'      clocked_on : "{flop.clock}";',
              f'      next_state : "{flop.data}";',
              "    }",
              "  }"]
    return lines
