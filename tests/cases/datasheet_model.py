# ==============================================================================
# tests/cases/datasheet_model.py
# Ideal two-integrator biquad with the model's interface
# ==============================================================================

import json
import math
import types

import numpy as np

KEYS = ("gm_unit_s", "tail_ratio", "beta", "c1_f", "c2_f")


def load(path):
    with open(path) as stream:
        parameters = json.load(stream)
    if sorted(parameters) != sorted(KEYS):
        raise ValueError(f"{path}: needs exactly {', '.join(KEYS)}")
    return parameters


def rates(parameters, code):
    gm2 = parameters["gm_unit_s"] * (2 + code)
    gm1 = parameters["tail_ratio"] * gm2
    beta = parameters["beta"]
    return beta * gm1 / parameters["c1_f"], beta * gm2 / parameters["c2_f"], beta


def response(parameters, code, freq_hz, mode):
    first, second, beta = rates(parameters, code)
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float)
    numerator = {"lp": first * second, "bp": -beta * second * s, "hp": -beta * s * s}[mode]
    return numerator / (s * s + second * s + first * second)


def f0_hz(parameters, code):
    first, second, _ = rates(parameters, code)
    return math.sqrt(first * second) / (2 * math.pi)


def q(parameters, code):
    first, second, _ = rates(parameters, code)
    return math.sqrt(first / second)


params = types.SimpleNamespace(load=load)
biquad = types.SimpleNamespace(response=response, f0_hz=f0_hz, q=q)
