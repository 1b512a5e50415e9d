# ==============================================================================
# model/params.py
# Parameter files of the model, one a corner
# ==============================================================================

import json
import math
from pathlib import Path

import numpy as np

CODES = range(16)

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

    # DAC currents at every code
    dac = params.get("dac_a")
    if not isinstance(dac, dict):
        raise ValueError(f"{name}: section dac_a is missing")
    for key in DAC:
        _series(dac.get(key), len(CODES), f"{name}: dac_a.{key}")
        if min(dac[key]) <= 0:
            raise ValueError(f"{name}: dac_a.{key} holds a current that is not positive")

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


def _entry(entry):
    figures = {key: float(entry[key]) for key in TRANSCONDUCTOR + BUFFER}
    figures.update({key: _response(entry[key]) for key in RESPONSES})
    figures.update({key: np.asarray(entry[key], dtype=float) for key in DENSITIES})
    return figures


def vdiba_at(params, vdiba, code):
    """Figures of vdiba ("vdiba1" or "vdiba2") at a code, between measured codes
    by the DAC current that each figure follows."""
    if isinstance(code, bool) or int(code) != code or int(code) not in CODES:
        raise ValueError(f"code {code!r} is not an integer from 0 to 15")
    code = int(code)
    entries = params[vdiba]
    if str(code) in entries:
        return _entry(entries[str(code)])

    measured = sorted(int(c) for c in entries)
    below = [c for c in measured if c < code]
    above = [c for c in measured if c > code]
    if not below or not above:
        raise ValueError(f"code {code} lies outside the measured codes {measured}")
    low, high = _entry(entries[str(below[-1])]), _entry(entries[str(above[0])])

    k = vdiba[-1]
    fractions = {}
    for current in ("itail", "ibuf"):
        table = np.log(params["dac_a"][f"{current}{k}"])
        fractions[current] = (table[code] - table[below[-1]]) / (table[above[0]] - table[below[-1]])

    figures = {}
    for key in TRANSCONDUCTOR:
        figures[key] = float(_between(low[key], high[key], fractions["itail"]))
    for key in BUFFER:
        figures[key] = float(_between(low[key], high[key], fractions["ibuf"]))
    for key, current in RESPONSES.items():
        figures[key] = _complex_between(low[key], high[key], fractions[current])
    for key, current in DENSITIES.items():
        figures[key] = _between(low[key], high[key], fractions[current])
    return figures


def measured_codes(params):
    return sorted(int(code) for code in params["vdiba1"])
