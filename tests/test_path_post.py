import math

import pytest

from post_helpers import assert_post_fails, case_run, run_post

import path_post  # noqa: E402  (post_helpers puts benches/ on the path)


def path_run(folder, case):
    return case_run(folder, case, "rf_path.s2p")


def test_path_post_known_network(tmp_path, monkeypatch, capsys):
    # S12 peaks at 0.05 at 15 GHz, while S21 is 0.2 everywhere
    found = run_post(path_post, path_run(tmp_path, "bench_rf_path.s2p"), monkeypatch, capsys)
    assert found == {"path_s12_max_db": pytest.approx(20 * math.log10(0.05), abs=1e-4)}


def test_path_post_refuses_a_missing_file(tmp_path, monkeypatch, capsys):
    assert_post_fails(path_post, tmp_path, monkeypatch, capsys, match="missing")


def test_path_post_refuses_a_garbled_file(tmp_path, monkeypatch, capsys):
    assert_post_fails(path_post, path_run(tmp_path, "bench_rf_garbled.s2p"), monkeypatch, capsys)


def test_path_post_refuses_a_sweep_short_of_20_ghz(tmp_path, monkeypatch, capsys):
    folder = path_run(tmp_path, "bench_rf_path.s2p")
    lines = (folder / "rf_path.s2p").read_text().splitlines()
    (folder / "rf_path.s2p").write_text("\n".join(line for line in lines if not line.startswith("2.0e10")) + "\n")
    assert_post_fails(path_post, folder, monkeypatch, capsys)
