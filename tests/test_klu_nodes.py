# ============================================================================
# test_klu_nodes.py    nodes whose .ic KLU refuses
# ============================================================================

from benches import spice

NETLIST = """* two cells, one inside the other
.subckt ladder top bottom vss
Xr1 top mid vss rppd w=1u l=10u b=0   ; 10 kohm
Xr2 mid low vss rppd w=1u l=10u b=0
Xr3 low bottom vss rppd w=1u l=10u b=0
C1  low vss 1p
.ends ladder
.subckt block in out vss
Xlad in tap vss ladder
Xr4 tap out vss rppd w=1u l=10u b=0
.ends block
"""

TOP = "Xb a b 0 block\nXl c d 0 ladder\n"


def test_a_node_between_resistors_alone_is_refused():
    refused = spice.klu_refused(["xl.mid", "xb.xlad.mid"], NETLIST + TOP)
    assert refused == {"xl.mid", "xb.xlad.mid"}


def test_a_node_with_a_capacitor_is_kept():
    assert spice.klu_refused(["xl.low", "xb.xlad.low"], NETLIST + TOP) == set()


def test_top_level_and_untraced_nodes_are_kept():
    assert spice.klu_refused(["a", "xb.tap", "xq.mid", "xb.xnone.mid"], NETLIST + TOP) == set()


def test_included_project_netlists_are_read(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(NETLIST)
    deck = f".include {path}\n" + TOP
    assert spice.klu_refused(["xl.mid", "xl.low"], deck) == {"xl.mid"}


def test_continuation_lines_join_their_instance():
    text = NETLIST.replace("Xr2 mid low vss rppd", "Xr2 mid\n+ low vss rppd")
    assert spice.klu_refused(["xl.mid"], text + TOP) == {"xl.mid"}
