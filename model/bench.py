# ==============================================================================
# model/bench.py
# Model bench: block parameters, model against the whole filter
# ==============================================================================

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from measure import MeasureError, print_figure
from measure import wrdata
from model import biquad, decks, extract
from model import params as model_params
from model.reading import lowpass_f0_q

CONFIGURATION = "signoff/biquad.toml"
PARAMETER_FILE = "model_params.json"
NOISE_CODE = 8
SETTING_CODES = (0, 15)
LEVEL_TOLERANCE_V = 2e-3

ERROR_LINE = re.compile(r"^\s*error\b.*$", re.I | re.M)


class BenchError(Exception):
    """A run or a reading that leaves the model's figures unknown."""


def note(text):
    print(f"model: {text}", flush=True)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; the bench runs under signoff")
    return {name: os.environ[name] for name in names} | {
        "SIGNOFF_PROCESS": os.environ.get("SIGNOFF_PROCESS", ""),
        "SIGNOFF_VDD": os.environ.get("SIGNOFF_VDD", ""),
    }


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    start = time.monotonic()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    error = ERROR_LINE.search(log)
    if done.returncode != 0 or error:
        reason = error.group(0).strip() if error else f"exit status {done.returncode}"
        raise BenchError(f"ngspice {deck.name}: {reason} (log in {folder / name}.log)")
    note(f"{deck.name} ran in {time.monotonic() - start:.1f} s")
    return log


def nodesets(path):
    # Device-internal nodes (names with '#') stay out, since .nodeset cannot reach them
    levels = []
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name and "#" not in name:
            levels.append((name, value.strip()))
    if not levels:
        raise BenchError(f"{path}: no node voltage")
    return levels


def netlist_kinds(netlist):
    kinds = {}
    for line in Path(netlist).read_text().splitlines()[:4000]:
        match = re.match(r"^\*\s+(vdiba|capbank|tune_dac)\b,?\s*(.*)$", line)
        if match and match.group(1) not in kinds:
            kinds[match.group(1)] = match.group(2) or "schematic"
    return kinds


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
def parameters(env, root, folder):
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    wires = decks.wire_loads(root / "circuits/biquad.spice")

    dac = extract.dac_currents(ngspice(folder, "dac", decks.dac_deck(header, netlist, root)))
    capbank, wire_caps = extract.capacitances(
        ngspice(folder, "capbank", decks.capbank_deck(header, netlist, root, wires)))

    ngspice(folder, "vdiba_op", decks.op_deck(header, netlist, root))
    entries = {"vdiba1": {}, "vdiba2": {}}
    levels = {}
    for code in decks.MEASURED:
        start = nodesets(folder / f"op_code{code}.txt")
        log = ngspice(folder, f"vdiba_code{code}",
                      decks.vdiba_deck(header, netlist, root, code, start))
        found, expected = extract.operating_levels(log), dict(start)
        for node in ("z1", "w1", "z2", "w2"):
            if node not in found or abs(found[node] - float(expected[node])) > LEVEL_TOLERANCE_V:
                raise BenchError(f"code {code}: {node} left its operating point "
                                 f"({expected[node]} V) in the parameter run")
        levels[str(code)] = found
        for k in (1, 2):
            figures, frequency, noise_frequency = extract.vdiba(folder, code, k)
            entries[f"vdiba{k}"][str(code)] = figures
    vcm, _ = extract.vcm_noise(folder, NOISE_CODE)

    corner = env["SIGNOFF_CORNER"]
    params = {
        "generated": f"Written by model/bench.py, the model bench of {CONFIGURATION}, at corner "
                     f"{corner}. Not edited by hand.",
        "corner": {"name": corner, "process": env["SIGNOFF_PROCESS"],
                   "vdd_v": float(env["SIGNOFF_VDD"] or "nan"), "temp_c": float(env["SIGNOFF_TEMP"])},
        "netlists": netlist_kinds(netlist),
        "bench": {"source_ohm": decks.SOURCE_OHM, "out_load_f": decks.OUT_LOAD_F},
        "wires_f": wire_caps,
        "capbank_f": capbank,
        "dac_a": dac,
        "levels_v": levels,
        "frequency_hz": frequency,
        "noise_frequency_hz": noise_frequency,
        "vcm_noise_v2_hz": vcm,
    } | entries
    if params["corner"]["vdd_v"] != params["corner"]["vdd_v"]:
        params["corner"].pop("vdd_v")
    try:
        model_params.check(params, "extracted parameters")
    except ValueError as error:
        raise BenchError(str(error)) from None
    path = folder / PARAMETER_FILE
    path.write_text(json.dumps(params, indent=1) + "\n")
    return model_params.load(path)


# ------------------------------------------------------------------------------
# Whole filter
# ------------------------------------------------------------------------------
def filter_figures(env, root, folder):
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    ngspice(folder, "filter", decks.filter_deck(header, netlist, root))
    readings = {}
    for code in decks.MEASURED:
        try:
            table = wrdata.read(folder / f"lp_code{code}.txt")
            readings[code] = lowpass_f0_q(table.scale, table.complex_vector("h"))
        except MeasureError as error:
            raise BenchError(f"filter LP response at code {code}: {error}") from None

    log = ngspice(folder, "filter_noise", decks.filter_noise_deck(header, netlist, root, NOISE_CODE))
    total = re.findall(rf"^filter noise ({extract.NUMBER})\s*$", log, re.M)
    if len(total) != 1:
        raise BenchError("the filter noise run printed no total")
    return readings, 1e6 * float(total[0])


def summary(params):
    for code in model_params.measured_codes(params):
        for vdiba in ("vdiba1", "vdiba2"):
            entry = params[vdiba][str(code)]
            note(f"{vdiba} code {code}: gm {entry['gm_s'] * 1e6:.3f} uS, "
                 f"ro {1e-6 / max(entry['go_s'], 1e-30):.1f} MOhm, Cp {entry['cp_f'] * 1e15:.0f} fF, "
                 f"beta {entry['beta']:.4f}, Rw {entry['rw_ohm'] * 1e-3:.1f} kOhm, "
                 f"Cw {entry['cw_f'] * 1e15:.0f} fF")
    for setting in model_params.SETTINGS:
        currents = params["dac_a"][str(setting)]
        note(f"Q setting {setting}, code 8: itail1 {currents['itail1'][8] * 1e9:.2f} nA, "
             f"itail2 {currents['itail2'][8] * 1e9:.2f} nA, "
             f"ratio {currents['itail1'][8] / currents['itail2'][8]:.4f}")
    caps = params["capbank_f"]
    note(f"capbank: Cf1 {caps['cf1'] * 1e12:.4f} pF, Cf2 {caps['cf2'] * 1e12:.4f} pF, "
         f"z1 other {caps['z1_other'] * 1e15:.1f} fF, z2 other {caps['z2_other'] * 1e15:.1f} fF")


def main():
    try:
        env = environment()
        root, folder = Path.cwd(), Path(env["SIGNOFF_DIR"])
        (folder / ".spiceinit").write_text(decks.configured_spiceinit(root, CONFIGURATION))
        params = parameters(env, root, folder)
        summary(params)
        readings, noise_spice = filter_figures(env, root, folder)

        lines, f0_errors, q_errors = [], [], []
        for code in decks.MEASURED:
            f0_model, q_model = biquad.f0_hz(params, code), biquad.q(params, code)
            f0_spice, q_spice = readings[code]
            f0_errors.append(abs(f0_model / f0_spice - 1))
            q_errors.append(abs(q_model / q_spice - 1))
            lines += [(f"f0_model_code{code}_khz", f0_model / 1e3),
                      (f"f0_spice_code{code}_khz", f0_spice / 1e3),
                      (f"q_model_code{code}", q_model),
                      (f"q_spice_code{code}", q_spice)]
        lines += [(f"noise_model_code{NOISE_CODE}_uvrms", biquad.noise_uvrms(params, NOISE_CODE)),
                  (f"noise_spice_code{NOISE_CODE}_uvrms", noise_spice),
                  ("q_error_pct", 100 * max(q_errors)),
                  ("f0_error_pct", 100 * max(f0_errors))]

        # the model alone at each Q setting
        for setting in model_params.SETTINGS:
            for code in SETTING_CODES:
                lines += [(f"f0_model_q{setting}_code{code}_khz",
                           biquad.f0_hz(params, code, setting) / 1e3),
                          (f"q_model_q{setting}_code{code}", biquad.q(params, code, setting))]
    except (BenchError, extract.ExtractError, decks.DeckError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")

    for name, value in lines:
        print_figure(name, value)


if __name__ == "__main__":
    main()
