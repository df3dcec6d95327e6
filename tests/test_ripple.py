import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from netlist_edit import Netlist, NetlistError, Terminal, split_net  # noqa: E402
from ripple import dbc, sensitivity, sidebands, worse  # noqa: E402

CASE = (ROOT / "tests/cases/split_netlist.spice").read_text()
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
    edited, split = split_net({"case": CASE}, Terminal("rppd", (0, 1), "mid", far="out"), "mid_split", SOURCE)
    lines = edited["case"].splitlines()
    assert (split.subckt, split.device, split.net, split.new_net) == ("filter", "xr2", "mid", "mid_split")
    assert "xr2 mid_split out gnd rppd w=0.5e-6 l=10e-6" in lines
    assert lines[lines.index("xr2 mid_split out gnd rppd w=0.5e-6 l=10e-6") + 1] == "vsplit mid_split mid dc 0"
    assert "xr1 in mid gnd rppd w=0.5e-6 l=10e-6" in lines
    assert "xc1 mid gnd cap_cmim w=10e-6 l=10e-6" in lines
    assert lines.index("vsplit mid_split mid dc 0") < lines.index(".ends filter")


def test_split_reads_continued_lines():
    edited, split = split_net({"case": CASE}, Terminal("rppd", (0, 1), "out", far="vcc"), "out_split", SOURCE)
    assert split.device == "xrload"
    assert "xrload vcc out_split gnd rppd w=0.5e-6 l=4e-6" in edited["case"].splitlines()


def test_split_edits_only_the_text_that_holds_the_device():
    other = ".subckt spare p q\nxr p q q rppd w=1e-6 l=1e-6\n.ends spare\n"
    edited, split = split_net({"case": CASE, "spare": other}, Terminal("npn13G2", (1,), "fin"), "fin_split", SOURCE)
    assert split.source == "case" and edited["spare"] == other
    assert "xq1 vcc fin_split gnd gnd npn13G2 nx=1" in edited["case"].splitlines()


def test_split_passes_over_a_diode_connected_device():
    edited, split = split_net({"case": CASE}, Terminal("sg13_lv_nmos", (1,), "g"), "g_split", SOURCE)
    lines = edited["case"].splitlines()
    assert split.device == "xmhelper"
    assert "xmhelper d g_split s gnd sg13_lv_nmos w=20e-6 l=0.5e-6 ng=4" in lines
    assert "xmclamp g g s gnd sg13_lv_nmos w=1e-6 l=1e-6 ng=1" in lines


def test_split_fails_on_a_missing_net():
    with pytest.raises(NetlistError, match="not in the netlist"):
        split_net({"case": CASE}, Terminal("rppd", (0, 1), "nowhere"), "nowhere_split", SOURCE)


def test_split_fails_on_a_net_at_two_matching_terminals():
    with pytest.raises(NetlistError, match="found 2 times"):
        split_net({"case": CASE}, Terminal("rppd", (0, 1), "mid"), "mid_split", SOURCE)
    with pytest.raises(NetlistError, match="found 2 times"):
        split_net({"case": CASE}, Terminal("rppd", (0, 1), "tap"), "tap_split", SOURCE)


def test_split_fails_on_a_device_in_two_texts():
    with pytest.raises(NetlistError, match="found 2 times"):
        split_net({"one": CASE, "two": CASE.replace(".subckt amp", ".subckt amp2")}, Terminal("npn13G2", (1,), "fin"), "fin_split", SOURCE)


def test_split_fails_on_a_new_net_that_exists():
    with pytest.raises(NetlistError, match="already exists"):
        split_net({"case": CASE}, Terminal("rppd", (0, 1), "mid", far="out"), "in", SOURCE)


def test_node_names_follow_ports_up():
    netlist = Netlist(CASE)
    assert netlist.node("filter", "mid") == "xamp.xf.mid"
    assert netlist.node("filter", "in") == "a"
    assert netlist.node("filter", "out") == "xamp.fin"
    assert netlist.node("amp", "vcc") == "vdd"
    assert netlist.element("filter", "vsplit") == "v.xamp.xf.vsplit"
