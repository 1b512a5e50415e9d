# ==============================================================================
# model/records.py
# Model records at every corner, into doc/records/
# ==============================================================================

import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from model import biquad
from model import params as model_params
from model.decks import MEASURED
from model.params import CODES, SETTINGS

CONFIGURATION = "signoff/biquad.toml"
CORNERS       = "signoff/corners.toml"
RECORDS       = Path("doc/records")
FIGURE        = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)


def run(corner):
    folder = Path(f"build/records/model_{corner}")
    command = ["signoff", "sim", CONFIGURATION, "model", "--corner", corner, "--out", str(folder)]
    print(f"records: {' '.join(command)}", flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    run_folder = folder / "spec" / "model" / corner
    log = run_folder / "command.log"
    figures = dict((name, float(value)) for name, value in
                   FIGURE.findall(log.read_text() if log.is_file() else ""))
    if "f0_error_pct" not in figures:
        raise SystemExit(f"records: {' '.join(command)} gave no f0_error_pct\n"
                         f"{done.stdout}{done.stderr}")
    return " ".join(command), model_params.load(run_folder / "model_params.json"), figures


def netlists(params):
    kinds = params.get("netlists", {})
    return ", ".join(f"{cell} {kinds.get(cell, 'unknown')}" for cell in ("vdiba", "capbank", "tune_dac"))


def corner_section(corner, command, params, figures):
    lines = [f"## {corner}", "",
             f"The model's parameters come from `{command}` ({netlists(params)}). The table below "
             "lists f0 at the -90 degree point and Q as the lp_ac bench reads it, from the model at "
             "every code. At codes 0, 8 and 15 the same run also simulated the whole filter, and "
             "those transistor figures stand beside the model's.", "",
             "| Code | Model f0 (kHz) | Model Q | Filter f0 (kHz) | Filter Q | f0 error (%) |",
             "|---|---|---|---|---|---|"]
    for code in CODES:
        f0, q = biquad.f0_hz(params, code) / 1e3, biquad.q(params, code)
        row = f"| {code} | {f0:.2f} | {q:.3f} |"
        if code in MEASURED:
            spice_f0 = figures[f"f0_spice_code{code}_khz"]
            row += f" {spice_f0:.2f} | {figures[f'q_spice_code{code}']:.3f} | " \
                   f"{100 * (f0 / spice_f0 - 1):+.2f} |"
        else:
            row += " | | |"
        lines.append(row)
    lines += ["", f"The largest f0 error is {figures['f0_error_pct']:.2f} % and the largest Q error "
              f"{figures['q_error_pct']:.2f} %. The LP output noise from 100 Hz to 200 kHz at code 8 "
              f"is {figures['noise_model_code8_uvrms']:.0f} uVrms from the model and "
              f"{figures['noise_spice_code8_uvrms']:.0f} uVrms from the filter's .noise in the same "
              "run.", ""]

    lines += ["The model's f0 and Q at each Q setting (q1 q0 read as a number) are listed below. "
              "The blocks were run at the default setting only, and the whole filter was not run "
              "at the other settings.", "",
              "| Setting | f0, code 0 (kHz) | Q, code 0 | f0, code 8 (kHz) | Q, code 8 | "
              "f0, code 15 (kHz) | Q, code 15 |",
              "|---|---|---|---|---|---|---|"]
    for setting in SETTINGS:
        row = f"| {setting} |"
        for code in MEASURED:
            row += f" {biquad.f0_hz(params, code, setting) / 1e3:.2f} | " \
                   f"{biquad.q(params, code, setting):.3f} |"
        lines.append(row)
    lines.append("")

    lines += ["The blocks' figures at the measured codes are listed below. The buffer poles hold "
              "each buffer's own capacitance and its load in the filter.", "",
              "| Code | gm1 (uS) | gm2 (uS) | beta2 | Cp2 (fF) | ro2 (MOhm) | w1 pole (kHz) | out pole (kHz) |",
              "|---|---|---|---|---|---|---|---|"]
    for code in MEASURED:
        v1, v2 = params["vdiba1"][str(code)], params["vdiba2"][str(code)]
        w1_load = params["wires_f"]["w1"] + v2["vn_c_f"] + v1["cw_f"]
        out_load = (params["wires_f"]["out"] + params["bench"]["out_load_f"] + v1["vp_c_f"]
                    + v2["vp_c_f"] + v2["cw_f"])
        w1_pole = 1 / (2 * np.pi * v1["rw_ohm"] * w1_load)
        out_pole = 1 / (2 * np.pi * v2["rw_ohm"] * out_load)
        lines.append(f"| {code} | {v1['gm_s'] * 1e6:.3f} | {v2['gm_s'] * 1e6:.3f} | "
                     f"{v2['beta']:.4f} | {v2['cp_f'] * 1e15:.0f} | {1e-6 / v2['go_s']:.0f} | "
                     f"{w1_pole / 1e3:.0f} | {out_pole / 1e3:.0f} |")
    caps = params["capbank_f"]
    lines += ["", f"capbank gives Cf1 = {caps['cf1'] * 1e12:.3f} pF and Cf2 = "
              f"{caps['cf2'] * 1e12:.3f} pF, with {caps['z1_other'] * 1e15:.0f} fF and "
              f"{caps['z2_other'] * 1e15:.0f} fF more on z1 and z2.", ""]
    return lines


def main(argv):
    corners = [corner["name"] for corner in tomllib.loads(Path(CORNERS).read_text())["corner"]]
    if argv:
        unknown = [name for name in argv if name not in corners]
        if unknown:
            raise SystemExit(f"records: no corner {', '.join(unknown)} in {CORNERS}")
        corners = argv

    (RECORDS / "model").mkdir(parents=True, exist_ok=True)
    lines = ["# Model f0 and Q Against Code", "",
             "This file is generated by model/records.py (`make model_records`) and is not edited "
             "by hand. Each corner's parameter file is beside it in doc/records/model/.", "",
             "The model's f0 and Q at every code come from the blocks' own runs at codes 0, 8 "
             "and 15, and between those codes each figure follows its DAC current. The row "
             "model_f0 holds the largest f0 error at codes 0, 8 and 15 to 5 %.", ""]
    for corner in corners:
        command, params, figures = run(corner)
        record = dict(params)
        record["generated"] = (f"Generated by model/records.py (make model_records) from "
                               f"`{command}`. Not edited by hand.")
        (RECORDS / "model" / f"{corner}.json").write_text(json.dumps(record, indent=1) + "\n")
        lines += corner_section(corner, command, params, figures)
    (RECORDS / "model_codes.md").write_text("\n".join(lines))
    print(f"records: wrote {RECORDS / 'model_codes.md'} and {len(corners)} parameter files")


if __name__ == "__main__":
    main(sys.argv[1:])
