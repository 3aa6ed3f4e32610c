# Latch and flip-flop arcs in OpenSTA
"""Reads the committed Liberty of DLAT and DFFR in OpenSTA and checks the arcs that it builds.

D_N and CLK_N must belong to the storage element, so that no combinational
path runs through the latch or the flip-flop, and the latch's complement arcs
must keep their negative sense. OpenSTA builds no edge from the data to the
output of a flip-flop, so there the data rails must show only their setup and
hold against both clock rails, and the clock and clear arcs their roles and
senses. The cases that must fail take the latch's expressions out of a copy,
and the flip-flop's out of another whose clear arcs are typed combinational.
DFFR is not in the library yet (signoff/pending), so the committed Liberty
holds no DFFR, and these tests stand as listed misses until it does.
"""

import re
import subprocess

import pytest
from support import ROOT, built

pytestmark = built("rampart_dffr_1")

LIBRARY = ROOT / "lib" / "rampart_typ_1p20V_27C.lib"

# The edges OpenSTA must build, by instance, input and output: role and transitions
WANTED = {
    ("u_first", "D", "Q"): ("Latch D to Q", {"^ -> ^", "v -> v"}),
    ("u_first", "D", "Q_N"): ("Latch D to Q", {"^ -> v", "v -> ^"}),
    ("u_first", "D_N", "Q"): ("Latch D to Q", {"^ -> v", "v -> ^"}),
    ("u_first", "D_N", "Q_N"): ("Latch D to Q", {"^ -> ^", "v -> v"}),
    ("u_first", "CLK", "Q"): ("Latch En to Q", None),
    ("u_first", "CLK", "Q_N"): ("Latch En to Q", None),
    ("u_first", "CLK_N", "Q"): ("Latch En to Q", None),
    ("u_first", "CLK_N", "Q_N"): ("Latch En to Q", None),
    ("u_flop", "CLK", "Q"): ("Reg Clk to Q", {"^ -> ^", "^ -> v"}),
    ("u_flop", "CLK", "Q_N"): ("Reg Clk to Q", {"^ -> ^", "^ -> v"}),
    ("u_flop", "CLK_N", "Q"): ("Reg Clk to Q", {"v -> ^", "v -> v"}),
    ("u_flop", "CLK_N", "Q_N"): ("Reg Clk to Q", {"v -> ^", "v -> v"}),
    ("u_flop", "RST", "Q"): ("Reg Set/Clr", {"^ -> v"}),
    ("u_flop", "RST", "Q_N"): ("Reg Set/Clr", {"^ -> ^"}),
    ("u_flop", "RST_N", "Q"): ("Reg Set/Clr", {"v -> v"}),
    ("u_flop", "RST_N", "Q_N"): ("Reg Set/Clr", {"v -> ^"}),
    ("u_flop", "CLK", "D"): ("setup hold", {"^ -> ^", "^ -> v"}),
    ("u_flop", "CLK_N", "D"): ("setup hold", {"v -> ^", "v -> v"}),
    ("u_flop", "CLK", "D_N"): ("setup hold", {"^ -> ^", "^ -> v"}),
    ("u_flop", "CLK_N", "D_N"): ("setup hold", {"v -> ^", "v -> v"}),
    ("u_flop", "CLK", "RST"): ("recovery removal", {"^ -> v"}),
    ("u_flop", "CLK_N", "RST"): ("recovery removal", {"v -> v"}),
    ("u_flop", "CLK", "RST_N"): ("recovery removal", {"^ -> ^"}),
    ("u_flop", "CLK_N", "RST_N"): ("recovery removal", {"v -> ^"}),
}

# The edges OpenSTA must not build: a flip-flop's data reaches its outputs only at the clock's edge
ABSENT = [("u_flop", data, output) for data in ("D", "D_N") for output in ("Q", "Q_N")]

# Paths that must not exist, none through the storage to an output
THROUGH = {"latch": ("u_second/D u_second/D_N", "m m_n"), "flip-flop": ("u_flop/D u_flop/D_N", "q q_n"),
           "clear": ("u_flop/RST u_flop/RST_N", "q q_n")}

# The flip-flop's register pins, as all_registers gives them
REGISTER = {"clock": {"u_flop/CLK", "u_flop/CLK_N"}, "async": {"u_flop/RST", "u_flop/RST_N"},
            "output": {"u_flop/Q", "u_flop/Q_N"}}

NETLIST = """module chain (d, d_n, clk, clk_n, rst, rst_n, m, m_n, q, q_n);
  input d, d_n, clk, clk_n, rst, rst_n;
  output m, m_n, q, q_n;
  wire l, l_n, vbn, vbp;
  rampart_dlat_1 u_first (.D(d), .D_N(d_n), .CLK(clk), .CLK_N(clk_n), .Q(l), .Q_N(l_n), .VBN(vbn), .VBP(vbp));
  rampart_dlat_1 u_second (.D(l), .D_N(l_n), .CLK(clk), .CLK_N(clk_n), .Q(m), .Q_N(m_n), .VBN(vbn), .VBP(vbp));
  rampart_dffr_1 u_flop (.D(m), .D_N(m_n), .CLK(clk), .CLK_N(clk_n), .RST(rst), .RST_N(rst_n), .Q(q), .Q_N(q_n),
                         .VBN(vbn), .VBP(vbp));
endmodule
"""


def run_sta(library, folder):
    """Read the library and a chain of two latches and a flip-flop in OpenSTA; return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(NETLIST)
    lines = [f"read_liberty {library}", "read_verilog chain.v", "link_design chain",
             "proc names {objects} { set found {}; foreach object $objects { lappend found [get_full_name $object] };"
             " return [lsort $found] }"]
    for instance, start, end in list(WANTED) + ABSENT:
        lines += [f'puts "edges {instance} {start} {end}"',
                  f"report_edges -from {instance}/{start} -to {instance}/{end}"]
    for kind in REGISTER:
        lines.append(f'puts "register {kind} [names [all_registers -edge_triggered -{kind}_pins]]"')
    for name, (pins, ports) in THROUGH.items():
        lines += [f'puts "through {name}"',
                  f"report_checks -unconstrained -path_delay max -through [get_pins {{{pins}}}] "
                  f"-to [get_ports {{{ports}}}]"]
    lines.append('puts "end"')
    (folder / "chain.tcl").write_text("\n".join(lines) + "\n")
    print(f"running sta on {folder / 'chain.tcl'} with {library}")
    result = subprocess.run(["sta", "-no_init", "-exit", "chain.tcl"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"sta failed: {result.stderr[-500:]}"
    assert "Error" not in result.stdout, result.stdout[-800:]
    assert "Warning" not in result.stdout + result.stderr, (result.stdout + result.stderr)[-800:]
    assert result.stdout.rstrip().endswith("end"), f"sta stopped early: {result.stdout[-500:]}"
    return result.stdout


def problems(output):
    """Return what OpenSTA built wrong for the latch and the flip-flop, from its output."""
    found = []
    sections = re.split(r"^edges (\S+) (\S+) (\S+)$", output, flags=re.MULTILINE)
    edges = {tuple(sections[index:index + 3]): sections[index + 3].split("\nregister ")[0]
             for index in range(1, len(sections) - 1, 4)}
    for (instance, start, end), (roles, transitions) in WANTED.items():
        text = edges.get((instance, start, end), "")
        for role in roles.split() if roles in ("setup hold", "recovery removal") else [roles]:
            if not re.search(rf"^{start} -> {end} {re.escape(role)}( |$)", text, re.MULTILINE):
                found.append(f"{instance} {start} to {end} is no {role}: {text.strip()[:160]!r}")
        if transitions is not None:
            built = set(re.findall(r"^\s+([\^v] -> [\^v])", text, re.MULTILINE))
            if built != transitions:
                found.append(f"{instance} {start} to {end} has the transitions {sorted(built)}, not "
                             f"{sorted(transitions)}")
    for instance, start, end in ABSENT:
        text = edges.get((instance, start, end))
        if text is None or text.strip():
            found.append(f"{instance} {start} to {end} has an edge: {(text or 'no report').strip()[:160]!r}")
    for kind, pins in REGISTER.items():
        listed = re.search(rf"^register {kind} (.*)$", output, re.MULTILINE)
        if not listed or set(listed.group(1).split()) != pins:
            found.append(f"the flip-flop's {kind} pins are {listed.group(1) if listed else 'not listed'}, "
                         f"not {' '.join(sorted(pins))}")
    for name in THROUGH:
        text = output.split(f"through {name}\n", 1)[-1].split("\nthrough ", 1)[0].split("\nend", 1)[0]
        if "No paths found." not in text:
            found.append(f"an unconstrained path runs through the {name} to an output: {text.strip()[:300]!r}")
    return found


def cell_span(text, name):
    """Return where a cell's group starts and ends in a Liberty text."""
    assert f"cell ({name})" in text, f"{LIBRARY} has no {name}: characterise it and copy the views"
    start = text.index(f"cell ({name})")
    return start, text.index("\n  cell (", start + 1)


def test_latch_and_flipflop_arcs_as_opensta_builds_them(tmp_path):
    output = run_sta(LIBRARY, tmp_path)
    print(output[-2500:])
    found = problems(output)
    print("\n".join(found))
    assert found == []


def test_a_latch_without_its_expressions_is_caught(tmp_path):
    """A copy with the single latch group of one rail each, as the library had it, must fail."""
    text = LIBRARY.read_text()
    start, end = cell_span(text, "rampart_dlat_1")
    cell = text[start:end]
    cell = re.sub(r'enable : "CLK & !CLK_N";', 'enable : "CLK";', cell, count=1)
    cell = re.sub(r'data_in : "D & !D_N";', 'data_in : "D";', cell, count=1)
    cell = re.sub(r"\n    latch \(IQB, IQBN\) \{[^}]*\}", "", cell, count=1)
    cell = cell.replace('function : "IQB";', 'function : "IQN";', 1)
    copy = tmp_path / "stripped.lib"
    copy.write_text(text[:start] + cell + text[end:])
    found = problems(run_sta(copy, tmp_path / "stripped"))
    print("\n".join(found))
    assert any("u_first D_N to Q is no Latch D to Q" in problem for problem in found)
    assert any("u_first D to Q_N has the transitions" in problem for problem in found)
    assert any("path runs through the latch" in problem for problem in found)


def test_a_flipflop_without_its_expressions_is_caught(tmp_path):
    """A copy with the single ff group of one rail each, and its clear arcs typed combinational, builds a
    combinational arc and path from RST_N; the expressions of the library make even such arcs Reg Set/Clr."""
    text = LIBRARY.read_text()
    start, end = cell_span(text, "rampart_dffr_1")
    cell = text[start:end]
    cell = cell.replace('next_state : "D & !D_N";', 'next_state : "D";', 1)
    cell = cell.replace('clocked_on : "CLK & !CLK_N";', 'clocked_on : "CLK";', 1)
    cell = cell.replace('clear : "RST & !RST_N";', 'clear : "RST";', 1)
    cell = re.sub(r"\n    ff \(IQB, IQBN\) \{[^}]*\}", "", cell, count=1)
    cell = cell.replace('function : "IQB";', 'function : "IQN";', 1)
    cell = re.sub(r"timing_type : (clear|preset);", "timing_type : combinational;", cell)
    copy = tmp_path / "stripped.lib"
    copy.write_text(text[:start] + cell + text[end:])
    found = problems(run_sta(copy, tmp_path / "stripped"))
    print("\n".join(found))
    assert any("u_flop RST_N to Q is no Reg Set/Clr" in problem for problem in found)
    assert any("path runs through the clear" in problem for problem in found)


def test_a_garbled_library_fails(tmp_path):
    copy = tmp_path / "garbled.lib"
    copy.write_text(LIBRARY.read_text()[:5000])
    print(f"reading a library cut after 5000 characters: {copy}")
    with pytest.raises(AssertionError):
        run_sta(copy, tmp_path / "garbled")
