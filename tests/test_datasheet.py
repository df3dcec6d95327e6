import json
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
RUN = CASES / "datasheet_run"
CONFIG = CASES / "datasheet_config.toml"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402
import inductor_area  # noqa: E402
import results_table  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


@pytest.fixture(scope="module")
def data():
    return datasheet.collect_run(RUN, CONFIG)


@pytest.fixture
def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


def replace_in(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN ANSWERS FROM THE SMALL RUN

def test_worst_in_band_s11_at_each_ground_return(data):
    # the band holds 5.7, 5.8 and 5.9 GHz. 5.6 and 6.0 GHz carry 0.5 and must not count.
    assert data["lgnds"] == [0.0, 5e-11, 1e-10]
    assert data["ground"]["tt"] == pytest.approx([20 * math.log10(0.2), 20 * math.log10(0.2), 20 * math.log10(0.3)])
    assert data["ground"]["ss_hot"] == pytest.approx([-20.0, 20 * math.log10(0.08), 20 * math.log10(0.07)])


def test_worst_s11_is_found_at_either_end_of_the_band(data):
    # tt has its worst at 5.9 GHz, tt at 0.05 nH at 5.7 GHz, both 0.2
    assert data["ground"]["tt"][0] == pytest.approx(-13.9794, abs=1e-4)
    assert data["ground"]["tt"][1] == pytest.approx(-13.9794, abs=1e-4)


def test_sideband_terms_are_picked_by_name(data):
    assert data["sidebands"]["tt"] == {"tank": -78.0, "vb2": -86.0, "base": -72.0, "sideband": -68.0}
    # the ss_hot log prints them in another order
    assert data["sidebands"]["ss_hot"] == {"tank": -70.5, "vb2": -90.25, "base": -80.0, "sideband": -69.5}


def test_noise_figure_curve_is_the_ieee_figure(data):
    # inoise^2 = 4 k T0 R gives 3.0103 dB, and three times that 6.0206 dB
    frequency, figure = data["noise"]["tt"]
    assert len(frequency) == 31 and frequency[0] == pytest.approx(5e9) and frequency[-1] == pytest.approx(6.5e9)
    assert figure == pytest.approx(10 * math.log10(2), abs=1e-6)
    assert data["noise"]["ss_hot"][1] == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_least_k_of_the_small_network():
    # S11 = 0.5, S21 = 5, S12 = 0.01, S22 = 0.1 give Delta = 0 and k = (1 - 0.25 - 0.01) / 0.1
    network = datasheet.read_network(RUN / "spec/rf/tt")
    assert datasheet.least_k(network, 0.1e9, 20e9) == pytest.approx(7.4)


def test_worst_operating_figures_in_both_orders(data):
    # viref's worst is the second line of values.csv, wake's the first
    assert data["viref"] == (1.19, "ss_hot")
    assert data["wake"] == (0.97, "tt")


def test_conditions_come_from_the_corners_rows_and_deck(data):
    assert data["vdd"] == (1.65, 1.95)
    assert data["temp"] == (-40, 85)
    assert data["iref"] == pytest.approx(100e-6)
    assert (data["tone_gain_dbm"], data["tone_off_dbm"]) == (-25, 0)
    assert data["ramp"] == pytest.approx(10e-6)
    assert (data["iref_lead"], data["iref_lag"]) == (pytest.approx(1e-6), pytest.approx(4e-6))


def test_spice_numbers():
    assert datasheet.spice_number("10u") == pytest.approx(1e-5)
    assert datasheet.spice_number("-25") == -25
    assert datasheet.spice_number("1meg") == pytest.approx(1e6)
    assert datasheet.spice_number("2.5n") == pytest.approx(2.5e-9)
    assert datasheet.spice_number("5.8g") == pytest.approx(5.8e9)
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.spice_number("{tone_on * 2}")


def test_run_is_named_as_the_results_table_names_it(data):
    first = results_table.table(CONFIG, RUN / "spec/values.csv").splitlines()[0]
    assert first == f"Figures from the {data['run'].name}."
    assert data["run"].name.endswith(" UTC of tests/cases/datasheet_config.toml")


# SOURCES AND ROWS NOT MEASURED

def test_a_model_figure_comes_from_the_model(data):
    config = data["run"].config
    assert datasheet.results.source({"name": "iip3", "figure": "model.iip3_dbm"}, "configured", config) == "model"
    assert datasheet.results.source({"name": "s21", "figure": "rf.s21_db"}, "configured", config) == "extracted"


def test_a_row_not_measured_shows_no_number(data):
    run = data["run"]
    lines = datasheet.results_lines(run, run.rows)
    model = [line for line in lines if line.startswith("| model_s21 |")]
    assert model == ["| model_s21 | Model S21 against the extracted transistors | <= 0.5 dB | | | | | not measured, pending |"]
    nf = [line for line in lines if line.startswith("| nf |")]
    assert "| 6.021 |" in nf[0] and "| ss_hot |" in nf[0] and nf[0].endswith("| unmet |")
    assert datasheet.unmeasured_reasons(run) == ["- model_s21: the model bench is not built yet."]


def fake_estimate():
    spiral = inductor_area.Spiral(1, 10e-6, 2.1e-6, 80e-6)
    record = {"name": "Le", "target": 0.18e-9, "spiral": spiral, "inductance": 0.183e-9, "resistance": 1.14,
              "quality": 5.9, "width": 160e-6, "height": 161e-6}
    return inductor_area.Estimate(inductor_area.Spiral(1, 2e-6, 2.1e-6, 15.48e-6), 33.3e-12, 2e-6, 2.1e-6, [record])


def test_document_names_its_run_and_marks_itself_generated(data):
    whole = dict(data, area=(244.0, 246.0, 60024.0, "a test"), inductors=fake_estimate())
    text = datasheet.document(whole, RUN)
    lines = text.splitlines()
    assert lines[0] == "# caelum-lna datasheet"
    assert lines[2].startswith(f"Generated by tools/datasheet.py from the {data['run'].name}")
    assert lines[2].endswith("Do not edit by hand.")
    assert "| Wake-up | gain within 0.5 dB of its final value at most 0.97 us after pd falls, at tt" in text
    assert "| iref pin voltage | up to 1.190 V, at ss_hot |" in text
    assert "| Largest input in high gain | -25 dBm at 5.8 GHz from 50 ohm |" in text
    assert "| Largest input in bypass | 0 dBm at 5.8 GHz from 50 ohm |" in text
    assert "-25 dBm or less | the vce bench's tones, but for pd edges from high gain with a tone, which no bench runs" in text
    assert "244.0 um by 246.0 um, 0.0600 mm2" in text
    assert "![The drawn core](lna_core.png)" in text


def test_plots_are_small_pngs(data):
    images = datasheet.plots(data)
    assert len(images) == 5
    for name, image in images.items():
        assert name.startswith("datasheet_") and image.startswith(b"\x89PNG")
        assert len(image) < 100_000


# MISSING AND GARBLED INPUTS

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not a run folder"):
        datasheet.collect_run(tmp_path / "nothing", CONFIG)


def test_missing_values_fails(run_copy):
    (run_copy / "spec/values.csv").unlink()
    with pytest.raises(results_table.TableError, match="not found"):
        datasheet.collect_run(run_copy, CONFIG)


def test_missing_report_fails(run_copy):
    (run_copy / "report.json").unlink()
    with pytest.raises(DatasheetError, match="report.json not found"):
        datasheet.collect_run(run_copy, CONFIG)


def test_garbled_report_fails(run_copy):
    (run_copy / "report.json").write_text('{"name": "datasheet_config", "figures": ')
    with pytest.raises(DatasheetError, match="not readable JSON"):
        datasheet.collect_run(run_copy, CONFIG)


def test_report_of_another_configuration_fails(run_copy):
    replace_in(run_copy / "report.json", '"name": "datasheet_config"', '"name": "lna_core"')
    with pytest.raises(DatasheetError, match="run of 'lna_core'"):
        datasheet.collect_run(run_copy, CONFIG)


def test_report_figure_that_differs_from_values_fails(run_copy):
    replace_in(run_copy / "report.json", '"spec.viref": 1.19', '"spec.viref": 1.02')
    with pytest.raises(DatasheetError, match="viref: values.csv gives 1.19"):
        datasheet.collect_run(run_copy, CONFIG)


def test_report_figure_without_values_fails(run_copy):
    replace_in(run_copy / "report.json", '"spec.k_ground": 7.4', '"spec.k_ground": 7.4, "spec.model_s21": 0.2')
    with pytest.raises(DatasheetError, match="records model_s21 but values.csv"):
        datasheet.collect_run(run_copy, CONFIG)


def test_values_row_unknown_to_the_configuration_fails(run_copy):
    with (run_copy / "spec/values.csv").open("a") as stream:
        stream.write("gain,tt,3,dB,configured\n")
    with pytest.raises(DatasheetError, match="rows that the configuration does not: gain"):
        datasheet.collect_run(run_copy, CONFIG)


def test_missing_ground_return_run_fails(run_copy):
    shutil.rmtree(run_copy / "spec/rf/ss_hot_lgnd_1e-10")
    with pytest.raises(DatasheetError, match="no rf bench at ss_hot_lgnd_1e-10"):
        datasheet.collect_run(run_copy, CONFIG)


def test_missing_touchstone_file_fails(run_copy):
    (run_copy / "spec/rf/tt_lgnd_5e-11/rf.s2p").unlink()
    with pytest.raises(DatasheetError, match="rf.s2p is missing"):
        datasheet.collect_run(run_copy, CONFIG)


def test_touchstone_that_disagrees_with_values_fails(run_copy):
    replace_in(run_copy / "spec/values.csv", "s11,ss_hot,-20,", "s11,ss_hot,-19,")
    with pytest.raises(DatasheetError, match="s11 = -20 at ss_hot, but values.csv has -19"):
        datasheet.collect_run(run_copy, CONFIG)


def test_short_noise_sweep_fails(run_copy):
    path = run_copy / "spec/rf/tt/rf_noise.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(DatasheetError, match="fewer than 31"):
        datasheet.collect_run(run_copy, CONFIG)


def test_garbled_noise_sweep_fails(run_copy):
    replace_in(run_copy / "spec/rf/ss_hot/rf_noise.txt", " 5.0000000000e+09", " five")
    with pytest.raises(DatasheetError, match="text where numbers should be"):
        datasheet.collect_run(run_copy, CONFIG)


def test_missing_ripple_log_fails(run_copy):
    (run_copy / "spec/ripple/ss_hot/command.log").unlink()
    with pytest.raises(DatasheetError, match="ripple bench left no log"):
        datasheet.collect_run(run_copy, CONFIG)


@pytest.mark.parametrize("old, new", [
    ("base_dbc = -80.000\n", ""),
    ("base_dbc = -80.000", "base_dbc = low"),
    ("tank_dbc = -70.500", "tank_dbc = -70.500\ntank_dbc = -71.000"),
])
def test_garbled_ripple_log_fails(run_copy, old, new):
    replace_in(run_copy / "spec/ripple/ss_hot/command.log", old, new)
    with pytest.raises(DatasheetError, match="does not print"):
        datasheet.collect_run(run_copy, CONFIG)


def test_ripple_log_of_another_run_fails(run_copy):
    replace_in(run_copy / "spec/ripple/tt/command.log", "sideband_dbc = -68.000", "sideband_dbc = -66.000")
    with pytest.raises(DatasheetError, match="ripple_sideband = -66 at tt"):
        datasheet.collect_run(run_copy, CONFIG)


def test_deck_parameter_given_twice_fails(run_copy):
    replace_in(run_copy / "spec/vce/tt_temp_-40_vdd_1.95/run.sp", ".param t_ramp = 10u", ".param t_ramp = 10u\n.param t_ramp = 5u")
    with pytest.raises(DatasheetError, match="t_ramp 2 times"):
        datasheet.collect_run(run_copy, CONFIG)


def test_vce_runs_that_differ_fail(run_copy):
    replace_in(run_copy / "spec/vce/ss_hot_temp_85_vdd_1.95/run.sp", ".param tone_gain_dbm = -25", ".param tone_gain_dbm = -20")
    with pytest.raises(DatasheetError, match="set tone_gain_dbm to different values"):
        datasheet.collect_run(run_copy, CONFIG)


def test_section_figure_not_measured_fails(run_copy):
    path = run_copy / "spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("wake,")))
    replace_in(run_copy / "report.json", '"spec.wake": 0.97,', "")
    with pytest.raises(DatasheetError, match="did not measure wake"):
        datasheet.collect_run(run_copy, CONFIG)


def test_usage_without_a_run_folder():
    with pytest.raises(DatasheetError, match="usage"):
        datasheet.main([])


# CORE AREA

def write_core(path, width_um, height_um):
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lna_core")
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width_um, height_um))
    layout.write(str(path))


def test_core_area_from_the_run_layout(tmp_path):
    gds = tmp_path / "lna_core.gds"
    write_core(gds, 244, 246)
    report = {"figures": {}, "inputs": {str(gds): datasheet.sha256(gds)}}
    width, height, area, how = datasheet.core_area(report, gds)
    assert (width, height, area) == pytest.approx((244, 246, 60024))
    assert "bounding box" in how


def test_core_area_from_the_report_first(tmp_path):
    report = {"figures": {"lna_core.area_um2": 60024.0}, "inputs": {}}
    assert datasheet.core_area(report, tmp_path / "none.gds")[2:] == (60024.0, "lna_core.area_um2 in the run's report")


def test_core_layout_that_the_run_did_not_use_fails(tmp_path):
    gds = tmp_path / "lna_core.gds"
    write_core(gds, 244, 246)
    report = {"figures": {}, "inputs": {str(gds): "0" * 64}}
    with pytest.raises(DatasheetError, match="not the layout that the run used"):
        datasheet.core_area(report, gds)


def test_core_layout_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.core_area({"figures": {}, "inputs": {}}, tmp_path / "lna_core.gds")


# INDUCTOR ESTIMATE

def test_one_turn_by_hand():
    # d_in 80 um, d_out 100 um, d_avg 90 um, fill 1/9:
    # L = mu0 * 90 um * 1.07 / 2 * (ln(2.29 * 9) + 0.19 / 81) = 183.2 pH
    # delta = sqrt(3.3e-8 / (pi 5.8 GHz mu0)) = 1.2005 um, effective thickness 1.1018 um
    # length 8 tan(22.5 deg) 90 um + 2 (31 + 10) um = 380.23 um, R = 3.3e-8 * 380.23 um / (10 um * 1.1018 um)
    spiral = inductor_area.Spiral(1, 10e-6, 2.1e-6, 80e-6)
    assert inductor_area.outer_diameter(spiral) == pytest.approx(100e-6)
    assert inductor_area.inductance(spiral) == pytest.approx(183.22e-12, rel=1e-4)
    assert inductor_area.skin_depth(inductor_area.TOPMETAL2, 5.8e9) == pytest.approx(1.2005e-6, rel=1e-4)
    assert inductor_area.spiral_length(spiral) == pytest.approx(298.23e-6, rel=1e-4)
    assert inductor_area.lead_length(spiral) == pytest.approx(82e-6)
    assert inductor_area.series_resistance(spiral, 5.8e9) == pytest.approx(1.1388, rel=1e-3)
    assert inductor_area.quality(spiral, 5.8e9) == pytest.approx(5.864, rel=1e-3)


def test_two_turns_by_hand():
    # d_out 124.2 um, d_avg 102.1 um, fill 0.21646: L = 4 mu0 * 102.1 um * 0.535 * 2.3678 = 650.1 pH
    # turns at 90 and 114.2 um across: 676.66 um on TopMetal2, 2.0266 ohm
    # leads 2 (31 + 20 + 2.1) um on TopMetal1 (delta 1.2539 um, effective 0.99945 um): 0.3825 ohm
    spiral = inductor_area.Spiral(2, 10e-6, 2.1e-6, 80e-6)
    assert inductor_area.inductance(spiral) == pytest.approx(650.13e-12, rel=1e-4)
    assert inductor_area.lead_metal(spiral) is inductor_area.TOPMETAL1
    assert inductor_area.spiral_length(spiral) == pytest.approx(676.66e-6, rel=1e-4)
    assert inductor_area.series_resistance(spiral, 5.8e9) == pytest.approx(2.4091, rel=1e-3)
    assert inductor_area.quality(spiral, 5.8e9) == pytest.approx(9.834, rel=1e-3)


def test_skin_effect_is_only_a_high_frequency_loss():
    metal = inductor_area.TOPMETAL2
    direct = metal.sheet * 100e-6 / 10e-6
    assert inductor_area.ac_resistance(metal, 100e-6, 10e-6, 1e3) == pytest.approx(direct, rel=1e-3)
    assert inductor_area.ac_resistance(metal, 100e-6, 10e-6, 5.8e9) == pytest.approx(2.7227 * direct, rel=1e-3)


def test_chosen_spiral_meets_its_target():
    spiral = inductor_area.choose(0.26e-9, lambda turns, width, space: 15e-6, 2.1e-6, 2e-6)
    assert inductor_area.inductance(spiral) == pytest.approx(0.26e-9, rel=0.05)
    assert inductor_area.quality(spiral, 5.8e9) >= 10
    narrower = inductor_area.Spiral(spiral.turns, spiral.width - inductor_area.WIDTH_STEP, spiral.space,
                                    inductor_area.inner_for(0.26e-9, spiral.turns, spiral.width - inductor_area.WIDTH_STEP,
                                                            spiral.space, 15e-6))
    assert inductor_area.quality(narrower, 5.8e9) < 10


def test_target_out_of_reach_fails():
    with pytest.raises(inductor_area.EstimateError, match="reaches"):
        inductor_area.choose(0.26e-9, lambda turns, width, space: 2e-3, 2.1e-6, 2e-6)


def test_kit_numbers():
    assert inductor_area.kit_number("2.1u") == pytest.approx(2.1e-6)
    assert inductor_area.kit_number("33.303pH") == pytest.approx(33.303e-12)
    assert inductor_area.kit_number("577.7m") == pytest.approx(0.5777)
    with pytest.raises(inductor_area.EstimateError):
        inductor_area.kit_number("wide")


# REAL-NUMBER MODEL

MODEL_LOG = """note: a line the model bench prints before its figures
s21_error_db = {error}
s21_db = 13.9800
iip3_dbm = -2.552
nf_db = 3.0200
slope_im3 = 2.9762
s21_extracted_db = 13.9794
nf_extracted_db = 3.0103
iip3_schematic_dbm = -2.540
"""


def add_model(folder, errors={"tt": 0.0026, "ss_hot": 0.31}, recorded=None):
    """The model bench's log and parameter file at each corner, and its row in values.csv and report.json."""
    recorded = recorded or errors
    for corner, error in errors.items():
        place = folder / "spec" / "model" / corner
        place.mkdir(parents=True)
        (place / "command.log").write_text(MODEL_LOG.format(error=error))
        (place / "caelum_lna.params").write_text(f"# {corner}\nf0_hz = 5.8e+09\n")
    with (folder / "spec" / "values.csv").open("a") as stream:
        for corner, error in recorded.items():
            stream.write(f"model_s21,{corner},{error},dB,configured\n")
    report = json.loads((folder / "report.json").read_text())
    report["figures"]["spec.model_s21"] = max(recorded.values())
    (folder / "report.json").write_text(json.dumps(report))


def test_model_figures_and_parameter_files_come_from_each_corner(run_copy):
    add_model(run_copy)
    data = datasheet.collect_run(run_copy, CONFIG)
    assert data["model"]["ss_hot"][0]["s21_error_db"] == pytest.approx(0.31)
    assert data["model"]["tt"][0]["iip3_schematic_dbm"] == pytest.approx(-2.54)
    copies = datasheet.parameter_copies(data)
    assert sorted(copies) == ["ss_hot.params", "tt.params"]
    assert copies["tt.params"].splitlines()[0].startswith("# copied by tools/datasheet.py from the `signoff run`")
    assert copies["tt.params"].endswith("# tt\nf0_hz = 5.8e+09\n")
    table = [line for line in datasheet.model_lines(data) if line.startswith("| ss_hot |")]
    assert table == ["| ss_hot | 13.98 dB | 13.98 dB | 0.310 dB | 3.01 dB | 3.02 dB | -2.54 dBm | -2.55 dBm | 2.98 |"]


def test_a_run_without_model_rows_copies_no_parameter_file(data):
    assert data["model"] is None
    assert datasheet.parameter_copies(data) == {}


def test_a_model_log_from_another_run_is_refused(run_copy):
    add_model(run_copy, recorded={"tt": 0.0026, "ss_hot": 0.29})
    with pytest.raises(DatasheetError, match="model_s21"):
        datasheet.collect_run(run_copy, CONFIG)


@pytest.mark.parametrize("broken", ["command.log", "caelum_lna.params"])
def test_a_missing_model_file_is_refused(run_copy, broken):
    add_model(run_copy)
    (run_copy / "spec" / "model" / "tt" / broken).unlink()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.collect_run(run_copy, CONFIG)


def test_a_garbled_model_log_is_refused(run_copy):
    add_model(run_copy)
    replace_in(run_copy / "spec" / "model" / "tt" / "command.log", "nf_db = 3.0200", "nf_db = three")
    with pytest.raises(DatasheetError, match="nf_db"):
        datasheet.collect_run(run_copy, CONFIG)


def test_a_logged_figure_that_is_not_finite_is_refused(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tank_dbc = -78\nvb2_dbc = 1e999\nbase_dbc = -72\nsideband_dbc = -68\n")
    with pytest.raises(DatasheetError, match="not finite"):
        datasheet.sideband_terms(log)
