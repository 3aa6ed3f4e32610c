# Routed block netlist
"""Writes the structural Verilog of the routed block from the library's cell list.

    python -m rampart.block [--config FILE] [--out FILE]

reads [library] cells, schematic and lef of the sign-off configuration
(signoff/rampart.toml), and writes build/block/block.v with every logic cell
of the list, COPIES times each, chained in STSCL pairs behind the block's
input pair, and one bias block whose VBN and VBP reach every cell. A
flip-flop's clock and clear pairs come from the block's own clock and reset
pairs, which are STSCL pairs like its input, and the chain feeds its data.

The flow places the cells that have no signal port. The one that the LEF
calls CORE SPACER is the filler, and the other one is the row end. The
script names both for the flow in build/block/cells.tcl. Paths in the
configuration are relative to the current folder, which is the project's
root when the Makefile runs the script.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from rampart.bench import BIAS_PORTS, SUPPLY_PORTS, BenchError, configuration, logic_cell
from rampart.functions import FLIPFLOPS
from rampart.lef import LefError, read_ports

GENERATOR = "rampart.block"
CONFIGURATION = Path("signoff/rampart.toml")
OUTPUT = Path("build/block/block.v")
DESIGN = "rampart_block"

# Copies of each logic cell, enough to fill two rows behind the bias block
COPIES = 6

# Ports of the block besides its pairs
INPUT_PAIR = "in"
OUTPUT_PAIR = "out"
CLOCK_PAIR = "clk"
RESET_PAIR = "rst"
REFERENCES = ("IREF", "VSWREF")
BIAS_NETS = {"VBN": "vbn", "VBP": "vbp"}
BIAS_INSTANCE = "bias"


class BlockError(Exception):
    """The cell list names a cell that the block cannot use."""


@dataclass(frozen=True)
class Library:
    """The row cells of the list, sorted by their part in the block."""

    logic: list
    bias: str
    end: str
    filler: str


def report(text):
    print(f"block: {text}", flush=True)


# Configuration

def read_configuration(path):
    """Return the [library] table of a sign-off configuration, which must list cells."""
    try:
        library = configuration(path, ("cells", "schematic", "lef"))
    except BenchError as error:
        raise BlockError(str(error)) from error
    if not library["cells"]:
        raise BlockError(f"configuration {path} lists no cells")
    return library


def lef_files(library):
    files = library["lef"]
    return [Path(name) for name in ([files] if isinstance(files, str) else files)]


def read_macros(paths):
    """Return {macro: class} of every MACRO in the LEF files."""
    macros = {}
    for path in paths:
        if not path.is_file():
            raise BlockError(f"LEF not found: {path}")
        macro = None
        for line in path.read_text().splitlines():
            words = line.replace(";", " ").split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
                macros[macro] = ""
            elif macro and len(words) >= 2 and words[0] == "CLASS":
                macros[macro] = " ".join(words[1:])
            elif macro and words == ["END", macro]:
                macro = None
    return macros


# Cells

def sort_cells(library):
    """Return the Library of the listed cells, each found in the LEF and with a schematic."""
    names = list(dict.fromkeys(library["cells"]))
    paths = lef_files(library)
    macros = read_macros(paths)
    shown = " ".join(str(path) for path in paths)

    # Every cell needs its MACRO and its schematic
    for name in names:
        if name not in macros:
            raise BlockError(f"{name}: no MACRO {name} in {shown}")
        schematic = Path(library["schematic"].format(cell=name))
        if not schematic.is_file():
            raise BlockError(f"{name}: no schematic {schematic}")

    # Sort them by their ports
    logic, bias, ends, fillers = [], [], [], []
    for name in names:
        folder = Path(library["schematic"].format(cell=name)).parent
        try:
            ports = {port.name: port.direction for port in read_ports(name, folder)}
        except LefError as error:
            raise BlockError(str(error)) from error
        signals = [port for port in ports if port not in BIAS_PORTS + SUPPLY_PORTS]
        if all(ports.get(port) == "OUTPUT" for port in BIAS_PORTS):
            bias.append(name)
        elif not signals:
            (fillers if macros[name] == "CORE SPACER" else ends).append(name)
        else:
            try:
                logic.append(logic_cell(name, folder))
            except BenchError as error:
                raise BlockError(f"{name} cannot be chained in pairs: {error}") from error

    # One of each part but logic
    for part, found in (("bias block (VBN and VBP outputs)", bias),
                        ("row end (no signal port, not CORE SPACER)", ends),
                        ("filler (no signal port, CORE SPACER)", fillers)):
        if len(found) != 1:
            raise BlockError(f"the cell list needs one {part}, and has {len(found)}: {' '.join(found) or 'none'}")
    if not logic:
        raise BlockError("the cell list has no logic cell")
    return Library(logic, bias[0], ends[0], fillers[0])


# Netlist

def pair(name):
    return (name, f"{name}_n")


def shared_pairs(cell):
    """Return {input pin: block pair} of the pins that the block's own pairs drive: a flip-flop's clock
    and clear."""
    flip_flop = FLIPFLOPS.get(cell.name)
    if flip_flop is None:
        return {}
    shared = {flip_flop["clock"]: CLOCK_PAIR, flip_flop["clear"]: RESET_PAIR}
    missing = [pin for pin in shared if pin not in cell.inputs]
    if missing:
        raise BlockError(f"{cell.name}: the flip-flop's pins {' '.join(missing)} are no input pairs of its schematic")
    return shared


def chain(logic, copies=COPIES):
    """Return the instances [(name, cell, {pin: net})] and the output pairs left over."""
    driven = [INPUT_PAIR]
    unused = []
    instances = []
    count = 0
    for _ in range(copies):
        for cell in logic:
            count += 1
            pins = {}
            shared = shared_pairs(cell)

            # Drive each input pair from a pair that nothing reads yet, else from the latest
            for pin in cell.inputs:
                source = shared.get(pin) or (unused.pop(0) if unused else driven[-1])
                pins[pin], pins[f"{pin}_N"] = pair(source)

            # Give each output pair a net of its own
            for pin in cell.outputs:
                net = f"pair{count}" if len(cell.outputs) == 1 else f"pair{count}_{pin.lower()}"
                pins[pin], pins[f"{pin}_N"] = pair(net)
                driven.append(net)
                unused.append(net)
            pins.update({port: net for port, net in BIAS_NETS.items()})
            instances.append((f"stage{count}", cell.name, pins))
    return instances, unused


def verilog(library, config, copies=COPIES):
    """Return the block's Verilog text and its logic instances."""
    instances, left = chain(library.logic, copies)

    # Rename the pairs left over to the block's output pairs
    outputs = {}
    for number, net in enumerate(left):
        port = OUTPUT_PAIR if number == 0 else f"{OUTPUT_PAIR}{number}"
        outputs.update(zip(pair(net), pair(port)))
    for _, _, pins in instances:
        pins.update({pin: outputs.get(net, net) for pin, net in pins.items()})

    # Ports and the pairs between the cells
    used = {net for _, _, pins in instances for net in pins.values()}
    inputs = [*pair(INPUT_PAIR)] + [net for name in (CLOCK_PAIR, RESET_PAIR) for net in pair(name) if net in used]
    ports = [*inputs, *outputs.values(), *REFERENCES]
    inputs += REFERENCES
    inner = [net for _, _, pins in instances for net in pins.values()
             if net not in ports and net not in BIAS_NETS.values()]
    lines = [f"// Generated by {GENERATOR} from the cell list of {config}; do not edit.",
             "// Routed block: every logic cell of the library chained in STSCL pairs, and the bias block",
             "// A flip-flop takes its clock and clear from the block's clock and reset pairs",
             "",
             f"module {DESIGN} ({', '.join(ports)});",
             f"  input {', '.join(inputs)};",
             f"  output {', '.join(outputs.values())};",
             f"  wire {', '.join(BIAS_NETS.values())};"]
    inner = list(dict.fromkeys(inner))
    lines += [f"  wire {', '.join(inner[start:start + 2])};" for start in range(0, len(inner), 2)]
    lines.append("")

    # Bias block, then the chain
    bias_pins = {name: name for name in REFERENCES} | BIAS_NETS
    lines.append(f"  {library.bias} {BIAS_INSTANCE} ({connections(bias_pins)});")
    for name, cell, pins in instances:
        lines.append(f"  {cell} {name} ({connections(pins)});")
    lines += ["endmodule", ""]
    return "\n".join(lines), instances


def connections(pins):
    return ", ".join(f".{pin}({net})" for pin, net in pins.items())


def cells_tcl(library, config):
    return "\n".join([f"# Generated by {GENERATOR} from {config}; do not edit.",
                      "# Cells that the flow places itself",
                      f"set design {DESIGN}",
                      f"set bias_instance {BIAS_INSTANCE}",
                      f"set end_cell {library.end}",
                      f"set fill_cell {library.filler}",
                      f"set bias_nets {{{' '.join(BIAS_NETS.values())}}}",
                      ""])


# Command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.block", description=__doc__.splitlines()[0])
    parser.add_argument("--config", default=str(CONFIGURATION), help=f"sign-off configuration (default {CONFIGURATION})")
    parser.add_argument("--out", default=str(OUTPUT), help=f"Verilog to write (default {OUTPUT})")
    parser.add_argument("--copies", type=int, default=COPIES, help=f"copies of each logic cell (default {COPIES})")
    options = parser.parse_args(arguments)

    try:
        if options.copies < 1:
            raise BlockError("--copies must be at least 1")
        library = read_configuration(options.config)
        report(f"cell list of {options.config}: {' '.join(library['cells'])}")
        cells = sort_cells(library)
        report(f"logic cells: {' '.join(cell.name for cell in cells.logic)}")
        report(f"bias block {cells.bias}, row end {cells.end}, filler {cells.filler}")

        # Write the netlist and the flow's cell names
        text, instances = verilog(cells, options.config, options.copies)
        path = Path(options.out)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        report(f"wrote {path}: {len(instances)} logic instances and {BIAS_INSTANCE}")
        names = path.with_name("cells.tcl")
        names.write_text(cells_tcl(cells, options.config))
        report(f"wrote {names}")
    except (BlockError, OSError) as error:
        print(f"block: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
