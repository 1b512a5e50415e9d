# ==============================================================================
# tests/test_measure_margin.py
# Phase margin on analytic loops
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata
from measure.margin import loop_gain, main, phase_margin

FREQUENCY = np.logspace(1, 8, 7 * 20 + 1)


def two_pole(gain, f1, f2, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2)))


def two_pole_margin(gain, f1, f2):
    # |T| = 1 solved as a quadratic in f^2
    a = 1 / (f1 * f2) ** 2
    b = 1 / f1 ** 2 + 1 / f2 ** 2
    c = 1 - gain ** 2
    ugf = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180 - np.degrees(np.arctan(ugf / f1) + np.arctan(ugf / f2)), ugf


def injection_ratios(loop, frequency=FREQUENCY):
    # Middlebrook's tv and ti for a 100 kOhm source into a 10 pF load
    ratio = 2j * np.pi * frequency * 100e3 * 10e-12
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    return tv, ti


def write_case(tmp_path, name, loop, vectors=("tv", "ti")):
    tv, ti = injection_ratios(loop)
    path = tmp_path / f"{name}.txt"
    available = {"tv": tv, "ti": ti}
    wrdata.write(path, "frequency", FREQUENCY, {key: available[key] for key in vectors})
    return path


# analytic loops

def test_two_pole_loop():
    expected, ugf_expected = two_pole_margin(100, 1e3, 100e3)
    margin, ugf = phase_margin(FREQUENCY, two_pole(100, 1e3, 100e3))
    assert 45 < expected < 60
    assert margin == pytest.approx(expected, abs=0.5)
    assert ugf == pytest.approx(ugf_expected, rel=0.01)


def test_low_frequency_lead_leaves_the_margin():
    # Two zeros at the origin with a 20 Hz corner, like the QF gates' high
    # pass, start the phase at +127 deg and add 0.2 deg at the crossover
    s = 2j * np.pi * FREQUENCY
    high_pass = (s / (s + 2 * np.pi * 20)) ** 2
    expected, _ = two_pole_margin(100, 1e3, 100e3)
    margin, _ = phase_margin(FREQUENCY, two_pole(100, 1e3, 100e3) * high_pass)
    assert margin == pytest.approx(expected - 0.23, abs=0.5)


def test_phase_a_turn_off_reads_the_same_margin():
    # A phase step of more than 180 deg between two points below the
    # crossover leaves np.unwrap a turn off
    loop = two_pole(100, 1e3, 100e3)
    expected, _ = two_pole_margin(100, 1e3, 100e3)
    for turn in (1, -1):
        shifted = loop * np.where(FREQUENCY < 100, np.exp(1j * np.radians(turn * 200)), 1)
        margin, _ = phase_margin(FREQUENCY, shifted)
        assert margin == pytest.approx(expected, abs=0.5)


def test_inverted_loop_reads_negative():
    expected, _ = two_pole_margin(100, 1e3, 100e3)
    margin, _ = phase_margin(FREQUENCY, -two_pole(100, 1e3, 100e3))
    assert margin == pytest.approx(expected - 180, abs=0.5)


def test_double_injection_recovers_the_loop():
    loop = two_pole(100, 1e3, 100e3)
    tv, ti = injection_ratios(loop)
    assert np.allclose(loop_gain(tv, ti), loop, rtol=1e-9)
    voltage_only, _ = phase_margin(FREQUENCY, tv)
    combined, _ = phase_margin(FREQUENCY, loop_gain(tv, ti))
    assert combined == pytest.approx(two_pole_margin(100, 1e3, 100e3)[0], abs=0.5)
    assert abs(voltage_only - combined) > 2


def test_double_integrator_with_lead():
    # T = (fu / f)^2 (1 + s/z) / (1 + s/p), phase -180 at low frequency
    s = 2j * np.pi * FREQUENCY
    z, p = 2 * np.pi * 10e3, 2 * np.pi * 90e3
    loop = (2 * np.pi * 10e3 / s) ** 2 * 3 * (1 + s / z) / (1 + s / p)
    frequency_fine = np.logspace(3, 6, 300001)
    s_fine = 2j * np.pi * frequency_fine
    fine = np.abs((2 * np.pi * 10e3 / s_fine) ** 2 * 3 * (1 + s_fine / z) / (1 + s_fine / p))
    ugf = frequency_fine[np.argmin(np.abs(fine - 1))]
    expected = np.degrees(np.arctan(ugf / 10e3) - np.arctan(ugf / 90e3))
    margin, _ = phase_margin(FREQUENCY, loop)
    assert margin == pytest.approx(expected, abs=0.5)


def test_first_of_two_crossings():
    # |T| falls through 1 near 2 kHz, returns above 1 near 100 kHz and falls again
    decades = np.log10(FREQUENCY)
    magnitude_db = np.interp(decades, [1, 4, 5, 6], [20, -6, 6, -20])
    phase_deg = -30 - 20 * (decades - 1)
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    crossing = 1 + 3 * 20 / 26
    margin, ugf = phase_margin(FREQUENCY, loop)
    assert ugf == pytest.approx(10 ** crossing, rel=1e-6)
    assert margin == pytest.approx(180 - 30 - 20 * (crossing - 1), abs=1e-6)


def test_loop_below_unity():
    with pytest.raises(MeasureError, match="never falls through 1"):
        phase_margin(FREQUENCY, two_pole(0.5, 1e3, 100e3))


def test_sweep_ending_above_unity():
    with pytest.raises(MeasureError, match="never falls through 1"):
        phase_margin(FREQUENCY[:60], two_pole(1e4, 1e3, 100e3, FREQUENCY[:60]))


# command line

def run(arguments, capsys):
    main([str(argument) for argument in arguments])
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_worst_case_in_either_order(tmp_path, capsys):
    low = write_case(tmp_path, "low", two_pole(100, 1e3, 100e3))
    high = write_case(tmp_path, "high", two_pole(100, 1e3, 1e6))
    low_expected = two_pole_margin(100, 1e3, 100e3)[0]
    high_expected = two_pole_margin(100, 1e3, 1e6)[0]
    assert high_expected - low_expected > 20

    for order in ([f"code0={low}", f"code15={high}"], [f"code15={high}", f"code0={low}"]):
        figures = run(order, capsys)
        assert figures["pm_code0_deg"] == pytest.approx(low_expected, abs=0.5)
        assert figures["pm_code15_deg"] == pytest.approx(high_expected, abs=0.5)
        assert figures["pm_deg"] == figures["pm_code0_deg"]
        assert figures["ugf_code0_khz"] == pytest.approx(
            two_pole_margin(100, 1e3, 100e3)[1] / 1e3, rel=0.01)


def test_least_margin_under_its_own_name(tmp_path, capsys):
    low = write_case(tmp_path, "low", two_pole(100, 1e3, 100e3))
    high = write_case(tmp_path, "high", two_pole(100, 1e3, 1e6))
    figures = run([f"q11_code0={high}", f"q11_code15={low}", "--name", "pm_q11_deg"], capsys)
    assert "pm_deg" not in figures
    assert figures["pm_q11_deg"] == figures["pm_q11_code15_deg"]
    assert figures["pm_q11_deg"] == pytest.approx(two_pole_margin(100, 1e3, 100e3)[0], abs=0.5)


def expect_failure(arguments):
    with pytest.raises(SystemExit) as stop:
        main([str(argument) for argument in arguments])
    assert stop.value.code not in (0, None)


def test_cli_missing_file(tmp_path):
    good = write_case(tmp_path, "good", two_pole(100, 1e3, 100e3))
    expect_failure([f"good={good}", f"gone={tmp_path / 'absent.txt'}"])


def test_cli_absent_vector(tmp_path):
    expect_failure([f"tv_only={write_case(tmp_path, 'tv', two_pole(100, 1e3, 1e5), ('tv',))}"])


def test_cli_no_unity_crossing(tmp_path):
    good = write_case(tmp_path, "good", two_pole(100, 1e3, 100e3))
    flat = write_case(tmp_path, "flat", two_pole(0.5, 1e3, 100e3))
    expect_failure([f"good={good}", f"flat={flat}"])


def test_cli_bad_label(tmp_path):
    expect_failure([str(write_case(tmp_path, "good", two_pole(100, 1e3, 100e3)))])
