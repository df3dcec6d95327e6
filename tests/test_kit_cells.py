import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# KLayout's Python, as the Makefile picks it
PYTHON = os.environ.get("PYTHON_EXE") or sys.executable


def test_runs_at_once_each_load_the_kit_library_from_a_folder_of_their_own(tmp_path):
    # The sign-off's fault builds run `make layout` side by side. With the kit library's
    # preprocessed modules in the shared temporary folder, five of six such runs failed.
    runs = [subprocess.Popen([PYTHON, str(ROOT / "layout" / "kit_cells.py"), "pcells", str(tmp_path / f"kit{index}.gds")],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) for index in range(4)]
    outputs = [run.communicate(timeout=300)[0] for run in runs]
    assert [run.returncode for run in runs] == [0, 0, 0, 0], outputs
    assert all((tmp_path / f"kit{index}.gds").stat().st_size > 0 for index in range(4))


def test_the_private_folder_is_removed_at_exit():
    script = ("import runpy, sys, tempfile; sys.argv = ['kit_cells.py']; "
              f"runpy.run_path({str(ROOT / 'layout' / 'kit_cells.py')!r}); print(tempfile.gettempdir())")
    folder = subprocess.run([PYTHON, "-c", script], capture_output=True, text=True, check=True).stdout.split()[-1]
    assert Path(folder).name.startswith("kit_cells_")
    assert Path(folder).parent == Path(tempfile.gettempdir())
    assert not Path(folder).exists()
