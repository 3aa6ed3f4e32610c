# Latch arcs in OpenSTA
"""Reads the committed Liberty of DLAT in OpenSTA and checks the arcs that it builds.

D_N and CLK_N must belong to the storage element, so that no combinational
path runs through the latch, and the complement's arcs must keep their
negative sense. The case that must fail takes the expressions out of a copy.
"""

import re
import subprocess

import pytest
from support import ROOT

LIBRARY = ROOT / "lib" / "rampart_typ_1p20V_27C.lib"

# The edges OpenSTA must build, by input and output: role and transitions
WANTED = {
    ("D", "Q"): ("Latch D to Q", {"^ -> ^", "v -> v"}),
    ("D", "Q_N"): ("Latch D to Q", {"^ -> v", "v -> ^"}),
    ("D_N", "Q"): ("Latch D to Q", {"^ -> v", "v -> ^"}),
    ("D_N", "Q_N"): ("Latch D to Q", {"^ -> ^", "v -> v"}),
    ("CLK", "Q"): ("Latch En to Q", None),
    ("CLK", "Q_N"): ("Latch En to Q", None),
    ("CLK_N", "Q"): ("Latch En to Q", None),
    ("CLK_N", "Q_N"): ("Latch En to Q", None),
}

NETLIST = """module chain (d, d_n, clk, clk_n, q, q_n);
  input d, d_n, clk, clk_n;
  output q, q_n;
  wire m, m_n, vbn, vbp;
  rampart_dlat_1 u_first (.D(d), .D_N(d_n), .CLK(clk), .CLK_N(clk_n), .Q(m), .Q_N(m_n), .VBN(vbn), .VBP(vbp));
  rampart_dlat_1 u_second (.D(m), .D_N(m_n), .CLK(clk), .CLK_N(clk_n), .Q(q), .Q_N(q_n), .VBN(vbn), .VBP(vbp));
endmodule
"""


def run_sta(library, folder):
    """Read the library and a chain of two latches in OpenSTA; return its output."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "chain.v").write_text(NETLIST)
    lines = [f"read_liberty {library}", "read_verilog chain.v", "link_design chain"]
    for start, end in WANTED:
        lines += [f'puts "edges {start} {end}"', f"report_edges -from u_first/{start} -to u_first/{end}"]
    lines += ['puts "unconstrained"', "report_checks -unconstrained -path_delay max"]
    (folder / "chain.tcl").write_text("\n".join(lines) + "\n")
    print(f"running sta on {folder / 'chain.tcl'} with {library}")
    result = subprocess.run(["sta", "-no_init", "-exit", "chain.tcl"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"sta failed: {result.stderr[-500:]}"
    assert "Error" not in result.stdout, result.stdout[-800:]
    return result.stdout


def problems(output):
    """Return what OpenSTA built wrong for the latch, from its output."""
    found = []
    sections = re.split(r"^edges (\S+) (\S+)$", output, flags=re.MULTILINE)
    edges = {(sections[index], sections[index + 1]): sections[index + 2] for index in range(1, len(sections) - 1, 3)}
    for (start, end), (role, transitions) in WANTED.items():
        text = edges.get((start, end), "").split("unconstrained")[0]
        if role not in text:
            found.append(f"{start} to {end} is no {role}: {text.strip()[:120]!r}")
        if transitions is not None:
            built = set(re.findall(r"^\s+([\^v] -> [\^v])", text, re.MULTILINE))
            if built != transitions:
                found.append(f"{start} to {end} has the transitions {sorted(built)}, not {sorted(transitions)}")
    path = output.split("unconstrained", 1)[-1]
    if re.search(r"\(output port\)|u_second/Q", path):
        found.append("an unconstrained path runs through the second latch to an output")
    return found


def test_latch_arcs_as_opensta_builds_them(tmp_path):
    output = run_sta(LIBRARY, tmp_path)
    print(output[-1500:])
    assert problems(output) == []


def test_a_latch_without_its_expressions_is_caught(tmp_path):
    """A copy with the single latch group of one rail each, as the library had it, must fail."""
    text = LIBRARY.read_text()
    start = text.index("cell (rampart_dlat_1)")
    cell = text[start:]
    cell = re.sub(r'enable : "CLK & !CLK_N";', 'enable : "CLK";', cell, count=1)
    cell = re.sub(r'data_in : "D & !D_N";', 'data_in : "D";', cell, count=1)
    cell = re.sub(r"\n    latch \(IQB, IQBN\) \{[^}]*\}", "", cell, count=1)
    cell = cell.replace('function : "IQB";', 'function : "IQN";', 1)
    copy = tmp_path / "stripped.lib"
    copy.write_text(text[:start] + cell)
    found = problems(run_sta(copy, tmp_path / "stripped"))
    print("\n".join(found))
    assert any("D_N to Q is no Latch D to Q" in problem for problem in found)
    assert any("D to Q_N has the transitions" in problem for problem in found)


def test_a_garbled_library_fails(tmp_path):
    copy = tmp_path / "garbled.lib"
    copy.write_text(LIBRARY.read_text()[:5000])
    print(f"reading a library cut after 5000 characters: {copy}")
    with pytest.raises(AssertionError):
        run_sta(copy, tmp_path / "garbled")
