# ==============================================================================
# tests/test_measure_response.py
# f0, Q, gain and phase on analytic biquads
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata
from measure.response import gain_phase, lowpass_f0_q, main

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(1, 7, 6 * 20 + 1)
F0 = 50e3


def denominator(q, frequency=FREQUENCY):
    s = 1j * frequency / F0
    return 1 + s / q + s * s


def lowpass(q, gain=1.0):
    return gain / denominator(q)


def bandpass(q, gain=1.0):
    return gain * (1j * FREQUENCY / F0 / q) / denominator(q)


# low-pass f0 and Q

@pytest.mark.parametrize("q", [0.6, 0.707, 0.85])
def test_lowpass(q):
    f0, measured_q = lowpass_f0_q(FREQUENCY, lowpass(q), reference_hz=1e3)
    assert f0 == pytest.approx(F0, rel=0.005)
    assert measured_q == pytest.approx(q, rel=0.005)


def test_gain_and_sign_do_not_change_q():
    f0, q = lowpass_f0_q(FREQUENCY, lowpass(0.707, gain=-0.5))
    assert f0 == pytest.approx(F0, rel=0.005)
    assert q == pytest.approx(0.707, rel=0.005)


def test_first_order_never_reaches_minus_90():
    h = 1 / (1 + 1j * FREQUENCY / 1e3)
    with pytest.raises(MeasureError, match="never reaches -90"):
        lowpass_f0_q(FREQUENCY, h)


def test_reference_outside_the_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        lowpass_f0_q(FREQUENCY, lowpass(0.707), reference_hz=1)


# gain and phase at a frequency

def test_bandpass_at_f0_and_below():
    gain_db, phase_deg = gain_phase(FREQUENCY, bandpass(0.707), F0)
    assert gain_db == pytest.approx(0, abs=0.05)
    assert phase_deg == pytest.approx(0, abs=0.5)

    expected = bandpass(0.707)[np.argmin(np.abs(FREQUENCY - 10e3))]
    gain_db, phase_deg = gain_phase(FREQUENCY, bandpass(0.707), 10e3)
    assert gain_db == pytest.approx(20 * np.log10(abs(expected)), abs=0.05)
    assert phase_deg == pytest.approx(np.degrees(np.angle(expected)), abs=0.5)


def test_inverted_bandpass():
    gain_db, phase_deg = gain_phase(FREQUENCY, bandpass(0.707, gain=-2), F0)
    assert gain_db == pytest.approx(20 * np.log10(2), abs=0.05)
    assert phase_deg == pytest.approx(-180, abs=0.5)


def test_rc_from_ngspice():
    table = wrdata.read(CASES / "rc_ac.txt")
    gain_db, phase_deg = gain_phase(table.scale, table.complex_vector("h"), 1e3)
    assert gain_db == pytest.approx(-3.01, abs=0.05)
    assert phase_deg == pytest.approx(-45, abs=0.5)


# command line

def write_case(tmp_path, name, h):
    path = tmp_path / f"{name}.txt"
    wrdata.write(path, "frequency", FREQUENCY, {"h": h})
    return path


def run(arguments, capsys):
    main([str(argument) for argument in arguments])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_cli_lowpass(tmp_path, capsys):
    cases = [f"code{index}={write_case(tmp_path, f'q{index}', lowpass(q))}"
             for index, q in enumerate([0.6, 0.85])]
    figures = run(cases + ["--reference-hz", "1000"], capsys)
    assert set(figures) == {"f0_code0_khz", "q_code0", "f0_code1_khz", "q_code1"}
    assert figures["f0_code1_khz"] == pytest.approx(50, rel=0.005)
    assert figures["q_code0"] == pytest.approx(0.6, rel=0.005)
    assert figures["q_code1"] == pytest.approx(0.85, rel=0.005)


def test_cli_at(tmp_path, capsys):
    figures = run([f"bp={write_case(tmp_path, 'bp', bandpass(0.707))}", "--at", "50e3"], capsys)
    assert set(figures) == {"gain_bp_db", "phase_bp_deg"}
    assert figures["gain_bp_db"] == pytest.approx(0, abs=0.05)


def expect_failure(arguments):
    with pytest.raises(SystemExit) as stop:
        main([str(argument) for argument in arguments])
    assert stop.value.code not in (0, None)


def test_cli_missing_file(tmp_path):
    expect_failure([f"lp={tmp_path / 'absent.txt'}"])


def test_cli_absent_vector(tmp_path):
    path = tmp_path / "other.txt"
    wrdata.write(path, "frequency", FREQUENCY, {"g": lowpass(0.707)})
    expect_failure([f"lp={path}"])


def test_cli_truncated_row(tmp_path):
    path = write_case(tmp_path, "cut", lowpass(0.707))
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:30]
    path.write_text("\n".join(lines) + "\n")
    expect_failure([f"lp={path}"])


def test_cli_at_outside_the_sweep(tmp_path):
    expect_failure([f"bp={write_case(tmp_path, 'bp', bandpass(0.707))}", "--at", "50e6"])
