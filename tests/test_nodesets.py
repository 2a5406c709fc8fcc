"""Tests of benches/nodesets.py, the operating-point guesses of every node."""

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO / "benches"))
import nodesets  # noqa: E402

CASES = REPO / "tests" / "cases" / "nodesets"
KNOWN = ["xdut.mid", "xdut.xa.deep", "xdut.xa.xi.n1", "xdut.xb.deep", "xdut.xb.xi.n1",
         "xdut.xcore.ctl", "xdut.xcore.x1_tail", "xdut.xcore.xcm_e1"]


def test_known_nodes_in_netlist_order():
    assert nodesets.biquad_nodes(CASES / "biquad.sp") == KNOWN


def test_drawn_core_keeps_only_labelled_nets_in_extracted_names():
    nodes = nodesets.biquad_nodes(CASES / "biquad.sp")
    assert "xdut.xcore.x1.e1" not in nodes and "xdut.xcore.x1_e1" not in nodes
    assert "xdut.xcore.x1.tail" not in nodes


def test_files_pair_each_node_with_its_own_parameter():
    sets = nodesets.nodesets_text(KNOWN)
    pairs = nodesets.map_text(KNOWN)
    assert ".nodeset v(xdut.xb.deep)={ns_on*ns_4}" in sets
    assert "ns_8=0" in sets and "ns_9" not in sets
    assert "xdut.xa.deep ns_2" in pairs and "xdut.xb.deep ns_4" in pairs


def test_committed_files_follow_the_cells():
    assert nodesets.main(["--check"]) == 0


def test_port_count_mismatch_fails(tmp_path):
    text = (CASES / "biquad.sp").read_text().replace("xa   inp mid vss  stage", "xa   inp mid  stage")
    (tmp_path / "biquad.sp").write_text(text)
    (tmp_path / "leaf.sp").write_text((CASES / "leaf.sp").read_text())
    with pytest.raises(nodesets.NetlistError, match="ports of stage"):
        nodesets.biquad_nodes(tmp_path / "biquad.sp")


def test_missing_or_unclosed_netlist_fails(tmp_path):
    with pytest.raises(nodesets.NetlistError, match="cannot read"):
        nodesets.biquad_nodes(tmp_path / "biquad.sp")
    (tmp_path / "biquad.sp").write_text(".subckt biquad a b c d e f g h i j k\nxa a b stage\n")
    with pytest.raises(nodesets.NetlistError, match="not closed"):
        nodesets.biquad_nodes(tmp_path / "biquad.sp")
