# Island capacitance
"""Adds each NWell island's junction capacitance to Magic's netlist (R6).

Magic's extraction for the kit leaves the NWell out, so the island of every
PMOS load lacks its junction to the substrate. This reads Magic's netlist and
the layout, finds each island and its net, takes the capacitance from the
kit's ddnwpsub model at the operating bias and writes build/islands/CELL.spice.
"""

import argparse
import ast
import math
import operator
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as db

from rampart.gds import GdsError, read_gds
from rampart.rules import SWING, RuleError, kit_root, table, typical_supply

MAGIC_FOLDER = Path("build/magic")
LAYOUT_FOLDER = Path("build/gds")
OUTPUT_FOLDER = Path("build/islands")
DIODE_FILE = "libs.tech/ngspice/models/diodes.lib"
JUNCTION = "ddnwpsub"
SUBSTRATE_NET = "VSS"
ISLAND_PREFIX = "Cisland_"

# Nodes of primitive elements
ELEMENT_NODES = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4, "q": 3}


class ExtractError(Exception):
    """An input is missing or unreadable, or the layout and the netlist disagree."""


# Expressions

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|[tgkmunpf])?(?![\w.])",
                    re.IGNORECASE)
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp, "abs": abs}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
COMPARISONS = {ast.Lt: operator.lt, ast.LtE: operator.le, ast.Gt: operator.gt,
               ast.GtE: operator.ge, ast.Eq: operator.eq, ast.NotEq: operator.ne}


def evaluate(text, names):
    """Return the value of a SPICE expression such as '(w*l)' or 3u, given named values."""
    body = text.strip()
    if len(body) >= 2 and body[0] + body[-1] in ("''", "{}", '""'):
        body = body[1:-1]

    # Turn SPICE numbers into Python ones
    def number(match):
        value = float(match.group(1) + (match.group(2) or ""))
        suffix = (match.group(3) or "").lower()
        return repr(value * SUFFIXES[suffix]) if suffix else repr(value)

    python = NUMBER.sub(number, body)
    try:
        tree = ast.parse(python, mode="eval")
    except SyntaxError as error:
        raise ExtractError(f"cannot read the expression {text!r}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise ExtractError(f"unknown name {node.id} in the expression {text!r}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and len(node.args) == 1):
            return float(FUNCTIONS[node.func.id.lower()](walk(node.args[0])))
        if (isinstance(node, ast.Compare) and len(node.ops) == 1
                and type(node.ops[0]) in COMPARISONS):
            return float(COMPARISONS[type(node.ops[0])](walk(node.left), walk(node.comparators[0])))
        raise ExtractError(f"cannot evaluate {ast.dump(node)} in the expression {text!r}")

    try:
        value = walk(tree)
    except (ValueError, ZeroDivisionError, OverflowError) as error:
        raise ExtractError(f"cannot evaluate the expression {text!r}: {error}") from error

    # Refuse the complex result of a negative base to a fractional power
    if not isinstance(value, float) or not math.isfinite(value):
        raise ExtractError(f"the expression {text!r} has no finite real value: {value}")
    return value


def split_words(text):
    """Split a SPICE line on blanks outside quotes, braces and parentheses."""
    text = re.sub(r"\s*=\s*", "=", text.strip())
    words, word, depth, quote = [], "", 0, False
    for character in text:
        if character == "'":
            quote = not quote
        elif not quote and character in "({":
            depth += 1
        elif not quote and character in ")}":
            depth -= 1
        if character.isspace() and depth == 0 and not quote:
            if word:
                words.append(word)
            word = ""
        else:
            word += character
    if quote or depth:
        raise ExtractError(f"unbalanced quotes or brackets in {text!r}")
    if word:
        words.append(word)
    return words


def settings(words, path, number):
    """Return key=value words as a dict with lower-case keys, failing on any other word."""
    found = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or not value:
            raise ExtractError(f"{path}:{number}: cannot read {word!r} as name=value")
        found[key.lower()] = value.lower()
    return found


def logical_lines(lines, source):
    """Join SPICE continuation lines; yield (first line number, text) without comments."""
    current, start = None, 0
    for number, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise ExtractError(f"{source}:{number}: continuation with nothing to continue")
            current += " " + line[1:]
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


# Kit junction

@dataclass(frozen=True)
class Diode:
    """One diode of the junction subcircuit, with its model's capacitance terms."""

    name: str
    anode: str
    cathode: str
    area: str
    perimeter: str
    multiplier: str
    model: dict


class Junction:
    """The kit's NWell-to-substrate junction subcircuit, read from its model file."""

    def __init__(self, path=None):
        self.path = Path(path) if path else kit_root() / DIODE_FILE
        if not self.path.is_file():
            raise ExtractError(f"kit diode models not found: {self.path}")
        self.ports, self.parameters, self.diodes = self._read(self.path)

    # Read the subcircuit
    @staticmethod
    def _read(path):
        ports, parameters, instances, models = None, [], [], {}
        branches = []
        for number, line in logical_lines(path.read_text().splitlines(), path):
            words = split_words(line)
            keyword = words[0].lower()
            if ports is None:
                if keyword == ".subckt" and len(words) > 1 and words[1] == JUNCTION:
                    ports = [word for word in words[2:] if "=" not in word]
                continue
            if keyword == ".ends":
                break

            # Track .if branches
            if keyword == ".if":
                branches.append([line[len(words[0]):].strip(), True])
            elif keyword == ".else":
                if not branches:
                    raise ExtractError(f"{path}:{number}: .else without .if")
                branches[-1][1] = False
            elif keyword == ".endif":
                if not branches:
                    raise ExtractError(f"{path}:{number}: .endif without .if")
                branches.pop()
            elif keyword in (".param", ".params"):
                parameters.extend(settings(words[1:], path, number).items())
            elif keyword == ".model":
                if len(words) < 3 or words[2].lower() != "d":
                    raise ExtractError(f"{path}:{number}: unexpected model in {JUNCTION}: {line}")
                models[words[1]] = settings(words[3:], path, number)
            elif keyword[0] == "d":
                if len(words) < 4:
                    raise ExtractError(f"{path}:{number}: unreadable diode: {line}")
                given = settings(words[4:], path, number)
                instances.append((words[0], words[1], words[2], words[3], given,
                                  [tuple(branch) for branch in branches], number))
            else:
                raise ExtractError(f"{path}:{number}: unparsed line in {JUNCTION}: {line}")
        if ports is None:
            raise ExtractError(f"{path} holds no subcircuit {JUNCTION}")
        if len(ports) != 2:
            raise ExtractError(f"{path}: {JUNCTION} has ports {ports}, not a well and a substrate")

        # Take ngspice's defaults for a diode's area, pj and m
        diodes = []
        for name, anode, cathode, model, given, conditions, number in instances:
            if model not in models:
                raise ExtractError(f"{path}:{number}: diode {name} uses unknown model {model}")
            diodes.append((Diode(name=name, anode=anode, cathode=cathode,
                                 area=given.get("area", "1"), perimeter=given.get("pj", "0"),
                                 multiplier=given.get("m", "1"), model=models[model]),
                           conditions))
        return ports, parameters, diodes

    def names(self, area, perimeter):
        """Return the subcircuit's parameters for an island of area um2 and perimeter um."""

        # Pass the drawn island in metres, with no extra well distance xd
        given = {"ab": area * 1e-12, "pb": perimeter * 1e-6, "xd": 0.0, "mf": 1.0}
        names = {}
        for key, value in self.parameters:
            names[key] = given[key] if key in given else evaluate(value, names)
        missing = sorted(set(given) - set(names))
        if missing:
            raise ExtractError(f"{self.path}: {JUNCTION} lacks the parameters {missing}")
        return names

    def capacitance(self, area, perimeter, reverse):
        """Return the small-signal capacitance in F of an island at a reverse bias in V."""
        well, substrate = self.ports
        names = self.names(area, perimeter)
        total = 0.0
        terms = 0
        for diode, conditions in self.diodes:

            # Skip the diodes of branches not taken
            if any(bool(evaluate(condition, names)) != taken for condition, taken in conditions):
                continue

            # Take the bias across the diode from anode to cathode
            if (diode.anode, diode.cathode) == (substrate, well):
                across = reverse
            elif (diode.anode, diode.cathode) == (well, substrate):
                across = -reverse
            else:
                raise ExtractError(f"{self.path}: diode {diode.name} of {JUNCTION} is not "
                                   f"across the well and the substrate")
            model = diode.model
            multiplier = evaluate(diode.multiplier, names)
            scale = {"area": multiplier * evaluate(diode.area, names),
                     "pj": multiplier * evaluate(diode.perimeter, names)}
            for size, zero, grading, potential in (("area", ("cj", "cjo", "cj0"), ("mj", "m"),
                                                    ("vj", "pb")),
                                                   ("pj", ("cjsw", "cjp"), ("mjsw",), ("php",))):
                found = [key for key in zero if key in model]
                if not found:
                    continue
                zero_bias = evaluate(model[found[0]], names)
                if zero_bias == 0.0:
                    continue
                values = []
                for choices in (grading, potential):
                    key = next((key for key in choices if key in model), None)
                    if key is None:
                        raise ExtractError(f"{self.path}: diode {diode.name} of {JUNCTION} has "
                                           f"{found[0]} but no {choices[0]}")
                    values.append(evaluate(model[key], names))
                exponent, built_in = values

                # Values hold at the model's tnom, the typical corner's temperature.
                # A forward-biased junction would need the model's fc linearisation.
                if across < 0.0:
                    raise ExtractError(f"diode {diode.name} of {JUNCTION} is forward biased "
                                       f"at {reverse} V reverse bias")
                total += scale[size] * zero_bias / (1.0 + across / built_in) ** exponent
                terms += 1
        if terms == 0:
            raise ExtractError(f"{self.path}: {JUNCTION} gives no junction capacitance")
        return total


def reverse_bias():
    """Return the island's reverse bias: its output net sits VDD - SWING/2 on average."""
    return typical_supply() - SWING / 2


# Magic netlist

@dataclass
class Netlist:
    """Magic's netlist of one cell."""

    path: Path
    lines: list
    cell: str
    ports: list
    nets: set
    bodies: dict
    ends: int


def read_netlist(path, cell):
    """Read Magic's netlist of a cell; return its nets and the PMOS body nets."""
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"Magic's netlist not found: {path} (make it with "
                           f"`signoff extract signoff/rampart.toml -D islands= --to {path.parent} "
                           f"{cell}`)")
    lines = path.read_text().splitlines()
    ports, nets, bodies, ends, inside = None, set(), {}, None, False
    for number, line in logical_lines(lines, path):
        words = split_words(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise ExtractError(f"{path}:{number}: more than one subcircuit")
            if len(words) < 2 or words[1] != cell:
                raise ExtractError(f"{path}:{number}: subcircuit is not {cell}: {line}")
            ports = [word for word in words[2:] if "=" not in word]
            nets.update(ports)
            inside = True
        elif keyword == ".ends":
            if not inside:
                raise ExtractError(f"{path}:{number}: .ends without .subckt")
            inside = False
            ends = number
        elif keyword == ".end" and not inside:
            continue
        elif not inside:
            raise ExtractError(f"{path}:{number}: unparsed line outside the subcircuit: {line}")
        elif keyword[0] == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise ExtractError(f"{path}:{number}: unreadable instance: {line}")
            model = nodes.pop()
            nets.update(nodes)
            if "pmos" in model.lower():
                if len(nodes) != 4:
                    raise ExtractError(f"{path}:{number}: PMOS without four nodes: {line}")
                bodies.setdefault(nodes[3], []).append(words[0])
        elif keyword[0] in ELEMENT_NODES:
            count = ELEMENT_NODES[keyword[0]]
            if len(words) < count + 2:
                raise ExtractError(f"{path}:{number}: unreadable element: {line}")
            nets.update(words[1:1 + count])
        else:
            raise ExtractError(f"{path}:{number}: unparsed line: {line}")
    if ports is None:
        raise ExtractError(f"{path}: no subcircuit {cell}")
    if ends is None:
        raise ExtractError(f"{path}: subcircuit {cell} has no .ends")

    # Find the physical .ends line
    end_line = next(index for index in range(len(lines) - 1, -1, -1)
                    if lines[index].strip().lower().startswith(".ends"))
    return Netlist(path=path, lines=lines, cell=cell, ports=ports, nets=nets, bodies=bodies,
                   ends=end_line)


# Layout islands

@dataclass(frozen=True)
class Island:
    """One drawn NWell island with its net."""

    net: str
    area: float
    perimeter: float
    box: tuple


def read_islands(path, cell):
    """Find every NWell island of the layout, its drawn area and perimeter, and its net."""
    try:
        rules = table()
        layout, top = read_gds(path, cell)
    except (RuleError, GdsError) as error:
        raise ExtractError(str(error)) from error
    unit = layout.dbu

    # Load the conducting layers
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return extractor.make_layer(layout.layer(*rules.layer(name)), name)

    def texts(name):
        return extractor.make_text_layer(layout.layer(*rules.layer(name)), name)

    well = drawn("NWell")
    active = drawn("Activ")
    implant = drawn("pSD")
    contact = drawn("Cont")
    metal1 = drawn("Metal1")
    via1 = drawn("Via1")
    metal2 = drawn("Metal2")
    labels = [(metal1, texts("Metal1.text")), (metal2, texts("Metal2.text"))]

    # Take the ntap as active in the well outside pSD
    tap = (active & well) - implant
    extractor.register(tap, "ntap")

    # Connect the well up to the labels
    for layer in (well, tap, contact, metal1, via1, metal2):
        extractor.connect(layer)
    for lower, upper in ((well, tap), (tap, contact), (contact, metal1), (metal1, via1),
                         (via1, metal2)):
        extractor.connect(lower, upper)
    for metal, text in labels:
        extractor.connect(metal, text)
    extractor.extract_netlist()

    # Walk the nets that hold well
    circuit = extractor.netlist().circuit_by_name(cell)
    islands = []
    counted = 0
    for net in circuit.each_net() if circuit else []:
        shapes = extractor.shapes_of_net(net, well, True).merged()
        if shapes.is_empty():
            continue
        names = sorted({text.string for _, text_layer in labels
                        for text in extractor.shapes_of_net(net, text_layer, True).each()})
        for polygon in shapes.each():
            box = polygon.bbox()
            where = (f"NWell island at ({box.left * unit:.3f}, {box.bottom * unit:.3f}; "
                     f"{box.right * unit:.3f}, {box.top * unit:.3f}) of {path}")
            if not names:
                raise ExtractError(f"{where} is on a net with no label")
            if len(names) > 1:
                raise ExtractError(f"{where} is on one net with the labels {', '.join(names)}")
            islands.append(Island(net=names[0], area=polygon.area() * unit * unit,
                                  perimeter=polygon.perimeter() * unit,
                                  box=(box.left * unit, box.bottom * unit,
                                       box.right * unit, box.top * unit)))
            counted += 1

    # Check that every island was reached
    total = db.Region(top.begin_shapes_rec(layout.layer(*rules.layer("NWell")))).merged().count()
    if counted != total:
        raise ExtractError(f"{path}: {total} NWell islands drawn, {counted} found on nets")
    return sorted(islands, key=lambda island: (island.net, island.box))


# Netlist with islands

def spell_nets(netlist, islands):
    """Return the islands with each net spelt as in the netlist, which may differ in case.

    ngspice and Magic take net names without regard to case, and the
    sign-off's extraction writes internal nets in lower case.
    """
    spellings = {}
    for net in netlist.nets:
        spellings.setdefault(net.lower(), []).append(net)
    spelt = []
    for island in islands:
        found = sorted(spellings.get(island.net.lower(), []))
        if len(found) > 1:
            raise ExtractError(f"island net {island.net} of the layout matches the nets "
                               f"{', '.join(found)} of {netlist.path}")
        spelt.append(replace(island, net=found[0]) if found else island)
    return spelt


def check_nets(netlist, islands):
    """Fail unless the layout's island nets and the netlist's PMOS bodies agree."""
    problems = []
    island_nets = {island.net for island in islands}
    for net in sorted(island_nets - netlist.nets):
        problems.append(f"island net {net} of the layout is not in {netlist.path}")
    for net in sorted(set(netlist.bodies) - island_nets):
        devices = ", ".join(netlist.bodies[net])
        problems.append(f"PMOS body net {net} of {netlist.path} ({devices}) has no island "
                        f"in the layout")
    if islands and SUBSTRATE_NET not in netlist.nets:
        problems.append(f"substrate net {SUBSTRATE_NET} is not in {netlist.path}")
    if problems:
        raise ExtractError("; ".join(problems))


def capacitor_names(islands, netlist):
    """Name each island's capacitor after its net, numbering a net with several islands."""
    counts = {}
    for island in islands:
        counts[island.net] = counts.get(island.net, 0) + 1
    names, seen = [], {}
    for island in islands:
        seen[island.net] = seen.get(island.net, 0) + 1
        suffix = f"_{seen[island.net]}" if counts[island.net] > 1 else ""
        names.append(f"{ISLAND_PREFIX}{island.net}{suffix}")

    # Check the names against each other and the netlist
    lines = logical_lines(netlist.lines, netlist.path)
    taken = {split_words(line)[0].lower() for _, line in lines}
    clash = [name for name in names if name.lower() in taken]
    if clash:
        raise ExtractError(f"{netlist.path} already holds {', '.join(clash)}")
    lowered = [name.lower() for name in names]
    twice = sorted({name for name in names if lowered.count(name.lower()) > 1})
    if twice:
        raise ExtractError(f"island capacitor names repeat: {', '.join(twice)}")
    return names


def extract(cell, magic=MAGIC_FOLDER, layout=LAYOUT_FOLDER, output=OUTPUT_FOLDER,
            junction=None, report=print):
    """Write OUTPUT/CELL.spice: Magic's netlist with one capacitor per NWell island."""
    netlist_path = Path(magic) / f"{cell}.spice"
    layout_path = Path(layout) / f"{cell}.gds"
    output_path = Path(output) / f"{cell}.spice"

    # Read the inputs
    report(f"extract: reading {netlist_path}")
    netlist = read_netlist(netlist_path, cell)
    report(f"extract: reading {layout_path}")
    islands = spell_nets(netlist, read_islands(layout_path, cell))
    check_nets(netlist, islands)

    # Size each island's junction
    junction = junction or Junction()
    reverse = reverse_bias()
    report(f"extract: {len(islands)} islands, {JUNCTION} of {junction.path} "
           f"at {reverse:.3f} V reverse bias")
    names = capacitor_names(islands, netlist)
    values = []
    for island, name in zip(islands, names):
        value = junction.capacitance(island.area, island.perimeter, reverse)
        values.append(value)
        report(f"extract: {name} on {island.net}: area {island.area:.4f} um2, "
               f"perimeter {island.perimeter:.4f} um, {value * 1e15:.3f} fF")

    # Compose the netlist
    header = [f"* {cell}, generated by rampart.extract from",
              f"*   Magic's netlist {netlist_path}",
              f"*   the layout {layout_path}",
              f"*   {JUNCTION} of {junction.path} at {reverse:.4g} V reverse bias",
              f"* {len(islands)} NWell islands added as capacitors to {SUBSTRATE_NET}"]
    capacitors = [f"{name} {island.net} {SUBSTRATE_NET} {value:.4g}"
                  for name, island, value in zip(names, islands, values)]
    lines = header + netlist.lines[:netlist.ends] + capacitors + netlist.lines[netlist.ends:]

    # Write through a temporary file
    output_path.parent.mkdir(parents=True, exist_ok=True)
    temporary = output_path.with_name(output_path.name + ".part")
    try:
        temporary.write_text("\n".join(lines) + "\n")
        temporary.replace(output_path)
    finally:
        if temporary.exists():
            temporary.unlink()
    report(f"extract: wrote {output_path}")
    return output_path, list(zip(islands, values))


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.extract",
                                     description="Add the NWell islands' junction capacitance "
                                                 "to Magic's netlists.")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--magic", default=str(MAGIC_FOLDER),
                        help="folder of Magic's CELL.spice (default %(default)s)")
    parser.add_argument("--layout", default=str(LAYOUT_FOLDER),
                        help="folder of CELL.gds (default %(default)s)")
    parser.add_argument("--to", default=str(OUTPUT_FOLDER),
                        help="folder for CELL.spice (default %(default)s)")
    options = parser.parse_args(arguments)
    try:
        junction = Junction()
        for cell in options.cells:
            extract(cell, options.magic, options.layout, options.to, junction)
    except (ExtractError, RuleError) as error:
        print(f"extract: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
