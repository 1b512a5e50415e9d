# ==============================================================================
# model/decks.py
# ngspice decks of the model's block and filter runs
# ==============================================================================

import os
import re
import tomllib
from pathlib import Path

# ------------------------------------------------------------------------------
# Bench conditions, as the filter's benches set them
# ------------------------------------------------------------------------------
SOURCE_OHM   = 10e3
OUT_LOAD_F   = 2e-12
MEASURED     = (0, 8, 15)
CODES        = tuple(range(16))
SETTINGS     = tuple(range(4))
WIRE_NETS    = ("out", "w1", "z1", "z2", "in_lp")

# Fixture loads on w, near the filter's: VDIBA2's vn and wire on w1, the
# out load and two vp inputs on out
FIXTURE_LOAD_F = {1: 0.3e-12, 2: 2.6e-12}

BLOCK_SWEEP  = "dec 10 10 10meg"
NOISE_SWEEP  = "dec 10 100 300k"
FILTER_SWEEP = "dec 100 100 10meg"


class DeckError(Exception):
    """A deck that cannot be written from the project's files."""


def spiceinit(osdi_files, init_lines):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi_files]
    lines += list(init_lines)
    return "\n".join(lines) + "\n"


def configured_spiceinit(root, configuration):
    """The .spiceinit of a run: the kit's compiled models and the configuration's [spice] init."""
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    osdi = sorted(str(path) for path in kit.glob("*.osdi"))
    if not osdi:
        raise DeckError(f"no compiled device models in {kit}")
    spice = tomllib.loads((Path(root) / configuration).read_text()).get("spice", {})
    osdi += [str(Path(root) / path) for path in spice.get("osdi", [])]
    return spiceinit(osdi, spice.get("init", []))


def wire_loads(biquad_spice):
    """Estimated wire loads of the filter's signal nets, each value as written."""
    text = Path(biquad_spice).read_text()
    loads = {}
    for match in re.finditer(r"^X\w+\s+(\w+)\s+vss\s+cparasitic\s+c=(\S+)", text, re.M):
        loads[match.group(1)] = match.group(2)
    missing = [net for net in WIRE_NETS if net not in loads]
    if missing:
        raise DeckError(f"{biquad_spice}: no cparasitic load on {', '.join(missing)}")
    return {net: loads[net] for net in WIRE_NETS}


def _head(title, header, netlist, root, supplies=True):
    lines = [title, f".include {header}", f".include {netlist}"]
    if supplies:
        lines.append(f".include {root}/benches/common.spice")
    return lines + [""]


def _released(name):
    return ["  if v(rst) > 0.3",
            f'    echo "model: rst is high at the operating point of the {name} run"',
            "    quit 1",
            "  end"]


# ------------------------------------------------------------------------------
# DAC pin currents at every code and Q setting
# ------------------------------------------------------------------------------
def dac_deck(header, netlist, root):
    lines = _head("tune_dac pin currents at every code and Q setting", header, netlist, root)
    lines += [
        "* Newton from scratch fails at every point of tune_dac alone, and gmin",
        "* stepping then finds it. The configuration starts with gmin stepping",
        "* (noopiter), so the run spends no time on the first attempt.",
        ".param code=0",
        "Xdac   iref b0 b1 b2 b3 q0 q1 itail1 itail2 ibuf1 ibuf2 ibias1 ibias2 rst vcm vdd 0 tune_dac",
        "",
        "* Each pin lands on a copy of the vdiba diode that receives it",
        "Vtail1 itail1 t1 0",
        "Vtail2 itail2 t2 0",
        "Vbuf1  ibuf1  f1 0",
        "Vbuf2  ibuf2  f2 0",
        "Vbias1 ibias1 s1 0",
        "Vbias2 ibias2 s2 0",
        "Xlegs1 t1 f1 s1 vdd 0 idle_legs",
        "Xlegs2 t2 f2 s2 vdd 0 idle_legs",
        "",
        ".control",
        "set num_threads=1",
        "save v(rst) v(vcm) vtail1#branch vtail2#branch vbuf1#branch vbuf2#branch",
        f"foreach q {' '.join(str(setting) for setting in SETTINGS)}",
        "alterparam qset=$q",
        f"foreach c {' '.join(str(code) for code in CODES)}",
        "  alterparam code=$c",
        "  reset",
        "  op",
    ]
    lines += _released("DAC")
    lines += [
        "  let itail1 = -i(vtail1)",
        "  let itail2 = -i(vtail2)",
        "  let ibuf1 = i(vbuf1)",
        "  let ibuf2 = i(vbuf2)",
        '  echo "dac setting $q code $c itail1 $&itail1 itail2 $&itail2 ibuf1 $&ibuf1 ibuf2 $&ibuf2"',
        "end",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Capbank and wire capacitances
# ------------------------------------------------------------------------------
CAPBANK_PORTS = ("z1", "bp", "z2", "hp")


def capbank_deck(header, netlist, root, wires):
    lines = _head("capbank capacitance matrix and wire loads", header, netlist, root,
                  supplies=False)
    lines += ["* One copy a driven port, every other port held at 0 V by its own source"]
    for driven in CAPBANK_PORTS:
        nodes = [f"{driven}_{port}" for port in CAPBANK_PORTS]
        lines.append(f"Xcap_{driven} {' '.join(nodes)} 0 capbank")
        for port, node in zip(CAPBANK_PORTS, nodes):
            ac = "AC 1" if port == driven else ""
            lines.append(f"V{node} {node} 0 DC 0 {ac}".rstrip())
    lines += ["", "* Wire loads of the filter's signal nets"]
    for net, value in wires.items():
        lines.append(f"Xwire_{net} wire_{net} 0 cparasitic c={value}")
        lines.append(f"Vwire_{net} wire_{net} 0 DC 0 AC 1")
    names = []
    lines += ["", ".control", "set num_threads=1", "ac lin 1 10k 10k"]
    for driven in CAPBANK_PORTS:
        for port in CAPBANK_PORTS:
            name = f"c_{driven}_{port}"
            # Current into the driven port, out of the others
            sign = "-" if port == driven else ""
            lines.append(f"let {name} = {sign}imag(i(v{driven}_{port}))/(2*pi*10k)")
            names.append(name)
    for net in wires:
        name = f"c_wire_{net}"
        lines.append(f"let {name} = -imag(i(vwire_{net}))/(2*pi*10k)")
        names.append(name)
    for name in names:
        lines.append(f'echo "capbank {name} $&{name}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# VDIBA fixtures
# ------------------------------------------------------------------------------
# Each VDIBA gets its own DAC legs. Its w closes the DC loop to vp through
# 1 GH, and 1 F couples vp, vn and z to their AC sources, so the operating
# point is the filter's (w at vn, z at its rest level) while the AC sources
# alone drive the small signal.
def _fixture(k):
    load = FIXTURE_LOAD_F[k]
    return [
        f"* VDIBA{k}",
        f"Xv{k}   vp{k} vn{k} z{k} w{k} itail{k} ibuf{k} ibias{k} rst b0 b1 b2 b3 vdd 0 vdiba",
        f"Lvn{k}  vcmbuf vn{k} 1e9",
        f"Cvn{k}  vn{k}  nac{k} 1",
        f"Vn{k}   nac{k} 0 DC 0 AC {{0.5*ad}} 180",
        f"Lvp{k}  w{k}   vp{k} 1e9",
        f"Cvp{k}  vp{k}  pac{k} 1",
        f"Vp{k}   pac{k} 0 DC 0 AC {{0.5*ad}}",
        f"Cz{k}   z{k}   zac{k} {{cz}}",
        f"Vz{k}   zac{k} 0 DC 0 AC {{az}}",
        f"Cw{k}   w{k}   0 {load:g}",
        f"Iw{k}   0      w{k} DC 0 AC {{aw}}",
        "",
    ]


def _fixtures(header, netlist, root, title, code, nodesets=()):
    lines = _head(title, header, netlist, root)
    lines += [f".param code={code}", ".param ad=0", ".param az=0", ".param aw=0", ".param cz=1",
              "",
              "Xdac iref b0 b1 b2 b3 q0 q1 itail1 itail2 ibuf1 ibuf2 ibias1 ibias2 rst vcm vdd 0 tune_dac",
              ""]
    lines += _fixture(1) + _fixture(2)
    lines += [f".nodeset v({node})={value}" for node, value in nodesets]
    return lines + [""]


def op_deck(header, netlist, root, codes=MEASURED):
    """Operating point of both fixtures at each code, every node printed."""
    lines = _fixtures(header, netlist, root, "VDIBA fixture operating points", codes[0])
    lines += [".control", "set num_threads=1",
              f"foreach c {' '.join(str(code) for code in codes)}",
              "  alterparam code=$c", "  reset", "  op"]
    lines += _released("VDIBA fixture")
    lines += ["  print all > op_code{$c}.txt", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(settings, analysis=None):
    # reset reads the configuration's options again, noopiter among them, so
    # Newton first is set again after it
    lines = [f"alterparam {name}={value}" for name, value in settings.items()] + ["reset"]
    lines.append("option noopiter=0")
    return lines + ([analysis] if analysis else [])


def vdiba_deck(header, netlist, root, code, nodesets):
    """Every small-signal table and noise density of both VDIBAs at one code.

    The deck starts from the nodes of its operating point run, so that each
    analysis finds that point again in a few Newton steps.
    """
    lines = _fixtures(header, netlist, root, f"VDIBA parameters at code {code}", code, nodesets)
    # No save line, because a save list leaves the noise analysis with no data.
    # Newton first (noopiter off) at every analysis: from these nodesets it
    # converges at once, where the configuration's gmin stepping took 3 to 4
    # times as long
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option noopiter=0", "op"]
    lines += _released("VDIBA parameter")
    for node in ("z1", "w1", "z2", "w2"):
        lines += [f"let level = v({node})", f'echo "op {node} $&level"']
    lines.append("")

    # inputs driven apart, z held
    lines += _run({"ad": 1, "az": 0, "aw": 0, "cz": 1}, f"ac {BLOCK_SWEEP}")
    names = []
    for k in (1, 2):
        lines += [f"let gm{k} = i(vz{k})/(v(vp{k})-v(vn{k}))",
                  f"let yp{k} = -i(vp{k})/v(vp{k})",
                  f"let yn{k} = -i(vn{k})/v(vn{k})"]
        names += [f"gm{k}", f"yp{k}", f"yn{k}"]
    lines += [f"wrdata inputs_code{code}.txt {' '.join(names)}", ""]

    # z driven, inputs held
    lines += _run({"ad": 0, "az": 1}, f"ac {BLOCK_SWEEP}")
    names = []
    for k in (1, 2):
        lines += [f"let yz{k} = -i(vz{k})/v(z{k})", f"let beta{k} = -v(w{k})/v(z{k})"]
        names += [f"yz{k}", f"beta{k}"]
    lines += [f"wrdata z_code{code}.txt {' '.join(names)}", ""]

    # current into w, z and inputs held
    lines += _run({"az": 0, "aw": 1}, f"ac {BLOCK_SWEEP}")
    lines += [f"let zw{k} = v(w{k})" for k in (1, 2)]
    lines += [f"wrdata w_code{code}.txt zw1 zw2", ""]

    # transconductors referred to vp, with z left open
    lines += _run({"aw": 0, "cz": 1e-18})
    for k in (1, 2):
        lines += [f"noise v(z{k}) vp{k} {NOISE_SWEEP}", "setplot previous",
                  f"wrdata transconductor{k}_code{code}.txt inoise_spectrum", "setplot const"]

    # each buffer at its w with z held, and the vcm pin
    lines += _run({"cz": 1})
    for k in (1, 2):
        lines += [f"noise v(w{k}) vz{k} {NOISE_SWEEP}", "setplot previous",
                  f"wrdata buffer{k}_code{code}.txt onoise_spectrum", "setplot const"]
    lines += [f"noise v(vcm) vz2 {NOISE_SWEEP}", "setplot previous",
              f"wrdata vcm_code{code}.txt onoise_spectrum", "setplot const",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Whole filter, as the lp_ac bench drives it
# ------------------------------------------------------------------------------
def filter_deck(header, netlist, root, codes=MEASURED):
    lines = _head("Biquad LP response at codes 0, 8 and 15 for the model", header, netlist, root)
    lines += [
        f".include {root}/circuits/biquad.spice",
        ".param code=0",
        "xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad",
        f"Cload   out    0      {OUT_LOAD_F:g}",
        "Vsig    src    vcmbuf DC 0 AC 1",
        f"Rsource src    in_lp  {SOURCE_OHM:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) v(in_lp) v(xdut.xloop.rst)",
        f"foreach c {' '.join(str(code) for code in codes)}",
        "  alterparam code=$c",
        "  reset",
        "  op",
        "  if v(xdut.xloop.rst) > 0.3",
        '    echo "model: rst is high at the operating point of the filter run"',
        "    quit 1",
        "  end",
        f"  ac {FILTER_SWEEP}",
        "  let h = v(out)/v(in_lp)",
        "  wrdata lp_code{$c}.txt h",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_noise_deck(header, netlist, root, code=8):
    lines = _head(f"Biquad LP output noise at code {code} for the model", header, netlist, root)
    lines += [
        f".include {root}/circuits/biquad.spice",
        f".param code={code}",
        "xdut    in_lp 0 0 out vcm iref b0 b1 b2 b3 q0 q1 vdd 0 biquad",
        f"Cload   out    0      {OUT_LOAD_F:g}",
        "Vsig    src    vcmbuf DC 0 AC 1",
        f"Rsource src    in_lp  {SOURCE_OHM:g}",
        "",
        "* No save line, because a save list leaves the noise analysis with no data",
        ".control",
        "set num_threads=1",
        "op",
        "if v(xdut.xloop.rst) > 0.3",
        '  echo "model: rst is high at the operating point of the filter noise run"',
        "  quit 1",
        "end",
        "noise v(out) Vsig dec 20 100 200k",
        "setplot noise2",
        "let total = onoise_total",
        'echo "filter noise $&total"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
