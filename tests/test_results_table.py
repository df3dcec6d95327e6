import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import results_table  # noqa: E402


def test_worst_of_a_lower_bound_is_the_least_in_both_orders():
    row = {"name": "s21", "min": 10}
    assert results_table.worst(row, [(18.0, "tt"), (16.0, "ss_hot")]) == (16.0, "ss_hot")
    assert results_table.worst(row, [(16.0, "ss_hot"), (18.0, "tt")]) == (16.0, "ss_hot")


def test_worst_of_an_upper_bound_is_the_greatest_in_both_orders():
    row = {"name": "nf", "max": 3.8}
    assert results_table.worst(row, [(1.3, "tt"), (1.9, "ss_hot")]) == (1.9, "ss_hot")
    assert results_table.worst(row, [(1.9, "ss_hot"), (1.3, "tt")]) == (1.9, "ss_hot")


def test_worst_of_a_window_is_the_value_nearest_either_edge():
    row = {"name": "rsopt", "min": 47.5, "max": 52.5}
    assert results_table.worst(row, [(48.0, "a"), (51.0, "b")]) == (48.0, "a")
    assert results_table.worst(row, [(52.2, "b"), (48.0, "a")]) == (52.2, "b")


def test_a_miss_counts_as_negative_margin():
    assert results_table.margin({"name": "k", "min": 1}, 0.8) == pytest.approx(-0.2)
    assert results_table.margin({"name": "nf", "max": 3.8}, 4.0) == pytest.approx(-0.2)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results_table.TableError, match="not found"):
        results_table.read_values(tmp_path / "values.csv")


def test_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,tt,high,dB,schematic\n")
    with pytest.raises(results_table.TableError, match="unreadable"):
        results_table.read_values(path)


def test_row_without_values_fails():
    with pytest.raises(results_table.TableError, match="no value"):
        results_table.worst({"name": "s21", "min": 10}, [])


LAYOUT = {"library": {"cells": ["lna_core"], "layout": "build/layout/{cell}.gds", "parasitics": "c"}}
SCHEMATIC = {"library": {"cells": ["lna_core"], "schematic": "circuit/{cell}.spice"}}


def test_configured_netlists_are_the_extraction_only_where_every_cell_is_drawn():
    row = {"name": "s21", "figure": "rf.s21_db"}
    assert results_table.source(row, "configured", LAYOUT) == "extracted"
    assert results_table.source(row, "configured", SCHEMATIC) == "configured"
    assert results_table.source(row, "schematic", LAYOUT) == "schematic"
    mixed = {"library": {"cells": ["lna_core", "input_match"], "schematic": "circuit/{cell}.spice"},
             "cell": [{"name": "lna_core", "layout": "build/layout/lna_core.gds", "parasitics": "c"}]}
    assert results_table.source(row, "configured", mixed) == "configured"
    mixed["cell"].append({"name": "input_match", "layout": "x.gds", "parasitics": "c"})
    assert results_table.source(row, "configured", mixed) == "extracted"


def test_noise_fit_is_always_schematic():
    assert results_table.source({"name": "rsopt", "figure": "noise_fit.rsopt_ohm"}, "configured", LAYOUT) == "schematic"


def test_a_configuration_without_cells_fails():
    with pytest.raises(results_table.TableError, match="no cells"):
        results_table.source({"name": "s21", "figure": "rf.s21_db"}, "configured", {"library": {}})


def test_bypass_two_tone_is_always_schematic():
    row = {"name": "byp_iip3", "figure": "bypass.iip3_dbm"}
    assert results_table.source(row, "configured", LAYOUT) == "schematic"
    assert results_table.source({"name": "byp_s21", "figure": "rf.byp_s21_db"}, "configured", LAYOUT) == "extracted"


def test_crossings_table_goes_between_the_markers_and_names_rows_not_run(tmp_path):
    config_path, _, _ = results_table.CROSSINGS
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n"
                                             "s21,ff_hot_low,14.0,dB,configured\ns21,sf_cold,12.5,dB,configured\n")
    document = tmp_path / "crossings.md"
    document.write_text(f"before\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n")
    results_table.write_table(document, config_path, run, "not run at these corners")
    text = document.read_text()
    assert text.startswith("before\n") and text.endswith("after\n") and "\nold\n" not in text
    s21 = next(line for line in text.splitlines() if line.startswith("| s21 |"))
    assert "| 12.5 | 2.5 | sf_cold | extracted | met |" in s21
    nf = next(line for line in text.splitlines() if line.startswith("| nf |"))
    assert nf.endswith("| not run at these corners |")


def test_a_document_without_markers_fails(tmp_path):
    document = tmp_path / "crossings.md"
    document.write_text("no markers\n")
    with pytest.raises(results_table.TableError, match="no results markers"):
        results_table.write_table(document, results_table.CONFIG, tmp_path, "not run")
