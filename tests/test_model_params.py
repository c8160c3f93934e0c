# ------------------------------------------------------------------------------
# test_model_params.py   model parameter decks and script on known cases
# ------------------------------------------------------------------------------

import cmath
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
W0   = 2 * math.pi * 30e9


# ==============================================================================
# Helpers
# ==============================================================================

def control(bench):
    """The .control section of a bench, as it stands in the file."""
    text = (ROOT / "bench" / bench).read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def figure_file(tmp_path, bench):
    return tmp_path / (Path(bench).stem + "_figures.txt")


def simulate(tmp_path, bench, circuit):
    """A known circuit under the bench's own .control section, figures from its own file."""
    deck = tmp_path / "deck.sp"
    deck.write_text(f"known circuit\n{circuit}\n{control(bench)}\n.end\n")
    env = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    text = figure_file(tmp_path, bench).read_text()
    found = re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)
    assert len(found) == len(text.splitlines()), text
    assert len({name for name, value in found}) == len(found), text
    return {name: float(value) for name, value in found}


def complex_figure(figures, name):
    return complex(figures[f"{name}_re"], figures[f"{name}_im"])


def gmax_db(abcd, z0=50):
    """Loss under a conjugate match of a reciprocal two-port, from its ABCD."""
    (a, b), (c, d) = abcd
    total = a + b / z0 + c * z0 + d
    s11 = (a + b / z0 - c * z0 - d) / total
    s21 = 2 / total
    s22 = (-a + b / z0 - c * z0 + d) / total
    delta = s11 * s22 - s21 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s21 * s21))
    return -10 * math.log10(k - math.sqrt(k * k - 1))


# ==============================================================================
# ABCD of the match decks
# ==============================================================================

# 10 ohm and 100 pH in series, then 200 fF and 1 kohm to ground: unequal A
# and D, so a swap of the ports shows, and loss in both arms, so the loss
# under a conjugate match is finite
R, L, C, G = 10.0, 100e-12, 200e-15, 1e-3
SERIES = R + 1j * W0 * L
SHUNT  = G + 1j * W0 * C
KNOWN  = ((1 + SERIES * SHUNT, SERIES), (SHUNT, 1))


@pytest.mark.parametrize("bench, prefix, first, second", [
    ("model_match_in.spice",  "in",  "rfin", "out"),
    ("model_match_out.spice", "out", "in",   "rfout"),
])
def test_abcd_of_known_network(tmp_path, bench, prefix, first, second):
    circuit = f"""
V1 {first}  0 dc 0 ac 1 portnum 1 z0 50
V2 {second} 0 dc 0 ac 1 portnum 2 z0 50
R1 {first} mid {R}
L1 mid {second} {L}
C1 {second} 0 {C}
R2 {second} 0 {1 / G}
"""
    figures = simulate(tmp_path, bench, circuit)
    assert figures["freq_hz"] == pytest.approx(30e9)
    for row, names in zip(KNOWN, (("a", "b"), ("c", "d"))):
        for expected, name in zip(row, names):
            value = complex_figure(figures, f"{prefix}_{name}")
            assert abs(value - expected) <= 1e-5 * max(1, abs(expected)), name
    assert figures[f"match_{prefix}_loss_db"] == pytest.approx(gmax_db(KNOWN), rel=1e-4)


# ==============================================================================
# Stage Y and cubic
# ==============================================================================

def stage_circuit(a1, a2, a3):
    """A transconductor with a known polynomial, wired as the stage deck wires it."""
    return f"""
.subckt package pin vss
Vsup src vss 2.2
Rpk  src pin 1m
.ends
Xpkg  nvdd 0 package

Vnb    nbs   0     0.8
Rnb    nbs   nb    300
Cnb    nb    0     1u
Lbias  nb    nbt   1u
Rbias  nbt   in    1m
Vdrive drive 0     dc 0
Rdrive drive ndr   1e15
Ldrive ndr   in    1u
Cblk1  in    p1    1u
V1     p1    0     dc 0 ac 1 portnum 1 z0 50
Lfeed  nvdd  nfd   1u
Vic    nfd   out   0
Cblk2  out   p2    1u
V2     p2    0     dc 0 ac 1 portnum 2 z0 50

* B sources take x^3 as |x|^3, so the powers are written as products
Rout   out   nro   1k
Cout   nro   0     1u
Bstage out   0     i = 4.8m + {a1}*(v(in)-0.8) + {a2}*(v(in)-0.8)*(v(in)-0.8)
+                  + {a3}*(v(in)-0.8)*(v(in)-0.8)*(v(in)-0.8)
"""


@pytest.mark.parametrize("a1, a2, a3", [(0.13, 3.0, 2.0), (0.18, -1.0, 45.0), (0.13, 0.0, -2.0)])
def test_stage_cubic_and_y(tmp_path, a1, a2, a3):
    figures = simulate(tmp_path, "model_stage.spice", stage_circuit(a1, a2, a3))
    assert figures["st_vip3_v"] == pytest.approx(math.sqrt(4 / 3 * abs(a1 / a3)), rel=1e-3)
    assert figures["st_y21_re"] == pytest.approx(a1, rel=1e-4)
    assert figures["st_y22_re"] == pytest.approx(1e-3, rel=1e-3)
    assert abs(figures["st_y12_re"]) < 1e-9
    assert figures["stage_gm_ms"] == pytest.approx(1e3 * a1, rel=1e-4)


def test_stage_refuses_collapsed_bias(tmp_path):
    circuit = stage_circuit(0.13, 3.0, 2.0).replace("4.8m +", "0.1m +")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"known circuit\n{circuit}\n{control('model_stage.spice')}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    path = figure_file(tmp_path, "model_stage.spice")
    assert not path.exists() or "st_vip3_v" not in path.read_text()


# ==============================================================================
# lp runs
# ==============================================================================

def lp_source(bench):
    """The deck's lpmode default and the source and resistor that drive lp from it."""
    lines = [line for line in (ROOT / "bench" / bench).read_text().splitlines()
             if re.fullmatch(r"\.param\s+lpmode\s*=\s*0\s*", line)
             or line.split()[:1] in (["Vlp"], ["Rlp"])]
    assert len(lines) == 3, lines
    return lines


@pytest.mark.parametrize("bench", ["model_stage.spice", "model_noise.spice",
                                   "model_macro.spice", "model_wake.spice"])
@pytest.mark.parametrize("appended, lp_v", [([], 0.0), ([".param lpmode = 1"], 2.2)])
def test_lp_after_end_overrides_the_default(tmp_path, bench, appended, lp_v):
    """lp as the deck drives it, with lpmode = 1 after .end as the script appends it for an lp run."""
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(["known circuit", ".param vdd = 2.2", *lp_source(bench),
                               "Rgate lp 0 1e12", ".control", "op", "print v(lp)", ".endc", ".end",
                               *appended]) + "\n")
    env = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^v\(lp\) = (\S+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    assert float(found[0]) == pytest.approx(lp_v, abs=1e-6)


@pytest.mark.parametrize("bench", ["model_match_in.spice", "model_match_out.spice"])
def test_matches_do_not_depend_on_lp(bench):
    """The script runs the match decks once, with no lp run."""
    assert not re.search(r"\blp\b|lpmode", (ROOT / "bench" / bench).read_text())


# ==============================================================================
# Script refusals
# ==============================================================================

def corner(tmp_path, temp="27"):
    header = tmp_path / "header.spice"
    header.write_text("\n".join([
        "* tt",
        ".lib /kit/cornerMOSlv.lib mos_tt",
        ".lib /kit/cornerMOShv.lib mos_tt",
        ".lib /kit/cornerRES.lib res_typ",
        ".lib /kit/cornerCAP.lib cap_typ",
        ".lib /kit/cornerHBT.lib hbt_typ",
        f".temp {temp}",
        ".param vdd=2.2",
    ]) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core b1 e1 c2 gb2 bias vdd vss iref en\n.ends lna_core\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_VDD": "2.2", "SIGNOFF_TEMP": "27", "SIGNOFF_RES": "typ",
            "SIGNOFF_CAP": "typ", "SIGNOFF_HBT": "typ", "SIGNOFF_SEED": ""}


def params(settings):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    env.update(settings)
    return subprocess.run(["tclsh", "model/params.tcl"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def refused(settings):
    result = params(settings)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    return result.stderr


def test_script_without_corner(tmp_path):
    settings = corner(tmp_path)
    del settings["SIGNOFF_TEMP"]
    assert "SIGNOFF_TEMP" in refused(settings)


@pytest.mark.parametrize("name, value", [("SIGNOFF_TEMP", "85"), ("SIGNOFF_VDD", "2.0"),
                                         ("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_HBT", "wcs")])
def test_script_header_of_another_corner(tmp_path, name, value):
    settings = corner(tmp_path)
    settings[name] = value
    refused(settings)


def test_script_garbled_header(tmp_path):
    settings = corner(tmp_path, temp="2x7")
    refused(settings)


def test_script_netlist_without_core(tmp_path):
    settings = corner(tmp_path)
    Path(settings["SIGNOFF_NETLIST"]).write_text("* empty\n")
    assert "lna_core" in refused(settings)


def test_script_without_kit(tmp_path):
    """The kit's names in the header lead nowhere, so the first deck fails."""
    refused(corner(tmp_path))


# ==============================================================================
# Figures read from each deck's own file
# ==============================================================================

MATCH_IN = ["freq_hz"] + [f"in_{name}_{part}" for name in "abcd" for part in ("re", "im")] \
    + ["match_in_loss_db"]
MATCH_OUT = ["freq_hz"] + [f"out_{name}_{part}" for name in "abcd" for part in ("re", "im")] \
    + ["match_out_loss_db"]

# stands in for ngspice: a run's standard output, standard error and figure
# file come from fake.json in the run folder, keyed by the bench's name
FAKE_NGSPICE = """\
import json, sys
from pathlib import Path
run = Path(sys.argv[-1]).stem
bench = run[:-3] if run.endswith("_lp") else run
runs = json.loads(Path("fake.json").read_text())
if bench not in runs:
    sys.exit(f"fake ngspice has no run for {bench}")
case = runs[bench]
sys.stdout.write(case["stdout"])
sys.stderr.write(case["stderr"])
if case["figures"] is not None:
    Path(bench + "_figures.txt").write_text(case["figures"])
"""


def fake_runs(tmp_path, runs):
    """PATH and run folder for the script, with ngspice replaced by FAKE_NGSPICE."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text(f"#!{sys.executable}\n{FAKE_NGSPICE}")
    fake.chmod(0o755)
    (tmp_path / "fake.json").write_text(json.dumps(runs))
    settings = corner(tmp_path)
    settings["PATH"] = f"{bin_dir}{os.pathsep}{os.environ['PATH']}"
    return settings


def match_run(names, cut=None, drop=None, twice=None, garble=None):
    """A match deck's run: every figure in its file, and a log in which ngspice's
    standard error was written into the middle of the figure named by cut."""
    lines = [f"{name} = {30e9 if name == 'freq_hz' else 0.5 + index:.10e}"
             for index, name in enumerate(names)]
    log = "\n".join(["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", *lines, ""])
    warning = "Warning: singular matrix:  check node xamp.xcore.vb2\n"
    if cut is not None:
        line = lines[names.index(cut)]
        log = log.replace(line, line[:3] + warning + line[3:])
    figures = [line for line in lines if line.split()[0] != drop]
    if twice is not None:
        figures.append(lines[names.index(twice)])
    if garble is not None:
        figures = [line + " sta" if line.split()[0] == garble else line for line in figures]
    return {"stdout": log, "stderr": warning, "figures": "\n".join(figures) + "\n"}


def test_script_reads_figures_past_a_cut_log(tmp_path):
    """Both match runs pass with a warning inside a figure line of their logs; the
    script then stops at the stage deck, whose run has no fake."""
    settings = fake_runs(tmp_path, {
        "model_match_in": match_run(MATCH_IN, cut="in_b_im"),
        "model_match_out": match_run(MATCH_OUT, cut="match_out_loss_db"),
    })
    message = refused(settings)
    assert "ngspice failed on model_stage" in message
    assert "model_match" not in message
    assert (tmp_path / "model_match_out.figures.txt").exists()
    assert not (tmp_path / "model_match_out_figures.txt").exists()
    assert (tmp_path / "model_match_out.err").read_text().startswith("Warning: singular matrix")


@pytest.mark.parametrize("fault, expected", [
    ({"drop": "in_c_re"}, "model_match_in printed in_c_re 0 times"),
    ({"twice": "in_a_im"}, "model_match_in printed in_a_im more than once"),
    ({"garble": "in_d_re"}, "unparsed line"),
])
def test_script_refuses_a_bad_figure_file(tmp_path, fault, expected):
    settings = fake_runs(tmp_path, {"model_match_in": match_run(MATCH_IN, cut="in_b_im", **fault)})
    assert expected in refused(settings)


def test_script_refuses_a_missing_figure_file(tmp_path):
    run = match_run(MATCH_IN)
    run["figures"] = None
    settings = fake_runs(tmp_path, {"model_match_in": run})
    assert "model_match_in wrote no figure file" in refused(settings)


@pytest.mark.parametrize("bench", ["model_stage.spice", "model_noise.spice", "model_macro.spice",
                                   "model_wake.spice", "model_match_in.spice",
                                   "model_match_out.spice"])
def test_decks_print_figures_to_their_own_file(bench):
    """Every print of a block deck goes to its own figure file, none to the log."""
    prints = [line for line in control(bench).splitlines() if line.split()[:1] == ["print"]]
    assert prints
    target = f">> {Path(bench).stem}_figures.txt"
    assert [line for line in prints if not line.endswith(target)] == []
    assert not re.search(r'^\s*echo\s+"?\w+ = ', control(bench), re.MULTILINE)
