# ==============================================================================
# tests/test_model.py
# Biquad model, its parameter files and the model bench's readings
# ==============================================================================

import copy
import json
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from measure import MeasureError
from measure import wrdata
from model import bench, biquad, decks, extract, params
from model.reading import lowpass_f0_q

CASES = Path(__file__).parent / "cases"
IDEAL = CASES / "model_ideal.json"
LP_AC_HZ = np.logspace(2, 7, 501)
ROOT = Path(__file__).parent.parent


@pytest.fixture
def ideal():
    return params.load(IDEAL)


def gm(model_params, vdiba, code):
    return params.vdiba_at(model_params, vdiba, code)["gm_s"]


def closed_form(model_params, code):
    gm1, gm2 = gm(model_params, "vdiba1", code), gm(model_params, "vdiba2", code)
    c1, c2 = model_params["capbank_f"]["cf1"], model_params["capbank_f"]["cf2"]
    return np.sqrt(gm1 * gm2 / (c1 * c2)) / (2 * np.pi), np.sqrt(gm1 * c2 / (gm2 * c1))


def lowpass(f0, q, frequency):
    x = np.asarray(frequency) / f0
    return 1 / (1 - x * x + 1j * x / q)


# ------------------------------------------------------------------------------
# Ideal VDIBA pair
# ------------------------------------------------------------------------------
def test_ideal_f0_and_q(ideal):
    f0, q = closed_form(ideal, 15)
    assert biquad.f0_hz(ideal, 15) == pytest.approx(f0, rel=1e-6)
    # lp_ac divides by the gain at 1 kHz, which is not quite 1 at this f0
    read = q * abs(1 / lowpass(f0, q, 1e3))
    assert biquad.q(ideal, 15) == pytest.approx(read, rel=1e-6)
    assert biquad.q(ideal, 15) == pytest.approx(q, rel=2e-3)


def test_ideal_q_follows_gm1_c2_over_gm2_c1(ideal):
    # gm2 > gm1 and Cf1 > Cf2, so either exchange moves Q by a factor near 2
    f0, q = closed_form(ideal, 15)
    assert q < 0.65
    swapped = copy.deepcopy(ideal)
    caps = swapped["capbank_f"]
    caps["cf1"], caps["cf2"] = caps["cf2"], caps["cf1"]
    assert biquad.q(swapped, 15) == pytest.approx(q * 2, rel=5e-3)
    assert biquad.f0_hz(swapped, 15) == pytest.approx(f0, rel=1e-6)

    swapped = copy.deepcopy(ideal)
    swapped["vdiba1"], swapped["vdiba2"] = swapped["vdiba2"], swapped["vdiba1"]
    assert biquad.q(swapped, 15) == pytest.approx(q * 1.4, rel=5e-3)


def test_ideal_f0_at_every_code_follows_the_tails(ideal):
    for code in range(16):
        f0, _ = closed_form(ideal, code)
        assert biquad.f0_hz(ideal, code) == pytest.approx(f0, rel=1e-6)
    # tails of 2 + code units
    assert biquad.f0_hz(ideal, 15) / biquad.f0_hz(ideal, 0) == pytest.approx(17 / 2, rel=1e-6)


# ------------------------------------------------------------------------------
# Buffer poles
# ------------------------------------------------------------------------------
def with_poles(model_params, out_pole_hz, w1_pole_hz, code=15):
    poles = copy.deepcopy(model_params)
    out_load = poles["bench"]["out_load_f"]
    for vdiba, pole in (("vdiba2", out_pole_hz), ("vdiba1", w1_pole_hz)):
        entry = poles[vdiba][str(code)]
        if pole:
            entry["cw_f"] = 0.5e-12
            load = entry["cw_f"] + (out_load if vdiba == "vdiba2" else 0)
            entry["rw_ohm"] = 1 / (2 * np.pi * pole * load)
    return poles


def pole_closed_form(model_params, tau_out, tau_w1, code=15):
    # -90 deg where the real part of s^2 (1 + s t1)(1 + s t2) + s w2 (1 + s t1) + w1 w2 vanishes
    c1, c2 = model_params["capbank_f"]["cf1"], model_params["capbank_f"]["cf2"]
    w1 = gm(model_params, "vdiba1", code) / c1
    w2 = gm(model_params, "vdiba2", code) / c2

    def h(omega):
        s = 1j * omega
        return w1 * w2 / (s * s * (1 + s * tau_w1) * (1 + s * tau_out)
                          + s * w2 * (1 + s * tau_w1) + w1 * w2)

    a, b, c = tau_w1 * tau_out, -(1 + w2 * tau_w1), w1 * w2
    omega2 = c / -b if a == 0 else (-b - np.sqrt(b * b - 4 * a * c)) / (2 * a)
    omega = np.sqrt(omega2)
    return omega / (2 * np.pi), abs(h(omega)) / abs(h(2 * np.pi * 1e3))


def test_out_pole_raises_q_and_keeps_f0(ideal):
    f0, q = closed_form(ideal, 15)
    poles = with_poles(ideal, 10 * f0, None)
    expected_f0, expected_q = pole_closed_form(ideal, 1 / (2 * np.pi * 10 * f0), 0)
    assert expected_f0 == pytest.approx(f0, rel=1e-9)
    assert expected_q == pytest.approx(q / (1 - q * 0.1), rel=2e-3)
    assert biquad.f0_hz(poles, 15) == pytest.approx(expected_f0, rel=1e-6)
    assert biquad.q(poles, 15) == pytest.approx(expected_q, rel=1e-5)


def test_both_poles_on_their_own_buffers(ideal):
    f0, q = closed_form(ideal, 15)
    tau_out, tau_w1 = 1 / (2 * np.pi * 10 * f0), 1 / (2 * np.pi * 50 * f0)
    expected_f0, expected_q = pole_closed_form(ideal, tau_out, tau_w1)
    poles = with_poles(ideal, 10 * f0, 50 * f0)
    assert biquad.f0_hz(poles, 15) == pytest.approx(expected_f0, rel=1e-6)
    assert biquad.q(poles, 15) == pytest.approx(expected_q, rel=1e-5)

    # the w1 pole moves f0 and the out pole does not, so swapped poles read apart
    swapped_f0, swapped_q = pole_closed_form(ideal, tau_w1, tau_out)
    assert abs(swapped_f0 / expected_f0 - 1) > 0.02
    assert biquad.f0_hz(poles, 15) != pytest.approx(swapped_f0, rel=0.01)


# ------------------------------------------------------------------------------
# LP, BP and HP gains
# ------------------------------------------------------------------------------
@pytest.fixture
def unequal_buffers(ideal):
    buffers = copy.deepcopy(ideal)
    for code in ("0", "15"):
        buffers["vdiba1"][code]["beta"] = 0.9
        buffers["vdiba2"][code]["beta"] = 1.1
    return buffers


def test_lp_gains(unequal_buffers):
    f0 = biquad.f0_hz(unequal_buffers, 15)
    h = biquad.response(unequal_buffers, 15, [1.0, f0, 1000 * f0], "lp")
    assert h[0] == pytest.approx(1, abs=1e-4)
    assert np.degrees(np.angle(h[1])) == pytest.approx(-90, abs=1e-4)
    # Q = sqrt(beta1 gm1 C2 / (beta2 gm2 C1))
    _, q = closed_form(unequal_buffers, 15)
    assert abs(h[1]) == pytest.approx(q * np.sqrt(0.9 / 1.1), rel=1e-6)
    assert abs(h[2]) == pytest.approx(1e-6, rel=1e-2)


def test_bp_peaks_at_minus_beta1(unequal_buffers):
    f0 = biquad.f0_hz(unequal_buffers, 15)
    h = biquad.response(unequal_buffers, 15, [1.0, f0, 1000 * f0], "bp")
    assert h[1] == pytest.approx(-0.9, abs=1e-6)
    assert abs(h[0]) < 1e-4
    assert abs(h[2]) < 1e-2


def test_hp_settles_at_minus_beta2(unequal_buffers):
    f0 = biquad.f0_hz(unequal_buffers, 15)
    h = biquad.response(unequal_buffers, 15, [1.0, f0, 1000 * f0], "hp")
    assert abs(h[2]) == pytest.approx(1.1, rel=1e-5)
    assert h[2].real == pytest.approx(-1.1, rel=1e-4)
    assert abs(h[0]) < 1e-8
    # |HP(f0)| = beta2 Q
    _, q = closed_form(unequal_buffers, 15)
    assert abs(h[1]) == pytest.approx(1.1 * q * np.sqrt(0.9 / 1.1), rel=1e-6)


def test_source_loads_the_lp_pin(ideal):
    loaded = copy.deepcopy(ideal)
    loaded["vdiba1"]["15"]["vn_c_f"] = 1e-12
    pole = 1 / (2 * np.pi * 10e3 * 1e-12)
    pin = biquad.response(loaded, 15, [pole], "lp")[0]
    source = biquad.response(loaded, 15, [pole], "lp", source=True)[0]
    assert source / pin == pytest.approx(1 / (1 + 1j), rel=1e-9)


def test_unknown_mode_and_band(ideal):
    with pytest.raises(ValueError, match="mode"):
        biquad.response(ideal, 8, [1e3], "notch")
    with pytest.raises(ValueError, match="outside"):
        biquad.response(ideal, 8, [1e9], "lp")


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
DENSITY = 1e-14


def noisy(model_params, key, vdiba=None, code=15):
    # without the source resistor's own noise
    case = copy.deepcopy(model_params)
    case["bench"]["source_ohm"] = 0.0
    if vdiba is None:
        case[key] = [DENSITY, DENSITY]
    else:
        case[vdiba][str(code)][key] = [DENSITY, DENSITY]
    return case


def integrated_uvrms(shape):
    band = quad(lambda f: abs(shape(f)) ** 2, 100, 200e3, limit=400, points=[1e3, 1e4, 1e5])[0]
    return 1e6 * np.sqrt(DENSITY * band)


def test_noise_of_each_source_through_its_own_path(ideal):
    f0, q = closed_form(ideal, 15)
    w2 = 2 * np.pi * f0 / q

    def denominator(f):
        s = 2j * np.pi * f
        return s * s + s * w2 + (2 * np.pi * f0) ** 2

    lp = lambda f: (2 * np.pi * f0) ** 2 / denominator(f)
    bp = lambda f: 2j * np.pi * f * w2 / denominator(f)
    hp = lambda f: (2j * np.pi * f) ** 2 / denominator(f)
    cases = [
        (noisy(ideal, "transconductor_noise_v2_hz", "vdiba1"), lp),
        (noisy(ideal, "transconductor_noise_v2_hz", "vdiba2"), bp),
        (noisy(ideal, "buffer_noise_v2_hz", "vdiba1"), bp),
        (noisy(ideal, "buffer_noise_v2_hz", "vdiba2"), hp),
        (noisy(ideal, "vcm_noise_v2_hz"), lp),
    ]
    for case, shape in cases:
        assert biquad.noise_uvrms(case, 15) == pytest.approx(integrated_uvrms(shape), rel=1e-3)
    assert biquad.noise_uvrms(ideal, 15) == pytest.approx(integrated_uvrms(lp) * np.sqrt(
        4 * biquad.BOLTZMANN * 300.15 * 10e3 / DENSITY), rel=1e-3)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        params.load(tmp_path / "none.json")


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="not JSON"):
        params.load(CASES / "model_garbled.json")


def test_incomplete_file_fails():
    with pytest.raises(ValueError, match="capbank_f"):
        params.load(CASES / "model_incomplete.json")


@pytest.mark.parametrize("change, match", [
    (lambda p: p["vdiba1"]["0"].pop("beta"), "beta is missing"),
    (lambda p: p["vdiba1"]["0"].update(gm_s=-1e-6), "gm_s is not positive"),
    (lambda p: p["vdiba2"]["15"].update(gm_response=[[1, 0]]), "gm_response"),
    (lambda p: p["vdiba2"].pop("15"), "different codes"),
    (lambda p: p["dac_a"]["0"]["itail1"].pop(), "itail1"),
    (lambda p: p["dac_a"].pop("2"), "Q settings"),
    (lambda p: p["dac_a"]["3"].pop("itail2"), "dac_a.3.itail2"),
    (lambda p: p["dac_a"]["1"]["itail1"].__setitem__(4, "30n"), r"dac_a.1.itail1\[4\]"),
    (lambda p: p["dac_a"]["3"]["itail1"].__setitem__(0, -1e-9), "not positive"),
    (lambda p: p["vdiba1"].update({"16": p["vdiba1"]["0"]}), "not a code"),
    (lambda p: p["capbank_f"].update(cf2="8p"), "cf2 is not a finite number"),
])
def test_broken_entries_fail(tmp_path, change, match):
    case = json.loads(IDEAL.read_text())
    change(case)
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    with pytest.raises(ValueError, match=match):
        params.load(path)


def test_codes_between_follow_the_tail_current(ideal):
    # gm runs in proportion to the tail, which log-log interpolation keeps exactly
    for code in (3, 8, 12):
        expected = ideal["vdiba2"]["0"]["gm_s"] * (2 + code) / 2
        assert gm(ideal, "vdiba2", code) == pytest.approx(expected, rel=1e-12)


def test_codes_far_outside_the_measured_ones_fail(ideal):
    # measured at codes 0 and 2 only, so code 15 lies 17/4 past the top current
    reduced = copy.deepcopy(ideal)
    for vdiba in ("vdiba1", "vdiba2"):
        reduced[vdiba]["2"] = reduced[vdiba].pop("15")
    assert params.vdiba_at(reduced, "vdiba1", 3)["gm_s"] > 0
    with pytest.raises(ValueError, match="outside"):
        params.vdiba_at(reduced, "vdiba1", 15)
    for code in (16, -1, 2.5, "8"):
        with pytest.raises(ValueError, match="integer"):
            params.vdiba_at(ideal, "vdiba1", code)
    for setting in (4, -1, 0.5, "1", True):
        with pytest.raises(ValueError, match="Q setting"):
            params.vdiba_at(ideal, "vdiba1", 8, setting)


# ------------------------------------------------------------------------------
# Q setting
# ------------------------------------------------------------------------------
# The ideal file scales itail1 by k and itail2 by 1/k
SETTING_K = {0: 1.0, 1: 0.82, 2: 1.35, 3: 1.85}


def tail_ratio(model_params, setting, code):
    currents = model_params["dac_a"][str(setting)]
    return currents["itail1"][code] / currents["itail2"][code]


@pytest.mark.parametrize("setting", [1, 2, 3])
@pytest.mark.parametrize("code", [0, 8, 15])
def test_q_setting_scales_q_by_the_root_of_the_tail_ratio(ideal, setting, code):
    change = tail_ratio(ideal, setting, code) / tail_ratio(ideal, 0, code)
    assert change == pytest.approx(SETTING_K[setting] ** 2, rel=1e-12)
    f0, q = closed_form(ideal, code)
    expected = q * np.sqrt(change)
    assert biquad.f0_hz(ideal, code, setting) == pytest.approx(f0, rel=1e-6)
    read = expected * abs(1 / lowpass(f0, expected, 1e3))
    assert biquad.q(ideal, code, setting) == pytest.approx(read, rel=1e-6)


def test_q_setting_reads_the_currents_of_its_own_setting(ideal):
    # settings 1 and 3 exchanged: Bessel's Q where the 3 dB Chebyshev's was
    swapped = copy.deepcopy(ideal)
    swapped["dac_a"]["1"], swapped["dac_a"]["3"] = swapped["dac_a"]["3"], swapped["dac_a"]["1"]
    _, q = closed_form(ideal, 15)
    assert biquad.q(ideal, 15, 3) / biquad.q(ideal, 15, 1) == pytest.approx(1.85 / 0.82, rel=1e-3)
    assert biquad.q(swapped, 15, 3) / biquad.q(swapped, 15, 1) == pytest.approx(0.82 / 1.85, rel=1e-3)
    assert biquad.q(swapped, 15, 3) == pytest.approx(biquad.q(ideal, 15, 1), rel=1e-9)


def test_q_setting_past_the_measured_currents_follows_the_power_law(ideal):
    # setting 3 puts itail1 at code 15 and itail2 at code 0 outside codes 0 to 15 of setting 0
    gm1 = params.vdiba_at(ideal, "vdiba1", 15, 3)["gm_s"]
    gm2 = params.vdiba_at(ideal, "vdiba2", 0, 3)["gm_s"]
    assert gm1 == pytest.approx(gm(ideal, "vdiba1", 15) * 1.85, rel=1e-12)
    assert gm2 == pytest.approx(gm(ideal, "vdiba2", 0) / 1.85, rel=1e-12)


def test_default_setting_is_the_one_measured(ideal):
    for code in (0, 15):
        assert gm(ideal, "vdiba1", code) == ideal["vdiba1"][str(code)]["gm_s"]
    assert biquad.f0_hz(ideal, 8, 0) == biquad.f0_hz(ideal, 8)


# ------------------------------------------------------------------------------
# lp_ac reading
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("f0, q", [(16.5e3, 0.70), (125e3, 0.82), (60e3, 0.6)])
def test_reading_of_a_known_lowpass(f0, q):
    read_f0, read_q = lowpass_f0_q(LP_AC_HZ, lowpass(f0, q, LP_AC_HZ))
    assert read_f0 == pytest.approx(f0, rel=2e-4)
    assert read_q == pytest.approx(q * abs(1 / lowpass(f0, q, 1e3)), rel=1e-3)


def test_reading_takes_the_gain_at_1_khz_as_reference():
    h = 0.5 * lowpass(50e3, 0.7, LP_AC_HZ)
    h[LP_AC_HZ < 2e3] *= 2
    _, q = lowpass_f0_q(LP_AC_HZ, h)
    assert q == pytest.approx(0.35, rel=2e-3)


def test_reading_fails_without_a_minus_90_point():
    with pytest.raises(MeasureError, match="never reaches -90"):
        lowpass_f0_q(LP_AC_HZ, 1 / (1 + 1j * LP_AC_HZ / 1e3))
    # an inverted low-pass starts near +180 or -180 deg, and neither reads an f0
    with pytest.raises(MeasureError, match="never reaches -90"):
        lowpass_f0_q(LP_AC_HZ, -lowpass(50e3, 0.7, LP_AC_HZ) * np.exp(-0.1j))
    with pytest.raises(MeasureError, match="past -90"):
        lowpass_f0_q(LP_AC_HZ, -lowpass(50e3, 0.7, LP_AC_HZ) * np.exp(0.1j))


def test_reading_fails_on_a_broken_sweep():
    h = lowpass(50e3, 0.7, LP_AC_HZ)
    with pytest.raises(MeasureError, match="outside the sweep"):
        lowpass_f0_q(LP_AC_HZ[LP_AC_HZ > 2e3], h[LP_AC_HZ > 2e3])
    h[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        lowpass_f0_q(LP_AC_HZ, h)


def test_reading_of_a_table_as_the_bench_writes_it(tmp_path):
    path = tmp_path / "lp_code8.txt"
    wrdata.write(path, "frequency", LP_AC_HZ, {"h": lowpass(77e3, 0.75, LP_AC_HZ)})
    table = wrdata.read(path)
    f0, _ = lowpass_f0_q(table.scale, table.complex_vector("h"))
    assert f0 == pytest.approx(77e3, rel=2e-4)


# ------------------------------------------------------------------------------
# Block readings of the bench
# ------------------------------------------------------------------------------
def dac_log():
    return "\n".join(f"dac setting {s} code {c} itail1 {(10 + s) * 1e-9 * (2 + c):g} "
                     f"itail2 {(14 - s) * 1e-9 * (2 + c):g} ibuf1 {60e-9 * (2 + c):g} "
                     f"ibuf2 {61e-9 * (2 + c):g}" for s in range(4) for c in range(16))


def test_dac_currents_from_the_log():
    log = dac_log()
    currents = extract.dac_currents(log)
    assert currents["0"]["itail2"][15] == pytest.approx(14e-9 * 17)
    assert currents["3"]["itail1"][15] == pytest.approx(13e-9 * 17)
    assert currents["3"]["itail2"][0] == pytest.approx(11e-9 * 2)
    assert currents["2"]["ibuf2"][0] == pytest.approx(122e-9)
    with pytest.raises(extract.ExtractError, match="at Q setting 3"):
        extract.dac_currents(log.rsplit("\n", 1)[0])
    with pytest.raises(extract.ExtractError, match="Q setting 2"):
        extract.dac_currents("\n".join(line for line in log.splitlines()
                                       if not line.startswith("dac setting 2 ")))
    with pytest.raises(extract.ExtractError, match="twice"):
        extract.dac_currents(log + "\n" + log.splitlines()[0])
    with pytest.raises(extract.ExtractError, match="no line"):
        extract.dac_currents("")


def capbank_log(skip=None):
    values = {"z1": {"z1": 16.16e-12, "bp": 16.04e-12, "z2": 20e-15, "hp": 4e-15},
              "bp": {"z1": 16.04e-12, "bp": 16.2e-12, "z2": 5e-15, "hp": 12e-15},
              "z2": {"z1": 20e-15, "bp": 5e-15, "z2": 8.12e-12, "hp": 8.02e-12},
              "hp": {"z1": 4e-15, "bp": 12e-15, "z2": 8.02e-12, "hp": 8.13e-12}}
    lines = [f"capbank c_{a}_{b} {values[a][b]:g}" for a in values for b in values[a]]
    lines += [f"capbank c_wire_{net} {10e-15 * (i + 1):g}" for i, net in enumerate(decks.WIRE_NETS)]
    return "\n".join(line for line in lines if skip is None or skip not in line)


def test_capbank_from_the_log():
    capbank, wires = extract.capacitances(capbank_log())
    assert capbank["cf1"] == pytest.approx(16.04e-12)
    assert capbank["cf2"] == pytest.approx(8.02e-12)
    assert capbank["z1_other"] == pytest.approx(0.12e-12)
    assert capbank["z2_other"] == pytest.approx(0.10e-12)
    assert wires["w1"] == pytest.approx(20e-15)
    with pytest.raises(extract.ExtractError, match="c_z2_hp"):
        extract.capacitances(capbank_log(skip="c_z2_hp"))


KNOWN = {"gm": 5e-6, "go": 10e-9, "cp": 0.35e-12, "gmb": 18e-6, "rw": 65e3, "cw": 0.54e-12,
         "cp_in": 0.34e-12, "cn_in": 0.31e-12, "gp_in": 2e-9, "gn_in": 2.5e-9,
         "noise": 0.4e-6, "buffer_noise": 0.7e-6}


def write_fixture_tables(folder, code=8, k=2, sign=1):
    frequency = 10 * 10 ** (np.arange(61) / 10)
    s = 2j * np.pi * frequency
    lag = 1 / (1 + s / (2 * np.pi * 500e3))
    fixture = 1 / KNOWN["rw"] + s * (KNOWN["cw"] + decks.FIXTURE_LOAD_F[k])
    tables = {
        "inputs": {f"gm{k}": sign * KNOWN["gm"] * lag,
                   f"yp{k}": KNOWN["gp_in"] + s * KNOWN["cp_in"],
                   f"yn{k}": KNOWN["gn_in"] + s * KNOWN["cn_in"]},
        "z": {f"yz{k}": KNOWN["go"] + s * KNOWN["cp"], f"beta{k}": KNOWN["gmb"] / fixture},
        "w": {f"zw{k}": 1 / fixture},
    }
    for name, vectors in tables.items():
        wrdata.write(folder / f"{name}_code{code}.txt", "frequency", frequency, vectors)

    noise_frequency = frequency[(frequency >= 100) & (frequency <= 300e3)]
    wrdata.write(folder / f"transconductor{k}_code{code}.txt", "frequency", noise_frequency,
                 {"inoise_spectrum": np.full(noise_frequency.size, KNOWN["noise"])})
    at_w = np.abs(1 / (1 / KNOWN["rw"] + 2j * np.pi * noise_frequency
                       * (KNOWN["cw"] + decks.FIXTURE_LOAD_F[k])))
    wrdata.write(folder / f"buffer{k}_code{code}.txt", "frequency", noise_frequency,
                 {"onoise_spectrum": KNOWN["buffer_noise"] * at_w / KNOWN["rw"]})


def test_vdiba_figures_from_fixture_tables(tmp_path):
    write_fixture_tables(tmp_path)
    figures, frequency, noise_frequency = extract.vdiba(tmp_path, 8, 2)
    assert figures["gm_s"] == pytest.approx(KNOWN["gm"] * abs(1 / (1 + 1j / 50)), rel=1e-9)
    assert figures["go_s"] == pytest.approx(KNOWN["go"], rel=1e-6)
    assert figures["cp_f"] == pytest.approx(KNOWN["cp"], rel=1e-6)
    assert figures["rw_ohm"] == pytest.approx(KNOWN["rw"], rel=1e-6)
    assert figures["cw_f"] == pytest.approx(KNOWN["cw"], rel=1e-6)
    assert figures["beta"] == pytest.approx(KNOWN["gmb"] * KNOWN["rw"], rel=1e-6)
    assert figures["vp_c_f"] == pytest.approx(KNOWN["cp_in"], rel=1e-6)
    assert figures["vn_g_s"] == pytest.approx(KNOWN["gn_in"], rel=1e-6)
    response = np.array(figures["gm_response"])
    assert response[-1, 1] < 0
    assert figures["transconductor_noise_v2_hz"][0] == pytest.approx(KNOWN["noise"] ** 2)
    assert np.allclose(figures["buffer_noise_v2_hz"], KNOWN["buffer_noise"] ** 2, rtol=1e-6)
    assert frequency[0] == pytest.approx(10) and noise_frequency[-1] < 300e3


def test_vdiba_with_a_reversed_gm_fails(tmp_path):
    write_fixture_tables(tmp_path, sign=-1)
    with pytest.raises(extract.ExtractError, match="not positive"):
        extract.vdiba(tmp_path, 8, 2)


def test_vdiba_with_a_missing_table_fails(tmp_path):
    write_fixture_tables(tmp_path)
    (tmp_path / "w_code8.txt").unlink()
    with pytest.raises(extract.ExtractError, match="no such file"):
        extract.vdiba(tmp_path, 8, 2)


# ------------------------------------------------------------------------------
# Bench plumbing
# ------------------------------------------------------------------------------
def test_wire_loads_of_the_top_level(tmp_path):
    loads = decks.wire_loads(ROOT / "circuits/biquad.spice")
    assert set(loads) == set(decks.WIRE_NETS)
    trimmed = tmp_path / "biquad.spice"
    trimmed.write_text("\n".join(line for line in (ROOT / "circuits/biquad.spice")
                                 .read_text().splitlines() if not line.startswith("Xw2 ")))
    with pytest.raises(decks.DeckError, match="w1"):
        decks.wire_loads(trimmed)


def test_nodesets_leave_device_nodes_out(tmp_path):
    path = tmp_path / "op_code8.txt"
    path.write_text("z1 = 4.25e-01\nn.xv1.x0.nsg13_lv_pmos#gp = 5.1e-01\nvdd#branch = -1e-6\n")
    assert bench.nodesets(path) == [("z1", "4.25e-01")]
    path.write_text("")
    with pytest.raises(bench.BenchError):
        bench.nodesets(path)


def test_ngspice_error_fails_the_bench(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Circuit: deck\nError: no such vector w1\n"
        stderr = ""

    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(bench.BenchError, match="no such vector"):
        bench.ngspice(tmp_path, "deck", "title\n.end\n")
    Done.stdout, Done.returncode = "Circuit: deck\n", 1
    with pytest.raises(bench.BenchError, match="exit status 1"):
        bench.ngspice(tmp_path, "deck", "title\n.end\n")


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert stop.value.code != 0
