# ==============================================================================
# model/biquad.py
# LP, BP and HP responses, f0, Q and LP output noise
# ==============================================================================

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from measure import MeasureError
from model.params import vdiba_at
from model.reading import REFERENCE_HZ, minus_90_bracket

BOLTZMANN = 1.380649e-23
MODES     = ("lp", "bp", "hp")

# The lp_ac bench's sweep, 100 points a decade from 100 Hz to 10 MHz
LP_AC_HZ  = np.logspace(2, 7, 501)

NOISE_LOW_HZ  = 100.0
NOISE_HIGH_HZ = 200e3


def _frequency(frequency_hz, grid, what):
    frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequencies must be positive and finite")
    if frequency.min() < grid[0] * (1 - 1e-9) or frequency.max() > grid[-1] * (1 + 1e-9):
        raise ValueError(f"{frequency.min():.4g} to {frequency.max():.4g} Hz lies outside the "
                         f"{what} of the parameter file ({grid[0]:.4g} to {grid[-1]:.4g} Hz)")
    return frequency


def _on_grid(grid, response, frequency):
    x, at = np.log(grid), np.log(np.clip(frequency, grid[0], grid[-1]))
    magnitude = np.exp(np.interp(at, x, np.log(np.abs(response))))
    phase = np.interp(at, x, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def _density_on_grid(grid, density, frequency):
    x, at = np.log(grid), np.log(np.clip(frequency, grid[0], grid[-1]))
    if np.all(density > 0):
        return np.exp(np.interp(at, x, np.log(density)))
    return np.interp(at, x, density)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
@dataclass
class Loop:
    s: np.ndarray
    t1: np.ndarray      # gm1 / Y1, VDIBA1's transconductor into z1
    t2: np.ndarray
    b1: np.ndarray      # buffer gain onto its loaded w
    b2: np.ndarray
    lag1: np.ndarray    # output division of each buffer by its load
    lag2: np.ndarray
    k1: np.ndarray      # s Cf1 / Y1, in_bp onto z1
    k2: np.ndarray
    d: np.ndarray       # 1 + b2 t2 + b1 b2 t1 t2
    lp_pin: np.ndarray  # admittance of the in_lp pin to ground


def loop(params, code, frequency_hz, setting=0):
    grid = np.asarray(params["frequency_hz"])
    frequency = _frequency(frequency_hz, grid, "band")
    s = 2j * np.pi * frequency
    v1, v2 = vdiba_at(params, "vdiba1", code, setting), vdiba_at(params, "vdiba2", code, setting)
    caps, wires, bench = params["capbank_f"], params["wires_f"], params["bench"]

    # z nodes, C = Cf + Cp
    c1 = caps["cf1"] + caps["z1_other"] + wires["z1"] + v1["cp_f"]
    c2 = caps["cf2"] + caps["z2_other"] + wires["z2"] + v2["cp_f"]
    y1 = s * c1 + v1["go_s"]
    y2 = s * c2 + v2["go_s"]
    t1 = v1["gm_s"] * _on_grid(grid, v1["gm_response"], frequency) / y1
    t2 = v2["gm_s"] * _on_grid(grid, v2["gm_response"], frequency) / y2

    # buffers into their loads: VDIBA2's vn on w1, out load and both vp on out
    load_w1 = s * wires["w1"] + v2["vn_g_s"] + s * v2["vn_c_f"]
    load_out = (s * (wires["out"] + bench["out_load_f"])
                + v1["vp_g_s"] + s * v1["vp_c_f"] + v2["vp_g_s"] + s * v2["vp_c_f"])
    lag1 = 1 / (1 + v1["rw_ohm"] * (s * v1["cw_f"] + load_w1))
    lag2 = 1 / (1 + v2["rw_ohm"] * (s * v2["cw_f"] + load_out))
    b1 = v1["beta"] * _on_grid(grid, v1["buffer_response"], frequency) * lag1
    b2 = v2["beta"] * _on_grid(grid, v2["buffer_response"], frequency) * lag2

    k1 = s * caps["cf1"] / y1
    k2 = s * caps["cf2"] / y2
    d = 1 + b2 * t2 + b1 * b2 * t1 * t2
    lp_pin = s * wires["in_lp"] + v1["vn_g_s"] + s * v1["vn_c_f"]
    return Loop(s, t1, t2, b1, b2, lag1, lag2, k1, k2, d, lp_pin)


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------
def response(params, code, freq_hz, mode, source=False, setting=0):
    """out over the driven pin (or over the 10 kOhm source when source is True),
    at a code and Q setting (q1 q0 read as a number, 0 the default).

    out D = b1 b2 t1 t2 in_lp - b1 b2 t2 k1 in_bp - b2 k2 in_hp, which is the
    loop's out D(s) = w0^2 in_lp - beta1 (beta2 gm2 / C2) s in_bp - beta2 s^2 in_hp
    with every block's own lag and the capacitive divisions Cf / C.
    """
    if mode not in MODES:
        raise ValueError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    terms = loop(params, code, freq_hz, setting)
    if mode == "lp":
        h = terms.b1 * terms.b2 * terms.t1 * terms.t2 / terms.d
    elif mode == "bp":
        h = -terms.b1 * terms.b2 * terms.t2 * terms.k1 / terms.d
    else:
        h = -terms.b2 * terms.k2 / terms.d
    if not source:
        return h
    return h / (1 + params["bench"]["source_ohm"] * _pin_admittance(params, terms, h, mode))


def _pin_admittance(params, terms, h, mode):
    caps = params["capbank_f"]
    s = terms.s
    if mode == "lp":
        return terms.lp_pin
    if mode == "bp":
        z1 = terms.t1 * h + terms.k1
        return s * caps["cf1"] * (1 - z1) + s * caps["bp_other"]
    z1 = terms.t1 * h
    z2 = terms.t2 * (h + terms.b1 * z1) + terms.k2
    return s * caps["cf2"] * (1 - z2) + s * caps["hp_other"]


# ------------------------------------------------------------------------------
# f0 and Q, as the lp_ac bench reads them
# ------------------------------------------------------------------------------
def f0_hz(params, code, setting=0):
    """LP f0 at the -90 degree point: lp_ac's sweep finds the step, and the
    continuous response gives the crossing within it."""
    h = response(params, code, LP_AC_HZ, "lp", setting=setting)
    try:
        k, phase = minus_90_bracket(LP_AC_HZ, h)
    except MeasureError as error:
        raise ValueError(f"model LP response at code {code}, Q setting {setting}: {error}") from None
    low, high = LP_AC_HZ[k - 1], LP_AC_HZ[k]
    start = response(params, code, low, "lp", setting=setting)[0]

    def past_minus_90(hz):
        turn = np.angle(response(params, code, hz, "lp", setting=setting)[0] / start)
        return phase[k - 1] + np.degrees(turn) + 90

    if past_minus_90(high) == 0:
        return float(high)
    return float(brentq(past_minus_90, low, high, xtol=1e-6, rtol=1e-12))


def q(params, code, setting=0):
    """|h(f0)| over |h(1 kHz)|, as lp_ac reads Q."""
    gains = np.abs(response(params, code, [f0_hz(params, code, setting), REFERENCE_HZ], "lp",
                            setting=setting))
    return float(gains[0] / gains[1])


# ------------------------------------------------------------------------------
# LP output noise
# ------------------------------------------------------------------------------
def noise_parts(params, code, freq_hz, setting=0):
    """Output noise densities in V^2/Hz of each source, with in_bp and in_hp on vss."""
    grid = np.asarray(params["noise_frequency_hz"])
    frequency = _frequency(freq_hz, grid, "noise band")
    terms = loop(params, code, frequency, setting)
    v1, v2 = vdiba_at(params, "vdiba1", code, setting), vdiba_at(params, "vdiba2", code, setting)

    lowpass = terms.b1 * terms.b2 * terms.t1 * terms.t2 / terms.d
    source_ohm = params["bench"]["source_ohm"]
    pin = 1 / (1 + source_ohm * terms.lp_pin)
    kelvin = params["corner"]["temp_c"] + 273.15

    def density(key, entry):
        return _density_on_grid(grid, entry[key], frequency)

    vcm = _density_on_grid(grid, np.asarray(params["vcm_noise_v2_hz"]), frequency)
    return {
        "transconductor1": density("transconductor_noise_v2_hz", v1) * np.abs(lowpass) ** 2,
        "transconductor2": density("transconductor_noise_v2_hz", v2)
                           * np.abs(terms.b2 * terms.t2 / terms.d) ** 2,
        "buffer1":         density("buffer_noise_v2_hz", v1)
                           * np.abs(terms.b2 * terms.t2 * terms.lag1 / terms.d) ** 2,
        "buffer2":         density("buffer_noise_v2_hz", v2) * np.abs(terms.lag2 / terms.d) ** 2,
        "vcm":             vcm * np.abs(pin * lowpass) ** 2,
        "source":          4 * BOLTZMANN * kelvin * source_ohm * np.abs(pin * lowpass) ** 2,
    }


def noise_uvrms(params, code, low_hz=NOISE_LOW_HZ, high_hz=NOISE_HIGH_HZ, setting=0):
    """Integrated LP output noise in uVrms, 100 Hz to 200 kHz unless told."""
    if not 0 < low_hz < high_hz:
        raise ValueError("the noise band must run upwards from a positive frequency")
    frequency = np.logspace(np.log10(low_hz), np.log10(high_hz), 1001)
    total = sum(noise_parts(params, code, frequency, setting).values())
    return float(1e6 * np.sqrt(np.trapezoid(total, frequency)))
