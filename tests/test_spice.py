import pytest

from caelum import spice

BENIGN = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node q.xdut.xcore.xmirror.xqref1.qnpn13g2#base
Note: Dynamic gmin stepping completed
reached_plus = 7.7468604024e-01
"""


def test_a_singular_matrix_inside_completed_gmin_stepping_passes():
    assert spice.failure(BENIGN) is None


def test_failed_stepping_and_the_transient_fallback_fail():
    for line in ("Warning: Dynamic gmin stepping failed",
                 "Warning: source stepping failed",
                 "Note: Transient op started",
                 "Error: no such vector v(xdut.base)",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9"):
        assert spice.failure(BENIGN + line + "\n") == line, line


RESCUED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check nodes xdut.xcore.net_51 and xdut.xcore.net_52
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_a_failed_stepping_that_a_later_stepping_completes_passes():
    assert spice.failure(RESCUED) is None
    assert spice.failure(BENIGN + RESCUED + BENIGN) is None


def test_a_failed_stepping_fails_unless_the_same_point_completes():
    # the next operating point's completion does not rescue the one before it
    assert spice.failure("Warning: Dynamic gmin stepping failed\n" + BENIGN) == "Warning: Dynamic gmin stepping failed"
    assert spice.failure(RESCUED.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed")) == \
        "Warning: Dynamic gmin stepping failed"
    assert spice.failure(RESCUED + "Note: Starting dynamic gmin stepping\nWarning: source stepping failed\n") == \
        "Warning: source stepping failed"


def test_run_deck_refuses_a_deck_with_an_error(tmp_path):
    text = "bad deck\nv1 a 0 1\nr1 a 0 1k\n.control\nprint v(nowhere)\n.endc\n.end\n"
    try:
        spice.run_deck(tmp_path, "bad", text)
    except spice.SpiceError as error:
        assert "bad.cir" in str(error)
    else:
        raise AssertionError("a deck that prints a missing vector must fail")


CLOSING_NOTE = """Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!
"""


def test_the_empty_netlist_note_gives_way_to_the_line_that_says_what_failed():
    assert spice.failure("Warning: Dynamic gmin stepping failed\n" + CLOSING_NOTE) == "Warning: Dynamic gmin stepping failed"
    assert spice.failure(CLOSING_NOTE + "tran simulation(s) aborted\n") == "tran simulation(s) aborted"
    assert spice.failure(CLOSING_NOTE) == "Error: incomplete or empty netlist"


def test_run_deck_names_why_the_last_control_analysis_failed(tmp_path):
    # two sources across one node leave no operating point, and ngspice -b then closes with its
    # empty netlist note and exit status 1
    text = "lost operating point\nv1 a 0 1\nv2 a 0 2\n.control\nset num_threads=1\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError) as caught:
        spice.run_deck(tmp_path, "lost", text)
    message = str(caught.value)
    assert "incomplete or empty netlist" in (tmp_path / "lost.log").read_text()
    assert "exited with 1" in message and "transient op" in message.lower()
    assert "incomplete or empty netlist" not in message
