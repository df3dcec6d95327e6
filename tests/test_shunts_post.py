import pytest

from post_helpers import assert_post_fails, case_run, run_post

import shunts_post  # noqa: E402  (post_helpers puts benches/ on the path)


def shunts_run(folder, case):
    return case_run(folder, case, "shunts.s2p")


def test_shunts_post_known_network_with_base_worse(tmp_path, monkeypatch, capsys):
    # The band edges hold larger real parts, so only the 5.8 GHz point gives these figures
    found = run_post(shunts_post, shunts_run(tmp_path, "bench_shunts.s2p"), monkeypatch, capsys)
    assert found == {"shunt_r_ohm": pytest.approx(7.0, abs=1e-4),
                     "base_r_ohm": pytest.approx(7.0, abs=1e-4),
                     "coll_r_ohm": pytest.approx(3.2, abs=1e-4)}


def test_shunts_post_known_network_with_coll_worse(tmp_path, monkeypatch, capsys):
    found = run_post(shunts_post, shunts_run(tmp_path, "bench_shunts_coll.s2p"), monkeypatch, capsys)
    assert found == {"shunt_r_ohm": pytest.approx(8.5, abs=1e-4),
                     "base_r_ohm": pytest.approx(2.5, abs=1e-4),
                     "coll_r_ohm": pytest.approx(8.5, abs=1e-4)}


@pytest.mark.parametrize("case, match", [(None, "missing"),
                                         ("bench_shunts_garbled.s2p", "not a readable Touchstone")])
def test_shunts_post_refuses_a_missing_or_garbled_file(tmp_path, monkeypatch, capsys, case, match):
    folder = shunts_run(tmp_path, case) if case else tmp_path
    assert_post_fails(shunts_post, folder, monkeypatch, capsys, match=match)


def test_shunts_post_refuses_a_sweep_without_5_8_ghz(tmp_path, monkeypatch, capsys):
    folder = shunts_run(tmp_path, "bench_shunts.s2p")
    lines = (folder / "shunts.s2p").read_text().splitlines()
    (folder / "shunts.s2p").write_text("\n".join(line for line in lines if not line.startswith("5.800e+09")) + "\n")
    assert_post_fails(shunts_post, folder, monkeypatch, capsys, match="5.8e+09")
