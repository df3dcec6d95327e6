from caelum import spice

BENIGN = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node q.xdut.xcore.xmirror.xqref1.qnpn13g2#base
Note: Dynamic gmin stepping completed
reached_plus = 7.7468604024e-01
"""


def test_a_singular_matrix_inside_completed_gmin_stepping_passes():
    assert spice.FAILURE.search(BENIGN) is None


def test_failed_stepping_and_the_transient_fallback_fail():
    for line in ("Warning: Dynamic gmin stepping failed",
                 "Warning: source stepping failed",
                 "Note: Transient op started",
                 "Error: no such vector v(xdut.base)",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9"):
        assert spice.FAILURE.search(BENIGN + line + "\n"), line


def test_run_deck_refuses_a_deck_with_an_error(tmp_path):
    text = "bad deck\nv1 a 0 1\nr1 a 0 1k\n.control\nprint v(nowhere)\n.endc\n.end\n"
    try:
        spice.run_deck(tmp_path, "bad", text)
    except spice.SpiceError as error:
        assert "bad.cir" in str(error)
    else:
        raise AssertionError("a deck that prints a missing vector must fail")
