# ==============================================================================
# tests/test_measure_settle.py
# Settle time and glitch on signals with known answers
# ==============================================================================

import numpy as np
import pytest

from measure import MeasureError
from measure import wrdata
from measure.settle import glitch, main, settle_time

STEP = 10e-6
BAND = 10e-3
# Uneven steps, as a transient writes them: fine near the step, coarse later
TIME = np.unique(np.round(np.concatenate([np.linspace(0, 160e-6, 801), np.linspace(STEP, STEP + 5e-6, 501)]), 12))


def decay(amplitude, tau, time=TIME):
    """amplitude exp(-(t - STEP)/tau) after the step, zero before it."""
    after = time >= STEP
    return np.where(after, amplitude * np.exp(-np.clip(time - STEP, 0, None) / tau), 0.0)


# analytic signals

def test_exponential_settle():
    # |e| = 50 mV exp(-t/10 us) reaches 10 mV at 10 us ln 5 = 16.09 us
    seconds, settled = settle_time(TIME, decay(50e-3, 10e-6), STEP, BAND)
    assert settled
    assert seconds == pytest.approx(10e-6 * np.log(5), rel=0.01)


def test_sign_does_not_change_settle_but_glitch_keeps_it():
    negative = decay(-50e-3, 10e-6)
    seconds, _ = settle_time(TIME, negative, STEP, BAND)
    assert seconds == pytest.approx(10e-6 * np.log(5), rel=0.01)
    assert glitch(TIME, negative, STEP) == pytest.approx(-50e-3, rel=1e-6)
    assert glitch(TIME, -negative, STEP) == pytest.approx(50e-3, rel=1e-6)


def test_ringing_settles_at_its_last_exit():
    # 80 mV exp(-t/20 us) cos(2 pi 100 kHz t): the envelope reaches 10 mV at
    # 20 us ln 8 = 41.6 us, and the last peak outside the band is before that
    tau, frequency = 20e-6, 100e3
    t = np.clip(TIME - STEP, 0, None)
    ring = np.where(TIME >= STEP, 80e-3 * np.exp(-t / tau) * np.cos(2 * np.pi * frequency * t), 0.0)
    seconds, settled = settle_time(TIME, ring, STEP, BAND)
    envelope = tau * np.log(8)
    assert settled
    assert envelope - 1 / frequency < seconds < envelope


def test_error_before_the_step_is_not_counted():
    error = decay(50e-3, 10e-6) + np.where(TIME < STEP, 30e-3, 0.0)
    seconds, _ = settle_time(TIME, error, STEP, BAND)
    assert seconds == pytest.approx(10e-6 * np.log(5), rel=0.01)


def test_never_outside_reads_zero():
    seconds, settled = settle_time(TIME, decay(5e-3, 10e-6), STEP, BAND)
    assert settled and seconds == 0


def test_never_settled_reads_the_record():
    # A slow tail still 12 mV out at the end
    error = decay(20e-3, 300e-6)
    seconds, settled = settle_time(TIME, error, STEP, BAND)
    assert not settled
    assert seconds == pytest.approx(TIME[-1] - STEP)


def test_step_outside_the_record():
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(TIME, decay(50e-3, 10e-6), 200e-6, BAND)


# command line

def write_record(tmp_path, error, vectors=("err", "rst", "g1p", "g1n", "g2p", "g2n"), rst=0.0, gate_move=0.0):
    available = {
        "err": error,
        "rst": np.full_like(TIME, rst),
        "g1p": 0.5 + np.where(TIME > 100e-6, gate_move, 0.0),
        "g1n": np.full_like(TIME, 0.5),
        "g2p": np.full_like(TIME, 0.5),
        "g2n": np.full_like(TIME, 0.5),
    }
    path = tmp_path / "code_step.txt"
    wrdata.write(path, "time", TIME, {name: available[name] for name in vectors})
    return path


def run(arguments, capsys):
    main([str(argument) for argument in arguments])
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line)}


def expect_failure(arguments):
    with pytest.raises(SystemExit) as stop:
        main([str(argument) for argument in arguments])
    assert stop.value.code not in (0, None)


def test_cli_figures(tmp_path, capsys):
    path = write_record(tmp_path, decay(-50e-3, 10e-6), gate_move=-2e-3)
    figures = run([path, "--step", "10u", "--min-record", "120u"], capsys)
    assert figures["settle_us"] == pytest.approx(10 * np.log(5), rel=0.01)
    assert figures["glitch_mv"] == pytest.approx(-50, rel=1e-6)
    assert figures["settled"] == 1
    assert figures["before_mv"] == 0
    assert figures["qf_move_mv"] == pytest.approx(2, rel=1e-6)


def test_cli_unsettled_prints_a_failing_figure(tmp_path, capsys):
    path = write_record(tmp_path, decay(20e-3, 300e-6))
    figures = run([path, "--step", "10u", "--min-record", "120u"], capsys)
    assert figures["settled"] == 0
    assert figures["settle_us"] == pytest.approx(150, rel=1e-6)
    assert figures["settle_us"] > 100


def test_cli_record_shorter_than_asked(tmp_path):
    path = write_record(tmp_path, decay(50e-3, 10e-6))
    expect_failure([path, "--step", "10u", "--min-record", "200u"])


def test_cli_missing_file(tmp_path):
    expect_failure([tmp_path / "absent.txt", "--step", "10u", "--min-record", "120u"])


def test_cli_missing_vector(tmp_path):
    path = write_record(tmp_path, decay(50e-3, 10e-6), vectors=("err", "rst", "g1p", "g1n", "g2p"))
    expect_failure([path, "--step", "10u", "--min-record", "120u"])


def test_cli_garbled_file(tmp_path):
    path = write_record(tmp_path, decay(50e-3, 10e-6))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    expect_failure([path, "--step", "10u", "--min-record", "120u"])


def test_cli_truncated_file(tmp_path):
    path = write_record(tmp_path, decay(50e-3, 10e-6))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [lines[-1][:30]]) + "\n")
    expect_failure([path, "--step", "10u", "--min-record", "120u"])


def test_cli_rst_high_fails(tmp_path):
    path = write_record(tmp_path, decay(50e-3, 10e-6), rst=1.0)
    expect_failure([path, "--step", "10u", "--min-record", "120u"])


def test_cli_bad_step_text(tmp_path):
    path = write_record(tmp_path, decay(50e-3, 10e-6))
    expect_failure([path, "--step", "ten", "--min-record", "120u"])
