# ==============================================================================
# model/extract.py
# Model parameters from the block runs' tables and logs
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure import wrdata
from model.decks import CAPBANK_PORTS, CODES, FIXTURE_LOAD_F, SETTINGS, WIRE_NETS

READ_HZ = 10e3
NUMBER  = r"[-+0-9.eE]+"


class ExtractError(Exception):
    """A block run that left no readable parameter."""


def _table(folder, name):
    try:
        return wrdata.read(Path(folder) / name)
    except MeasureError as error:
        raise ExtractError(str(error)) from None


def _lines(log, pattern, what):
    found = re.findall(pattern, log, re.M)
    if not found:
        raise ExtractError(f"the {what} run printed no line of its figures")
    return found


# ------------------------------------------------------------------------------
# DAC and capacitors
# ------------------------------------------------------------------------------
def dac_currents(log):
    """{setting: {pin: [current at each code]}}, every Q setting and code."""
    rows = _lines(log, rf"^dac setting (\d+) code (\d+) itail1 ({NUMBER}) itail2 ({NUMBER}) "
                       rf"ibuf1 ({NUMBER}) ibuf2 ({NUMBER})\s*$", "DAC")
    table = {}
    for row in rows:
        point = (int(row[0]), int(row[1]))
        if point in table:
            raise ExtractError(f"the DAC run gave setting {point[0]} code {point[1]} twice")
        table[point] = [float(value) for value in row[2:]]

    currents = {}
    for setting in SETTINGS:
        codes = sorted(code for found, code in table if found == setting)
        if codes != list(CODES):
            raise ExtractError(f"the DAC run gave codes {codes} at Q setting {setting}, not 0 to 15")
        currents[str(setting)] = {
            name: [table[(setting, code)][index] for code in CODES]
            for index, name in enumerate(("itail1", "itail2", "ibuf1", "ibuf2"))}
        for name, values in currents[str(setting)].items():
            if min(values) <= 0:
                raise ExtractError(f"the DAC run gave a {name} current at Q setting {setting} "
                                   "that is not positive")
    if set(setting for setting, _ in table) != set(SETTINGS):
        raise ExtractError(f"the DAC run gave Q settings {sorted({s for s, _ in table})}, not 0 to 3")
    return currents


def capacitances(log):
    values = dict((name, float(value)) for name, value in
                  _lines(log, rf"^capbank (c_\w+) ({NUMBER})\s*$", "capbank"))
    names = [f"c_{a}_{b}" for a in CAPBANK_PORTS for b in CAPBANK_PORTS]
    names += [f"c_wire_{net}" for net in WIRE_NETS]
    missing = [name for name in names if name not in values]
    if missing:
        raise ExtractError(f"the capbank run left {', '.join(missing)} unread")

    cf1, cf2 = values["c_z1_bp"], values["c_z2_hp"]
    capbank = {
        "cf1": cf1,
        "cf2": cf2,
        "z1_other": values["c_z1_z1"] - cf1,
        "z2_other": values["c_z2_z2"] - cf2,
        "bp_other": values["c_bp_bp"] - cf1,
        "hp_other": values["c_hp_hp"] - cf2,
        "z1_z2": values["c_z1_z2"],
    }
    wires = {net: values[f"c_wire_{net}"] for net in WIRE_NETS}
    return capbank, wires


# ------------------------------------------------------------------------------
# VDIBA at one code
# ------------------------------------------------------------------------------
def operating_levels(log):
    return {node: float(value) for node, value in _lines(log, rf"^op (\w+) ({NUMBER})\s*$", "VDIBA")}


def _pairs(values):
    return [[float(value.real), float(value.imag)] for value in values]


def vdiba(folder, code, k):
    """Figures of VDIBA k at one code, from its fixture's tables."""
    inputs = _table(folder, f"inputs_code{code}.txt")
    znode = _table(folder, f"z_code{code}.txt")
    wnode = _table(folder, f"w_code{code}.txt")
    frequency = inputs.scale
    for table in (znode, wnode):
        if not np.array_equal(table.scale, frequency):
            raise ExtractError(f"{table.path}: its sweep differs from {inputs.path}")
    at = int(np.argmin(np.abs(np.log(frequency / READ_HZ))))
    if abs(frequency[at] / READ_HZ - 1) > 1e-6:
        raise ExtractError(f"{inputs.path}: no point at {READ_HZ:g} Hz")
    omega = 2 * np.pi * frequency[at]
    s = 2j * np.pi * frequency

    # transconductor
    gm = inputs.complex_vector(f"gm{k}")
    if gm[at].real <= 0:
        raise ExtractError(f"{inputs.path}: gm{k} at {READ_HZ:g} Hz is not positive")
    gm_s = abs(gm[at])
    vp, vn = inputs.complex_vector(f"yp{k}")[at], inputs.complex_vector(f"yn{k}")[at]
    yz = znode.complex_vector(f"yz{k}")[at]

    # buffer: Norton source into its own admittance and the fixture load
    fixture = 1 / wnode.complex_vector(f"zw{k}")
    own = fixture[at] - 1j * omega * FIXTURE_LOAD_F[k]
    if own.real <= 0:
        raise ExtractError(f"{wnode.path}: w{k} has no positive conductance at {READ_HZ:g} Hz")
    buffer_gm = znode.complex_vector(f"beta{k}") * fixture
    rw_ohm = 1 / own.real
    beta = abs(buffer_gm[0]) * rw_ohm

    # noise: the transconductor referred to vp, the buffer as its open-circuit source
    transconductor = _table(folder, f"transconductor{k}_code{code}.txt")
    buffer = _table(folder, f"buffer{k}_code{code}.txt")
    noise_frequency = transconductor.scale
    if not np.allclose(buffer.scale, noise_frequency, rtol=1e-9):
        raise ExtractError(f"{buffer.path}: its sweep differs from {transconductor.path}")
    loaded = np.interp(np.log(noise_frequency), np.log(frequency), np.abs(fixture))
    buffer_noise = buffer["onoise_spectrum"] ** 2 * (loaded * rw_ohm) ** 2

    figures = {
        "gm_s":   gm_s,
        "go_s":   yz.real,
        "cp_f":   yz.imag / omega,
        "beta":   beta,
        "rw_ohm": rw_ohm,
        "cw_f":   own.imag / omega,
        "vp_g_s": vp.real,
        "vp_c_f": vp.imag / omega,
        "vn_g_s": vn.real,
        "vn_c_f": vn.imag / omega,
        "gm_response":     _pairs(gm / gm_s),
        "buffer_response": _pairs(buffer_gm / abs(buffer_gm[0])),
        "transconductor_noise_v2_hz": [float(v) for v in transconductor["inoise_spectrum"] ** 2],
        "buffer_noise_v2_hz":         [float(v) for v in buffer_noise],
    }
    for key, value in figures.items():
        if not np.all(np.isfinite(value)):
            raise ExtractError(f"VDIBA{k} at code {code}: {key} is not finite")
    return figures, [float(f) for f in frequency], [float(f) for f in noise_frequency]


def vcm_noise(folder, code):
    table = _table(folder, f"vcm_code{code}.txt")
    return [float(v) for v in table["onoise_spectrum"] ** 2], table.scale
