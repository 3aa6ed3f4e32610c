# Mismatch study
"""Holds the mismatch study's groups, device matching, counts, picks and failures to hand cases, and the
linear estimate of the loads to their Monte Carlo sigma on the extracted cells."""

import os
import stat

import pytest
from support import CASES, ROOT

from rampart import mismatch
from rampart.bench import BIAS_CELL, BUFFER_CELL, Subcircuit, configuration, read_subcircuits
from rampart.layout.schematic import Transistor, read_devices

TYPICAL = "typ_1p20V_27C"


@pytest.fixture
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def netlists_present():
    """Fail, never skip, where make extracted has not written the two netlists."""
    for cell in (BIAS_CELL, BUFFER_CELL):
        path = ROOT / mismatch.NETLISTS / f"{cell}.spice"
        assert path.is_file(), f"no netlist {path}: run make extracted"


# Groups

def test_every_schematic_device_is_in_one_group():
    for cell in (BIAS_CELL, BUFFER_CELL):
        devices = read_devices(cell, ROOT / "cells")
        for name in devices:
            found = [group for group, members in mismatch.GROUPS[cell].items() if name in members]
            print(f"groups: {cell} {name} is in {', '.join(found) or 'no group'}")
            assert len(found) == 1
    mismatch.check_groups({cell: read_devices(cell, ROOT / "cells") for cell in (BIAS_CELL, BUFFER_CELL)})


def test_a_new_device_in_no_group_fails():
    schematics = {cell: dict(read_devices(cell, ROOT / "cells")) for cell in (BIAS_CELL, BUFFER_CELL)}
    schematics[BIAS_CELL]["XM99"] = Transistor("XM99", "nmos", ("VBP", "VBN", "VSS", "VSS"), 1.0, 2.0)
    print("groups: adding XM99 to the bias block's schematic, in no group")
    with pytest.raises(mismatch.MismatchError, match="rampart_bias XM99 is in 0 groups"):
        mismatch.check_groups(schematics)


def test_a_group_naming_a_device_that_is_gone_fails():
    schematics = {cell: dict(read_devices(cell, ROOT / "cells")) for cell in (BIAS_CELL, BUFFER_CELL)}
    groups = {cell: dict(table) for cell, table in mismatch.GROUPS.items()}
    groups[BUFFER_CELL]["loads"] = ("XM4", "XM5", "XM6")
    print("groups: naming XM6 among BUF's loads")
    with pytest.raises(mismatch.MismatchError, match="group loads names XM6"):
        mismatch.check_groups(schematics, groups)


# Device matching

def test_an_extracted_device_that_matches_no_schematic_device_fails():
    path = CASES / "rampart_buf_1_body.spice"
    subcircuit = read_subcircuits(path.read_text(), path)[BUFFER_CELL]
    print(f"matching {path.name}, whose X3 has its body on VDD")
    with pytest.raises(mismatch.MismatchError, match="extracted device X3 of rampart_buf_1 .* matches no device"):
        mismatch.match_devices(subcircuit, read_devices(BUFFER_CELL, ROOT / "cells"))


def twins(groups):
    """Return a cell of two extracted devices on the same nets, its two alike schematic devices, and groups."""
    lines = [".subckt twins A B G VSS",
             "X0 A G B VSS sg13_hv_nmos w=1u l=2u",
             "X1 B G A VSS sg13_hv_nmos w=1u l=2u", ".ends"]
    schematic = {name: Transistor(name, "nmos", nets, 1.0, 2.0)
                 for name, nets in (("XM1", ("A", "G", "B", "VSS")), ("XM2", ("B", "G", "A", "VSS")))}
    return Subcircuit("twins", ["A", "B", "G", "VSS"], lines), schematic, {"twins": groups}


def test_interchangeable_devices_match_either_way():
    subcircuit, schematic, groups = twins({"pair": ("XM1", "XM2")})
    found = mismatch.match_devices(subcircuit, schematic, groups)
    print(f"matching two alike devices of one group: {found}")
    assert sorted(found.values()) == ["XM1", "XM2"]


def test_alike_devices_in_different_groups_fail():
    subcircuit, schematic, groups = twins({"one": ("XM1",), "other": ("XM2",)})
    print("matching two alike devices of two groups")
    with pytest.raises(mismatch.MismatchError, match="different groups, so its group is ambiguous"):
        mismatch.match_devices(subcircuit, schematic, groups)


def copies(groups):
    """Return two copies of a tail and a pair device whose inner nets the extraction names by position."""
    lines = [".subckt copies REP VBN VDD VSS",
             "X0 net_8_42 VBN VSS VSS sg13_hv_nmos w=1u l=2u",
             "X1 REP VDD net_8_42 VSS sg13_hv_nmos w=1u l=1u",
             "X2 net_17_52 VBN VSS VSS sg13_hv_nmos w=1u l=2u",
             "X3 REP VDD net_17_52 VSS sg13_hv_nmos w=1u l=1u", ".ends"]
    schematic = {name: Transistor(name, "nmos", nets, width, length) for name, nets, width, length in (
        ("XM1", ("RT1", "VBN", "VSS", "VSS"), 1.0, 2.0), ("XM2", ("REP", "VDD", "RT1", "VSS"), 1.0, 1.0),
        ("XM3", ("RT2", "VBN", "VSS", "VSS"), 1.0, 2.0), ("XM4", ("REP", "VDD", "RT2", "VSS"), 1.0, 1.0))}
    return Subcircuit("copies", ["REP", "VBN", "VDD", "VSS"], lines), schematic, {"copies": groups}


def test_nets_named_by_position_match_within_a_group():
    subcircuit, schematic, groups = copies({"replica": ("XM1", "XM2", "XM3", "XM4")})
    found = mismatch.match_devices(subcircuit, schematic, groups)
    print(f"matching two copies whose tail nodes the extraction names by position: {found}")
    assert sorted(found) == ["X0", "X1", "X2", "X3"]
    assert {found["X0"], found["X2"]} == {"XM1", "XM3"} and {found["X1"], found["X3"]} == {"XM2", "XM4"}


def test_nets_named_by_position_across_groups_fail():
    subcircuit, schematic, groups = copies({"first": ("XM1", "XM2"), "second": ("XM3", "XM4")})
    print("matching two copies in two groups whose tail nodes the extraction names by position")
    with pytest.raises(mismatch.MismatchError, match="different groups, so its group is ambiguous"):
        mismatch.match_devices(subcircuit, schematic, groups)


# Sigmas and shifts

def test_threshold_sigma_over_the_root_of_the_area():
    found = mismatch.threshold_sigma("pmos", 0.3, 4.0, 1, {"pmos": 0.0045})
    print(f"sigma of a 0.3 by 4 um PMOS at 4.5 mV um: {found:.3f} mV")
    assert found == pytest.approx(4.5 / 1.2 ** 0.5)


def test_a_kit_without_its_mismatch_file_fails(tmp_path):
    print(f"reading the threshold parameters under {tmp_path}")
    with pytest.raises(mismatch.MismatchError, match="kit mismatch parameters not found"):
        mismatch.kit_sigmas(tmp_path)


@pytest.mark.parametrize("kind, sign, expected", [("nmos", 1, -2e-3), ("nmos", -1, 2e-3),
                                                  ("pmos", 1, 2e-3), ("pmos", -1, -2e-3)])
def test_a_raised_threshold_lowers_an_nmos_gate_and_raises_a_pmos_gate(kind, sign, expected):
    device = mismatch.Device("cell", "X0", "XM1", "group", kind, 1.0, 1.0, 2.0)
    found = mismatch.gate_shift(device, sign)
    print(f"gate shift of an {kind} for a threshold moved by {sign:+d} sigma: {found * 1e3:+.1f} mV")
    assert found == pytest.approx(expected)


# Counts and picks

@pytest.mark.parametrize("sigmas", [{"loads": 6.8, "amplifier": 53.4}, {"amplifier": 53.4, "loads": 6.8}])
def test_the_dominant_group_has_the_larger_sigma(sigmas):
    found = mismatch.dominant(sigmas)
    print(f"dominant of {sigmas}: {found}")
    assert found == "amplifier"


def test_one_sample_below_and_one_above_are_both_outside(in_root):
    low, high = mismatch.band()
    swings = [[low - 10, (low + high) / 2, high + 10]] * 2
    found = mismatch.spread(swings, low, high)
    print(f"band {low:g} to {high:g} mV, samples {swings[0]}: {found['outside']} outside, "
          f"{len(found['below'])} below, {len(found['above'])} above")
    assert found["outside"] == 2
    assert [sample["copy"] for sample in found["below"]] == [0]
    assert [sample["copy"] for sample in found["above"]] == [2]
    assert found["least"] == low - 10 and found["greatest"] == high + 10


def test_a_missing_sample_in_one_state_fails():
    print("taking the spread of 30 samples in one state and 29 in the other")
    with pytest.raises(mismatch.MismatchError, match="ragged or too few"):
        mismatch.spread([[300.0] * 30, [300.0] * 29], 270, 330)


@pytest.mark.parametrize("samples", [
    [(1, {"margin_empty_deg": 61.0, "margin_full_deg": 87.0}), (2, {"margin_empty_deg": 44.9, "margin_full_deg": 86.0})],
    [(2, {"margin_empty_deg": 44.9, "margin_full_deg": 86.0}), (1, {"margin_empty_deg": 61.0, "margin_full_deg": 87.0})]])
def test_the_loop_spread_names_the_least_sample(samples):
    found = mismatch.loop_spread(samples)
    print(f"loop spread of {samples}: {found}")
    assert found["margin_empty_deg"]["least"] == 44.9 and found["margin_empty_deg"]["seed"] == 2
    assert found["margin_empty_deg"]["greatest"] == 61.0
    assert found["margin_full_deg"]["least"] == 86.0 and found["margin_full_deg"]["seed"] == 2


@pytest.mark.parametrize("samples", [
    [(1, [("c0_xm13", 4.9e-9), ("c0_xm14", 5.0e-9)]), (2, [("c7_xm13", 5.1e-9), ("c7_xm14", 0.2e-9)])],
    [(2, [("c7_xm13", 5.1e-9), ("c7_xm14", 0.2e-9)]), (1, [("c0_xm13", 4.9e-9), ("c0_xm14", 5.0e-9)])]])
def test_the_branch_spread_names_the_least_branch(samples):
    found = mismatch.branch_spread(samples)
    print(f"branch spread of {samples}: {found}")
    assert found["least"] == 0.2e-9 and (found["seed"], found["copy"], found["branch"]) == (2, "c7", "XM14")
    assert found["samples"] == 2 and found["median"] == pytest.approx(4.95e-9)


def test_no_branch_current_fails():
    print("taking the spread of no cascode branch current")
    with pytest.raises(mismatch.MismatchError, match="no cascode branch current"):
        mismatch.branch_spread([(1, [])])


def test_a_sensed_drain_goes_through_its_own_source():
    lines = [".subckt block A B VDD", "X0 A B VDD VDD sg13_hv_pmos w=1u l=1u", "X1 B A VDD VDD sg13_hv_pmos w=1u l=1u",
             ".ends"]
    found = mismatch.with_senses(Subcircuit("block", ["A", "B", "VDD"], lines), {"X1"})
    print("\n".join(found.lines))
    assert found.lines[1] == lines[1]
    assert found.lines[2].split()[:2] == ["X1", "sense_x1"] and found.lines[3] == "vsense_x1 sense_x1 B dc 0"


def test_no_loop_sample_fails():
    print("taking the loop's spread of no sample")
    with pytest.raises(mismatch.MismatchError, match="no loop sample"):
        mismatch.loop_spread([])


# Failed runs

def fake_ngspice(folder, case, status):
    """Put an ngspice first on the PATH that prints a case's log and exits with a status."""
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\ncat {CASES / case}\nexit {status}\n")
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return f"{folder}:{os.environ['PATH']}"


NAMES = [f"s{state}_c{copy}" for state in (0, 1) for copy in range(3)]


@pytest.mark.parametrize("case, status, message", [
    ("mismatch_missing.out", 0, "no value for s0_c2"),
    ("mismatch_stopped.out", 0, "no value for s1_c0, s1_c1, s1_c2"),
    ("mismatch_stopped.out", 139, "ngspice failed .* exit status 139"),
    ("mismatch_garbled.out", 0, "cannot read s0_c1"),
])
def test_a_run_with_a_missing_or_garbled_figure_fails(tmp_path, monkeypatch, case, status, message):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", case, status))
    print(f"running a deck whose ngspice prints {case} and exits with {status}")
    with pytest.raises(mismatch.MismatchError, match=message) as error:
        mismatch.simulate("* case\n.end\n", NAMES, tmp_path, "case")
    print(f"failed: {error.value}")


def test_a_loop_run_that_prints_no_margin_fails(in_root, tmp_path, monkeypatch):
    netlists_present()
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "mismatch_stopped.out", 0))
    subcircuits = mismatch.read_cells()
    corner = mismatch.LOOP_CORNERS[0]
    task = mismatch.Task("loop", corner, subcircuits, (), seed=1)
    print(f"running the loop of seed 1 at {corner.name} with an ngspice that writes no loop gain")
    with pytest.raises(mismatch.MismatchError) as error:
        mismatch.loop_sample(task, configuration(), tmp_path)
    print(f"failed: {error.value}")


def test_a_failed_run_fails_the_study(in_root, tmp_path, monkeypatch):
    netlists_present()
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "mismatch_stopped.out", 0))
    print("running the loads alone with an ngspice that stops after one state")
    with pytest.raises(mismatch.MismatchError, match="no value for") as error:
        mismatch.study(mismatch.choose_corners([TYPICAL]), ["loads"], 2, tmp_path / "runs")
    print(f"failed: {error.value}")


# Document

def test_the_document_is_written_between_its_markers(tmp_path):
    path = tmp_path / "spec.rst"
    path.write_text(f"Title\n\n{mismatch.BEGIN}\nold\n{mismatch.END}\n\nAfter\n")
    mismatch.write_document(path, [mismatch.BEGIN, "new", mismatch.END])
    print(path.read_text())
    assert path.read_text() == f"Title\n\n{mismatch.BEGIN}\nnew\n{mismatch.END}\n\nAfter\n"


def test_a_document_without_markers_fails(tmp_path):
    path = tmp_path / "spec.rst"
    path.write_text("Title\n")
    with pytest.raises(mismatch.MismatchError, match="no single pair of the markers"):
        mismatch.write_document(path, [])


# Simulated

def test_linear_estimate_of_the_loads_against_monte_carlo(in_root, tmp_path):
    netlists_present()
    corners = mismatch.choose_corners([TYPICAL])
    print(f"running the loads alone at {TYPICAL} in {tmp_path}")
    _, _, _, summary, _ = mismatch.study(corners, ["loads"], os.cpu_count(), tmp_path)
    row = summary[TYPICAL]["groups"]["loads"]
    print(f"loads at {TYPICAL}: Monte Carlo sigma {row['sigma']:.2f} mV, linear estimate {row['estimate']:.2f} mV")
    assert row["sigma"] > 0
    assert abs(row["estimate"] / row["sigma"] - 1) <= 0.3
