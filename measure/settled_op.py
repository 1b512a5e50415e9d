# ==============================================================================
# measure/settled_op.py
# A bench deck whose operating point must be the settled DC point
# ==============================================================================
# Where gmin and source stepping fail, ngspice finds the operating point by a
# 1 ms transient. Its end leaves the QF gates some 17 mV off their settled
# level, as they move on their pseudo-resistors over tens of milliseconds. The
# deck writes the state that its op found (wrnodev STATE_FILE) right after the
# op. Where the log shows the fallback, the deck runs once more with every node
# of that state as a nodeset, and the search from there finds the settled
# point. A second fallback fails the run, so no figure comes from it.
#
#   python3 -m measure.settled_op benches/offset.sp
#
# It runs under signoff as a command bench: $SIGNOFF_HEADER (models, corner,
# seed) and $SIGNOFF_NETLIST (the cells) replace the deck's own includes of
# the cells, as signoff does for a deck. The deck's figures are passed on.
# The header's parameters (vdd and a row's at, such as code) are stated again
# just before .control: the deck sets its own code after the header, and the
# last definition of a parameter wins in ngspice.

import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from model.decks import DeckError, configured_spiceinit

CONFIGURATION = "signoff/biquad.toml"
STATE_FILE = "state.ns"
FALLBACK = "Transient op started"
CELLS = ("vdiba", "capbank", "tune_dac")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE_LINE = re.compile(rf"^(\w+)\s*=\s*({NUMBER.pattern})\s*$", re.M)
STATE_LINE = re.compile(r"^\.ic\s+v\((\S+)\)\s*=\s*(\S+)\s*$")
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)
ERROR_LINE = re.compile(r"^\s*error\b.*$", re.I | re.M)


def parameters(header):
    """The header's .param lines, each checked to be one name and one value."""
    lines = []
    for line in header.splitlines():
        if re.match(r"^\.param\b", line, re.I):
            match = PARAM_LINE.match(line)
            if not match:
                raise MeasureError(f"header parameter not read: '{line}'")
            lines.append(f".param {match.group(1)}={match.group(2)}")
    return lines


def compose(deck, header, netlist, root, nodesets=(), overrides=()):
    """The run deck: the bench deck with signoff's header and cells, paths made absolute.
    overrides are .param lines put before .control, after the deck's own."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError("the deck has no title line")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match:
            path = match.group(1)
            if Path(path).stem in CELLS and Path(path).parent.name == "circuits":
                continue
            if not Path(path).is_absolute():
                line = f".include {Path(root) / path}"
        if re.match(r"^\.control\b", line, re.I):
            body += list(overrides) + list(nodesets)
        body.append(line)
    if (nodesets or overrides) and not any(re.match(r"^\.control\b", line, re.I) for line in body):
        raise MeasureError("the deck has no .control section to put the parameters and nodesets before")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def fell_back(log):
    return FALLBACK in log


def nodesets(state):
    """.nodeset lines from a wrnodev file. Device-internal nodes (with '#') stay out."""
    lines = []
    for line in state.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = STATE_LINE.match(line)
        if not match or not NUMBER.fullmatch(match.group(2)):
            raise MeasureError(f"state line not read: '{line}'")
        node, value = match.groups()
        if "#" not in node:
            lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise MeasureError("the state file holds no node voltage")
    return lines


def figures(log):
    return FIGURE_LINE.findall(log)


def ngspice(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    return done.returncode, log


def failure(returncode, log):
    error = ERROR_LINE.search(log)
    if returncode != 0 or error:
        return error.group(0).strip() if error else f"exit status {returncode}"
    return None


def run(deck_path, env, root):
    folder = Path(env["SIGNOFF_DIR"])
    deck = Path(deck_path).read_text()
    overrides = parameters(Path(env["SIGNOFF_HEADER"]).read_text())
    text = compose(deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root, overrides=overrides)
    (folder / STATE_FILE).unlink(missing_ok=True)
    returncode, log = ngspice(folder, "run", text)
    if fell_back(log):
        state = folder / STATE_FILE
        if not state.exists():
            raise MeasureError(f"the search fell back to the transient and the deck wrote no {STATE_FILE}")
        print("settled_op: the search fell back to the transient; rerun from its state as nodesets")
        text = compose(deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], root,
                       nodesets(state.read_text()), overrides)
        returncode, log = ngspice(folder, "rerun", text)
        if fell_back(log):
            raise MeasureError("the rerun from the fallback's state fell back to the transient again")
    reason = failure(returncode, log)
    if reason:
        raise MeasureError(f"ngspice: {reason}")
    found = figures(log)
    if not found:
        raise MeasureError("the deck printed no figure")
    return found


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m measure.settled_op DECK")
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"settled_op: {', '.join(missing)} not set; the bench runs under signoff")
    root = Path.cwd()
    try:
        (Path(os.environ["SIGNOFF_DIR"]) / ".spiceinit").write_text(configured_spiceinit(root, CONFIGURATION))
        found = run(argv[1], os.environ, root)
    except (MeasureError, DeckError, OSError) as error:
        sys.exit(f"settled_op: {error}")
    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
