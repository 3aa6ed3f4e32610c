# Characteriser command
"""Characterises every logic cell at every corner and writes the views.

    python -m rampart.characterise [--cells CELL ...] [--corners NAME ...] [--jobs N]
                                   [--netlists FOLDER] [--configuration TOML] [--lef LEF]
                                   [--work FOLDER] [--out FOLDER]

A pool as wide as the machine runs one ngspice session for each cell and
corner, each worker in a run folder of its own under build/characterise/. The
command writes build/lib/rampart_CORNER.lib, build/verilog/rampart.v and
build/doc/cells.rst, and prints the number of transients and the wall time of
every session. `make views` copies the three views into lib/, verilog/ and
doc/. The options move the inputs and the outputs elsewhere, so that a few
cells can be characterised on other netlists without touching build/.
"""

import argparse
import concurrent.futures
import multiprocessing
import os
import pickle
import sys
import time
import tomllib
from pathlib import Path

from rampart.bench import BIAS_CELL, BenchError, configuration
from rampart.characterise import liberty, table, verilog
from rampart.characterise.cells import FUNCTIONS, CellError, cell
from rampart.characterise.session import Corner, Session, SessionError
from rampart.lef import LefError, read_ports
from rampart.rules import RuleError, corners

WORK = Path("build/characterise")
NETLISTS = Path("build/extracted")
CONFIGURATION = Path("signoff/rampart.toml")
LEF = Path("build/lef/rampart.lef")
TYPICAL = "typ_1p20V_27C"

_worker = {}


def start_worker(counter, root):
    """Give this worker process a run folder of its own."""
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    _worker["folder"] = Path(root) / f"worker{number}"
    _worker["folder"].mkdir(parents=True, exist_ok=True)


def session(task):
    """Run one cell at one corner in this worker's folder; return its measurements and costs."""
    name, corner, library, netlists, step = task
    started = time.monotonic()
    run = Session(cell(name), corner, library, netlists, step)
    measured = run.run(_worker["folder"] / f"{name}.{corner.name}")
    return name, corner.name, measured, run.runs, time.monotonic() - started


def characterised_cells(names):
    """Return the library's cells that have a function, and those with none."""
    return [name for name in names if name in FUNCTIONS], [name for name in names if name not in FUNCTIONS]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.characterise", description=__doc__.split("\n")[0])
    parser.add_argument("--cells", nargs="*", help="cells to characterise (default: every cell with a function)")
    parser.add_argument("--corners", nargs="*", help="corners by name (default: all of the locked limits)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="workers (default: the cores this process may use)")
    parser.add_argument("--netlists", default=str(NETLISTS), help="folder of the netlists of signoff extract")
    parser.add_argument("--configuration", default=str(CONFIGURATION),
                        help="the library's sign-off configuration (default signoff/rampart.toml)")
    parser.add_argument("--lef", default=str(LEF),
                        help="LEF that gives each cell's area (default build/lef/rampart.lef)")
    parser.add_argument("--work", default=str(WORK),
                        help="folder of the run folders and the measurements (default build/characterise)")
    parser.add_argument("--out", default="build", help="folder for lib/, verilog/ and doc/ (default build)")
    options = parser.parse_args(arguments)
    try:
        return characterise(options)
    except (BenchError, CellError, SessionError, liberty.LibertyError, verilog.VerilogError,
            table.TableError, LefError, RuleError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1


def characterise(options):
    # Read the configuration
    library = configuration(options.configuration)
    settings = tomllib.loads(Path(options.configuration).read_text())
    names = settings["library"]["cells"]
    step = float(settings["library"].get("step_ns", 0)) * 1e-9
    if step <= 0:
        raise BenchError("signoff/rampart.toml gives no [library] step_ns")
    logic, plain = characterised_cells(names)
    if options.cells:
        unknown = [name for name in options.cells if name not in logic]
        if unknown:
            raise CellError(f"not a cell of the library with a function: {' '.join(unknown)}")
        logic = options.cells
    every = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
             for entry in corners()]
    chosen = [corner for corner in every if not options.corners or corner.name in options.corners]
    if options.corners and len(chosen) != len(options.corners):
        raise BenchError(f"unknown corners among {' '.join(options.corners)}")
    netlists = {name: str(Path(options.netlists) / f"{name}.spice") for name in names}
    areas = liberty.lef_areas(options.lef)
    for name in names:
        if name not in areas:
            raise LefError(f"{options.lef} has no MACRO {name}")

    # Run the sessions
    # Start the flip-flops and the latches first, whose sessions are the longest, so that no worker is left
    # with one at the end
    tasks = [(name, corner, library, netlists, step) for corner in chosen for name in logic]
    tasks.sort(key=lambda task: (cell(task[0]).flipflop is None, cell(task[0]).latch is None))
    jobs = max(1, min(options.jobs, len(tasks)))
    print(f"characterise: {len(tasks)} sessions of {len(logic)} cells at {len(chosen)} corners on {jobs} workers",
          flush=True)
    work = Path(options.work)
    work.mkdir(parents=True, exist_ok=True)
    counter = multiprocessing.Value("i", 0)
    results = {}
    started = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(jobs, initializer=start_worker,
                                                initargs=(counter, work)) as pool:
        for name, corner_name, measured, runs, seconds in pool.map(session, tasks):
            results[name, corner_name] = measured
            print(f"characterise: {name} {corner_name}: {runs} ngspice transients in one session, "
                  f"{seconds:.1f} s", flush=True)
    print(f"characterise: all sessions in {time.monotonic() - started:.1f} s", flush=True)
    (work / "measurements.pickle").write_bytes(pickle.dumps(results))

    # Write the views
    out = Path(options.out)
    written = write_views(out, chosen, logic, plain, results, areas, options.netlists)
    for path in written:
        print(f"characterise: wrote {path}")
    return 0


def plain_pins(name):
    """Return the (pin, direction) of a cell with no function, from its schematic."""
    directions = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}
    return [(port.name, directions[port.direction]) for port in read_ports(name, "cells")
            if port.name not in ("VDD", "VSS")]


def write_views(out, chosen, logic, plain, results, areas, netlists):
    """Write each corner's Liberty, the Verilog model and the cell table, through temporary files."""
    written = []
    texts = {}
    for corner in chosen:
        cells = [liberty.cell_text(cell(name), results[name, corner.name], areas[name])
                 for name in logic]
        plain_texts = []
        for name in plain:
            leakage = capacitance = None
            if name == BIAS_CELL and logic:
                leakage = results[logic[0], corner.name]["bias_leakage"]
                capacitance = results[logic[0], corner.name]["bias_capacitance"]
            plain_texts.append(liberty.plain_cell_text(name, areas[name], plain_pins(name), leakage,
                                                       capacitance))
        texts[out / "lib" / f"rampart_{corner.name}.lib"] = liberty.library_text(corner, cells, plain_texts,
                                                                                  netlists)
    typical = out / "lib" / f"rampart_{TYPICAL}.lib"
    if typical in texts:
        staged = typical.with_suffix(".lib.part")
        staged.parent.mkdir(parents=True, exist_ok=True)
        staged.write_text(texts[typical])
        texts[out / "verilog" / "rampart.v"] = verilog.verilog_text(staged, f"lib/{typical.name}")
        staged.unlink()
        rows = [table.row(name, corner.name, areas[name], results[name, corner.name])
                for name in logic for corner in chosen]
        texts[out / "doc" / "cells.rst"] = table.document(rows)
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        part = path.with_name(path.name + ".part")
        part.write_text(text)
        part.replace(path)
        written.append(path)
    return written


if __name__ == "__main__":
    sys.exit(main())
