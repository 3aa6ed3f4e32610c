# Verilog writer
"""Writes verilog/rampart.v: a model of each cell, with specify delays from one Liberty file.

Each path delay is the typical corner's table entry at the first slew and the
second load, where every delay of the library is positive, so it lies inside
its tables' range.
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

    # State of each latch group
    for latch in children(cell, "latch"):
        states = [word.strip() for word in latch[1].split(",") if word.strip()]
        enable, data = latch[2].get("enable"), latch[2].get("data_in")
        if not states or not enable or not data:
            raise VerilogError(f"{name}: a latch group has no state, no enable or no data_in")
        lines += [f"  reg {states[0]};", *(f"  wire {state} = ~{states[0]};" for state in states[1:2]),
                  f"  always @* if ({verilog_function(enable)}) {states[0]} = {verilog_function(data)};", ""]

    # Outputs and their paths
    paths, limits = [], []
    for pin in outputs:
        function = pins[pin][2].get("function")
        if function:
            lines.append(f"  assign {pin} = {verilog_function(function)};")
        for timing in children(pins[pin], "timing"):
            related = timing[2].get("related_pin")
            if not related:
                raise VerilogError(f"{name}: a timing group of {pin} has no related_pin")
            rise = table_entry(timing, "cell_rise", 0, 1)
            fall = table_entry(timing, "cell_fall", 0, 1)
            if rise <= 0 or fall <= 0:
                raise VerilogError(f"{name}: the delay of {related} to {pin} is not positive at the "
                                   f"first slew and second load")
            paths.append(f"    ({related} => {pin}) = ({rise:.1f}, {fall:.1f});")

    # Setup and hold of a latch's data
    for pin in inputs:
        found = {}
        for timing in children(pins[pin], "timing"):
            kind = timing[2].get("timing_type", "")
            if kind.startswith(("setup_", "hold_")):
                found[timing[2].get("related_pin"), kind] = table_entry(timing, "rise_constraint", 0, 0)
        for (clock, kind), value in sorted(found.items()):
            if not kind.startswith("setup_"):
                continue
            edge = "negedge" if kind.endswith("falling") else "posedge"
            hold = found.get((clock, f"hold_{kind.split('_')[1]}"))
            if hold is None:
                raise VerilogError(f"{name}: {pin} has a setup against {clock} and no hold")
            limits.append(f"    $setuphold({edge} {clock}, {pin}, {value:.1f}, {hold:.1f});")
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
              "", "`timescale 1ns/1ps", ""]
    return "\n".join(header + ["\n\n".join(module_text(cell) for cell in cells)]) + "\n"
