# Flip-flop and full adder tests
"""Checks the characteriser's flip-flop and full adder on made-up data: cells, trials, the constraint
search, the Liberty groups and the Verilog model, with no circuit simulator."""

import subprocess
import sys
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest
from support import CASES, ROOT, built, run

from rampart.bench import configuration
from rampart.characterise import liberty, verilog
from rampart.characterise.cells import cell
from rampart.characterise.liberty import LibertyError
from rampart.characterise.session import (CONSTRAINT_SLEWS, FINAL_SHARE, LOADS, SEARCH_STEPS, SLEWS, Corner,
                                          Session, SessionError, keep_greatest, steering)
from rampart.characterise.verilog import children, read_groups

TYPICAL = Corner("typ_1p20V_27C", "tt", 1.2, 27.0)
STEP = 200e-6


# Cells and arcs

def test_flipflop_has_no_combinational_arc():
    flipflop = cell("rampart_dffr_1")
    print(f"DFFR: inputs {flipflop.inputs}, storage {flipflop.storage}, arcs {flipflop.arcs()}")
    assert flipflop.arcs() == []
    assert flipflop.storage == {"data": "D", "clock": "CLK", "clear": "RST", "output": "Q"}
    assert (flipflop.function("Q"), flipflop.function("Q_N")) == ("IQ", "IQB")


def test_full_adder_arcs_and_side_states():
    adder = cell("rampart_fa_1")
    arcs = adder.arcs()
    for pin in ("S", "CO"):
        print(pin, [(arc.related, arc.sense, arc.side) for arc in arcs if arc.pin == pin])

    # A moves S in all four side states, with the sense of B ^ CI
    moves = {arc.side: arc.sense for arc in arcs if (arc.pin, arc.related) == ("S", "A")}
    assert moves == {(("B", b), ("CI", c)): "negative_unate" if b ^ c else "positive_unate"
                     for b in (0, 1) for c in (0, 1)}

    # A moves the carry only where B and CI differ, and never against it
    moves = {arc.side: arc.sense for arc in arcs if (arc.pin, arc.related) == ("CO", "A")}
    assert moves == {(("B", 0), ("CI", 1)): "positive_unate", (("B", 1), ("CI", 0)): "positive_unate"}
    assert len(arcs) == 2 * 3 * (4 + 2)


# Trials

def session(name):
    netlists = {path.stem: str(path) for path in (ROOT / "cells").glob("*.spice")}
    return Session(cell(name), TYPICAL, configuration(), netlists, STEP)


def state_before(trial):
    """Return the true inputs' values just before a trial's measured edge."""
    state = dict(trial.start)
    for pin, _, _, value in trial.events[trial.copies[0]][:-1]:
        state[pin] = value
    return state


def test_flipflop_trials_store_before_the_measured_edge():
    run = session("rampart_dffr_1")
    kinds = [trial.kind for trial in run.trials]
    print({kind: kinds.count(kind) for kind in set(kinds)})
    assert {kind: kinds.count(kind) for kind in set(kinds)} == {"clock": 8, "clear": 8, "data": 1, "chain": 2}
    for trial in run.trials:

        # Every trial starts at rest with the clock low, and makes its measured edge last, a step after the others
        assert (trial.start["RST"], trial.start["CLK"]) == (0, 0)
        events = trial.events[trial.copies[0]]
        assert all(time <= events[-1][1] - 0.9 * STEP for _, time, _, _ in events[:-1])
        before = state_before(trial)
        pin, _, _, value = events[-1]
        print(f"{trial.name} {trial.kind}: {before} then {pin} to {value}")
        if trial.kind in ("clock", "chain"):
            assert (pin, value, before["RST"], before["CLK"]) == ("CLK", 1, 0, 0)

            # A falling Q needs a 1 stored by an earlier edge
            if before["D"] == 0:
                assert [event[:1] + event[3:] for event in events if event[0] == "CLK"] == [("CLK", 1), ("CLK", 0),
                                                                                             ("CLK", 1)]
        elif trial.kind == "clear":
            assert (pin, value, before["RST"], before["D"]) == ("RST", 1, 0, 1)
            assert ("CLK", 1) in [(event[0], event[3]) for event in events[:-1]]
        else:
            assert pin == "D" and run._switching(trial, before, before) == []
    phases = sorted(state_before(trial)["CLK"] for trial in run.trials if trial.kind == "clear")
    assert phases == [0] * 4 + [1] * 4


@built("rampart_dffr_1")
def test_flipflop_deck_holds_a_stored_0():
    run = session("rampart_dffr_1")
    low, high = TYPICAL.vdd - 0.3, TYPICAL.vdd
    for circuit, copies in (("copies", run.table_copies()), ("chains", run.chain_copies())):
        lines = [line for line in run.deck(circuit).splitlines() if line.startswith(".ic")]
        print("\n".join(lines))
        assert lines == [f".ic v({prefix}_q)={low:.9g} v({prefix}_q_n)={high:.9g}" for prefix in copies]
    assert not [line for line in session("rampart_dlat_1").deck("copies").splitlines() if line.startswith(".ic")]


def test_latch_trials_are_unchanged_by_the_flipflop():
    run = session("rampart_dlat_1")
    kinds = [trial.kind for trial in run.trials]
    print({kind: kinds.count(kind) for kind in set(kinds)})
    assert {kind: kinds.count(kind) for kind in set(kinds)} == {"arc": 8, "clock": 8, "chain": 2}


@pytest.mark.parametrize("order", [(700e-9, 900e-9), (900e-9, 700e-9)])
def test_keep_greatest_in_both_orders(order):
    found = {}
    for value in order:
        keep_greatest(found, "cell_fall", 1, 2, value)
    print(f"entered {order}: kept {found['cell_fall'][1, 2]}")
    assert found["cell_fall"][1, 2] == 900e-9
    assert np.isnan(found["cell_fall"][0, 0])


def test_steering_is_a_share_of_each_side():
    print(f"steering of {FINAL_SHARE} is {steering(FINAL_SHARE)}, of {FINAL_SHARE - 1} is {steering(FINAL_SHARE - 1)}")
    assert steering(FINAL_SHARE) == pytest.approx(1.0)
    assert steering(FINAL_SHARE - 1) == pytest.approx(-1.0)
    assert steering(0.03) > 0 > steering(-0.03)


# Constraint search

POINTS = [(clock, slew) for clock in CONSTRAINT_SLEWS for slew in CONSTRAINT_SLEWS]
REACH = [4e-6, 6e-6, 6e-6, 9e-6]


def plain_race(first, second):
    """Return a race that stores the new value from each copy's first boundary up, and keeps the old one
    up to its second boundary, each all or nothing as a real race mostly is."""
    def race(offsets):
        return [(FINAL_SHARE + 0.07 if offset >= high else FINAL_SHARE - 1.08,
                 FINAL_SHARE + 0.07 if offset <= low else FINAL_SHARE - 1.08)
                for offset, high, low in zip(offsets, first, second)]
    return race


def search(race, both=True):
    owner = SimpleNamespace(cell=SimpleNamespace(name="case"), corner=SimpleNamespace(name="nokit"))
    return Session._search(owner, race, REACH, "setup and hold of D=1", POINTS, both=both)


@pytest.mark.parametrize("first", [[1.1e-6, 1.9e-6, -0.4e-6, 2.6e-6], [2.6e-6, -0.4e-6, 1.9e-6, 1.1e-6]])
def test_search_ends_within_a_halving_bracket(first):
    """A race's band, where neither the new nor the old value ends within 30%, is far narrower than the
    last bracket, here 1 ns."""
    second = [value - 1e-9 for value in first]
    least, greatest = search(plain_race(first, second))
    print(f"boundaries {first}: least working offset {least.ravel()}, greatest second {greatest.ravel()}")
    for number, (high, low) in enumerate(zip(least.ravel(), greatest.ravel())):

        # Each ends on its working side, within the bracket's width over 2 to the steps, and a bit
        width = 2 * REACH[number] / 2 ** SEARCH_STEPS
        assert first[number] <= high <= first[number] + 1.01 * width
        assert second[number] - 1.01 * width <= low <= second[number]


@pytest.mark.parametrize("band", [0.4e-6, 0.8e-6])
def test_search_across_a_wide_band(band):
    """Where a band parts the two limits, the steps are shared between their brackets, so each ends
    within a few of the last widths, on its working side."""
    first = [1.1e-6, 1.9e-6, -0.4e-6, 2.6e-6]
    second = [value - band for value in first]
    least, greatest = search(plain_race(first, second))
    print(f"band of {band * 1e6:g} us: least working offset {least.ravel()}, greatest second {greatest.ravel()}")
    for number, (high, low) in enumerate(zip(least.ravel(), greatest.ravel())):
        width = 2 * REACH[number] / 2 ** SEARCH_STEPS
        assert first[number] <= high <= first[number] + 4 * width
        assert second[number] - 4 * width <= low <= second[number]


def test_search_with_no_bracket_fails():
    first = [1e-6, 1e-6, REACH[2] * 1.01, 1e-6]
    print(f"the third copy's boundary lies 1% past its reach of {REACH[2]}")
    with pytest.raises(SessionError, match="no bracket"):
        search(plain_race(first, first))
    print("a second score that works at the high end too, its boundary 1% past the reach")
    with pytest.raises(SessionError, match="no bracket"):
        search(plain_race([1e-6] * 4, [distance * 1.01 for distance in REACH]))
    print("both boundaries just inside the reach")
    search(plain_race([distance * 0.99 for distance in REACH], [-distance * 0.99 for distance in REACH]))


# Liberty

def table(value):
    return np.full((len(SLEWS), len(LOADS)), value)


def constraint(value):
    return np.array([[value, value * 1.1], [value * 1.2, value * 1.3]])


def measured_flipflop(**changes):
    """Return a complete made-up measurement of DFFR, each constraint table of its own value."""
    tables, energies = {}, {}
    for rail in ("Q", "Q_N"):
        tables[(rail, "CLK", (), "clock")] = {"cell_rise": table(900e-9), "rise_transition": table(2e-6),
                                              "cell_fall": table(500e-9), "fall_transition": table(0.8e-6)}
        energies[(rail, "CLK", (), "clock")] = {"rise": table(-1e-15), "fall": table(-1e-15)}
    tables[("Q", "RST", (), "clear")] = {"cell_fall": table(760e-9), "fall_transition": table(1e-6)}
    tables[("Q_N", "RST", (), "clear")] = {"cell_rise": table(1220e-9), "rise_transition": table(2.2e-6)}
    energies[("Q", "RST", (), "clear")] = {"fall": table(-2e-15)}
    energies[("Q_N", "RST", (), "clear")] = {"rise": table(-2e-15)}
    measured = {"tables": tables, "energies": energies,
                "leakage": {(("CLK", 0), ("D", 1), ("RST", 0)): 36e-9},
                "capacitance": {rail: 2e-15 for rail in ("D", "D_N", "CLK", "CLK_N", "RST", "RST_N")},
                "constraints": {("setup", 1): constraint(1.2e-6), ("setup", 0): constraint(1.1e-6),
                                ("hold", 1): constraint(-1.0e-6), ("hold", 0): constraint(-0.9e-6),
                                ("recovery", 0): constraint(1.3e-6), ("removal", 0): constraint(-1.4e-6)}}
    measured.update(changes)
    return measured


def library_groups(tmp_path, measured):
    corner = Corner("typ_1p20V_27C", "tt", 1.2, 27)
    text = liberty.library_text(corner, [liberty.cell_text(cell("rampart_dffr_1"), measured, 1143.072)], [],
                                "build/extracted")
    path = tmp_path / "rampart_typ_1p20V_27C.lib"
    path.write_text(text)
    return path, next(group for group in children(read_groups(text), "cell") if group[1] == "rampart_dffr_1")


def first_entry(timing, kind):
    found = children(timing, kind)
    return float(found[0][2]["values"][0][0].split(",")[0]) * 1e-9 if found else None


def timings(group, pin):
    found = next(child for child in children(group, "pin") if child[1] == pin)
    return [(child[2]["related_pin"], child[2]["timing_type"], child[2].get("timing_sense"), child)
            for child in children(found, "timing")]


def test_flipflop_groups_name_both_rails(tmp_path):
    _, group = library_groups(tmp_path, measured_flipflop())
    groups = {child[1]: child[2] for child in children(group, "ff")}
    print(groups)
    assert groups["IQ, IQN"] == {"next_state": "D & !D_N", "clocked_on": "CLK & !CLK_N", "clear": "RST & !RST_N"}
    assert groups["IQB, IQBN"] == {"next_state": "D_N & !D", "clocked_on": "CLK & !CLK_N",
                                   "preset": "RST & !RST_N"}


def test_flipflop_constraints_by_the_edge_of_each_rail(tmp_path):
    _, group = library_groups(tmp_path, measured_flipflop())
    found = {(pin, related, kind): (first_entry(timing, "rise_constraint"), first_entry(timing, "fall_constraint"))
             for pin in ("D", "D_N", "RST", "RST_N") for related, kind, _, timing in timings(group, pin)}
    for key, value in sorted(found.items()):
        print(key, value)

    # A rail's rise is the true pin's rise, or its fall for the complement
    assert found["D", "CLK", "setup_rising"] == pytest.approx((1.2e-6, 1.1e-6))
    assert found["D_N", "CLK", "setup_rising"] == pytest.approx((1.1e-6, 1.2e-6))
    assert found["D", "CLK_N", "hold_falling"] == pytest.approx((-1.0e-6, -0.9e-6))
    assert found["D_N", "CLK", "hold_rising"] == pytest.approx((-0.9e-6, -1.0e-6))

    # The clear lets go as RST falls and RST_N rises
    assert found["RST", "CLK", "recovery_rising"] == pytest.approx((None, 1.3e-6))
    assert found["RST", "CLK_N", "removal_falling"] == pytest.approx((None, -1.4e-6))
    assert found["RST_N", "CLK", "removal_rising"] == pytest.approx((-1.4e-6, None))
    assert len(found) == 16


def test_flipflop_output_arcs(tmp_path):
    _, group = library_groups(tmp_path, measured_flipflop())
    for pin, clear_kind, clear_sense, edge in (("Q", "clear", "negative_unate", "fall"),
                                               ("Q_N", "preset", "positive_unate", "rise")):
        found = {(related, kind, sense): [child[0] for child in timing[3]]
                 for related, kind, sense, timing in timings(group, pin)}
        print(pin, found)
        assert found[("CLK", "rising_edge", None)] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
        assert ("CLK_N", "falling_edge", None) in found
        assert found[("RST", clear_kind, clear_sense)] == [f"cell_{edge}", f"{edge}_transition"]
        opposite = "positive_unate" if clear_sense == "negative_unate" else "negative_unate"
        assert ("RST_N", clear_kind, opposite) in found
        assert not any(kind == "combinational" for _, kind, _ in found)


@pytest.mark.parametrize("change, says", [
    ({"constraints": {}}, "no setup of D rising"),
    ("recovery", "no recovery of RST falling"),
    ("clear energy", "no fall energy of RST to Q"),
    ("clear table", "no cell_fall of RST to Q"),
])
def test_flipflop_liberty_with_a_missing_measurement_fails(change, says):
    measured = measured_flipflop()
    if change == "recovery":
        del measured["constraints"][("recovery", 0)]
    elif change == "clear energy":
        measured["energies"][("Q", "RST", (), "clear")] = {"rise": table(-2e-15)}
    elif change == "clear table":
        del measured["tables"][("Q", "RST", (), "clear")]["cell_fall"]
    else:
        measured.update(change)
    print(f"writing DFFR without {change}")
    with pytest.raises(LibertyError, match=says):
        liberty.cell_text(cell("rampart_dffr_1"), measured, 1143.072)


def test_latch_hold_tables_by_the_edge_of_the_data(tmp_path):
    """The latch's hold of D rising is the race in which D rises after the closing edge."""
    measured = {"constraints": {("setup", 1): constraint(0.7e-6), ("setup", 0): constraint(0.8e-6),
                                ("hold", 1): constraint(-0.4e-6), ("hold", 0): constraint(-0.3e-6)}}
    lines = "\n".join(liberty.constraint_groups(cell("rampart_dlat_1"), "D", measured))
    print(lines[:900])
    hold = lines[lines.index("hold_falling"):]
    assert hold.index("rise_constraint") < hold.index('"-400') < hold.index("fall_constraint") < hold.index('"-300')


def test_max_capacitance_of_an_arc_with_one_edge():
    row = np.linspace(1e-6, SLEWS[-1] * 1.01, len(LOADS))
    clear = {"fall_transition": np.tile(row, (len(SLEWS), 1))}
    found = liberty.max_capacitance([clear], "Q", "case", [("fall",)])
    print(f"a clear arc's fall transition reaching 101% of the greatest slew: {found * 1e15:.3f} fF")
    assert LOADS[-2] < found < LOADS[-1]
    with pytest.raises(LibertyError, match="missing or garbled"):
        liberty.max_capacitance([clear], "Q", "case", [("rise",)])


# Verilog

def test_flipflop_specify(tmp_path):
    path, _ = library_groups(tmp_path, measured_flipflop())
    text = verilog.verilog_text(path)
    print(text)
    assert "(CLK => Q) = (900.0, 500.0);" in text
    assert "(RST => Q) = 760.0;" in text and "(RST_N => Q_N) = 1220.0;" in text
    assert "$setuphold(posedge CLK, D, 1200.0, -1000.0);" in text
    assert "$setuphold(negedge CLK_N, D_N, 1100.0, -900.0);" in text
    assert "$recrem(negedge RST, posedge CLK, 1300.0, -1400.0);" in text
    assert "$recrem(posedge RST_N, negedge CLK_N, 1300.0, -1400.0);" in text


def measured_plain(name):
    """Return a complete made-up measurement of a combinational cell or the latch."""
    found = cell(name)
    keys = {(arc.pin, arc.related, arc.side, "arc") for arc in found.arcs()}
    if found.latch:
        keys |= {(rail, "CLK", (), "clock") for rail in ("Q", "Q_N")}
    both = {"cell_rise": table(900e-9), "rise_transition": table(2e-6), "cell_fall": table(500e-9),
            "fall_transition": table(0.8e-6)}
    rails = [rail for pin in found.inputs for rail in (pin, f"{pin}_N")]
    measured = {"tables": dict.fromkeys(keys, both),
                "energies": dict.fromkeys(keys, {"rise": table(-1e-15), "fall": table(-1e-15)}),
                "leakage": {tuple((pin, 0) for pin in found.inputs): 10e-9},
                "capacitance": dict.fromkeys(rails, 2e-15)}
    if found.latch:
        measured["constraints"] = {(kind, edge): constraint(0.5e-6) for kind in ("setup", "hold") for edge in (0, 1)}
    return measured


def test_models_go_x_on_a_broken_pair(tmp_path):
    """Runs the bench tests/cases/pairs_bench.v on the models of DFFR, DLAT and FA from made-up Liberty."""
    corner = Corner("typ_1p20V_27C", "tt", 1.2, 27)
    cells = [liberty.cell_text(cell("rampart_dffr_1"), measured_flipflop(), 1143.072)]
    cells += [liberty.cell_text(cell(name), measured_plain(name), 400.0) for name in ("rampart_dlat_1", "rampart_fa_1")]
    path = tmp_path / "cells.lib"
    path.write_text(liberty.library_text(corner, cells, [], "build/extracted"))
    (tmp_path / "rampart.v").write_text(verilog.verilog_text(path))
    bench = CASES / "pairs_bench.v"
    print(f"iverilog on {bench}")
    compiled = subprocess.run(["iverilog", "-o", tmp_path / "bench", tmp_path / "rampart.v", bench],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run(["vvp", "-n", tmp_path / "bench"], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line.startswith("check ")]
    assert len(lines) == 17, "the bench printed too few checks"
    assert all(line.endswith(" ok") for line in lines), [line for line in lines if not line.endswith(" ok")]


# Command line

@pytest.mark.parametrize("case, says", [
    ("cell", "not a cell of the library with a function: rampart_nokit_1"),
    ("netlist", "no netlist of rampart_dlat_1"),
    ("lef", "has no MACRO rampart_dlat_1"),
    ("configuration", "configuration not found"),
])
def test_characteriser_with_bad_input_fails(tmp_path, case, says):
    """Each fails before any view is written; a missing netlist fails in its session."""
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for name in ("rampart_bias", "rampart_buf_1"):
        (netlists / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
    lef = tmp_path / "cells.lef"
    lef.write_text("".join(f"MACRO {name}\n  SIZE 20.16 BY 12.6 ;\nEND {name}\n" for name in
                           tomllib.loads((ROOT / "signoff" / "rampart.toml").read_text())["library"]["cells"]
                           if name != "rampart_dlat_1"))
    arguments = {"cell": ["--cells", "rampart_nokit_1"],
                 "netlist": ["--cells", "rampart_dlat_1", "--lef", str(ROOT / "build" / "lef" / "rampart.lef")],
                 "lef": ["--cells", "rampart_dlat_1", "--lef", str(lef)],
                 "configuration": ["--configuration", str(tmp_path / "absent.toml")]}[case]
    result = run([sys.executable, "-m", "rampart.characterise", "--corners", "typ_1p20V_27C", "--jobs", "1",
                  "--netlists", netlists, "--work", tmp_path / "work", "--out", tmp_path / "out", *arguments])
    assert result.returncode == 1
    assert says in result.stderr
    assert not (tmp_path / "out").exists()
