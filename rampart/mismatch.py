# Mismatch study
"""Spread of BUF's swing under the kit's mismatch models, and the devices that cause it.

    python -m rampart.mismatch [--corners NAME ...] [--groups NAME ...] [--jobs N] [--out FOLDER]
                               [--doc FILE]

BUF runs inside the bias fixture of signoff/rampart.toml, on the netlists of
`make extracted`, with the kit's ddnwpsub diode on every island, as the
swing bench runs it. The models are the kit's mos_tt_mismatch sections, in
which every device draws its threshold, mobility, width and length unless
its instance has mm_ok=0.

The Monte Carlo part draws 30 samples at each corner, first with mismatch in
every device and then in each group of devices alone, with mm_ok=0 on every
device outside the group. The sensitivity part keeps every device nominal,
feeds the gate of each device through a source of its own, and moves that
source by one threshold sigma of the device either way. The root of the sum
of a group's squared shares is the linear estimate of its sigma, which the
Monte Carlo sigma checks. A whole run also takes the loop bench of the
sign-off over 30 samples at tt and ff, -40 C, where the empty row's phase
margin is least.

The command prints its progress, writes the raw numbers to
build/mismatch/study.json and the tables into doc/spec.rst between the
markers of the study. The exit status is 1 when a run fails or an input is
missing or garbled.
"""

import argparse
import concurrent.futures
import contextlib
import io
import json
import math
import multiprocessing
import os
import re
import statistics
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from rampart import bench
from rampart.bench import (BIAS_CELL, BIAS_PORTS, BUFFER_CELL, SCHEMATICS, BenchError, Context, alter_lines,
                           configuration, deck_text, drive_lines, instance, limit, logic_cell, node,
                           Subcircuit, read_subcircuits, read_values, run_ngspice, states, with_diodes)
from rampart.characterise.measure import MeasureError, greatest, least
from rampart.characterise.session import Corner, SessionError, fixture_copy, header, spice_init
from rampart.extract import ExtractError, evaluate, split_words
from rampart.hardening.upset import simple_table
from rampart.layout.schematic import KINDS, SchematicError, read_devices
from rampart.rules import RuleError, corners

# Groups of the schematic devices, by cell. Every device of both schematics is in exactly one.
GROUPS = {
    BIAS_CELL: {
        "amplifier": ("XM4", "XM5", "XM6", "XM7", "XM8", "XM9", "XM10", "XM11", "XM12", "XM13", "XM14", "XM15",
                      "XM16"),
        "replica": ("XM17", "XM18", "XM19", "XM20", "XM21", "XM22", "XM23", "XM24", "XM25", "XM26", "XM27",
                    "XM28"),
        "VBP capacitor": ("XM29",),
        "IREF mirror": ("XM1", "XM2", "XM3"),
    },
    BUFFER_CELL: {
        "stage tail": ("XM3",),
        "loads": ("XM4", "XM5"),
        "input pair": ("XM1", "XM2"),
    },
}
ALL = "all devices"

# Corners of the study
CORNERS = ("typ_1p20V_27C", "typ_1p20V_m40C", "typ_1p20V_125C")

# Samples and their seed. Every deck of the study uses the same seed, so that a copy of a
# group is the same silicon at every corner.
SAMPLES = 30
SEED = 1

# The loop's phase margins under mismatch, at the coldest corners, where the empty row's
# margin is least (design review B4); ff is a corner of signoff/bias.toml, not of the library
LOOP_CORNERS = (Corner("typ_1p20V_m40C", "tt", 1.2, -40), Corner("fast_1p20V_m40C", "ff", 1.2, -40))
LOOP_FIGURES = ("margin_empty_deg", "margin_full_deg")

# The cascode branches of the amplifier under mismatch, where the tail could take both folding
# sources' current (design review B2): 1000 samples of the bias block alone, in decks of 100
BRANCH_CORNERS = (Corner("typ_1p20V_m40C", "tt", 1.2, -40), Corner("slow_1p08V_m40C", "ss", 1.08, -40))
BRANCH_DECKS = 10
BRANCH_COPIES = 100
BRANCHES = ("XM13", "XM14")

# The kit's threshold sigmas, in V um, in the file of its mismatch parameters
KIT_MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")
KIT_PARAMETERS = "sg13g2_moshv_mismatch.lib"
THRESHOLD_PARAMETERS = {"nmos": "sg13g2_hv_nmos_delvto_mm", "pmos": "sg13g2_hv_pmos_delvto_mm"}

# The extracted netlists, the run folders and the document's markers
NETLISTS = Path("build/extracted")
RUNS = Path("build/mismatch")
DOCUMENT = Path("doc/spec.rst")
BEGIN = ".. mismatch study begins"
END = ".. mismatch study ends"

# KLU gives the same operating points as ngspice's default solver to 1e-9 V here, and takes a
# quarter less time on 30 copies. The sensitivity deck keeps the default solver: with the tails
# and loads of part two, KLU found no operating point for one shifted device at tt, -40 C, where
# the default solver finds all 138 and agrees with KLU's others to 1.4 uV.
OPTIONS = ".option klu"


class MismatchError(Exception):
    """An input is missing or garbled, a device matches no schematic device, or a run fails."""


def report(text):
    print(f"mismatch: {text}", flush=True)


# Groups

def group_of(cell, name, groups=GROUPS):
    """Return the group of a schematic device."""
    found = [group for group, names in groups.get(cell, {}).items() if name in names]
    if len(found) != 1:
        raise MismatchError(f"{cell} {name} is in {len(found)} groups, not one")
    return found[0]


def check_groups(schematics, groups=GROUPS):
    """Fail unless every device of every schematic is in exactly one group of its cell, and every
    device that a group names is in the schematic."""
    problems = []
    names = [group for table in groups.values() for group in table]
    doubled = sorted({group for group in names if names.count(group) > 1} | ({ALL} & set(names)))
    if doubled:
        problems.append(f"group names used twice or reserved: {', '.join(doubled)}")
    for cell, devices in schematics.items():
        table = groups.get(cell)
        if table is None:
            problems.append(f"{cell} has no groups")
            continue
        for name in devices:
            found = [group for group, members in table.items() if name in members]
            if len(found) != 1:
                problems.append(f"{cell} {name} is in {len(found)} groups" +
                                (f" ({', '.join(found)})" if found else ""))
        for group, members in table.items():
            for name in members:
                if name not in devices:
                    problems.append(f"group {group} names {name}, which cells/{cell}.spice does not hold")
    if problems:
        raise MismatchError("the groups of rampart/mismatch.py do not fit the schematics: " + "; ".join(problems))


# Devices

@dataclass(frozen=True)
class Device:
    """One transistor of the extracted netlist, with its schematic name, its group and its threshold
    sigma in mV."""

    cell: str
    name: str
    schematic: str
    group: str
    kind: str
    width: float
    length: float
    sigma: float

    @property
    def label(self):
        return f"{self.cell} {self.schematic}"


def device_words(line):
    """Return (name, nets, kind, settings) of a transistor line, or None for any other line."""
    words = split_words(line)
    nodes = [word for word in words if "=" not in word]
    if words[0][0].lower() not in "xm" or len(nodes) != 6 or nodes[5] not in KINDS:
        return None
    settings = dict(word.split("=", 1) for word in words if "=" in word)
    return nodes[0], tuple(nodes[1:5]), KINDS[nodes[5]], settings


def size(settings, key, where):
    """Return a length setting of a transistor line in um."""
    if key not in settings:
        raise MismatchError(f"{where} has no {key}")
    try:
        return round(evaluate(settings[key], {}) * 1e6, 4)
    except ExtractError as error:
        raise MismatchError(f"{where}: {error}") from error


def signature(kind, width, length, nets, shared=None):
    """Return what an extracted device and its schematic device share: kind, size, gate and bulk, and the
    drain and source in either order, with net names in lower case.

    A net that is not in shared, the nets that both netlists name, stands as
    "?". The extraction names a net by its position where the schematic's
    name cannot be told apart, as for the tail nodes of the replica's copies.
    """
    drain, gate, source, bulk = (net.lower() if shared is None or net.lower() in shared else "?" for net in nets)
    return kind, round(width, 4), round(length, 4), gate, bulk, tuple(sorted((drain, source)))


def match_devices(subcircuit, schematic, groups=GROUPS):
    """Return {extracted name: schematic name} of a cell's transistors.

    Two schematic devices with the same signature are interchangeable if
    they are in the same group, and either may take the extracted device.
    """
    cell = subcircuit.name
    found, used = {}, set()
    extracted = [words for words in map(device_words, subcircuit.lines[1:-1]) if words is not None]
    shared = ({net.lower() for words in extracted for net in words[1]}
              & {net.lower() for device in schematic.values() for net in device.nets})
    for name, nets, kind, settings in extracted:
        where = f"extracted device {name} of {cell}"
        width, length = size(settings, "w", where), size(settings, "l", where)
        wanted = signature(kind, width, length, nets, shared)
        candidates = [device for device in schematic.values()
                      if signature(device.kind, device.width, device.length, device.nets, shared) == wanted]
        text = f"{where} ({kind}, w={width:g} l={length:g}, drain {nets[0]}, gate {nets[1]}, source {nets[2]}, " \
               f"bulk {nets[3]})"
        if not candidates:
            raise MismatchError(f"{text} matches no device of cells/{cell}.spice")
        kinds = {group_of(cell, device.name, groups) for device in candidates}
        if len(kinds) > 1:
            raise MismatchError(f"{text} matches {', '.join(device.name for device in candidates)} of cells/"
                                f"{cell}.spice, which are in different groups, so its group is ambiguous")
        free = [device for device in candidates if device.name not in used]
        if not free:
            raise MismatchError(f"{text} matches {', '.join(device.name for device in candidates)}, which "
                                f"other extracted devices have taken already")
        found[name] = free[0].name
        used.add(free[0].name)
    missing = [name for name in schematic if name not in used]
    if missing:
        raise MismatchError(f"no extracted device of {cell} matches {', '.join(missing)} of cells/{cell}.spice")
    return found


def kit_sigmas(pdk_root=None):
    """Return the kit's threshold mismatch parameters in V um, {"nmos": ..., "pmos": ...}."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    path = root / KIT_MODELS / KIT_PARAMETERS
    if not path.is_file():
        raise MismatchError(f"kit mismatch parameters not found: {path}")
    found = {}
    for kind, parameter in THRESHOLD_PARAMETERS.items():
        matches = re.findall(rf"(?im)^\s*\.param\s+{parameter}\s*=\s*(\S+)\s*$", path.read_text())
        if len(matches) != 1:
            raise MismatchError(f"{path} sets {parameter} {len(matches)} times, not once")
        try:
            found[kind] = evaluate(matches[0], {})
        except ExtractError as error:
            raise MismatchError(f"{path}: cannot read {parameter}: {error}") from error
    return found


def threshold_sigma(kind, width, length, multiplier, parameters):
    """Return a device's threshold sigma in mV, as the kit's models draw it: the parameter over the
    root of the gate area in um2."""
    return parameters[kind] / math.sqrt(multiplier * width * length) * 1e3


def study_devices(subcircuits, parameters, folder=SCHEMATICS, groups=GROUPS):
    """Return every transistor of the bias block and BUF, matched to its schematic device and group."""
    schematics = {}
    for cell in (BIAS_CELL, BUFFER_CELL):
        try:
            schematics[cell] = read_devices(cell, folder)
        except SchematicError as error:
            raise MismatchError(str(error)) from error
    check_groups(schematics, groups)
    devices = []
    for cell in (BIAS_CELL, BUFFER_CELL):
        subcircuit = subcircuits[cell]
        names = match_devices(subcircuit, schematics[cell], groups)
        for line in subcircuit.lines[1:-1]:
            words = device_words(line)
            if words is None:
                continue
            name, _, kind, settings = words
            where = f"extracted device {name} of {cell}"
            width, length = size(settings, "w", where), size(settings, "l", where)
            try:
                multiplier = evaluate(settings.get("m", "1"), {})
            except ExtractError as error:
                raise MismatchError(f"{where}: {error}") from error
            devices.append(Device(cell, name, names[name], group_of(cell, names[name], groups), kind, width,
                                  length, threshold_sigma(kind, width, length, multiplier, parameters)))
    return sorted(devices, key=lambda device: (device.cell != BIAS_CELL, int(re.sub(r"\D", "", device.schematic) or 0),
                                               device.schematic))


def read_cells(folder=NETLISTS):
    """Return the subcircuits of the bias block and BUF, as `make extracted` wrote them."""
    found = {}
    for cell in (BIAS_CELL, BUFFER_CELL):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise MismatchError(f"no netlist {path}: run make extracted")
        try:
            cells = read_subcircuits(path.read_text(), path)
        except (BenchError, ExtractError) as error:
            raise MismatchError(str(error)) from error
        if cell not in cells:
            raise MismatchError(f"{path} holds no {cell}")
        found[cell] = cells[cell]
    return found


# Decks

def models(corner, seed):
    """Return the model lines of a corner with the kit's mismatch sections of both MOS files, and the seed."""
    try:
        lines = header(corner)
    except SessionError as error:
        raise MismatchError(str(error)) from error
    changed = 0
    for index, line in enumerate(lines):
        if re.fullmatch(r"\.lib \S+/cornerMOS(hv|lv)\.lib mos_\w+", line):
            lines[index] = f"{line}_mismatch"
            changed += 1
        elif line.startswith(".option seed="):
            lines[index] = f".option seed={seed}"
            changed += 1
    if changed != 3:
        raise MismatchError("the characteriser's header no longer holds the two MOS sections and a seed")
    return lines


def with_settings(subcircuit, nominal, gates=False):
    """Return a subcircuit with mm_ok=0 on the named devices, and with each gate fed through a source
    vgate_NAME of its own if asked."""
    lines = [subcircuit.lines[0]]
    nets = {word.lower() for line in subcircuit.lines[1:-1] for word in split_words(line)[1:] if "=" not in word}
    for line in subcircuit.lines[1:-1]:
        words = device_words(line)
        if words is None:
            lines.append(line)
            continue
        name = words[0]
        if gates:
            gate = f"gate_{name.lower()}"
            if gate in nets:
                raise MismatchError(f"{subcircuit.name} already has a net {gate}")
            parts = split_words(line)
            lines += [" ".join([parts[0], parts[1], gate, *parts[3:]]) + (" mm_ok=0" if name in nominal else ""),
                      f"vgate_{name.lower()} {gate} {parts[2]} dc 0"]
        else:
            lines.append(line + (" mm_ok=0" if name in nominal else ""))
    lines.append(subcircuit.lines[-1])
    return Subcircuit(subcircuit.name, subcircuit.ports, lines)


def copy_instance(cell, copy):
    """Return BUF's instance in one copy, on its own inputs, outputs and the copy's bias tracks."""
    words = instance(cell, f"xdut_{copy}", f"_{copy}").split()
    tracks = [node(port) for port in BIAS_PORTS]
    return " ".join(f"{copy}_{word}" if word in tracks else word for word in words)


def rails(cell, suffix=""):
    return [(f"{node(pin)}{suffix}", f"{node(pin)}_n{suffix}") for pin in cell.outputs]


def swing_lines(cell, name, suffix=""):
    """Return the commands that keep and print the swing of BUF's output pair after an op run."""
    (true, complement), = rails(cell, suffix)
    return [f"let {name} = v({true}) - v({complement})", f"print {name}"]


def context(folder, name, corner, seed):
    """Write the models of a deck into the run folder; return the context that deck_text reads."""
    path = Path(folder) / f"{name}.models"
    path.write_text("\n".join(models(corner, seed)) + "\n")
    return Context(header=path, netlist=NETLISTS / f"{BUFFER_CELL}.spice", folder=Path(folder), vdd=corner.vdd,
                   temp=corner.temp, corner=corner.name)


def monte_carlo_deck(task, library, folder, name):
    """Return the deck of one group at one corner, and the names of its figures.

    Each copy has the fixture's bias block with its own BUF, and each
    instance draws its own mismatch, so one deck holds every sample. ngspice's
    op converges with 30 copies at every corner of the study, so no sample
    needs a run of its own. Before each op the plots are destroyed, so that a
    failed op leaves no old vector for the swings to read.
    """
    cell = logic_cell(BUFFER_CELL)
    subcircuits = {key: with_settings(subcircuit, {device.name for device in task.devices
                                                   if device.cell == subcircuit.name
                                                   and task.group not in (ALL, device.group)})
                   for key, subcircuit in task.subcircuits.items()}
    copies = [f"c{number}" for number in range(task.samples)]
    vectors = states(cell)
    fixture = "\n".join(fixture_copy(library["fixture"], copy) for copy in copies)
    body = []
    for copy in copies:
        body += drive_lines(cell, vectors[0], library, task.corner.vdd, f"_{copy}")
        body.append(copy_instance(cell, copy))
    body += [OPTIONS, ".control"]
    names = []
    for number, vector in enumerate(vectors):
        for copy in copies:
            body += alter_lines(cell, vector, library, task.corner.vdd, f"_{copy}")
        body += ["destroy all", "op"]
        for copy in copies:
            body += swing_lines(cell, f"s{number}_{copy}", f"_{copy}")
            names.append(f"s{number}_{copy}")
    body.append(".endc")
    title = f"mismatch of {task.group} at {task.corner.name}, {task.samples} copies"
    deck = deck_text(title, context(folder, name, task.corner, task.seed), with_diodes(library, subcircuits),
                     fixture, body)
    return deck, names


def fixture_instance(fixture):
    """Return the name of the bias block's instance in the fixture."""
    found = [line.split()[0] for line in fixture.strip().splitlines()
             if line.split() and line.split()[-1].lower() == BIAS_CELL]
    if len(found) != 1:
        raise MismatchError(f"the fixture holds {len(found)} instances of {BIAS_CELL}, not one")
    return found[0].lower()


def gate_shift(device, sign):
    """Return the gate source's value in V that moves a device's threshold by sign times its sigma.

    A threshold raised by d is an NMOS gate lowered by d, or a PMOS gate
    raised by d, so that the device conducts less either way.
    """
    return sign * device.sigma * 1e-3 * (1 if device.kind == "pmos" else -1)


def sensitivity_deck(task, library, folder, name):
    """Return the deck that moves each device's threshold by one sigma either way, all devices nominal,
    and the names of its figures."""
    cell = logic_cell(BUFFER_CELL)
    subcircuits = {key: with_settings(subcircuit, {words[0] for line in subcircuit.lines[1:-1]
                                                   for words in [device_words(line)] if words}, gates=True)
                   for key, subcircuit in task.subcircuits.items()}
    instances = {BIAS_CELL: fixture_instance(library["fixture"]), BUFFER_CELL: "xdut"}
    vectors = states(cell)
    body = [*drive_lines(cell, vectors[0], library, task.corner.vdd), instance(cell), ".control"]
    names = []

    def operating_points(prefix):
        lines = []
        for number, vector in enumerate(vectors):
            lines += alter_lines(cell, vector, library, task.corner.vdd)
            lines += ["destroy all", "op", *swing_lines(cell, f"{prefix}_s{number}")]
            names.append(f"{prefix}_s{number}")
        return lines

    body += operating_points("nominal")
    for index, device in enumerate(task.shifted):
        source = f"v.{instances[device.cell]}.vgate_{device.name.lower()}"
        for sign, word in ((1, "up"), (-1, "down")):
            body.append(f"alter {source} dc = {gate_shift(device, sign):.9g}")
            body += operating_points(f"d{index}_{word}")
        body.append(f"alter {source} dc = 0")
    body.append(".endc")
    title = f"threshold sensitivities at {task.corner.name}, {len(task.shifted)} devices"
    deck = deck_text(title, context(folder, name, task.corner, task.seed), with_diodes(library, subcircuits),
                     library["fixture"], body)
    return deck, names


# Runs

@dataclass(frozen=True)
class Task:
    """One run: the Monte Carlo samples of a group at a corner, or the sensitivities of the devices whose
    thresholds it shifts."""

    kind: str
    corner: Corner
    subcircuits: dict
    devices: tuple
    group: str = ""
    shifted: tuple = ()
    samples: int = SAMPLES
    seed: int = SEED

    @property
    def name(self):
        if self.kind == "sensitivity":
            return f"sensitivity.{self.corner.name}"
        if self.kind == "loop":
            return f"loop.{self.corner.name}.seed{self.seed}"
        if self.kind == "branches":
            return f"branches.{self.corner.name}.seed{self.seed}"
        return f"monte_carlo.{re.sub(r'[^0-9A-Za-z]+', '_', self.group.lower())}.{self.corner.name}"


_worker = {}


def start_worker(counter, root):
    """Give this worker process a run folder of its own, with the start-up file of the kit's models."""
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    folder = Path(root).resolve() / f"worker{number}"
    folder.mkdir(parents=True, exist_ok=True)
    spice_init(folder)
    os.environ.update(PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    _worker["folder"] = folder


def simulate(deck, names, folder, name):
    """Run a deck once and return its figures, failing on any error, a missing or a garbled figure."""
    try:
        output = run_ngspice(deck, folder, name)
        return read_values(output, names, Path(folder) / f"{name}.out")
    except BenchError as error:
        raise MismatchError(f"{name}: {error}") from error


def run_task(task, folder=None):
    """Run one task in the worker's folder; return its result and its seconds."""
    folder = Path(folder or _worker["folder"])
    started = time.monotonic()
    library = configuration()
    if task.kind == "loop":
        return task, loop_sample(task, library, folder), time.monotonic() - started
    if task.kind == "branches":
        return task, branch_currents(task, library, folder), time.monotonic() - started
    if task.kind == "monte carlo":
        deck, names = monte_carlo_deck(task, library, folder, task.name)
        values = simulate(deck, names, folder, task.name)
        by_state = {}
        for name in names:
            by_state.setdefault(name.split("_")[0], []).append(abs(values[name]) * 1e3)
        result = {"swings": [by_state[f"s{number}"] for number in range(len(by_state))]}
    else:
        deck, names = sensitivity_deck(task, library, folder, task.name)
        values = simulate(deck, names, folder, task.name)
        count = len(states(logic_cell(BUFFER_CELL)))
        result = {"nominal": [abs(values[f"nominal_s{number}"]) * 1e3 for number in range(count)], "devices": {}}
        for index, device in enumerate(task.shifted):
            result["devices"][device.label] = {
                word: [abs(values[f"d{index}_{word}_s{number}"]) * 1e3 for number in range(count)]
                for word in ("up", "down")}
    return task, result, time.monotonic() - started


def run_all(tasks, jobs, root=RUNS):
    """Run the tasks on a pool of jobs workers, reporting each as it ends; return their results in order.
    The first failure cancels the tasks that have not started, and fails the study."""
    Path(root).mkdir(parents=True, exist_ok=True)
    counter = multiprocessing.Value("i", 0)
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max(1, min(jobs, len(tasks))), initializer=start_worker,
                                                initargs=(counter, root)) as pool:
        futures = [pool.submit(run_task, task) for task in tasks]
        for number, future in enumerate(concurrent.futures.as_completed(futures), 1):
            try:
                task, result, seconds = future.result()
            except Exception:
                pool.shutdown(cancel_futures=True)
                raise
            results[task.name] = result
            report(f"{number} of {len(tasks)}: {progress(task, result)}, {seconds:.1f} s")
    return [results[task.name] for task in tasks]


def progress(task, result):
    if task.kind == "branches":
        return (f"{len(result)} cascode branches of seed {task.seed} at {task.corner.name}: least "
                f"{least([value for _, value in result], 'branch current') * 1e9:.3f} nA")
    if task.kind == "loop":
        return (f"loop of seed {task.seed} at {task.corner.name}: margin "
                f"{result['margin_empty_deg']:.1f} degrees empty, {result['margin_full_deg']:.1f} full")
    if task.kind == "monte carlo":
        every = [value for state in result["swings"] for value in state]
        return (f"{task.group} at {task.corner.name}: {len(result['swings'][0])} samples, swing "
                f"{least(every, 'swing'):.1f} to {greatest(every, 'swing'):.1f} mV")
    return (f"sensitivities of {len(task.shifted)} devices at {task.corner.name}: nominal swing "
            f"{' and '.join(f'{value:.1f}' for value in result['nominal'])} mV")


def loop_sample(task, library, folder):
    """Return the loop's phase margins with no stage and with a full row, in one mismatch sample.

    The loop bench of the sign-off runs on the extracted cells with the kit's
    mismatch models and the task's seed, so that the bias block, and every
    BUF on its tracks, draws its own sample.
    """
    path = Path(folder) / f"{task.name}.models"
    path.write_text("\n".join(models(task.corner, task.seed)) + "\n")
    found = Context(header=path, netlist=NETLISTS / f"{BIAS_CELL}.spice", folder=Path(folder),
                    vdd=task.corner.vdd, temp=task.corner.temp, corner=task.corner.name)
    printed = io.StringIO()
    try:
        with contextlib.redirect_stdout(printed):
            bench.loop(found, library, task.subcircuits)
        return read_values(printed.getvalue(), list(LOOP_FIGURES), f"{task.name}")
    except (BenchError, MeasureError) as error:
        raise MismatchError(f"{task.name}: {error}") from error


def loop_spread(samples):
    """Return each figure's least and greatest over the samples, with the seed of the least.

    samples is [(seed, {figure: degrees}), ...].
    """
    if not samples:
        raise MismatchError("no loop sample to take the spread of")
    found = {}
    for figure in LOOP_FIGURES:
        values = [(result[figure], seed) for seed, result in samples]
        low = least([value for value, _ in values], figure)
        found[figure] = {"least": low, "greatest": greatest([value for value, _ in values], figure),
                         "seed": next(seed for value, seed in values if value == low), "samples": len(values)}
    return found


def with_senses(subcircuit, devices):
    """Return the bias block with the drain of each named extracted device fed through a 0 V source."""
    lines = [subcircuit.lines[0]]
    for line in subcircuit.lines[1:-1]:
        words = device_words(line)
        if words is None or words[0] not in devices:
            lines.append(line)
            continue
        parts = split_words(line)
        drain = f"sense_{words[0].lower()}"
        lines += [" ".join([parts[0], drain, *parts[2:]]), f"vsense_{words[0].lower()} {drain} {parts[1]} dc 0"]
    lines.append(subcircuit.lines[-1])
    return Subcircuit(subcircuit.name, subcircuit.ports, lines)


def branch_currents(task, library, folder):
    """Return [(copy, current in A)] of every cascode branch in one deck of bias blocks alone.

    Each copy of the fixture draws its own mismatch from the deck's seed.
    """
    names = {device.schematic: device.name for device in task.devices
             if device.cell == BIAS_CELL and device.schematic in BRANCHES}
    if len(names) != len(BRANCHES):
        raise MismatchError(f"the extraction holds {len(names)} of the cascodes {', '.join(BRANCHES)}")
    bias = with_senses(task.subcircuits[BIAS_CELL], set(names.values()))
    instance = fixture_instance(library["fixture"])
    copies = [f"c{number}" for number in range(BRANCH_COPIES)]
    fixture = "\n".join(fixture_copy(library["fixture"], copy) for copy in copies)
    body = [OPTIONS, ".control", "op"]
    figures = []
    for copy in copies:
        for schematic, name in sorted(names.items()):
            figure = f"{copy}_{schematic.lower()}"
            body += [f"let {figure} = i(v.{instance}_{copy}.vsense_{name.lower()})", f"print {figure}"]
            figures.append(figure)
    body.append(".endc")
    title = f"cascode branches at {task.corner.name}, {BRANCH_COPIES} copies of the bias block"
    deck = deck_text(title, context(folder, task.name, task.corner, task.seed),
                     with_diodes(library, {BIAS_CELL: bias}), fixture, body)
    values = simulate(deck, figures, folder, task.name)
    return [(figure, abs(values[figure])) for figure in figures]


def branch_spread(samples):
    """Return the least cascode branch current with its sample, the median, and the count of samples.

    samples is [(seed, [(copy and branch, current), ...]), ...].
    """
    every = [(current, seed, label) for seed, found in samples for label, current in found]
    if not every:
        raise MismatchError("no cascode branch current to take the spread of")
    low = least([current for current, _, _ in every], "branch current")
    _, seed, label = next(entry for entry in every if entry[0] == low)
    return {"least": low, "seed": seed, "copy": label.split("_")[0], "branch": label.split("_")[1].upper(),
            "median": statistics.median(current for current, _, _ in every),
            "samples": len({(seed, label.split("_")[0]) for _, seed, label in every})}


# Figures

def band():
    """Return the swing band in mV from the rows of the locked limits."""
    try:
        return limit("buf_swing_least", "min"), limit("buf_swing_most", "max")
    except BenchError as error:
        raise MismatchError(str(error)) from error


def outside(samples, low, high):
    """Return the samples below and above the band, each as (label, swings), from (label, swings) pairs.

    A sample is outside when any state's swing is outside. One that is
    below in one state and above in the other is in both lists.
    """
    below = [(label, swings) for label, swings in samples if any(value < low for value in swings)]
    above = [(label, swings) for label, swings in samples if any(value > high for value in swings)]
    return below, above


def spread(swings, low, high, seed=SEED):
    """Return the least and greatest swing, the greater of the states' sample standard deviations, and
    the samples outside the band, of swings given as [[state 0 ...], [state 1 ...]] in mV."""
    counts = {len(state) for state in swings}
    if len(counts) != 1 or counts.pop() < 2:
        raise MismatchError(f"the samples are ragged or too few: {[len(state) for state in swings]} per state")
    every = [value for state in swings for value in state]
    samples = [({"seed": seed, "copy": copy}, [state[copy] for state in swings]) for copy in range(len(swings[0]))]
    below, above = outside(samples, low, high)
    return {"least": least(every, "swing"), "greatest": greatest(every, "swing"),
            "sigma": max(statistics.stdev(state) for state in swings),
            "below": [dict(label, swings=values) for label, values in below],
            "above": [dict(label, swings=values) for label, values in above],
            "outside": len({label["copy"] for label, _ in below + above})}


def sensitivities(device, found):
    """Return a device's sensitivity in each state, in mV of swing per mV of threshold."""
    return [(up - down) / (2 * device.sigma) for up, down in zip(found["up"], found["down"])]


def linear_estimate(devices, shares):
    """Return the linear estimate of a group's sigma: in each state the root of the sum of its devices'
    squared shares, and the greater of the states."""
    return max(math.sqrt(sum(shares[device.label][state] ** 2 for device in devices))
               for state in range(len(next(iter(shares.values())))))


def dominant(sigmas):
    """Return the group with the largest Monte Carlo sigma."""
    if not sigmas:
        raise MismatchError("no group to pick the dominant one from")
    return max(sigmas, key=lambda group: sigmas[group])


def summarise(devices, groups, corner_names, monte_carlo, sensitivity, low, high):
    """Return the study's figures at each corner: each group's spread and linear estimate, and each
    device's sensitivities and shares."""
    found = {}
    for corner in corner_names:
        measured = sensitivity[corner]
        rows = {}
        for device in devices:
            values = sensitivities(device, measured["devices"][device.label])
            rows[device.label] = {"sensitivity": values, "share": [abs(value) * device.sigma for value in values]}
        shares = {label: row["share"] for label, row in rows.items()}
        table = {}
        for group in groups:
            members = [device for device in devices if group in (ALL, device.group)]
            table[group] = dict(spread(monte_carlo[group, corner]["swings"], low, high),
                                estimate=linear_estimate(members, shares), devices=len(members))
        single = {group: table[group]["sigma"] for group in groups if group != ALL}
        found[corner] = {"nominal": measured["nominal"], "groups": table, "devices": rows,
                         "dominant": dominant(single) if single else None}
    return found


# Document

def corner_label(corner):
    return f"{corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C"


def corners_text(chosen):
    """Return the corners in words, their temperatures together where process and supply are shared."""
    if len({(corner.process, corner.vdd) for corner in chosen}) == 1:
        return f"{chosen[0].process} and {chosen[0].vdd:.2f} V, at {listing(f'{corner.temp:g}' for corner in chosen)} C"
    return listing(corner_label(corner) for corner in chosen)


def nominal_text(summary, chosen):
    """Return the nominal swing at each corner, one figure where both input states agree to 0.1 mV."""
    words = []
    for corner in chosen:
        values = [f"{value:.1f}" for value in summary[corner.name]["nominal"]]
        figures = values[0] if len(set(values)) == 1 else " and ".join(values)
        words.append(f"{figures} mV at {corner.temp:g} C")
    return listing(words)


def signed(value):
    """Return a sensitivity with its sign, and 0.000 without one where it rounds to zero."""
    return "0.000" if round(value, 3) == 0 else f"{value:+.3f}"


def listing(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def outside_text(row):
    count = row["outside"]
    return f"{count} ({len(row['below'])} below, {len(row['above'])} above)" if count else "0"


def dominant_text(summary, chosen):
    """Return the sentence that names the dominant group at each corner."""
    names = {corner.name: summary[corner.name]["dominant"] for corner in chosen}
    if len(set(names.values())) == 1:
        return f"The dominant group, the single group of the largest Monte Carlo sigma, is the " \
               f"{next(iter(names.values()))} at every corner."
    return "The dominant group, the single group of the largest Monte Carlo sigma, is " + listing(
        [f"the {group} at {corner_label(corner)}" for corner in chosen for group in [names[corner.name]]]) + "."


def document_block(summary, chosen, groups, devices, parameters, low, high, extra=None):
    """Return the lines between the markers of doc/spec.rst."""
    single = [group for group in groups if group != ALL]
    lines = [
        BEGIN,
        "",
        ".. Written by python -m rampart.mismatch (make mismatch). Do not edit between the markers.",
        "",
        "The replica loop holds the replica's swing, not each stage's, so the mismatch of the amplifier, the "
        "replica and the stage itself moves the swing of every stage on the row. ``make mismatch`` measures "
        "how far, and which devices cause it. It runs ``python -m rampart.mismatch`` on the netlists of "
        "``make extracted``, with BUF in the bias fixture and the island diodes on, as the swing bench runs "
        f"it, and with the kit's ``mos_tt_mismatch`` models. It made the tables below, at {corners_text(chosen)}. "
        "After a change of the bias block or of BUF, run it again and commit the new tables.",
        "",
        f"Each Monte Carlo run draws {SAMPLES} samples of the bias block with its own BUF, from seed {SEED}, "
        "with BUF's input low and then high. ``all devices`` varies every device, and each other row varies "
        "one group alone, with the other devices nominal. The sigma is the greater of the two input states' "
        f"sample standard deviations. A sample is outside when its swing in either state is outside {low:g} to "
        f"{high:g} mV, the band of the swing rows. A swing of a few millivolts is a dead row, a stage that no "
        "longer switches. Every run uses the same seed, so a copy of a group is the same draw at every corner.",
        "",
        "The linear estimate keeps every device nominal and moves one device's threshold at a time by one "
        "sigma either way. The share of a device is its sensitivity times its threshold sigma, and a group's "
        "estimate is the root of the sum of its devices' squared shares, in the input state where it is "
        "greater. It leaves out the mobility, width and length terms of the models, and a sample far from "
        "nominal, so a Monte Carlo sigma well above the estimate points to a swing that does not follow the "
        "thresholds linearly.",
        "",
    ]
    rows = []
    for corner in chosen:
        found = summary[corner.name]["groups"]
        for group in groups:
            row = found[group]
            rows.append((corner_label(corner), group, row["devices"], f"{row['sigma']:.1f}", f"{row['estimate']:.1f}",
                         f"{row['least']:.1f}", f"{row['greatest']:.1f}", outside_text(row)))
    lines += simple_table(("Corner", "Group", "Devices", "Sigma, mV", "Estimate, mV", "Least, mV", "Greatest, mV",
                           "Outside"), rows)
    lines += ["", dominant_text(summary, chosen) if single else "No single group was run.", ""]
    lines += [
        "The second table gives each device's threshold sigma, the kit's "
        f"``{THRESHOLD_PARAMETERS['nmos']}`` ({parameters['nmos'] * 1e3:g} mV um) or "
        f"``{THRESHOLD_PARAMETERS['pmos']}`` ({parameters['pmos'] * 1e3:g} mV um) over the root of its gate "
        "area, and at each "
        "temperature its sensitivity, in mV of swing per mV of threshold, and its share in mV. A raised "
        "threshold makes the device conduct less. The sensitivity is the one of the input state where it is "
        "larger, and the share follows it. With every device nominal the swing is "
        f"{nominal_text(summary, chosen)}, with the input low and high alike unless two figures are given.",
        "",
    ]
    rows = []
    for device in devices:
        row = [device.cell, device.schematic, device.group, f"{device.sigma:.2f}"]
        for corner in chosen:
            found = summary[corner.name]["devices"][device.label]
            state = max(range(len(found["share"])), key=lambda index: found["share"][index])
            row += [signed(found['sensitivity'][state]), f"{found['share'][state]:.2f}"]
        rows.append(row)
    columns = ["Cell", "Device", "Group", "Sigma, mV"]
    for corner in chosen:
        columns += [f"{corner.temp:g} C", "Share, mV"]
    lines += simple_table(columns, rows)
    lines += ["", "The temperature columns hold the sensitivity. The devices are named as in ``cells/``. Devices of "
              "one group that the extraction cannot tell apart, such as the replica's four copies, are matched to "
              "their names in any order. "
              "``build/mismatch/study.json`` holds every sample, every outside sample with its seed and copy, and "
              "the sensitivities in both input states.", ""]
    extra = extra or {}
    if extra.get("branches"):
        found = extra["branches"]
        lines += [
            "An amplifier whose tail takes both folding sources' current has a second resting state, with VBP at "
            f"0 V (design review B2). The study draws {BRANCH_DECKS * BRANCH_COPIES} samples of the bias block "
            f"alone at each corner below, {BRANCH_DECKS} decks of {BRANCH_COPIES} copies from seeds 1 to "
            f"{BRANCH_DECKS}, and reads the current of both cascode branches, {' and '.join(BRANCHES)}, which "
            "falls to nothing when the tail starves one of them.",
            "",
        ]
        rows = [(corner_label(corner), str(found[corner.name]["samples"]), f"{found[corner.name]['median'] * 1e9:.2f}",
                 f"{found[corner.name]['least'] * 1e9:.2f}",
                 f"{found[corner.name]['branch']}, seed {found[corner.name]['seed']} copy {found[corner.name]['copy']}")
                for corner in BRANCH_CORNERS]
        lines += simple_table(("Corner", "Samples", "Median, nA", "Least, nA", "Least in"), rows)
        lines += [""]
    if extra.get("loop"):
        loops = extra["loop"]
        lines += [
            f"The loop's phase margin moves with mismatch too. The study runs the sign-off's loop bench on {SAMPLES} "
            "samples at each corner below, seeds 1 to 30, with the bias block and every BUF on its tracks drawn "
            "from the kit's mismatch models (design review B4). The limit is 45 degrees.",
            "",
        ]
        rows = [(corner_label(corner) + ", no stage", f"{found[figure]['least']:.1f}", f"{found[figure]['greatest']:.1f}",
                 str(found[figure]["seed"]))
                for corner in LOOP_CORNERS for found in [loops[corner.name]] for figure in ["margin_empty_deg"]]
        rows += [(corner_label(corner) + ", 64 stages", f"{found[figure]['least']:.1f}",
                  f"{found[figure]['greatest']:.1f}", str(found[figure]["seed"]))
                 for corner in LOOP_CORNERS for found in [loops[corner.name]] for figure in ["margin_full_deg"]]
        lines += simple_table(("Corner", "Least, degrees", "Greatest, degrees", "Seed of the least"), rows)
        lines += [""]
    lines.append(END)
    return lines


def write_document(path, block):
    """Replace the text between the study's markers in a document."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"document not found: {path}")
    lines = path.read_text().split("\n")
    starts = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MismatchError(f"{path} holds no single pair of the markers '{BEGIN}' and '{END}'")
    path.write_text("\n".join(lines[:starts[0]] + block + lines[ends[0] + 1:]))


# Study

def choose_corners(names):
    """Return the corners of the locked limits with the given names, in that order."""
    try:
        every = {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                 for entry in corners()}
    except RuleError as error:
        raise MismatchError(str(error)) from error
    unknown = [name for name in names if name not in every]
    if unknown:
        raise MismatchError(f"not a corner of the locked limits: {', '.join(unknown)}")
    return [every[name] for name in names]


def study_tasks(chosen, groups, devices, subcircuits, loop=False):
    """Return one sensitivity task over the devices of the groups and the Monte Carlo task of every group,
    at every corner, and with loop the cascode branches and the loop's runs of every sample at their
    corners."""
    tasks = []
    sensitive = tuple(device for device in devices if ALL in groups or device.group in groups)
    for corner in chosen:
        tasks.append(Task("sensitivity", corner, subcircuits, tuple(devices), shifted=sensitive))
        tasks += [Task("monte carlo", corner, subcircuits, tuple(devices), group=group) for group in groups]
    if loop:
        tasks += [Task("branches", corner, subcircuits, tuple(devices), seed=seed)
                  for corner in BRANCH_CORNERS for seed in range(1, BRANCH_DECKS + 1)]
        tasks += [Task("loop", corner, subcircuits, tuple(devices), seed=seed)
                  for corner in LOOP_CORNERS for seed in range(1, SAMPLES + 1)]
    return tasks


def study(chosen, groups, jobs, root=RUNS, loop=False):
    """Run the study; return its devices, the kit's parameters, the band, the summary and, with loop, the
    cascode branches' and the loop's figures over the samples at each of their corners."""
    subcircuits = read_cells()
    parameters = kit_sigmas()
    devices = study_devices(subcircuits, parameters)
    low, high = band()
    known = [ALL, *dict.fromkeys(device.group for device in devices)]
    unknown = [group for group in groups if group not in known]
    if unknown:
        raise MismatchError(f"not a group of the study: {', '.join(unknown)}; the groups are {', '.join(known)}")
    report(f"{len(devices)} devices in {len(known) - 1} groups, threshold parameters "
           f"{parameters['nmos'] * 1e3:g} and {parameters['pmos'] * 1e3:g} mV um for NMOS and PMOS")
    for device in devices:
        report(f"{device.label} is {device.name} of the extraction, {device.kind} {device.width:g} by "
               f"{device.length:g} um, threshold sigma {device.sigma:.2f} mV, in the {device.group}")
    tasks = study_tasks(chosen, groups, devices, subcircuits, loop)
    report(f"{len(tasks)} runs on {min(jobs, len(tasks))} workers: {SAMPLES} samples of "
           f"{listing(groups)} and the sensitivities, at {listing(corner.name for corner in chosen)}"
           + (f", and the loop of {SAMPLES} samples at {listing(corner.name for corner in LOOP_CORNERS)}"
              if loop else ""))
    results = run_all(tasks, jobs, root)
    monte_carlo = {(task.group, task.corner.name): result for task, result in zip(tasks, results)
                   if task.kind == "monte carlo"}
    sensitivity = {task.corner.name: result for task, result in zip(tasks, results) if task.kind == "sensitivity"}
    summary = summarise([device for device in devices if ALL in groups or device.group in groups], groups,
                        [corner.name for corner in chosen], monte_carlo, sensitivity, low, high)
    extra = {}
    if loop:
        extra["branches"] = {corner.name: branch_spread([(task.seed, result) for task, result in zip(tasks, results)
                                                          if task.kind == "branches" and task.corner == corner])
                             for corner in BRANCH_CORNERS}
        extra["loop"] = {corner.name: loop_spread([(task.seed, result) for task, result in zip(tasks, results)
                                                   if task.kind == "loop" and task.corner == corner])
                         for corner in LOOP_CORNERS}
    return devices, parameters, (low, high), summary, extra


def report_summary(summary, chosen, groups, devices):
    """Print every group's figures and outside samples, and every device's sensitivity and share."""
    for corner in chosen:
        found = summary[corner.name]
        for group in groups:
            row = found["groups"][group]
            report(f"{corner.name} {group}: sigma {row['sigma']:.2f} mV, estimate {row['estimate']:.2f} mV, "
                   f"swing {row['least']:.1f} to {row['greatest']:.1f} mV, outside {outside_text(row)}")
            for side in ("below", "above"):
                for sample in row[side]:
                    report(f"{corner.name} {group}: {side} the band, seed {sample['seed']} copy {sample['copy']}, "
                           f"swing {' and '.join(f'{value:.1f}' for value in sample['swings'])} mV")
        for device in devices:
            if device.label in found["devices"]:
                row = found["devices"][device.label]
                report(f"{corner.name} {device.label}: sensitivity "
                       f"{' and '.join(signed(value) for value in row['sensitivity'])}, share "
                       f"{' and '.join(f'{value:.2f}' for value in row['share'])} mV with the input low and high")
        if found["dominant"]:
            report(f"{corner.name}: the dominant group is the {found['dominant']}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m rampart.mismatch", description=__doc__.split("\n")[0])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="corners (default: %(default)s)")
    parser.add_argument("--groups", nargs="+", help="groups (default: all devices and every single group)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="workers (default: the cores)")
    parser.add_argument("--out", default=str(RUNS), help="run folder (default %(default)s)")
    parser.add_argument("--doc", default=str(DOCUMENT), help="document to write (default %(default)s)")
    options = parser.parse_args(arguments)
    started = time.monotonic()
    try:
        chosen = choose_corners(options.corners)
        groups = options.groups or [ALL, *[group for table in GROUPS.values() for group in table]]
        whole = options.groups is None and set(options.corners) == set(CORNERS)
        devices, parameters, (low, high), summary, extra = study(chosen, groups, options.jobs, options.out, whole)
        shown = [device for device in devices if ALL in groups or device.group in groups]
        report_summary(summary, chosen, groups, shown)
        for corner, row in extra.get("branches", {}).items():
            report(f"{corner} cascode branches: least {row['least'] * 1e9:.3f} nA in {row['branch']} of seed "
                   f"{row['seed']} copy {row['copy']}, median {row['median'] * 1e9:.3f} nA, {row['samples']} samples")
        for corner, found in extra.get("loop", {}).items():
            for figure, row in found.items():
                report(f"{corner} {figure}: {row['least']:.1f} to {row['greatest']:.1f} degrees over "
                       f"{row['samples']} samples, least at seed {row['seed']}")

        # Write the raw numbers and the document
        path = Path(options.out) / "study.json"
        path.write_text(json.dumps({
            "samples": SAMPLES, "seed": SEED, "band_mv": [low, high],
            "threshold_parameters_v_um": parameters,
            "corners": [asdict(corner) for corner in chosen], "groups": groups,
            "devices": [asdict(device) for device in devices],
            "results": summary, **extra}, indent=1) + "\n")
        report(f"wrote {path}")
        if not whole:
            report(f"only some groups or corners were run, so {options.doc} is left as it is")
        else:
            write_document(options.doc, document_block(summary, chosen, groups, shown, parameters, low, high,
                                                       extra))
            report(f"wrote the tables into {options.doc}")
    except (MismatchError, BenchError, MeasureError, SessionError, OSError) as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1
    report(f"study done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
