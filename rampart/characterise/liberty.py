# Liberty writer
"""Writes lib/rampart_CORNER.lib from the sessions' measurements.

Both rails of every pair are pins. A true input names its complement with
complementary_pin, and every arc from a true input is written again from its
complement with the opposite sense, so that static timing bounds the later
rail (second review, S1). A latch and a flip-flop name both rails of each
pair in their storage groups, and a flip-flop's clear arcs make only the
edge that the clear gives each output. Delays are taken at 50% of each
output's swing and slews between 20% and 80% of it. Internal energy is what
the supplies give beyond leakage, less C VDD^2 / 2 for each switching
output, as a timer adds that back, so it is negative for a cell whose supply
current does not move. A latch's setup tables have a third index, the load
on the output named by related_output_pin, and stand once for Q and once
for Q_N, so that OpenSTA applies the greater of the two loads.
"""

from pathlib import Path

import numpy as np

from rampart.characterise.session import CONSTRAINT_SLEWS, LOADS, SLEWS

GENERATOR = "rampart.characterise"
TIME = 1e-9
CAPACITANCE = 1e-15
ENERGY = 1e-15
POWER = 1e-12


class LibertyError(Exception):
    """A measurement is missing or garbled, so no true Liberty can be written."""


def lef_areas(path):
    """Return {macro: area in um2} from a LEF file's SIZE statements."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"LEF not found: {path}")
    areas, macro = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            areas[macro] = float(words[1]) * float(words[3].rstrip(";"))
    return areas


def numbers(values, scale, what):
    """Return a table's values in the library's unit, failing on a missing or garbled entry."""
    array = np.asarray(values, float)
    if array.shape != (len(SLEWS), len(LOADS)):
        raise LibertyError(f"{what}: a table of {array.shape}, not {len(SLEWS)} by {len(LOADS)}")
    if not np.isfinite(array).all():
        raise LibertyError(f"{what}: a table entry is not a finite number")
    return array / scale


def table_text(name, template, values, indent):
    rows = ", \\\n".join(f'{indent}    "{", ".join(f"{value:.6g}" for value in row)}"' for row in values)
    return f"{indent}{name} ({template}) {{\n{indent}  values ( \\\n{rows} );\n{indent}}}"


def condition(state):
    """Return a when condition such as 'A & !B' for a state of the true inputs."""
    return " & ".join(pin if value else f"!{pin}" for pin, value in sorted(state))


def opposite(sense):
    return {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(sense, sense)


def cell_text(cell, measured, area):
    """Return the Liberty group of one characterised cell."""
    lines = [f"  cell ({cell.name}) {{", f"    area : {area:.6g};"]
    leakage = measured.get("leakage")
    if not leakage:
        raise LibertyError(f"{cell.name}: no leakage was measured")
    for state, watts in leakage.items():
        if not np.isfinite(watts) or watts < 0:
            raise LibertyError(f"{cell.name}: leakage {watts!r} in state {state}")
    lines.append(f"    cell_leakage_power : {np.mean(list(leakage.values())) / POWER:.6g};")
    for state, watts in sorted(leakage.items()):
        lines += ["    leakage_power () {", f'      when : "{condition(state)}";',
                  f"      value : {watts / POWER:.6g};", "      related_pg_pin : VDD;", "    }"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    if cell.latch:
        lines += latch_groups(cell)
    elif cell.flipflop:
        lines += flipflop_groups(cell)

    # Pins in the schematic's order
    true_inputs = {rail: pin for pin in cell.inputs for rail in (pin, f"{pin}_N")}
    outputs = [rail for output in cell.outputs for rail in (output, f"{output}_N")]
    for port in cell.ports:
        if port in true_inputs:
            lines += input_pin(cell, port, true_inputs[port], measured)
        elif port in outputs:
            lines += output_pin(cell, port, measured)
        elif port in ("VBN", "VBP"):
            lines += [f"    pin ({port}) {{", "      direction : input;", "      related_power_pin : VDD;",
                      "      related_ground_pin : VSS;", "    }"]
        elif port not in ("VDD", "VSS"):
            raise LibertyError(f"{cell.name}: the port {port} is no pin of its function")
    lines.append("  }")
    return "\n".join(lines)


def latch_groups(cell):
    """Return a latch's two groups, IQ for the true output and IQB for its complement.

    Each names both rails of the enable and the data, so that OpenSTA builds
    latch arcs from D_N and CLK_N too and no combinational path through the
    latch. The legal inputs are complementary, so "D & !D_N" is D. OpenSTA
    gives an output on IQN the data's sense to IQ, so the complement has a
    latch of its own, whose data is "D_N & !D".
    """
    data, enable = cell.latch["data"], cell.latch["enable"]
    clocked = f"{enable} & !{enable}_N"
    return ["    latch (IQ, IQN) {", f'      enable : "{clocked}";', f'      data_in : "{data} & !{data}_N";', "    }",
            "    latch (IQB, IQBN) {", f'      enable : "{clocked}";', f'      data_in : "{data}_N & !{data}";',
            "    }"]


def flipflop_groups(cell):
    """Return a flip-flop's two groups, IQ for the true output and IQB for its complement.

    Each names both rails of the data, the clock and the clear, as the latch
    groups do, so that OpenSTA builds register arcs from D_N and CLK_N too and
    no combinational path through the flip-flop. The complement's group takes
    "D_N & !D" and is preset where the true output is cleared, so that Q_N
    keeps the data's negative sense.
    """
    data, clock, clear = (cell.flipflop[key] for key in ("data", "clock", "clear"))
    clocked, cleared = f"{clock} & !{clock}_N", f"{clear} & !{clear}_N"
    return ["    ff (IQ, IQN) {", f'      next_state : "{data} & !{data}_N";', f'      clocked_on : "{clocked}";',
            f'      clear : "{cleared}";', "    }",
            "    ff (IQB, IQBN) {", f'      next_state : "{data}_N & !{data}";', f'      clocked_on : "{clocked}";',
            f'      preset : "{cleared}";', "    }"]


def max_capacitance(tables, rail, what, edges=None):
    """Return the greatest load, in F, at which every transition table of an output stays within the
    library's greatest slew, by linear interpolation between the table's loads.

    tables holds each arc's {name: slews by loads array} of the output, and
    edges, where given, the edges ("rise", "fall") that each arc makes; by
    default each makes both. A transition past the greatest slew at the least
    load fails.
    """
    limit = SLEWS[-1]
    least = LOADS[-1]
    for number, found in enumerate(tables):
        made = edges[number] if edges else ("rise", "fall")
        for name in (f"{edge}_transition" for edge in made):
            values = np.asarray(found.get(name), dtype=float)
            if values.shape != (len(SLEWS), len(LOADS)) or not np.isfinite(values).all():
                raise LibertyError(f"{what}: the {name} table of {rail} is missing or garbled")
            for row in values:
                if row[0] > limit:
                    raise LibertyError(f"{what}: {rail}'s {name} at the least load, {row[0] * 1e6:.3g} us, "
                                       f"is past the greatest slew of {limit * 1e6:.3g} us")
                over = np.nonzero(row > limit)[0]
                if over.size:
                    after = over[0]
                    load = LOADS[after - 1] + (limit - row[after - 1]) * (LOADS[after] - LOADS[after - 1]) / (
                        row[after] - row[after - 1])
                    least = min(least, load)
    return least


def input_pin(cell, rail, pin, measured):
    """Return the lines of one input rail: its capacitance, and a latch's data constraints."""
    capacitance = measured.get("capacitance", {})
    if rail not in capacitance or not np.isfinite(capacitance[rail]) or capacitance[rail] <= 0:
        raise LibertyError(f"{cell.name}: no input capacitance of {rail}")
    lines = [f"    pin ({rail}) {{", "      direction : input;"]
    if rail == pin:
        lines.append(f'      complementary_pin : "{pin}_N";')
    lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      capacitance : {capacitance[rail] / CAPACITANCE:.6g};"]
    if constrained(cell, pin):
        lines += constraint_groups(cell, rail, measured)
    return lines + ["    }"]


def constrained(cell, pin):
    """Return {kind: edges of the true pin} of the constraints on an input, empty for none.

    A latch's or a flip-flop's data has a setup and a hold for each edge. A
    flip-flop's clear has a recovery and a removal for the edge that lets go
    of the reset, its fall.
    """
    if cell.storage and pin == cell.storage["data"]:
        return {"setup": (1, 0), "hold": (1, 0)}
    if cell.flipflop and pin == cell.flipflop["clear"]:
        return {"recovery": (0,), "removal": (0,)}
    return {}


def constraint_groups(cell, rail, measured):
    """Return the constraints of an input rail against the storing edge of each clock rail.

    A latch's enable closes as it falls, which is its complement's rise, and a
    flip-flop's clock stores as it rises, which is its complement's fall. A
    rail's rise is the true pin's rise, or its fall for the complement. The
    tables are keyed by the true pin's edge. A table of 2 by 2 by the loads
    is written once for each output rail, with that rail as its
    related_output_pin.
    """
    found = measured.get("constraints", {})
    inverted = rail.endswith("_N")
    pin = rail[:-2] if inverted else rail
    if cell.latch:
        clock = cell.latch["enable"]
        clocks = ((clock, "falling"), (f"{clock}_N", "rising"))
    else:
        clock = cell.flipflop["clock"]
        clocks = ((clock, "rising"), (f"{clock}_N", "falling"))
    plain, loaded = (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS)), (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS),
                                                                      len(LOADS))
    lines = []
    for related, edge in clocks:
        for kind, edges in constrained(cell, pin).items():

            # Check each table, 2 by 2, or 2 by 2 by the loads
            tables = {}
            for name, value in (("rise_constraint", 1), ("fall_constraint", 0)):
                key = (kind, value ^ inverted)
                if key[1] not in edges:
                    continue
                if key not in found:
                    raise LibertyError(f"{cell.name}: no {kind} of {pin} {'rising' if key[1] else 'falling'}")
                tables[name] = np.asarray(found[key], float)
                if tables[name].shape not in (plain, loaded) or not np.isfinite(tables[name]).all():
                    raise LibertyError(f"{cell.name}: the {kind} table of {pin} "
                                       f"{'rising' if key[1] else 'falling'} is garbled")
            shapes = {values.shape for values in tables.values()}
            if len(shapes) != 1:
                raise LibertyError(f"{cell.name}: the {kind} tables of {pin} differ in shape")

            # Write a loaded table once against each output rail, whose load OpenSTA then looks up
            outputs = [rail for output in cell.outputs for rail in (output, f"{output}_N")]
            for output in (outputs if shapes == {loaded} else [None]):
                lines += ["      timing () {", f'        related_pin : "{related}";']
                if output:
                    lines.append(f'        related_output_pin : "{output}";')
                lines.append(f"        timing_type : {kind}_{edge};")
                for name, values in tables.items():
                    if values.ndim == 3:
                        lines.append(table_text(name, "loaded_constraint_template",
                                                values.reshape(-1, len(LOADS)) / TIME, "        "))
                    else:
                        lines.append(table_text(name, "constraint_template", values / TIME, "        "))
                lines.append("      }")
    return lines


def arcs_of(cell, rail):
    """Return the timing arcs of an output rail: (key, related, sense, timing type, when, edges).

    edges are the output's edges that the arc makes. A flip-flop's clear
    makes the true output fall, as timing type clear, and its complement
    rise, as preset.
    """
    arcs = [arc for arc in cell.arcs() if arc.pin == rail]
    both = ("rise", "fall")
    found = []
    for arc in arcs:
        twins = sum(1 for other in arcs if other.related == arc.related) > 1
        when = condition(arc.side) if twins else None
        key = (rail, arc.related, arc.side, "arc")
        found += [(key, arc.related, arc.sense, "combinational", when, both),
                  (key, f"{arc.related}_N", opposite(arc.sense), "combinational", when, both)]
    if cell.latch:
        key = (rail, cell.latch["enable"], (), "clock")
        found += [(key, cell.latch["enable"], None, "rising_edge", None, both),
                  (key, f"{cell.latch['enable']}_N", None, "falling_edge", None, both)]
    if cell.flipflop:
        clock, clear = cell.flipflop["clock"], cell.flipflop["clear"]
        key = (rail, clock, (), "clock")
        found += [(key, clock, None, "rising_edge", None, both), (key, f"{clock}_N", None, "falling_edge", None, both)]
        key = (rail, clear, (), "clear")
        if rail.endswith("_N"):
            found += [(key, clear, "positive_unate", "preset", None, ("rise",)),
                      (key, f"{clear}_N", "negative_unate", "preset", None, ("rise",))]
        else:
            found += [(key, clear, "negative_unate", "clear", None, ("fall",)),
                      (key, f"{clear}_N", "positive_unate", "clear", None, ("fall",))]
    return found


def output_pin(cell, rail, measured):
    """Return the lines of one output rail: its function, timing and internal energy."""
    tables, energies = measured.get("tables", {}), measured.get("energies", {})
    arcs = arcs_of(cell, rail)
    if not arcs:
        raise LibertyError(f"{cell.name}: no arc reaches {rail}")
    for key, *_ in arcs:
        if key not in tables:
            raise LibertyError(f"{cell.name}: no tables of {key[1]} to {rail}")
    limit = max_capacitance([tables[key] for key, *_ in arcs], rail, cell.name, [arc[-1] for arc in arcs])
    lines = [f"    pin ({rail}) {{", "      direction : output;", f'      function : "{cell.function(rail)}";',
             "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
             f"      max_capacitance : {limit / CAPACITANCE:.6g};"]
    for key, related, sense, kind, when, edges in arcs:
        found = tables[key]
        lines += ["      timing () {", f'        related_pin : "{related}";']
        if sense:
            lines.append(f"        timing_sense : {sense};")
        lines.append(f"        timing_type : {kind};")
        if when:
            lines.append(f'        when : "{when}";')
        for name in (name for edge in edges for name in (f"cell_{edge}", f"{edge}_transition")):
            if name not in found:
                raise LibertyError(f"{cell.name}: no {name} of {key[1]} to {rail}")
            values = numbers(found[name], TIME, f"{cell.name} {name} of {key[1]} to {rail}")
            if name.endswith("transition") and (values <= 0).any():
                raise LibertyError(f"{cell.name}: a {name} of {key[1]} to {rail} is not positive")
            lines.append(table_text(name, "delay_template", values, "        "))
        lines.append("      }")

    # Energy from each true input's arcs, once for each side state
    for key, related, sense, kind, when, edges in arcs:
        if related != key[1]:
            continue
        energy = energies.get(key)
        if not energy or set(energy) != set(edges):
            raise LibertyError(f"{cell.name}: no {' and '.join(edges)} energy of {key[1]} to {rail}")
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        if when:
            lines.append(f'        when : "{when}";')
        for edge in edges:
            values = numbers(energy[edge], ENERGY, f"{cell.name} {edge} energy of {key[1]} to {rail}")
            lines.append(table_text(f"{edge}_power", "energy_template", values, "        "))
        lines.append("      }")
    return lines + ["    }"]


def plain_cell_text(name, area, pins, leakage=None, capacitance=None):
    """Return the Liberty group of a cell with no timing: the bias block, the row end and the filler."""
    lines = [f"  cell ({name}) {{", f"    area : {area:.6g};", "    dont_touch : true;", "    dont_use : true;"]
    if leakage is not None:
        lines.append(f"    cell_leakage_power : {leakage / POWER:.6g};")
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    for pin, direction in pins:
        lines += [f"    pin ({pin}) {{", f"      direction : {direction};", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;"]
        if direction == "input" and capacitance and pin in capacitance:
            if not np.isfinite(capacitance[pin]) or capacitance[pin] <= 0:
                raise LibertyError(f"{name}: the capacitance of {pin} is {capacitance[pin]!r}")
            lines.append(f"      capacitance : {capacitance[pin] / CAPACITANCE:.6g};")
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines)


def library_text(corner, cells, plain, netlists):
    """Return a whole Liberty file: its header, templates and cells."""
    name = f"rampart_{corner.name}"
    slews = ", ".join(f"{slew / TIME:.6g}" for slew in SLEWS)
    constraint = ", ".join(f"{slew / TIME:.6g}" for slew in CONSTRAINT_SLEWS)
    loads = ", ".join(f"{load / CAPACITANCE:.6g}" for load in LOADS)
    lines = [f"/* {name}.lib, generated by {GENERATOR}; do not edit.",
             f"   Made by `make characterise` from the netlists of `signoff extract` in {netlists},",
             f"   at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, inside the bias fixture of",
             "   signoff/rampart.toml. */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";', '  voltage_unit : "1V";', '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', "  capacitive_load_unit (1, ff);",
             '  pulling_resistance_unit : "1kohm";',
             *(f"  {kind}_threshold_pct_{edge} : {value};" for kind, value in
               (("input", 50), ("output", 50), ("slew_lower", 20), ("slew_upper", 80))
               for edge in ("rise", "fall")),
             "  slew_derate_from_library : 1;",
             f"  default_max_transition : {SLEWS[-1] / TIME:.6g};",
             "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};",
             f"  voltage_map (VDD, {corner.vdd:g});", "  voltage_map (VSS, 0);",
             f"  operating_conditions ({corner.name}) {{", "    process : 1;",
             f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
             f"  default_operating_conditions : {corner.name};",
             "  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");',
             f'    index_2 ("{loads}");', "  }",
             "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");',
             f'    index_2 ("{loads}");', "  }",
             "  lu_table_template (constraint_template) {", "    variable_1 : related_pin_transition;",
             "    variable_2 : constrained_pin_transition;", f'    index_1 ("{constraint}");',
             f'    index_2 ("{constraint}");', "  }",
             "  lu_table_template (loaded_constraint_template) {", "    variable_1 : related_pin_transition;",
             "    variable_2 : constrained_pin_transition;",
             "    variable_3 : related_out_total_output_net_capacitance;", f'    index_1 ("{constraint}");',
             f'    index_2 ("{constraint}");', f'    index_3 ("{loads}");', "  }"]
    lines += cells + plain + ["}"]
    return "\n".join(lines) + "\n"
