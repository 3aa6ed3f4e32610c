# Latch capture races
"""Races the extracted latch at tt, 27 C with 64 fF on Q and Q_N, at the setup that OpenSTA reads from
the committed Liberty, where it must capture, and from a copy whose setup tables give the 1 fF entry
at every load, as the tables did before they had a load index, where it must not."""

import re

import pytest
from support import ROOT

from rampart import bench, capture
from rampart.characterise.session import LOADS, Ngspice, spice_init
from rampart.functions import LATCHES

CORNER = "typ_1p20V_27C"
LIBRARY = ROOT / "lib" / f"rampart_{CORNER}.lib"
LATCH = LATCHES["rampart_dlat_1"]


def light_copy(text):
    """Return a Liberty text whose loaded setup tables repeat each row's first entry, the 1 fF one."""
    def flatten(match):
        return re.sub(r'"([^",]+)(?:, [^",]+)*"', lambda row: '"' + ", ".join([row.group(1)] * len(LOADS)) + '"',
                      match.group(0))
    return re.sub(r"_constraint \(loaded_constraint_template\) \{.*?\);", flatten, text, flags=re.S)


@pytest.fixture(scope="module")
def races(tmp_path_factory):
    """Return a function that races the four copies once, with data rising, at the setup of a Liberty file."""
    folder = tmp_path_factory.mktemp("capture")
    for cell in ("rampart_bias", "rampart_dlat_1"):
        path = ROOT / "build" / "islands" / f"{cell}.spice"
        assert path.is_file(), f"no extracted netlist {path}: run make first"
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        patch.setenv("SPICE_USERINIT_DIR", "")
        patch.setenv("PDK", "ihp-sg13g2")
        context = bench.alone_context(CORNER, ["rampart_dlat_1"], folder)
        library = bench.configuration()
        cell = next(found for found in bench.logic_cells(bench.netlist_cells(context)) if found.name in LATCHES)
        loads = {"Q": LOADS[-1], "Q_N": LOADS[-1]}

        def race(liberty, name):
            promised = capture.promised_setups(cell.name, LATCH, liberty, loads, folder / name)
            run = capture.Race(cell, LATCH, library, context, loads, 1, 200e-6)
            (folder / f"{name}.sp").write_text(run.deck())
            spice_init(folder)
            spice = Ngspice(folder / f"{name}.sp", folder)
            try:
                spice.run(["set wr_singlescale", "set wr_vecnames"])
                outcome = run.run(spice, promised[1])
            finally:
                spice.close()
            print(f"{name}: promised {[round(value * 1e9, 1) for value in promised[1]]} ns, captured {outcome}")
            return promised[1], outcome

        yield race


def test_the_committed_setup_captures_at_max_capacitance(races):
    _, outcome = races(LIBRARY, "committed")
    assert all(outcome)


def test_a_light_load_setup_does_not_capture_at_max_capacitance(races, tmp_path):
    """A case that must fail: the setup of 1 fF read at 64 fF, as OpenSTA read the tables of c2670af."""
    copy = tmp_path / LIBRARY.name
    copy.write_text(light_copy(LIBRARY.read_text()))
    promised, outcome = races(copy, "light")
    assert max(promised) < 1.1e-6
    assert not any(outcome)
