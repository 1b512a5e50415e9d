# ==============================================================================
# tests/test_measure_settled_op.py
# Rerun of a deck from the transient fallback's state, on written logs
# ==============================================================================

import pytest

from measure import MeasureError
from measure import settled_op
from measure.settled_op import compose, fell_back, figures, nodesets, parameters

DECK = """Offset bench
.include circuits/biquad.spice
.include circuits/vdiba.spice
.include benches/common.spice
xdut in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad
.control
op
wrnodev state.ns
print offset_mv
.endc
.end
"""

STATE = """* Intermediate Transient Solution
* Circuit: * run at tt, 1.2 v, 27 c
* Recorded at simulation time: 0
.ic v(vdd) = 1.2
.ic v(xdut.xloop.xv1.gp) = 0.5418
.ic v(xdut.xloop.xv1.n#internal) = 0.3
.ic v(neg) = -2.5e-01
"""


# deck

def test_compose_puts_header_and_cells_first_and_keeps_the_top():
    text = compose(DECK, "/run/header.spice", "/run/cells.spice", "/project")
    lines = text.splitlines()
    assert lines[:3] == ["Offset bench", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/circuits/biquad.spice" in lines
    assert ".include /project/benches/common.spice" in lines
    assert not any("vdiba.spice" in line for line in lines)


def test_compose_puts_nodesets_before_control():
    text = compose(DECK, "h", "n", "/p", [".nodeset v(a)=0.5"])
    lines = text.splitlines()
    assert lines.index(".nodeset v(a)=0.5") == lines.index(".control") - 1


def test_header_parameters_come_last_before_control():
    header = "* tt code=0.0 sample 2\n.option seed=2\n.param vdd=1.2\n.param code=0.0\n"
    overrides = parameters(header)
    assert overrides == [".param vdd=1.2", ".param code=0.0"]
    text = compose(DECK.replace(".control", ".param code=8\n.control"), "h", "n", "/p",
                   [".nodeset v(a)=0.5"], overrides)
    lines = text.splitlines()
    control = lines.index(".control")
    assert lines[control - 3:control] == [".param vdd=1.2", ".param code=0.0", ".nodeset v(a)=0.5"]
    assert lines.index(".param code=8") < lines.index(".param code=0.0")


def test_garbled_header_parameter_fails():
    with pytest.raises(MeasureError):
        parameters(".param code\n")
    with pytest.raises(MeasureError):
        parameters(".param code=0 vdd=1.2\n")


def test_compose_without_title_or_control_fails():
    with pytest.raises(MeasureError):
        compose("\n.control\n.endc\n", "h", "n", "/p")
    with pytest.raises(MeasureError):
        compose("Title\nR1 a 0 1k\n.end\n", "h", "n", "/p", [".nodeset v(a)=1"])
    with pytest.raises(MeasureError):
        compose("Title\nR1 a 0 1k\n.end\n", "h", "n", "/p", overrides=[".param code=0"])


# state

def test_nodesets_keep_value_and_sign_and_drop_internal_nodes():
    lines = nodesets(STATE)
    assert lines == [".nodeset v(vdd)=1.2", ".nodeset v(xdut.xloop.xv1.gp)=0.5418",
                     ".nodeset v(neg)=-2.5e-01"]


def test_garbled_or_empty_state_fails():
    with pytest.raises(MeasureError):
        nodesets(STATE + ".ic v(x) = half\n")
    with pytest.raises(MeasureError):
        nodesets(STATE + "v(x) 0.4\n")
    with pytest.raises(MeasureError):
        nodesets("* nothing\n")


# log

def test_figures_and_fallback_from_a_log():
    log = "No. of Data Rows : 1\nqf_gate_mv = 2.17e+00\noffset_mv = -1.375444790e+01\n"
    assert figures(log) == [("qf_gate_mv", "2.17e+00"), ("offset_mv", "-1.375444790e+01")]
    assert not fell_back(log)
    assert fell_back("Note: Transient op started\n" + log)


# runs, with ngspice replaced by written logs

def fake_ngspice(outcomes, calls):
    """ngspice that gives the next outcome: fallback or settled, and records each deck."""
    def run(folder, name, text):
        calls.append((name, text))
        outcome = outcomes[len(calls) - 1]
        if outcome == "fallback":
            (folder / "state.ns").write_text(STATE)
            return 1, "Note: Transient op started\nqf_gate_mv = 1.8e+01\n"
        return 0, "qf_gate_mv = 2.0e+00\noffset_mv = -9.0e+00\n"
    return run


@pytest.fixture
def bench(tmp_path):
    deck = tmp_path / "offset.sp"
    deck.write_text(DECK)
    header = tmp_path / "header.spice"
    header.write_text("* tt code=0.0 sample 1\n.param vdd=1.2\n.param code=0.0\n")
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": "n"}
    return deck, env


def test_settled_first_run_is_read_once(bench, monkeypatch):
    deck, env = bench
    calls = []
    monkeypatch.setattr(settled_op, "ngspice", fake_ngspice(["settled"], calls))
    assert settled_op.run(deck, env, "/p") == [("qf_gate_mv", "2.0e+00"), ("offset_mv", "-9.0e+00")]
    assert [name for name, _ in calls] == ["run"]


def test_fallback_reruns_from_its_state(bench, monkeypatch):
    deck, env = bench
    calls = []
    monkeypatch.setattr(settled_op, "ngspice", fake_ngspice(["fallback", "settled"], calls))
    assert ("offset_mv", "-9.0e+00") in settled_op.run(deck, env, "/p")
    assert [name for name, _ in calls] == ["run", "rerun"]
    assert ".nodeset v(xdut.xloop.xv1.gp)=0.5418" in calls[1][1]
    assert all(".param code=0.0" in text.splitlines() for _, text in calls)


def test_second_fallback_fails(bench, monkeypatch):
    deck, env = bench
    monkeypatch.setattr(settled_op, "ngspice", fake_ngspice(["fallback", "fallback"], []))
    with pytest.raises(MeasureError):
        settled_op.run(deck, env, "/p")


def test_fallback_without_state_fails(bench, monkeypatch):
    deck, env = bench
    monkeypatch.setattr(settled_op, "ngspice", lambda folder, name, text: (1, "Transient op started\n"))
    with pytest.raises(MeasureError):
        settled_op.run(deck, env, "/p")


def test_failed_run_or_silent_deck_fails(bench, monkeypatch):
    deck, env = bench
    monkeypatch.setattr(settled_op, "ngspice", lambda folder, name, text: (1, "offset_mv = 1\n"))
    with pytest.raises(MeasureError):
        settled_op.run(deck, env, "/p")
    monkeypatch.setattr(settled_op, "ngspice", lambda folder, name, text: (0, "no figure here\n"))
    with pytest.raises(MeasureError):
        settled_op.run(deck, env, "/p")
