# ==============================================================================
# model/params.py
# Parameter files of the model, one a corner
# ==============================================================================

import json
import math
import numbers
from pathlib import Path

import numpy as np

CODES    = range(16)
SETTINGS = range(4)

# Per-code figures of one VDIBA, and the DAC current each follows between codes
TRANSCONDUCTOR = ("gm_s", "go_s", "vp_g_s", "vp_c_f", "vn_g_s", "vn_c_f")
BUFFER         = ("cp_f", "beta", "rw_ohm", "cw_f")
RESPONSES      = {"gm_response": "itail", "buffer_response": "ibuf"}
DENSITIES      = {"transconductor_noise_v2_hz": "itail", "buffer_noise_v2_hz": "ibuf"}

NONNEGATIVE = {"go_s", "cp_f", "rw_ohm", "cw_f", "vp_c_f", "vn_c_f"}
POSITIVE    = {"gm_s", "beta"}

SECTIONS = {
    "corner":    ("temp_c",),
    "bench":     ("source_ohm", "out_load_f"),
    "wires_f":   ("out", "w1", "z1", "z2", "in_lp"),
    "capbank_f": ("cf1", "cf2", "z1_other", "z2_other", "bp_other", "hp_other"),
}
DAC = ("itail1", "itail2", "ibuf1", "ibuf2")

# Furthest a figure is carried past the measured currents, as a current ratio
EXTRAPOLATION = 2.0


def load(path):
    """Read and check one parameter file; FileNotFoundError or ValueError."""
    path = Path(path)
    text = path.read_text()
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    check(params, str(path))
    return params


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{where} is not a finite number")
    return float(value)


def _series(value, length, where, complex_pairs=False):
    if not isinstance(value, list) or len(value) != length:
        raise ValueError(f"{where} is not a list of {length}")
    if complex_pairs:
        for index, pair in enumerate(value):
            if not isinstance(pair, list) or len(pair) != 2:
                raise ValueError(f"{where}[{index}] is not a [real, imaginary] pair")
            for part in pair:
                _number(part, f"{where}[{index}]")
    else:
        for index, item in enumerate(value):
            _number(item, f"{where}[{index}]")


def _grid(params, key, name):
    grid = params.get(key)
    if not isinstance(grid, list) or len(grid) < 2:
        raise ValueError(f"{name}: {key} is missing or holds under two points")
    _series(grid, len(grid), f"{name}: {key}")
    grid = np.array(grid)
    if np.any(grid <= 0) or np.any(np.diff(grid) <= 0):
        raise ValueError(f"{name}: {key} is not positive and strictly increasing")
    return len(grid)


def check(params, name="parameters"):
    if not isinstance(params, dict):
        raise ValueError(f"{name}: not a JSON object")

    # corner, bench, wires and capacitors
    for section, keys in SECTIONS.items():
        block = params.get(section)
        if not isinstance(block, dict):
            raise ValueError(f"{name}: section {section} is missing")
        for key in keys:
            if key not in block:
                raise ValueError(f"{name}: {section}.{key} is missing")
            value = _number(block[key], f"{name}: {section}.{key}")
            if section != "corner" and value < 0:
                raise ValueError(f"{name}: {section}.{key} is negative")
    for key in ("cf1", "cf2"):
        if params["capbank_f"][key] <= 0:
            raise ValueError(f"{name}: capbank_f.{key} is not positive")

    # DAC currents at every code of every Q setting
    dac = params.get("dac_a")
    if not isinstance(dac, dict):
        raise ValueError(f"{name}: section dac_a is missing")
    if set(dac) != {str(setting) for setting in SETTINGS}:
        raise ValueError(f"{name}: dac_a holds Q settings {sorted(dac)}, not 0 to 3")
    for setting in SETTINGS:
        currents = dac[str(setting)]
        if not isinstance(currents, dict):
            raise ValueError(f"{name}: dac_a.{setting} is not an object")
        for key in DAC:
            where = f"{name}: dac_a.{setting}.{key}"
            _series(currents.get(key), len(CODES), where)
            if min(currents[key]) <= 0:
                raise ValueError(f"{where} holds a current that is not positive")

    # grids
    points = _grid(params, "frequency_hz", name)
    noise_points = _grid(params, "noise_frequency_hz", name)
    _series(params.get("vcm_noise_v2_hz"), noise_points, f"{name}: vcm_noise_v2_hz")

    # VDIBAs
    codes = None
    for vdiba in ("vdiba1", "vdiba2"):
        entries = params.get(vdiba)
        if not isinstance(entries, dict) or not entries:
            raise ValueError(f"{name}: section {vdiba} is missing or empty")
        if codes is None:
            codes = set(entries)
        elif set(entries) != codes:
            raise ValueError(f"{name}: vdiba1 and vdiba2 hold different codes")
        for code, entry in entries.items():
            where = f"{name}: {vdiba}.{code}"
            if code not in {str(c) for c in CODES}:
                raise ValueError(f"{where}: {code} is not a code from 0 to 15")
            if not isinstance(entry, dict):
                raise ValueError(f"{where} is not an object")
            for key in TRANSCONDUCTOR + BUFFER:
                if key not in entry:
                    raise ValueError(f"{where}.{key} is missing")
                value = _number(entry[key], f"{where}.{key}")
                if key in POSITIVE and value <= 0:
                    raise ValueError(f"{where}.{key} is not positive")
                if key in NONNEGATIVE and value < 0:
                    raise ValueError(f"{where}.{key} is negative")
            for key in RESPONSES:
                _series(entry.get(key), points, f"{where}.{key}", complex_pairs=True)
            for key in DENSITIES:
                _series(entry.get(key), noise_points, f"{where}.{key}")
                if min(entry[key]) < 0:
                    raise ValueError(f"{where}.{key} holds a negative density")


# ------------------------------------------------------------------------------
# Figures at one code
# ------------------------------------------------------------------------------
def _between(low, high, fraction):
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    if np.all(low > 0) and np.all(high > 0):
        return np.exp(np.log(low) + fraction * (np.log(high) - np.log(low)))
    return low + fraction * (high - low)


def _complex_between(low, high, fraction):
    # log-magnitude and phase, so a lag is interpolated as a lag
    magnitude = _between(np.abs(low), np.abs(high), fraction)
    phase_low = np.unwrap(np.angle(low))
    phase_high = np.unwrap(np.angle(high))
    return magnitude * np.exp(1j * (phase_low + fraction * (phase_high - phase_low)))


def _response(pairs):
    pairs = np.asarray(pairs, dtype=float)
    return pairs[:, 0] + 1j * pairs[:, 1]


def _figure(entry, key):
    if key in RESPONSES:
        return _response(entry[key])
    if key in DENSITIES:
        return np.asarray(entry[key], dtype=float)
    return float(entry[key])


def _entry(entry):
    return {key: _figure(entry, key) for key in TRANSCONDUCTOR + BUFFER + tuple(RESPONSES)
            + tuple(DENSITIES)}


def _whole(value, allowed):
    return (isinstance(value, numbers.Real) and not isinstance(value, bool)
            and int(value) == value and int(value) in allowed)


def _check_point(code, setting):
    if not _whole(code, CODES):
        raise ValueError(f"code {code!r} is not an integer from 0 to 15")
    if not _whole(setting, SETTINGS):
        raise ValueError(f"Q setting {setting!r} is not an integer from 0 to 3")
    return int(code), int(setting)


def _placed(measured, current, what):
    """The two measured codes around a current and its place between them in
    log current, below 0 or above 1 when the current lies outside them."""
    codes = sorted(measured, key=measured.get)
    logs = np.log([measured[code] for code in codes])
    at = math.log(current)
    if len(codes) < 2:
        raise ValueError(f"{what}: one measured code, nothing to interpolate from")
    if at < logs[0] - math.log(EXTRAPOLATION) or at > logs[-1] + math.log(EXTRAPOLATION):
        raise ValueError(f"{what}: {current:.4g} A lies outside the measured currents "
                         f"({measured[codes[0]]:.4g} to {measured[codes[-1]]:.4g} A) by more "
                         f"than a factor {EXTRAPOLATION:g}")
    index = int(np.clip(np.searchsorted(logs, at), 1, len(codes) - 1))
    if logs[index] <= logs[index - 1]:
        raise ValueError(f"{what}: codes {codes[index - 1]} and {codes[index]} were measured "
                         "at the same current")
    return codes[index - 1], codes[index], (at - logs[index - 1]) / (logs[index] - logs[index - 1])


def vdiba_at(params, vdiba, code, setting=0):
    """Figures of vdiba ("vdiba1" or "vdiba2") at a code and Q setting.

    The blocks are measured at the default setting. Every figure is taken
    from the measured codes by the DAC current that it follows at the asked
    code and setting, in log current, and carried on from the nearest two
    measured codes where that current lies outside them.
    """
    code, setting = _check_point(code, setting)
    entries = params[vdiba]
    if setting == 0 and str(code) in entries:
        return _entry(entries[str(code)])

    k = vdiba[-1]
    default, asked = params["dac_a"]["0"], params["dac_a"][str(setting)]
    places = {}
    for current in ("itail", "ibuf"):
        measured = {int(c): default[f"{current}{k}"][int(c)] for c in entries}
        places[current] = _placed(measured, asked[f"{current}{k}"][code],
                                  f"{vdiba} {current} at code {code}, Q setting {setting}")

    def between(key, current, interpolate):
        low, high, fraction = places[current]
        return interpolate(_figure(entries[str(low)], key), _figure(entries[str(high)], key), fraction)

    figures = {}
    for key in TRANSCONDUCTOR:
        figures[key] = float(between(key, "itail", _between))
    for key in BUFFER:
        figures[key] = float(between(key, "ibuf", _between))
    for key, current in RESPONSES.items():
        figures[key] = between(key, current, _complex_between)
    for key, current in DENSITIES.items():
        figures[key] = between(key, current, _between)
    return figures


def measured_codes(params):
    return sorted(int(code) for code in params["vdiba1"])
