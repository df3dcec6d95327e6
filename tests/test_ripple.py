import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from netlist_edit import Netlist, NetlistError, Terminal, split_net  # noqa: E402
from ripple import TERMS, dbc, read_node, sensitivity, sidebands, worse  # noqa: E402
from spice_run import whole  # noqa: E402

CASES = ROOT / "tests/cases"
CASE = (CASES / "split_netlist.spice").read_text()
SCHEMATIC = (CASES / "core_schematic.spice").read_text()
EXTRACTED = (CASES / "core_extracted.spice").read_text()
TOP = (CASES / "core_top.spice").read_text()
SOURCE = ["vsplit {new_net} {net} dc 0"]


# SIDEBAND ARITHMETIC

def test_one_term_known_answer():
    # only the third term is non-zero: |si| = 50 /V, |Vi| = 0.1 mV, |S21| = 5, so each sideband is 5e-4
    upper, lower = sidebands([0, 0, 40 - 30j], [5e-3, 1e-3j, 1e-4], 3 + 4j)
    assert upper == pytest.approx(5e-4, rel=1e-12)
    assert lower == pytest.approx(5e-4, rel=1e-12)
    assert dbc(upper) == pytest.approx(-66.0206, abs=1e-3)


def test_two_terms_take_conj_on_the_lower_sideband():
    # si Vi is 2e-3 and -1e-3, si conj(Vi) is 2e-3 and 1e-3, and the carrier is 1
    upper, lower = sidebands([2, 1j], [1e-3, 1e-3j], 1)
    assert upper == pytest.approx(0.5e-3, rel=1e-12)
    assert lower == pytest.approx(1.5e-3, rel=1e-12)


def test_sign_of_one_term_swaps_the_sidebands():
    upper, lower = sidebands([2, -1j], [1e-3, 1e-3j], 1)
    assert upper == pytest.approx(1.5e-3, rel=1e-12)
    assert lower == pytest.approx(0.5e-3, rel=1e-12)


def test_sensitivity_divides_by_the_change_reached():
    # 0.02j of S21 over 1 mV reached (half the 2 mV offset), plus side above minus side
    assert sensitivity(1 + 0.01j, 1 - 0.01j, 0.5e-3, -0.5e-3) == pytest.approx(20j, rel=1e-12)
    assert sensitivity(1 - 0.01j, 1 + 0.01j, 0.5e-3, -0.5e-3) == pytest.approx(-20j, rel=1e-12)


def test_worse_picks_the_larger_in_both_orders():
    assert worse(1e-3, 2e-3) == ("lower", 2e-3)
    assert worse(2e-3, 1e-3) == ("upper", 2e-3)


@pytest.mark.parametrize("si, vi, s21", [
    ([1, 2], [1e-3], 1),
    ([], [], 1),
    ([1, math.nan], [1e-3, 1e-3], 1),
    ([1], [1e-3], 0),
])
def test_garbled_sideband_inputs_fail(si, vi, s21):
    with pytest.raises(ValueError):
        sidebands(si, vi, s21)


def test_no_change_reached_fails():
    with pytest.raises(ValueError):
        sensitivity(1.01, 0.99, 0.7, 0.7)


# NET SPLIT

def test_split_moves_only_the_matching_terminal():
    # filter's mid is xf_mid in the flat names of amp, and its out is amp's fin
    edited, split = split_net({"case": CASE}, Terminal("amp", "rppd", (0, 1), "xf_mid", far={"fin"}), "mid_split", SOURCE)
    lines = edited["case"].splitlines()
    assert (split.subckt, split.devices, split.net, split.new_net, split.far) == ("filter", ("xr2",), "mid", "mid_split", ("out",))
    assert "xr2 mid_split out gnd rppd w=0.5e-6 l=10e-6" in lines
    assert lines[lines.index("xr2 mid_split out gnd rppd w=0.5e-6 l=10e-6") + 1] == "vsplit mid_split mid dc 0"
    assert "xr1 in mid gnd rppd w=0.5e-6 l=10e-6" in lines
    assert "xc1 mid gnd cap_cmim w=10e-6 l=10e-6" in lines
    assert lines.index("vsplit mid_split mid dc 0") < lines.index(".ends filter")


def test_split_moves_every_matching_terminal_of_one_subckt():
    edited, split = split_net({"case": CASE}, Terminal("amp", "rppd", (0, 1), "xf_mid"), "mid_split", SOURCE)
    lines = edited["case"].splitlines()
    assert split.devices == ("xr1", "xr2")
    assert "xr1 in mid_split gnd rppd w=0.5e-6 l=10e-6" in lines
    assert "xr2 mid_split out gnd rppd w=0.5e-6 l=10e-6" in lines
    assert lines.count("vsplit mid_split mid dc 0") == 1
    assert lines.index("vsplit mid_split mid dc 0") == lines.index("xr2 mid_split out gnd rppd w=0.5e-6 l=10e-6") + 1
    assert "xc1 mid gnd cap_cmim w=10e-6 l=10e-6" in lines


def test_split_reads_continued_lines():
    edited, split = split_net({"case": CASE}, Terminal("amp", "rppd", (0, 1), "out", far={"vcc"}), "out_split", SOURCE)
    assert split.devices == ("xrload",)
    assert "xrload vcc out_split gnd rppd w=0.5e-6 l=4e-6" in edited["case"].splitlines()


def test_split_edits_only_the_text_that_holds_the_device():
    other = ".subckt spare p q\nxr p q q rppd w=1e-6 l=1e-6\n.ends spare\n"
    edited, split = split_net({"case": CASE, "spare": other}, Terminal("amp", "npn13G2", (1,), "fin"), "fin_split", SOURCE)
    assert split.source == "case" and edited["spare"] == other
    assert "xq1 vcc fin_split gnd gnd npn13G2 nx=1" in edited["case"].splitlines()


def test_split_passes_over_a_diode_connected_device():
    edited, split = split_net({"case": CASE}, Terminal("follower", "sg13_lv_nmos", (1,), "g"), "g_split", SOURCE)
    lines = edited["case"].splitlines()
    assert split.devices == ("xmhelper",)
    assert "xmhelper d g_split s gnd sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4" in lines
    assert "xmclamp g g s gnd sg13_lv_nmos w=1e-6 l=1e-6 ng=1" in lines


def test_split_fails_on_a_missing_net():
    with pytest.raises(NetlistError, match="not in the netlist"):
        split_net({"case": CASE}, Terminal("amp", "rppd", (0, 1), "nowhere"), "nowhere_split", SOURCE)


def test_split_fails_on_a_missing_cell():
    with pytest.raises(NetlistError, match="no .subckt lna_core"):
        split_net({"case": CASE}, Terminal("lna_core", "rppd", (0, 1), "vb2"), "vb2_split", SOURCE)


def test_split_fails_on_a_net_at_two_terminals_of_one_device():
    with pytest.raises(NetlistError, match="xrtap holds .* at pins 0 and 1"):
        split_net({"case": CASE}, Terminal("amp", "rppd", (0, 1), "tap"), "tap_split", SOURCE)


def test_split_fails_on_devices_in_two_texts():
    # amp's out is pair's n, so the load in amp and the resistor in pair both fit
    pair = ".subckt pair in out vcc gnd\nxa in n vcc gnd amp\nxrn n out gnd rppd w=1e-6 l=1e-6\n.ends pair\n"
    with pytest.raises(NetlistError, match="found in 2 subckts or texts"):
        split_net({"one": CASE, "two": pair}, Terminal("pair", "rppd", (0, 1), "n"), "n_split", SOURCE)


def test_split_fails_on_a_subckt_placed_twice():
    text = (".subckt half p q vss\nxr p q vss rppd w=1e-6 l=1e-6\n.ends half\n"
            ".subckt twice a b vss\nx1 a n vss half\nx2 n b vss half\n.ends twice\n")
    with pytest.raises(NetlistError, match="half sits 2 times in twice"):
        split_net({"case": text}, Terminal("twice", "rppd", (0, 1), "a"), "a_split", SOURCE)


def test_split_fails_on_a_new_net_that_exists():
    with pytest.raises(NetlistError, match="already exists"):
        split_net({"case": CASE}, Terminal("amp", "rppd", (0, 1), "xf_mid", far={"fin"}), "in", SOURCE)


# FLAT NAMES

def test_flat_names_follow_ports_up_and_join_inner_nets():
    nets = {".".join(path + (device.name,)): found for path, _, device, found in Netlist(SCHEMATIC).flat("lna_core")}
    assert nets["xstage.xq1.xq3"] == ["mid", "base", "xstage_xq1_e0", "vss"]
    assert nets["xstage.xrb2a"] == ["vb2", "xstage_b2a", "vss"]
    assert nets["xmirror.xqref2"] == ["iref", "xmirror_rb", "re", "vss"]
    assert nets["xmirror.xmh"] == ["hd", "iref", "hs", "hs"]
    assert nets["xbias.xrfilt"] == ["xbias_n1", "vb2", "vss"]
    # a port named gnd is node 0 whatever the instance gives it
    nets = {".".join(path + (device.name,)): found for path, _, device, found in Netlist(CASE).flat("amp")}
    assert nets["xf.xr1"] == ["in", "xf_mid", "0"]


def test_flat_extraction_keeps_its_names_and_its_first_definition():
    nets = {device.name: found for _, _, device, found in Netlist(EXTRACTED).flat("lna_core")}
    assert len(nets) == 31
    assert nets["xstage_xq2a"] == ["coll", "xstage_b2a", "mid", "vss"]
    assert nets["x24"] == ["xstage_xq1_e0", "emit", "vss"]


def test_node_names_follow_ports_up():
    netlist = Netlist(CASE)
    assert netlist.node("filter", "mid") == "xamp.xf.mid"
    assert netlist.node("filter", "in") == "a"
    assert netlist.node("filter", "out") == "xamp.fin"
    assert netlist.node("amp", "vcc") == "vdd"
    assert netlist.element("filter", "vsplit") == "v.xamp.xf.vsplit"


# RIPPLE TERMS ON THE CORE

def term_split(cells, name):
    term = next(term for term in TERMS if term.name == name)
    texts = {"cells": cells, "top": TOP}
    edited, split = split_net(texts, term.split, f"{term.split.net}_split", SOURCE)
    return term, edited, split, read_node(whole(texts), term, split, split.net), read_node(whole(edited), term, split, split.new_net)


@pytest.mark.parametrize("cells, name, subckt, devices, before, after", [
    (SCHEMATIC, "tank", "caelum_lna", ("xout",), "vcc", "xdut.vcc_split"),
    (EXTRACTED, "tank", "caelum_lna", ("xout",), "vcc", "xdut.vcc_split"),
    (SCHEMATIC, "vb2", "cascode_stage", ("xrb2a", "xrb2b"), "xdut.xcore.vb2", "xdut.xcore.xstage.vb2_split"),
    (EXTRACTED, "vb2", "lna_core", ("x7", "x14"), "xdut.xcore.vb2", "xdut.xcore.vb2_split"),
    (SCHEMATIC, "base", "bias_mirror", ("xrf",), "xdut.base", "xdut.base"),
    (EXTRACTED, "base", "lna_core", ("x8",), "xdut.base", "xdut.base"),
])
def test_ripple_terms_on_the_schematic_and_the_extracted_core(cells, name, subckt, devices, before, after):
    _, _, split, read_before, read_after = term_split(cells, name)
    assert (split.source, split.subckt, split.devices) == ("top" if name == "tank" else "cells", subckt, devices)
    assert (read_before, read_after) == (before, after)


def test_vb2_split_leaves_the_filter_and_the_hold_divider():
    _, edited, _, _, _ = term_split(EXTRACTED, "vb2")
    lines = edited["cells"].splitlines()
    assert "X7 vb2_split xstage_b2b vss rppd l=0.5u w=8u" in lines
    assert "X14 vb2_split xstage_b2a vss rppd l=0.5u w=8u" in lines
    assert lines[lines.index("X14 vb2_split xstage_b2a vss rppd l=0.5u w=8u") + 1] == "vsplit vb2_split vb2 dc 0"
    assert "X1 vb2 net_7 vss rppd l=253u w=0.5u" in lines
    assert "X13 xbias_n1 vb2 vss rppd l=10.7u w=0.5u" in lines
    assert "Cw1 vb2 iref 4.5e-16" in lines


def test_vb2_without_its_far_set_is_in_two_subckts_of_the_schematic():
    # the stoppers sit in cascode_stage, the filter and the divider in cascode_bias
    texts = {"cells": SCHEMATIC, "top": TOP}
    with pytest.raises(NetlistError, match="found in 2 subckts or texts"):
        split_net(texts, Terminal("lna_core", "rppd", (0, 1), "vb2"), "vb2_split", SOURCE)
    # the flat core holds all four in one subckt, so all four move
    _, split = split_net({"cells": EXTRACTED, "top": TOP}, Terminal("lna_core", "rppd", (0, 1), "vb2"), "vb2_split", SOURCE)
    assert split.devices == ("x1", "x7", "x13", "x14")


@pytest.mark.parametrize("cells, devices", [(SCHEMATIC, ("xrb2a",)), (EXTRACTED, ("x14",))])
def test_far_set_of_one_net_takes_one_stopper(cells, devices):
    terminal = Terminal("lna_core", "rppd", (0, 1), "vb2", far={"xstage_b2a", "nowhere"})
    _, split = split_net({"cells": cells, "top": TOP}, terminal, "vb2_split", SOURCE)
    assert split.devices == devices


def test_read_at_the_far_side_needs_one_far_net():
    term = next(term for term in TERMS if term.name == "base")
    _, split = split_net({"cells": EXTRACTED, "top": TOP}, Terminal("lna_core", "rppd", (0, 1), "vb2", far={"xstage_b2a", "xstage_b2b"}),
                         "vb2_split", SOURCE)
    with pytest.raises(NetlistError, match="2 far nets"):
        read_node(whole({"cells": EXTRACTED, "top": TOP}), term, split, split.net)
