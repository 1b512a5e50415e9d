# ==============================================================================
# tests/test_measure_thd.py
# THD on synthesised and simulated sines
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata
from measure.thd import main, thd

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases"

FUNDAMENTAL = 5e3
AMPLITUDE = 0.1
SECOND_DB = -40
THIRD_DB = -46
EXPECTED_DB = 10 * np.log10(10 ** (SECOND_DB / 10) + 10 ** (THIRD_DB / 10))


def uneven_time(periods, points_per_period=200, seed=1):
    # Steps between 0.3 and 1.7 times the mean, as a variable-step simulator gives.
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, periods * points_per_period)
    time = np.concatenate([[0], np.cumsum(steps)])
    return time * periods / FUNDAMENTAL / time[-1]


def distorted_sine(time, extra=()):
    phase = 2 * np.pi * FUNDAMENTAL * time
    signal = 0.6 + AMPLITUDE * np.sin(phase)
    signal += AMPLITUDE * 10 ** (SECOND_DB / 20) * np.sin(2 * phase + 0.7)
    signal += AMPLITUDE * 10 ** (THIRD_DB / 20) * np.cos(3 * phase - 1.1)
    for harmonic, level_db in extra:
        signal += AMPLITUDE * 10 ** (level_db / 20) * np.sin(harmonic * phase)
    return signal


def write_sine(tmp_path, periods=6):
    time = uneven_time(periods)
    path = tmp_path / "sine.txt"
    wrdata.write(path, "time", time, {"v(out)": distorted_sine(time)})
    return path


# known harmonics

def test_second_and_third_harmonic():
    time = uneven_time(6)
    thd_db, amplitude = thd(time, distorted_sine(time), FUNDAMENTAL)
    assert thd_db == pytest.approx(EXPECTED_DB, abs=0.05)
    assert amplitude == pytest.approx(AMPLITUDE, rel=0.002)


def test_start_up_outside_the_window_is_ignored():
    time = uneven_time(6)
    signal = distorted_sine(time)
    start_up = time < 2 / FUNDAMENTAL
    signal[start_up] = np.clip(signal[start_up], 0.55, 0.65)
    thd_db, _ = thd(time, signal, FUNDAMENTAL, periods=4)
    assert thd_db == pytest.approx(EXPECTED_DB, abs=0.05)


def test_harmonics_above_the_limit_are_left_out():
    time = uneven_time(6, points_per_period=400)
    signal = distorted_sine(time, extra=[(12, -30)])
    thd_db, _ = thd(time, signal, FUNDAMENTAL, harmonics=9)
    assert thd_db == pytest.approx(EXPECTED_DB, abs=0.05)
    wider_db, _ = thd(time, signal, FUNDAMENTAL, harmonics=12)
    expected_db = 10 * np.log10(10 ** (EXPECTED_DB / 10) + 10 ** (-30 / 10))
    assert wider_db == pytest.approx(expected_db, abs=0.05)


def test_record_shorter_than_the_periods():
    time = uneven_time(3)
    with pytest.raises(MeasureError, match="shorter than 4 periods"):
        thd(time, distorted_sine(time), FUNDAMENTAL, periods=4)


def test_too_coarse_a_time_step():
    time = np.linspace(0, 4 / FUNDAMENTAL, 201)
    with pytest.raises(MeasureError, match="maximum step"):
        thd(time, distorted_sine(time), FUNDAMENTAL)


# command line

def test_cli_prints_figures(tmp_path, capsys):
    main([str(write_sine(tmp_path)), "--vector", "v(out)", "--fundamental", "5e3",
          "--name", "thd_lp_db"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_lp_db"]) == pytest.approx(EXPECTED_DB, abs=0.05)
    assert float(figures["fundamental_mv"]) == pytest.approx(100, rel=0.002)


def test_cli_on_ngspice_file():
    result = subprocess.run(
        [sys.executable, "-m", "measure.thd", str(CASES / "rc_tran.txt"), "--vector", "v(out)",
         "--fundamental", "1e3", "--periods", "2"],
        cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["thd_db"]) < -60
    assert float(figures["fundamental_mv"]) == pytest.approx(500 / np.sqrt(2), rel=0.01)


def expect_failure(arguments):
    with pytest.raises(SystemExit) as stop:
        main(arguments)
    assert stop.value.code not in (0, None)


def test_cli_missing_file(tmp_path):
    expect_failure([str(tmp_path / "absent.txt"), "--vector", "v(out)", "--fundamental", "5e3"])


def test_cli_absent_vector(tmp_path):
    expect_failure([str(write_sine(tmp_path)), "--vector", "v(in)", "--fundamental", "5e3"])


def test_cli_too_many_periods(tmp_path):
    expect_failure([str(write_sine(tmp_path)), "--vector", "v(out)", "--fundamental", "5e3",
                    "--periods", "8"])


# several records, the worst under one name

def write_case(tmp_path, name, second_db):
    time = uneven_time(6)
    phase = 2 * np.pi * FUNDAMENTAL * time
    signal = 0.5 + AMPLITUDE * np.sin(phase) + AMPLITUDE * 10 ** (second_db / 20) * np.sin(2 * phase)
    path = tmp_path / f"{name}.txt"
    wrdata.write(path, "time", time, {"v(w)": signal})
    return path


@pytest.mark.parametrize("order", [("code0", "code15"), ("code15", "code0")])
def test_worst_of_labelled_records(tmp_path, capsys, order):
    paths = {"code0": write_case(tmp_path, "code0", -52), "code15": write_case(tmp_path, "code15", -44)}
    main([f"{label}={paths[label]}" for label in order]
         + ["--vector", "v(w)", "--fundamental", "5e3", "--name", "buffer_thd_db"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["thd_code0_db"]) == pytest.approx(-52, abs=0.05)
    assert float(figures["thd_code15_db"]) == pytest.approx(-44, abs=0.05)
    assert float(figures["buffer_thd_db"]) == pytest.approx(-44, abs=0.05)


def test_labelled_record_missing(tmp_path):
    present = write_case(tmp_path, "code0", -52)
    expect_failure([f"code0={present}", f"code15={tmp_path / 'absent.txt'}",
                    "--vector", "v(w)", "--fundamental", "5e3"])


def test_unlabelled_second_record(tmp_path):
    present = write_case(tmp_path, "code0", -52)
    expect_failure([f"code0={present}", str(present), "--vector", "v(w)", "--fundamental", "5e3"])
