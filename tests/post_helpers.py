"""Helpers that the bench post-script tests share: a wrdata file writer, a case copied into a run
folder and a run of a post script."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))

from measure import main  # noqa: E402


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(names), comments=" ")


def case_run(folder, case, name):
    """A run folder holding the case file under the name that the bench writes."""
    shutil.copy(CASES / case, folder / name)
    return folder


def figures(text):
    found = {}
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=")
            found[name.strip()] = float(value)
    return found


def run_post(module, folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    main(module.measure)
    return figures(capsys.readouterr().out)


def assert_post_fails(module, folder, monkeypatch, capsys, match="post script failed"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(SystemExit) as exit_info:
        main(module.measure)
    assert exit_info.value.code == 1
    out, err = capsys.readouterr()
    assert "=" not in out
    assert "post script failed" in err
    assert match in err
