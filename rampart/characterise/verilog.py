# Verilog writer
"""Writes verilog/rampart.v: a model of each cell, with specify delays from one Liberty file.

Each path delay is the typical corner's table entry at the first slew and the
second load, where every delay of the library is positive, so it lies inside
its tables' range. An output is x while an input pair that reaches it is not
complementary, so that a miswired rail shows in simulation. A latch or a
flip-flop stores x where a pair that it reads is broken as it stores.
"""

import re
from pathlib import Path

GENERATOR = "rampart.characterise"


class VerilogError(Exception):
    """The Liberty file is missing or garbled, or a cell's model cannot be written."""


def read_groups(text):
    """Return the Liberty text as nested (kind, name, attributes, children) groups."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    position = 0

    def group(kind, name):
        nonlocal position
        attributes, children = {}, []
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                position += 1
                return (kind, name, attributes, children)
            word = token
            position += 1
            if position < len(tokens) and tokens[position] == ":":
                position += 1
                value = []
                while tokens[position] != ";":
                    value.append(tokens[position])
                    position += 1
                position += 1
                attributes[word] = " ".join(value).strip('"')
            elif position < len(tokens) and tokens[position] == "(":
                position += 1
                arguments = []
                while tokens[position] != ")":
                    if tokens[position] != ",":
                        arguments.append(tokens[position].strip('"'))
                    position += 1
                position += 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    children.append(group(word, ", ".join(arguments)))
                else:
                    if position < len(tokens) and tokens[position] == ";":
                        position += 1
                    attributes.setdefault(word, []).append(arguments)
            else:
                raise VerilogError(f"cannot read the Liberty text near {word!r}")
        if kind != "file":
            raise VerilogError("the Liberty text ends inside a group")
        return (kind, name, attributes, children)

    if not tokens:
        raise VerilogError("the Liberty text is empty")
    try:
        top = group("file", "")
    except IndexError as error:
        raise VerilogError("the Liberty text ends inside a statement") from error
    libraries = [child for child in top[3] if child[0] == "library"]
    if len(libraries) != 1:
        raise VerilogError("the Liberty text holds no single library group")
    return libraries[0]


def children(group, kind):
    return [child for child in group[3] if child[0] == kind]


def table_entry(timing, kind, row, column):
    """Return one entry of a timing group's table."""
    found = children(timing, kind)
    if len(found) != 1:
        raise VerilogError(f"a timing group has no single {kind} table")
    values = found[0][2].get("values")
    if not values:
        raise VerilogError(f"a {kind} table has no values")
    try:
        rows = [[float(word) for word in text.split(",")] for text in values[0]]
    except ValueError as error:
        raise VerilogError(f"a {kind} table holds a garbled number: {error}") from error
    try:
        return rows[row][column]
    except IndexError as error:
        raise VerilogError(f"a {kind} table has no entry ({row}, {column})") from error


def verilog_function(function):
    """Return a Liberty function as a Verilog expression."""
    return function.replace("!", "~").replace("*", "&").replace("+", "|")


def pairs_of(pins):
    """Return {rail: (true pin, complement)} of every input rail of a pair that complementary_pin names."""
    found = {}
    for pin, group in pins.items():
        complement = group[2].get("complementary_pin")
        if complement:
            if complement not in pins:
                raise VerilogError(f"{pin}'s complementary_pin {complement} is no pin of the cell")
            found[pin] = found[complement] = (pin, complement)
    return found


def legal(expressions, pairs):
    """Return a Verilog expression that is 1 while every input pair that the expressions name is
    complementary, or None where they name no pair."""
    reached = dict.fromkeys(pairs[word] for expression in expressions
                            for word in re.findall(r"[A-Za-z_]\w*", expression) if word in pairs)
    return " & ".join(f"({true} ^ {complement})" for true, complement in reached) or None


def guarded(value, condition):
    """Return a value that is x while its condition is not 1."""
    return f"{condition} ? ({value}) : 1'bx" if condition else value


def storage_text(cell, pairs):
    """Return the lines that keep each state of a cell's latch and ff groups, and {state: the
    expressions whose pairs reach an output that shows it}.

    A latch takes its data while its enable holds, a flip-flop at its clock's
    rising edge, each as x where a pair that it reads is not complementary.
    A stored state reaches an output through the enable, or through the clock
    and the clear and the preset, at every moment, and through the data only
    as it is stored.
    """
    name, lines, reaching = cell[1], [], {}
    for group in children(cell, "latch") + children(cell, "ff"):
        states = [word.strip() for word in group[1].split(",") if word.strip()]
        if group[0] == "latch":
            enable, data = group[2].get("enable"), group[2].get("data_in")
            if not states or not enable or not data:
                raise VerilogError(f"{name}: a latch group has no state, no enable or no data_in")
            lines += [f"  reg {states[0]};", *(f"  wire {state} = ~{states[0]};" for state in states[1:2]),
                      f"  always @* if ({verilog_function(enable)}) "
                      f"{states[0]} = {guarded(verilog_function(data), legal([data], pairs))};", ""]
            reaching.update(dict.fromkeys(states, [enable]))
            continue
        clocked, data = group[2].get("clocked_on"), group[2].get("next_state")
        if not states or not clocked or not data:
            raise VerilogError(f"{name}: an ff group has no state, no clocked_on or no next_state")
        asynchronous = [(group[2][key], level) for key, level in (("clear", "1'b0"), ("preset", "1'b1"))
                        if key in group[2]]
        events = " or ".join(f"posedge ({verilog_function(expression)})"
                             for expression in [clocked] + [expression for expression, _ in asynchronous])
        lines += [f"  reg {states[0]};", *(f"  wire {state} = ~{states[0]};" for state in states[1:2]),
                  f"  always @({events})"]
        for number, (expression, level) in enumerate(asynchronous):
            lines.append(f"    {'else ' if number else ''}if ({verilog_function(expression)}) {states[0]} <= {level};")
        stored = guarded(verilog_function(data), legal([data] + [expression for expression, _ in asynchronous], pairs))
        lines += [f"    {'else ' if asynchronous else ''}{states[0]} <= {stored};", ""]
        reaching.update(dict.fromkeys(states, [clocked] + [expression for expression, _ in asynchronous]))
    return lines, reaching


def path_text(name, pin, timing):
    """Return the specify path of one timing group: the entry of each delay table that it has at the
    first slew and second load, under its when condition."""
    related = timing[2].get("related_pin")
    if not related:
        raise VerilogError(f"{name}: a timing group of {pin} has no related_pin")
    delays = [table_entry(timing, kind, 0, 1) for kind in ("cell_rise", "cell_fall") if children(timing, kind)]
    if not delays:
        raise VerilogError(f"{name}: the timing group of {related} to {pin} has no delay table")
    if min(delays) <= 0:
        raise VerilogError(f"{name}: the delay of {related} to {pin} is not positive at the "
                           f"first slew and second load")
    values = ", ".join(f"{delay:.1f}" for delay in delays)
    path = f"({related} => {pin}) = {f'({values})' if len(delays) > 1 else values};"
    when = timing[2].get("when")
    return f"    if ({verilog_function(when)}) {path}" if when else f"    {path}"


def constraint_entry(timing):
    """Return the first entry of a constraint group's rise_constraint, or of its fall_constraint where
    it has only that."""
    for kind in ("rise_constraint", "fall_constraint"):
        if children(timing, kind):
            return table_entry(timing, kind, 0, 0), kind
    raise VerilogError("a constraint group has no rise_constraint and no fall_constraint")


def limit_text(name, pin, found):
    """Return the timing checks of one input from {(related pin, timing type): (value, table)}: setup
    and hold of the data, and recovery and removal of a clear, which lets go on the edge of its table."""
    limits = []
    for (clock, kind), (value, _) in sorted(found.items()):
        first, edge = kind.split("_")
        pair = {"setup": "hold", "recovery": "removal"}.get(first)
        if pair is None:
            continue
        other = found.get((clock, f"{pair}_{edge}"))
        if other is None:
            raise VerilogError(f"{name}: {pin} has a {first} against {clock} and no {pair}")
        clocked = f"{'negedge' if edge == 'falling' else 'posedge'} {clock}"
        if first == "setup":
            limits.append(f"    $setuphold({clocked}, {pin}, {value:.1f}, {other[0]:.1f});")
        else:
            released = "posedge" if found[clock, kind][1] == "rise_constraint" else "negedge"
            limits.append(f"    $recrem({released} {pin}, {clocked}, {value:.1f}, {other[0]:.1f});")
    return limits


def module_text(cell):
    kind, name, attributes, _ = cell
    pins = {pin[1]: pin for pin in children(cell, "pin")}
    inputs = [pin for pin, group in pins.items() if group[2].get("direction") == "input"]
    outputs = [pin for pin, group in pins.items() if group[2].get("direction") == "output"]
    lines = [f"module {name} ({', '.join(pins)});"]
    if inputs:
        lines.append(f"  input {', '.join(inputs)};")
    if outputs:
        lines.append(f"  output {', '.join(outputs)};")

    # State of each latch and ff group
    pairs = pairs_of({pin: pins[pin] for pin in inputs})
    stored, reaching = storage_text(cell, pairs)
    lines += stored

    # Outputs, x while a pair that reaches them is broken, and their paths
    paths, limits = [], []
    for pin in outputs:
        function = pins[pin][2].get("function")
        if function:
            words = re.findall(r"[A-Za-z_]\w*", function)
            expressions = [expression for word in words for expression in reaching.get(word, [word])]
            lines.append(f"  assign {pin} = {guarded(verilog_function(function), legal(expressions, pairs))};")
        paths += [path_text(name, pin, timing) for timing in children(pins[pin], "timing")]

    # Setup and hold of the data, recovery and removal of a clear
    for pin in inputs:
        found = {}
        for timing in children(pins[pin], "timing"):
            kind = timing[2].get("timing_type", "")
            if kind.startswith(("setup_", "hold_", "recovery_", "removal_")):
                found[timing[2].get("related_pin"), kind] = constraint_entry(timing)
        limits += limit_text(name, pin, found)
    if paths or limits:
        lines += ["", "  specify", *paths, *limits, "  endspecify"]
    lines.append("endmodule")
    return "\n".join(lines)


def verilog_text(liberty_path, shown=None):
    """Return verilog/rampart.v's text from one Liberty file, named in the header as shown."""
    path = Path(liberty_path)
    if not path.is_file():
        raise VerilogError(f"Liberty file not found: {path}")
    library = read_groups(path.read_text())
    if library[2].get("time_unit") != "1ns":
        raise VerilogError(f"{path}: time_unit is {library[2].get('time_unit')!r}, not 1ns")
    cells = children(library, "cell")
    if not cells:
        raise VerilogError(f"{path} holds no cell")
    header = [f"// rampart.v, generated by {GENERATOR} from {shown or path.name}; do not edit.",
              "// Each path delay is the Liberty table entry at the first slew and the second load.",
              "// An output is x while an input pair that reaches it is not complementary.",
              "", "`timescale 1ns/1ps", ""]
    return "\n".join(header + ["\n\n".join(module_text(cell) for cell in cells)]) + "\n"
