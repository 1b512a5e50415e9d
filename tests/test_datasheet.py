# ==============================================================================
# tests/test_datasheet.py
# Datasheet tables from small values files
# ==============================================================================

import importlib.util
import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

sys.path.insert(0, str(CASES))
import datasheet_model  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture
def config():
    return datasheet.read_rows(["datasheet_limits.toml"], CASES)


def load(folder, config):
    rows, corners = config
    paths = datasheet.values_files([folder])
    return datasheet.merge_values(paths, rows, corners)


def write_run(folder, lines):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return folder


def cells(config, values):
    rows, _ = config
    return {name: datasheet.row_cells(row, values, {}) for name, row in rows.items()}


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def test_rows_follow_the_include(config):
    rows, corners = config
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    assert rows["f0_low"]["bench"] == "lp_ac"
    assert rows["f0_low"]["quantity"] == "f0_code0_khz"
    assert rows["f0_low"]["corners"] == ["tt", "ss_cold", "ff_hot"]
    assert rows["power"]["corners"] == ["tt"]


def test_project_rows_are_read():
    rows, corners = datasheet.read_rows()
    assert list(corners) == datasheet.PLOT_CORNERS
    assert {"f0_code0", "q_code15", "power", "gm_span", "cf_ratio"} <= set(rows)
    assert rows["offset"]["corners"] == ["tt"]
    assert all(name in rows for name in datasheet.CHARACTERISTICS)


# ------------------------------------------------------------------------------
# Least, typical and greatest
# ------------------------------------------------------------------------------
def test_known_min_typ_max(config):
    table = cells(config, load(CASES / "datasheet_run", config))
    assert table["f0_low"][1:4] == ["12.25", "16.50", "24.00"]
    assert table["f0_low"][6:8] == ["ss_cold", "met"]
    assert table["q_low"][1:4] == ["0.6200", "0.7000", "0.8400"]
    assert table["q_low"][5] == "0.6 to 0.85"


def test_tt_only_row_has_no_spread(config):
    table = cells(config, load(CASES / "datasheet_run", config))
    assert table["power"][1:4] == ["", "24.00", ""]
    assert table["power"][7] == "met"


def test_row_missing_at_a_corner_is_not_run(config):
    table = cells(config, load(CASES / "datasheet_run", config))
    assert table["margin"][1] == "not run"
    assert table["margin"][3] == "not run"
    assert table["margin"][6] == "not run"
    assert table["margin"][7] == "not run at ff_hot"
    assert table["margin"][2] == "55.00"


def test_row_absent_everywhere_is_not_run(config, tmp_path):
    folder = write_run(tmp_path / "run", ["power,tt,24.0,uW,schematic"])
    table = cells(config, load(folder, config))
    assert table["f0_low"][1:4] == ["not run"] * 3
    assert table["f0_low"][7] == "not run at tt, ss_cold and ff_hot"


# Each case: row, its values, and the expected cells by column (2 Typ, 6 Worst at, 7 Status).
# In the range case 0.62 lies 0.02 above the lower bar and 0.84 lies 0.01 below the upper one.
WORST_CASES = {
    "lower limit": ("margin", ["margin,tt,62.5,deg,schematic", "margin,tt,44.0,deg,schematic",
                               "margin,ss_cold,48.0,deg,schematic", "margin,ff_hot,51.0,deg,schematic"],
                    {2: "44.00", 6: "tt", 7: "missed"}),
    "upper limit": ("f0_low", ["f0_low,tt,16.5,kHz,schematic", "f0_low,ss_cold,12.0,kHz,schematic",
                               "f0_low,ff_hot,24.0,kHz,schematic"],
                    {6: "ff_hot", 7: "met"}),
    "range, nearest either bar": ("q_low", ["q_low,tt,0.70,,schematic", "q_low,ss_cold,0.62,,schematic",
                                            "q_low,ff_hot,0.84,,schematic"],
                                  {6: "ff_hot", 7: "met"}),
}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("case", WORST_CASES)
def test_worst_over_the_corners(config, tmp_path, case, order):
    name, lines, expected = WORST_CASES[case]
    table = cells(config, load(write_run(tmp_path / "run", lines[::order]), config))
    assert {column: table[name][column] for column in expected} == expected


def test_sign_matters_for_the_worst(config):
    rows, _ = config
    pairs = [(-50.0, "tt"), (50.0, "ss_cold")]
    assert datasheet.worst(rows["margin"], pairs) == (-50.0, "tt")
    assert datasheet.worst(rows["f0_low"], pairs) == (50.0, "ss_cold")


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_values_file_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no spec/values.csv"):
        datasheet.values_files([tmp_path])


def test_garbled_value_fails(config):
    with pytest.raises(datasheet.DatasheetError, match="not a finite number"):
        load(CASES / "datasheet_garbled", config)


@pytest.mark.parametrize("text, message", [
    ("", "first line"),
    ("row,value,where,unit,netlist\n", "first line"),
    (HEADER + "f0_low,tt,16.5,kHz\n", "4 fields"),
    (HEADER + "f0_low,tt,nan,kHz,schematic\n", "not a finite number"),
    (HEADER + "f0_high,tt,16.5,kHz,schematic\n", "in no configuration"),
    (HEADER + "f0_low,nokit_corner,16.5,kHz,schematic\n", "no known corner"),
    (HEADER + "f0_low,tt,16.5,Hz,schematic\n", "unit"),
    (HEADER + "f0_low,tt,16.5,kHz,\n", "no netlist"),
])
def test_garbled_lines_fail(config, tmp_path, text, message):
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir()
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        load(tmp_path, config)


def test_same_point_in_two_files_fails(config, tmp_path):
    first = write_run(tmp_path / "first", ["f0_low,tt,16.5,kHz,schematic"])
    second = write_run(tmp_path / "second", ["f0_low,tt,17.0,kHz,schematic"])
    rows, corners = config
    with pytest.raises(datasheet.DatasheetError, match="another values file"):
        datasheet.merge_values(datasheet.values_files([first, second]), rows, corners)


def test_configuration_folders_are_found(tmp_path):
    for name in ("biquad", "capbank"):
        write_run(tmp_path / name, [])
    found = datasheet.values_files([tmp_path])
    assert [path.parent.parent.name for path in found] == ["biquad", "capbank"]


def test_markers_are_required():
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.replace_block("no markers here\n", "characteristics", ["| a |"])
    begin = datasheet.MARK.format(name="f0", end="begin")
    end = datasheet.MARK.format(name="f0", end="end")
    text = datasheet.replace_block(f"head\n{begin}\nold\n{end}\ntail\n", "f0", ["new"])
    assert text == f"head\n{begin}\nnew\n{end}\ntail\n"


# ------------------------------------------------------------------------------
# Netlists, printed figures and the power sweep
# ------------------------------------------------------------------------------
def test_netlist_names_the_extracted_cells(tmp_path):
    run = tmp_path / "spec" / "lp_ac" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(
        "* The cells of bench lp_ac\n* vdiba, extracted by Magic\n.subckt vdiba a b\n.ends\n"
        "* capbank, extracted by Magic\n.subckt capbank a b\n.ends\n"
        "* tune_dac\n.subckt tune_dac a b\n* Mirrors\nM1 a b c d nmos\n.ends\n")
    found = datasheet.cells_of(tmp_path / "spec", "lp_ac")
    assert found == {"vdiba": True, "capbank": True, "tune_dac": False}
    assert datasheet.describe_netlist("schematic", found) == "vdiba and capbank extracted, tune_dac schematic"
    assert datasheet.describe_netlist("layout", {}) == "extracted"
    assert datasheet.describe_netlist("schematic", {}) == "schematic"


def test_run_logs_add_figures(config, tmp_path):
    folder = write_run(tmp_path / "run", ["f0_low,tt,16.5,kHz,schematic"])
    log = folder / "spec" / "lp_ac" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Doing analysis at TEMP = 27.000000\nf0_code8_khz = 7.7085520000e+01\n"
                   "bp_gain_code0_db    =  2.207511e+00 at=  1.927525e+04\n")
    rows, corners = config
    paths = datasheet.values_files([folder])
    figures = datasheet.printed_figures(paths, rows, datasheet.merge_values(paths, rows, corners))
    assert figures[("lp_ac", "tt")] == {"f0_code0_khz": 16.5, "f0_code8_khz": 77.08552,
                                        "bp_gain_code0_db": 2.207511}


def test_power_sweep_needs_every_code(config, tmp_path):
    lines = [f"power,tt code={code}.0,{10 + code},uW,schematic" for code in range(16)]
    sweep = datasheet.power_sweep(write_run(tmp_path / "full", lines), *config)
    assert sweep[0] == 10 and sweep[15] == 25
    with pytest.raises(datasheet.DatasheetError, match="lacks codes 7"):
        datasheet.power_sweep(write_run(tmp_path / "short", lines[:7] + lines[8:]), *config)


def test_number_keeps_four_figures():
    assert datasheet.number(125.0503) == "125.1"
    assert datasheet.number(0.70094) == "0.7009"
    assert datasheet.number(-211.6116) == "-211.6"
    assert datasheet.number(16.4963) == "16.50"
    assert datasheet.number(None) == "not run"


# ------------------------------------------------------------------------------
# Plot data
# ------------------------------------------------------------------------------
def test_transistor_points_at_f0():
    figures = {("lp_ac", "tt"): {"f0_code0_khz": 16.5, "q_code0": 0.5, "f0_code15_khz": 125.0},
               ("modes", "tt"): {"bp_peak_code0_khz": 20.0, "bp_gain_code0_db": 2.0,
                                 "hp_high_code0_db": -1.5, "hp_low_code0_db": -37.0}}
    points = datasheet.transistor_response_points(figures)
    assert points["lp"] == [(0, 16.5e3, pytest.approx(20 * math.log10(0.5)))]
    assert points["bp"] == [(0, 20e3, 2.0)]
    assert points["hp"] == [(0, 200e3, -1.5), (0, pytest.approx(2e3), -37.0)]
    assert datasheet.transistor_f0_points(figures)["tt"] == [(0, 16.5), (15, 125.0)]
    assert datasheet.transistor_f0_points(figures)["ss_cold"] == []


def test_model_curves_from_the_stand_in():
    parameters = datasheet_model.params.load(CASES / "datasheet_params.json")
    frequency = np.array([10.0, datasheet_model.biquad.f0_hz(parameters, 0), 1e8])
    curves = datasheet.response_curves(datasheet_model, parameters, frequency)
    assert [code for code, _ in curves["lp"]] == datasheet.CODES
    lp, bp, hp = (dict(curves[mode])[0] for mode in ("lp", "bp", "hp"))
    q = datasheet_model.biquad.q(parameters, 0)
    assert lp[0] == pytest.approx(0, abs=0.01)
    assert lp[1] == pytest.approx(20 * math.log10(q), abs=0.01)
    assert bp[1] == pytest.approx(20 * math.log10(parameters["beta"]), abs=0.01)
    assert hp[2] == pytest.approx(20 * math.log10(parameters["beta"]), abs=0.01)
    assert lp[2] < -100 and hp[0] < -100


def test_missing_model_parameters_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no model parameters for tt"):
        datasheet.model_parameters(datasheet_model, tmp_path, ["tt"])
    shutil.copy(CASES / "datasheet_params.json", tmp_path / "tt.json")
    (tmp_path / "ss_cold.json").write_text('{"beta": 1}')
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.model_parameters(datasheet_model, tmp_path, ["tt", "ss_cold"])


def test_one_corner_row_with_a_spread_keeps_it(config, tmp_path):
    # a 3 sigma row gives its low and high bound at tt
    lines = ["power,\"tt, 3sigma of 40 samples\",-20.5,uW,schematic",
             "power,\"tt, 3sigma of 40 samples\",18.0,uW,schematic"]
    table = cells(config, load(write_run(tmp_path / "run", lines), config))
    assert table["power"][1:4] == ["-20.50", "18.00", "18.00"]
    assert table["power"][6] == "tt, 3sigma of 40 samples"


def test_parameter_is_the_first_sentence():
    assert datasheet.first_sentence("Peaking, codes 0 and 15. A two-pole loop") == "Peaking, codes 0 and 15"
    assert datasheet.first_sentence("LP DC error 1.2 to 2 ms after power-up") == "LP DC error 1.2 to 2 ms after power-up"


# ------------------------------------------------------------------------------
# README results table and the pending list
# ------------------------------------------------------------------------------
def readme_lines(config, values, pending=()):
    rows, _ = config
    table = datasheet.readme_table(rows, values, {}, set(pending))
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]] for line in table[2:]}


@pytest.mark.parametrize("order", [1, -1])
def test_readme_gives_the_worst_with_its_corner(config, tmp_path, order):
    lines = ["margin,tt,62.5,deg,schematic", "margin,ss_cold,48.0,deg,schematic",
             "margin,ff_hot,46.0,deg,schematic"][::order]
    table = readme_lines(config, load(write_run(tmp_path / "run", lines), config))
    # Run, Netlist, Limit, Worst, Worst at, Typical, Status
    assert table["Phase margin"][2:] == ["at least 45 deg", "46.00 deg", "ff_hot", "62.50 deg", "met"]


def test_readme_marks_a_pending_miss(config, tmp_path):
    lines = ["margin,tt,44.0,deg,schematic", "margin,ss_cold,48.0,deg,schematic",
             "margin,ff_hot,51.0,deg,schematic"]
    values = load(write_run(tmp_path / "run", lines), config)
    assert readme_lines(config, values)["Phase margin"][-1] == "missed"
    assert readme_lines(config, values, ["margin"])["Phase margin"][-1] == "missed (pending)"


def test_pending_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("biquad:spec:margin   reason\nbiquad:faults   not built\n\nbiquad:spec:q_low  reason\n")
    assert datasheet.read_pending(path) == {"margin", "q_low"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_pending(tmp_path / "pending")


# ------------------------------------------------------------------------------
# Q settings of the model
# ------------------------------------------------------------------------------
def test_q_settings_table_follows_each_setting():
    model = datasheet.load_model()
    parameters = model.params.load(CASES / "model_ideal.json")
    header, _, *lines = datasheet.q_settings_table(model, parameters, codes=[15])
    assert [cell.strip() for cell in header.strip("|").split("|")][-1] == "Q, code 15"
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    assert [row[0] for row in cells] == ["0 1", "0 0", "1 0", "1 1"]
    q = {row[0]: float(row[-1]) for row in cells}
    # the ideal file scales the tail ratio by 0.82 ** 2 and 1.85 ** 2 at 0 1 and 1 1
    assert q["0 1"] / q["0 0"] == pytest.approx(0.82, abs=2e-3)
    assert q["1 1"] / q["0 0"] == pytest.approx(1.85, abs=5e-3)
    assert len({row[3] for row in cells}) == 1


# ------------------------------------------------------------------------------
# Q settings of the filter
# ------------------------------------------------------------------------------
def settings_run(folder, logs=(0, 1, 2, 3), left_out=()):
    units = {"noise": "uV", "thd": "dB", "power": "uW"}
    lines = [f"{row},tt qset={setting}.0,{value},{units[row]},schematic"
             for setting in (0, 1, 2, 3) for row, value in
             (("noise", 280 + setting), ("thd", -50 - setting), ("power", 24 + setting / 10))
             if (row, setting) not in left_out]
    write_run(folder, lines)
    for setting in logs:
        log = folder / "spec" / "lp_ac" / f"tt_qset_{setting}.0" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"f0_code8_khz = {70 + setting}\nq_code8 = {[0.72, 0.58, 0.94, 1.27][setting]}\n")
    return folder


def test_settings_table_in_order_of_q(config, tmp_path):
    sweep = datasheet.settings_sweep(settings_run(tmp_path / "run"), *config)
    assert sweep[3] == {"noise": 283, "thd": -53, "power": 24.3, "f0_code8_khz": 73, "q_code8": 1.27}
    _, _, *lines = datasheet.settings_table(sweep)
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    assert [row[0] for row in cells] == ["0 1", "0 0", "1 0", "1 1"]
    assert [row[4] for row in cells] == ["0.580", "0.720", "0.940", "1.270"]
    assert [row[3] for row in cells] == ["71.00", "70.00", "72.00", "73.00"]
    assert cells[0][5:] == ["281.0", "-51.00", "24.10"]


def test_settings_sweep_needs_every_setting(config, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="tt_qset_2.0/run.log is missing"):
        datasheet.settings_sweep(settings_run(tmp_path / "log", logs=(0, 1, 3)), *config)
    with pytest.raises(datasheet.DatasheetError, match="lacks thd at qset=1"):
        datasheet.settings_sweep(settings_run(tmp_path / "row", left_out=[("thd", 1)]), *config)


def test_settings_sweep_needs_the_printed_figures(config, tmp_path):
    folder = settings_run(tmp_path / "run")
    (folder / "spec" / "lp_ac" / "tt_qset_1.0" / "run.log").write_text("f0_code8_khz = 71\nq_code8 = garbled\n")
    with pytest.raises(datasheet.DatasheetError, match="prints no q_code8"):
        datasheet.settings_sweep(folder, *config)

# Supply rejection and code and Q steps
# ------------------------------------------------------------------------------
def table_cells(lines):
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines[2:]]


def test_psrr_table_takes_each_reading_at_its_place():
    printed = {f"psrr_{reading}_{frequency}_code{code}_db": -(5 + 10 * code + 100 * index + 1000 * (reading == "out"))
               for code in (0, 15) for index, frequency in enumerate(("1k", "10k", "100k", "1meg"))
               for reading in ("vcm", "out")}
    lines = table_cells(datasheet.psrr_table({("psrr", "tt"): printed}, corners=["tt", "ss_cold"]))
    assert [line[:3] for line in lines[:4]] == [["tt", "0", "out - vcm, source riding vcm"],
                                                ["tt", "0", "out, source fixed"],
                                                ["tt", "15", "out - vcm, source riding vcm"],
                                                ["tt", "15", "out, source fixed"]]
    assert lines[0][3:] == ["-5.000", "-105.0", "-205.0", "-305.0"]
    assert lines[3][3:] == ["-1155", "-1255", "-1355", "-1455"]
    assert lines[4][3:] == ["not run"] * 4


def write_psrr(folder, code, fixed, riding, alone=1.0, frequency=np.logspace(2, 7, 11)):
    sys.path.insert(0, str(ROOT))
    from measure import wrdata
    run = folder / "psrr" / "tt"
    run.mkdir(parents=True, exist_ok=True)
    wrdata.write(run / f"psrr_code{code}.txt", "frequency", frequency,
                 {"fixed": np.full_like(frequency, fixed), "riding": np.full_like(frequency, riding),
                  "vcm_alone": np.full_like(frequency, alone)})


def test_psrr_curves_in_db(tmp_path):
    write_psrr(tmp_path, 0, 0.1, 0.01)
    write_psrr(tmp_path, 15, 1.0, 0.001, alone=0.5)
    curves = datasheet.psrr_curves(tmp_path)
    assert np.allclose(curves[0][1]["out"], -20) and np.allclose(curves[0][1]["vcm"], -40)
    assert np.allclose(curves[0][1]["node"], 0) and np.allclose(curves[15][1]["node"], 20 * np.log10(0.5))
    assert np.allclose(curves[15][1]["out"], 0) and np.allclose(curves[15][1]["vcm"], -60)


def test_psrr_curves_need_both_codes_and_vectors(tmp_path):
    write_psrr(tmp_path, 0, 0.1, 0.01)
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.psrr_curves(tmp_path)
    write_psrr(tmp_path, 15, 0.1, 0.0)
    with pytest.raises(datasheet.DatasheetError, match="zero or less"):
        datasheet.psrr_curves(tmp_path)
    (tmp_path / "psrr" / "tt" / "psrr_code15.txt").write_text(" frequency fixed\n 1 2\n")
    with pytest.raises(datasheet.DatasheetError, match="psrr run at tt"):
        datasheet.psrr_curves(tmp_path)


def write_step(folder, where, text):
    log = folder / "spec" / "code_step" / where / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_code_step_table_gives_tt_and_the_worst(tmp_path):
    figures = {"tt": (19.7, 2.9, 1), "ss_cold": (-25.0, 3.5, 1), "ff_hot": (12.0, 150.0, 0)}
    for corner, (glitch, settle, settled) in figures.items():
        write_step(tmp_path, f"{corner}_step_1",
                   f"settle_us = {settle}\nsettled = {settled}\nglitch_mv = {glitch}\nbefore_mv = -3.6\n")
    write_step(tmp_path, "tt_step_3", "settle_us = 7.5\nsettled = 1\nglitch_mv = -4.0\n")
    for corner, glitch in (("tt", 3.0), ("ff_hot", -5.0)):
        write_step(tmp_path, f"{corner}_step_4", f"settle_us = 0\nsettled = 1\nglitch_mv = {glitch}\n")
    steps = datasheet.code_step_figures([tmp_path / "spec" / "values.csv"])
    lines = table_cells(datasheet.code_step_table(steps))
    assert lines[0] == ["code 0 to 15, q1 q0 = 00", "19.70", "2.900", "-25.00", "ss_cold",
                        "150.0 (not settled)", "ff_hot", "3 of 5"]
    assert lines[1][1:] == ["not run", "not run", "not run", "", "not run", "", "0 of 5"]
    assert lines[2][1:3] == ["-4.000", "7.500"]
    assert lines[3][1:] == ["3.000", "0", "-5.000", "ff_hot", "0", "each corner run", "2 of 5"]


def test_code_step_folder_without_a_step_fails(tmp_path):
    write_step(tmp_path, "tt", "settle_us = 2.9\n")
    with pytest.raises(datasheet.DatasheetError, match="names no step"):
        datasheet.code_step_figures([tmp_path / "spec" / "values.csv"])
