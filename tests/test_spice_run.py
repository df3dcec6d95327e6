import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from spice_run import Setting, SpiceError, deck_lines, header_includes, netlist_texts  # noqa: E402

CELLS = ".subckt lna_core base emit coll vcc vss vss_rf q2_return iref pd\n.ends lna_core\n"


def setting(tmp_path, header_lines):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(["* tt", ".temp 27", *header_lines]) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    return Setting(tmp_path, header, netlist)


def test_header_includes_names_only_circuit_files(tmp_path):
    where = setting(tmp_path, [f'.include "{ROOT}/circuit/input_match.spice"',
                               f".include {ROOT}/circuit/output_match.spice",
                               ".include /elsewhere/models.lib"])
    assert header_includes(where) == {"input_match", "output_match"}


def test_cells_from_the_header_are_read_but_not_included_again(tmp_path, capsys):
    where = setting(tmp_path, [f'.include "{ROOT}/circuit/input_match.spice"'])
    texts = netlist_texts(where)
    assert set(texts) == {"cells", "input_match", "output_match", "mode_control", "bypass_switch", "stack_shunts", "top"}
    # only the cell that neither the netlist nor the header holds gets a note
    out = capsys.readouterr().out
    assert "output_match is taken from circuit/output_match.spice" in out
    assert "input_match" not in out
    lines = deck_lines(where, "case", texts, [], [])
    includes = [line for line in lines if line.startswith(".include")]
    assert not any(line.endswith("input_match.spice") for line in includes)
    assert any(line.endswith("output_match.spice") for line in includes)


def test_an_edited_cell_from_the_header_fails(tmp_path):
    where = setting(tmp_path, [f'.include "{ROOT}/circuit/input_match.spice"'])
    texts = netlist_texts(where)
    texts["input_match"] += "* edited\n"
    with pytest.raises(SpiceError, match="header"):
        deck_lines(where, "case", texts, [], [])
