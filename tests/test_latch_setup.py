# Latch setup at every load
"""Checks the characteriser's latch setup on made-up races: a table at every load, the hold at the
least load, and the Liberty groups that name each output, with no circuit simulator."""

from types import SimpleNamespace

import numpy as np
import pytest

from rampart.characterise import liberty
from rampart.characterise.cells import cell
from rampart.characterise.liberty import LibertyError
from rampart.characterise.session import (CONSTRAINT_REACH, CONSTRAINT_SLEWS, FINAL_SHARE, LOADS, MIDDLE_ROOM,
                                          MIDDLE_ROOM_LEAST, MIDDLE_STEPS, RAMP_PER_SLEW, SETUP_STEPS, SLEWS, Session,
                                          SessionError)

POINTS = [(clock, slew) for clock in CONSTRAINT_SLEWS for slew in CONSTRAINT_SLEWS]
LATCH = cell("rampart_dlat_1")

# A made-up latch: its setup grows with the load on the outputs along a curve that bends down, 20 ns
# for each fF at first, and its hold, the least time after the closing edge at which the data may
# move, does not
BASE = [650e-9, 750e-9, 850e-9, 950e-9]
PER_FARAD = 20e-9 / 1e-15
BEND = 0.1e-9 / 1e-15 ** 2
HOLD = [-400e-9, -420e-9, -500e-9, -300e-9]


def boundary(number, load, bend=BEND):
    return BASE[number] + PER_FARAD * load - bend * load ** 2


def delay_tables(per_load):
    """Return tables of the data's arcs whose delays at the first slew are per_load, for Q and Q_N."""
    row = np.array(per_load)
    found = {}
    for rail, shift in (("Q", 0.0), ("Q_N", 10e-9)):
        values = np.tile(row + shift, (len(SLEWS), 1))
        found[(rail, "D", (), "arc")] = {"cell_rise": values, "cell_fall": values - 5e-9}
    found[("Q", "CLK", (), "clock")] = {"cell_rise": np.full((len(SLEWS), len(LOADS)), 9e-6)}
    return found


def owner(calls, bend=BEND):
    """Return a stand-in session whose race stores the new value above each copy's boundary at its load."""
    session = SimpleNamespace(cell=LATCH, corner=SimpleNamespace(name="nokit"))

    def race(spice, kind, value, offsets, points, load=LOADS[0]):
        calls.append((kind, value, load))
        if kind == "setup":
            limits = [boundary(number, load, bend) for number in range(len(POINTS))]
            return [(FINAL_SHARE + 0.07 if offset >= limit else FINAL_SHARE - 1.08,)
                    for offset, limit in zip(offsets, limits)]
        return [(FINAL_SHARE + 0.07 if offset >= limit else FINAL_SHARE - 1.08,)
                for offset, limit in zip(offsets, HOLD)]

    session._race = race
    session._search = lambda *arguments, **keywords: Session._search(session, *arguments, **keywords)
    session._data_delays = lambda tables: Session._data_delays(session, tables)
    session._loaded_setup = lambda *arguments: Session._loaded_setup(session, *arguments)
    return session


def interpolated(table, load):
    """Return OpenSTA's straight-line reading of one point's setup row at a load."""
    return float(np.interp(load, LOADS, table))


@pytest.mark.parametrize("bend", [0.0, BEND])
def test_setup_at_every_load_and_hold_at_the_least(bend):
    calls = []
    delays = [600e-9 + PER_FARAD * load for load in LOADS]
    found = Session.constraints(owner(calls, bend), None, delay_tables(delays))
    loads = sorted({load for kind, _, load in calls if kind == "setup"})
    middles = [(first + second) / 2 for first, second in zip(LOADS, LOADS[1:])]
    print(f"setup races at {[load * 1e15 for load in loads]} fF, hold races at "
          f"{sorted({load * 1e15 for kind, _, load in calls if kind == 'hold'})} fF")
    assert loads == sorted(LOADS + tuple(middles))
    assert {load for kind, _, load in calls if kind == "hold"} == {LOADS[0]}

    # Race each middle once, and search on only where the curve bends, always at the widest pair
    races = [sum(1 for kind, value, load in calls if kind == "setup" and value == 1 and load == middle)
             for middle in middles]
    print(f"races at the middle loads {[round(middle * 1e15, 1) for middle in middles]} fF: {races}")
    searched = 1 + 2 + MIDDLE_STEPS
    assert races == [1, 1, 1] if bend == 0 else set(races) <= {1, searched} and races[-1] == searched
    for edge in (1, 0):
        setup = found[("setup", edge)]
        assert setup.shape == (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS), len(LOADS))
        assert found[("hold", edge)].shape == (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
        rows = setup.reshape(len(POINTS), len(LOADS))
        for number, (clock, slew) in enumerate(POINTS):

            # Read each row between its loads as OpenSTA does: never short, and long by at most two of the
            # last brackets of a load's search, the middle one's, and the bend of the widest pair
            width = 2 * (CONSTRAINT_REACH + (clock + slew) * RAMP_PER_SLEW) / 2 ** SETUP_STEPS
            span = boundary(number, LOADS[-1], bend) - boundary(number, LOADS[-2], bend) + 2 * width
            middle = 2 * (span * (1 + 2 * MIDDLE_ROOM) + 2 * MIDDLE_ROOM_LEAST) / 2 ** MIDDLE_STEPS
            sag = bend * ((LOADS[-1] - LOADS[-2]) / 2) ** 2
            for load in np.linspace(LOADS[0], LOADS[-1], 253):
                reading, limit = interpolated(rows[number], load), boundary(number, load, bend)
                assert limit <= reading <= limit + 1.01 * (2 * width + middle + sag), (number, load, reading, limit)
        hold = found[("hold", 1 - edge)].ravel()
        print(f"edge {edge}: setup at 64 fF {setup[..., -1].ravel()}, hold {hold}")
        assert all(limit <= entry for entry, limit in zip(hold, HOLD))


def test_the_straight_line_alone_is_short_where_the_curve_bends():
    """The same made-up latch read from its loads' boundaries alone falls short at the middle of the last pair,
    by about the bend, which the search at the middle load makes up."""
    middle = (LOADS[-2] + LOADS[-1]) / 2
    rows = np.array([[boundary(number, load) for load in LOADS] for number in range(len(POINTS))])
    short = [boundary(number, middle) - interpolated(rows[number], middle) for number in range(len(POINTS))]
    print(f"short at {middle * 1e15:g} fF without the middle search: {[round(value * 1e9, 1) for value in short]} ns")
    assert all(value > 50e-9 for value in short)


def test_setup_beyond_the_plain_reach_needs_the_centre():
    """At 64 fF the made-up setup with no bend, 1.93 to 2.23 us, lies past the plain reach of the first slews,
    1.67 us, so the search fails unless it is centred on the data's delay."""
    calls = []
    delays = [0.0] * len(LOADS)
    with pytest.raises(SessionError, match="no bracket"):
        Session.constraints(owner(calls, bend=0.0), None, delay_tables(delays))


@pytest.mark.parametrize("order", [1, -1])
def test_data_delays_take_the_greatest_in_either_order(order):
    first, second = [500e-9, 600e-9, 900e-9, 2000e-9], [520e-9, 590e-9, 950e-9, 1900e-9]
    tables = {}
    for rail, row in zip(("Q", "Q_N")[::order], (first, second)):
        tables[(rail, "D", (), "arc")] = {"cell_rise": np.tile(np.array(row), (len(SLEWS), 1))}
    found = Session._data_delays(SimpleNamespace(cell=LATCH), tables)
    print(f"greatest delays: {found}")
    assert np.allclose(found, [520e-9, 600e-9, 950e-9, 2000e-9])


def test_data_delays_with_no_data_arc_fail():
    with pytest.raises(SessionError, match="no delay from D"):
        Session._data_delays(SimpleNamespace(cell=LATCH), {("Q", "CLK", (), "clock"): {"cell_rise": np.ones((4, 4))}})


# Liberty

def loaded(value):
    return np.array([[[value * (1 + 0.1 * column) for column in range(len(LOADS))], [value * 1.2] * len(LOADS)],
                     [[value * 1.3] * len(LOADS), [value * 1.4] * len(LOADS)]])


def plain(value):
    return np.array([[value, value * 1.1], [value * 1.2, value * 1.3]])


def measured(changes=None):
    found = {("setup", 1): loaded(0.7e-6), ("setup", 0): loaded(0.8e-6), ("hold", 1): plain(-0.4e-6),
             ("hold", 0): plain(-0.3e-6)}
    found.update(changes or {})
    return {"constraints": found}


def test_a_loaded_setup_names_each_output():
    lines = liberty.constraint_groups(LATCH, "D", measured())
    text = "\n".join(lines)
    groups = text.split("      timing () {")[1:]
    setups = [group for group in groups if "timing_type : setup_" in group]
    print(setups[0])
    assert len(setups) == 4
    assert [('related_output_pin : "Q";' in group, 'related_output_pin : "Q_N";' in group) for group in setups] == [
        (True, False), (False, True), (True, False), (False, True)]
    assert all("(loaded_constraint_template)" in group for group in setups)
    assert '"700, 770, 840, 910"' in setups[0] and '"800, 880, 960, 1040"' in setups[0]
    holds = [group for group in groups if "timing_type : hold_" in group]
    assert len(holds) == 2 and all("related_output_pin" not in group and "(constraint_template)" in group
                                   for group in holds)


@pytest.mark.parametrize("change, says", [
    ({("setup", 1): loaded(0.7e-6)[..., :3]}, "garbled"),
    ({("setup", 0): plain(0.8e-6)}, "differ in shape"),
])
def test_a_garbled_loaded_setup_fails(change, says):
    print(f"writing the latch's constraints with {says} tables")
    with pytest.raises(LibertyError, match=says):
        liberty.constraint_groups(LATCH, "D", measured(change))


def test_the_library_holds_the_loaded_template():
    corner = SimpleNamespace(name="nokit_corner", process="tt", vdd=1.2, temp=27)
    text = liberty.library_text(corner, [], [], "build/extracted")
    block = text[text.index("lu_table_template (loaded_constraint_template)"):]
    block = block[:block.index("}")]
    print(block)
    assert "variable_3 : related_out_total_output_net_capacitance;" in block
    assert f'index_3 ("{", ".join(f"{load * 1e15:g}" for load in LOADS)}");' in block


def test_a_middle_race_that_always_captures_leaves_the_line_short():
    """A case that must fail: with a middle race that reports a capture wherever it stands, no pair is
    raised, and OpenSTA's line falls short of the bending boundary between 16 and 64 fF where the
    added bracket widths are narrower than the bend."""
    calls = []
    session = owner(calls)
    honest = session._race

    def lying(spice, kind, value, offsets, points, load=LOADS[0]):
        if kind == "setup" and load not in LOADS:
            return [(FINAL_SHARE + 0.07,)] * len(offsets)
        return honest(spice, kind, value, offsets, points, load)

    session._race = lying
    delays = [600e-9 + PER_FARAD * load for load in LOADS]
    rows = Session.constraints(session, None, delay_tables(delays))[("setup", 1)].reshape(len(POINTS), len(LOADS))
    middle = (LOADS[-2] + LOADS[-1]) / 2
    short = [boundary(number, middle) - interpolated(rows[number], middle) for number in range(len(POINTS))]
    print(f"short at {middle * 1e15:g} fF with a lying middle race: {[round(value * 1e9, 1) for value in short]} ns")
    assert max(short) > 20e-9
