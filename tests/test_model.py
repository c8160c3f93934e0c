# ------------------------------------------------------------------------------
# test_model.py   SystemVerilog model benches under Icarus
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASE    = ROOT / "tests" / "cases" / "model_params_tt.txt"
PATCH   = ROOT / "tests" / "cases" / "model_unknown_output.patch"
FIGURES = ["model_gain_db", "model_nf_db", "model_wake_ns",
           "model_idd_off_ua", "model_idd_on_ma", "model_iip3_dbm",
           "model_lp_gain_db", "model_lp_nf_db", "model_lp_rise_ns",
           "model_lp_idd_on_ma", "model_lp_iip3_dbm"]


# ==============================================================================
# Helpers
# ==============================================================================

def copy_model(folder):
    shutil.copytree(ROOT / "model", folder / "model")
    return folder


def build(folder, bench):
    """Compiles one bench with the model; any compiler message fails."""
    output = folder / f"{bench}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(output),
                             "model/beglna.sv", f"model/{bench}.sv"],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and not result.stdout and not result.stderr, \
        result.stdout + result.stderr
    return output


def run(program, params, *plusargs):
    return subprocess.run(["vvp", "-n", str(program), f"+params={params}", *plusargs],
                          capture_output=True, text=True, timeout=120)


def parameters(path):
    table = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            name, value = (part.strip() for part in line.split("="))
            table[name] = value
    return table


def edited(folder, name, lines):
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


# ==============================================================================
# Independent figures of the parameter file
# ==============================================================================

def expected(path, mode=""):
    """Gain and IIP3 from the terminal equations solved together, not from the cascade.
    mode is the stage's prefix, "lp_" for lp high."""
    table = parameters(path)
    number = {name: float(value) for name, value in table.items() if name != "corner"}

    def cplx(name):
        return complex(number[f"{name}_re"], number[f"{name}_im"])

    z0 = number["z0_ohm"]
    y = np.array([[cplx(f"{mode}st_y11"), cplx(f"{mode}st_y12")],
                  [cplx(f"{mode}st_y21"), cplx(f"{mode}st_y22")]])
    inp = np.array([[cplx("in_a"), cplx("in_b")], [cplx("in_c"), cplx("in_d")]])
    out = np.array([[cplx("out_a"), cplx("out_b")], [cplx("out_c"), cplx("out_d")]])

    # Terminal equations, with 2 V of EMF behind z0 (1 V incident). Unknowns:
    # source port, stage input, stage output (current out of the stage), load.
    (a, b), (c, d) = inp
    (e, f), (g, h) = out
    (y11, y12), (y21, y22) = y
    #                 Vs  Is  V1    I1  V2   I2  VL  IL
    system = np.array([[1, z0, 0,    0,  0,   0,  0,  0],
                       [1, 0,  -a,  -b,  0,   0,  0,  0],
                       [0, 1,  -c,  -d,  0,   0,  0,  0],
                       [0, 0,  y11, -1,  y12, 0,  0,  0],
                       [0, 0,  y21, 0,   y22, 1,  0,  0],
                       [0, 0,  0,   0,   1,   0, -e, -f],
                       [0, 0,  0,   0,   0,   1, -g, -h],
                       [0, 0,  0,   0,   0,   0,  1, -z0]], complex)
    unknowns = np.linalg.solve(system, np.array([2, 0, 0, 0, 0, 0, 0, 0], complex))
    voltages = unknowns[[0, 2, 4, 6]]

    gain_db = 20 * math.log10(abs(voltages[3]))
    transfer = abs(voltages[1])
    iip3_dbm = 10 * math.log10((number[f"{mode}st_vip3_v"] / transfer) ** 2 / (2 * z0) / 1e-3)
    return number, gain_db, iip3_dbm


# Plain through matches and a stage matched to 50 ohm at both ports: 1 V at the
# stage input, 0.2 S into 25 ohm, so 5 V across the load. With lp high the
# stage keeps its match and drives 0.1 S, so 2.5 V.
KNOWN_STAGE = {
    "corner": "known", "vdd_v": "2.2", "temp_c": "27", "freq_hz": "30e9", "z0_ohm": "50",
    **{f"{match}_{entry}_{part}": "1" if entry in "ad" and part == "re" else "0"
       for match in ("in", "out") for entry in "abcd" for part in ("re", "im")},
    "st_y11_re": "0.02", "st_y11_im": "0", "st_y12_re": "0", "st_y12_im": "0",
    "st_y21_re": "-0.2", "st_y21_im": "0", "st_y22_re": "0.02", "st_y22_im": "0",
    "st_vip3_v": "0.05", "nf_db": "3", "wake_ns": "20", "off_ns": "10",
    "idd_on_a": "5e-3", "idd_off_a": "2e-9",
    "lp_st_y11_re": "0.02", "lp_st_y11_im": "0", "lp_st_y12_re": "0", "lp_st_y12_im": "0",
    "lp_st_y21_re": "-0.1", "lp_st_y21_im": "0", "lp_st_y22_re": "0.02", "lp_st_y22_im": "0",
    "lp_st_vip3_v": "0.05", "lp_nf_db": "4", "lp_wake_ns": "25", "lp_off_ns": "10",
    "lp_idd_on_a": "2.5e-3", "lp_rise_ns": "15", "lp_fall_ns": "10",
}
KNOWN_GAIN_DB = 20 * math.log10(5.0)
KNOWN_LP_GAIN_DB = 20 * math.log10(2.5)
KNOWN_IIP3_DBM = 10 * math.log10(0.05 ** 2 / 100 / 1e-3)


def known_file(folder):
    return edited(folder, "known.txt", [f"{name} = {value}" for name, value in KNOWN_STAGE.items()])


def test_expected_figures_of_a_known_stage(tmp_path):
    _, gain_db, iip3_dbm = expected(known_file(tmp_path))
    assert gain_db == pytest.approx(KNOWN_GAIN_DB, abs=1e-9)
    assert iip3_dbm == pytest.approx(KNOWN_IIP3_DBM, abs=1e-9)
    _, gain_db, iip3_dbm = expected(known_file(tmp_path), "lp_")
    assert gain_db == pytest.approx(KNOWN_LP_GAIN_DB, abs=1e-9)
    assert iip3_dbm == pytest.approx(KNOWN_IIP3_DBM, abs=1e-9)


# ==============================================================================
# Testbench, clean and planted bug
# ==============================================================================

def test_model_passes_its_testbench(tmp_path):
    folder = copy_model(tmp_path)
    result = run(build(folder, "tb_beglna"), CASE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PASS" in result.stdout.splitlines()
    assert "FAIL" not in result.stdout


def test_unknown_output_patch_fails(tmp_path):
    folder = copy_model(tmp_path)
    head = PATCH.read_text().splitlines()[0]
    assert head.startswith("Deliberate test bug")
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=folder,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = run(build(folder, "tb_beglna"), CASE)
    assert result.returncode != 0
    assert "FAIL" in result.stdout
    assert "PASS" not in result.stdout.splitlines()


# ==============================================================================
# Parameter file
# ==============================================================================

@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = copy_model(tmp_path_factory.mktemp("model"))
    return build(folder, "tb_beglna")


def case_lines():
    return CASE.read_text().splitlines()


@pytest.mark.parametrize("change, message", [
    (lambda lines: [l for l in lines if not l.startswith("nf_db")], "nf_db is missing"),
    (lambda lines: [l.replace("3.1", "3.1x") if l.startswith("nf_db") else l for l in lines],
     "not a finite number"),
    (lambda lines: [l.replace("50", "fifty") if l.startswith("wake_ns") else l for l in lines],
     "not a finite number"),
    (lambda lines: [l.replace("0.05", "1e400") if l.startswith("st_vip3_v") else l for l in lines],
     "not a finite number"),
    (lambda lines: lines + ["nf_db = 3.1"], "given twice"),
    (lambda lines: lines + ["nf_dB = 3.1"], "unknown parameter"),
    (lambda lines: lines + ["gain 15"], "not a 'name = value' line"),
    (lambda lines: [l.replace("= 1e-9", "=") if l.startswith("idd_off_a") else l for l in lines],
     "not a 'name = value' line"),
    (lambda lines: [l.replace("= 10", "= 0") if l.startswith("off_ns") else l for l in lines],
     "must be positive"),
    (lambda lines: [l for l in lines if not l.startswith("lp_nf_db")], "lp_nf_db is missing"),
    (lambda lines: [l for l in lines if not l.startswith("lp_st_y21_im")], "lp_st_y21_im is missing"),
    (lambda lines: [l for l in lines if not l.startswith("lp_fall_ns")], "lp_fall_ns is missing"),
    (lambda lines: [l.replace("= 15", "= 0") if l.startswith("lp_rise_ns") else l for l in lines],
     "must be positive"),
    (lambda lines: [l.replace("= 3.0e-3", "= 5.4e-3") if l.startswith("lp_idd_on_a") else l
                    for l in lines], "must differ"),
], ids=["missing", "garbled", "text", "infinite", "twice", "unknown", "no_equals", "empty", "zero",
        "lp_missing", "lp_stage_missing", "lp_switch_missing", "lp_zero", "lp_same_current"])
def test_bad_parameter_file_fails(testbench, tmp_path, change, message):
    path = edited(tmp_path, "params.txt", change(case_lines()))
    result = run(testbench, path)
    assert result.returncode != 0
    assert "FATAL" in result.stdout and message in result.stdout, result.stdout
    assert "PASS" not in result.stdout.splitlines()


def test_missing_file_fails(testbench, tmp_path):
    result = run(testbench, tmp_path / "absent.txt")
    assert result.returncode != 0
    result = subprocess.run(["vvp", "-n", str(testbench)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


# ==============================================================================
# Figures
# ==============================================================================

def figures(result):
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURES, result.stdout + result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_figures_match_the_parameter_file(tmp_path):
    folder = copy_model(tmp_path)
    result = run(build(folder, "tb_figures"), CASE)
    assert result.returncode == 0, result.stdout + result.stderr
    value = figures(result)
    number, gain_db, iip3_dbm = expected(CASE)
    _, lp_gain_db, lp_iip3_dbm = expected(CASE, "lp_")

    assert value["model_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert value["model_nf_db"] == pytest.approx(number["nf_db"], abs=0.15)
    assert 0.98 * number["wake_ns"] <= value["model_wake_ns"] <= number["wake_ns"] + 0.001
    assert value["model_idd_off_ua"] == pytest.approx(number["idd_off_a"] * 1e6, rel=1e-3)
    assert value["model_idd_on_ma"] == pytest.approx(number["idd_on_a"] * 1e3, rel=1e-3)
    assert value["model_iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.05)

    assert value["model_lp_gain_db"] == pytest.approx(lp_gain_db, abs=0.01)
    assert value["model_lp_nf_db"] == pytest.approx(number["lp_nf_db"], abs=0.15)
    assert 0.98 * number["lp_rise_ns"] <= value["model_lp_rise_ns"] <= number["lp_rise_ns"] + 0.001
    assert value["model_lp_idd_on_ma"] == pytest.approx(number["lp_idd_on_a"] * 1e3, rel=1e-3)
    assert value["model_lp_iip3_dbm"] == pytest.approx(lp_iip3_dbm, abs=0.05)


def test_figures_of_a_known_stage(tmp_path):
    folder = copy_model(tmp_path)
    result = run(build(folder, "tb_figures"), known_file(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    value = figures(result)
    assert value["model_gain_db"] == pytest.approx(KNOWN_GAIN_DB, abs=0.01)
    assert value["model_nf_db"] == pytest.approx(3.0, abs=0.15)
    assert 0.98 * 20 <= value["model_wake_ns"] <= 20.001
    assert value["model_idd_off_ua"] == pytest.approx(2e-3, rel=1e-3)
    assert value["model_idd_on_ma"] == pytest.approx(5.0, rel=1e-3)
    assert value["model_iip3_dbm"] == pytest.approx(KNOWN_IIP3_DBM, abs=0.05)
    assert value["model_lp_gain_db"] == pytest.approx(KNOWN_LP_GAIN_DB, abs=0.01)
    assert value["model_lp_nf_db"] == pytest.approx(4.0, abs=0.15)
    assert 0.98 * 15 <= value["model_lp_rise_ns"] <= 15.001
    assert value["model_lp_idd_on_ma"] == pytest.approx(2.5, rel=1e-3)
    assert value["model_lp_iip3_dbm"] == pytest.approx(KNOWN_IIP3_DBM, abs=0.05)


def test_figures_fail_on_a_bad_file(tmp_path):
    folder = copy_model(tmp_path)
    lines = [l for l in case_lines() if not l.startswith("wake_ns")]
    result = run(build(folder, "tb_figures"), edited(tmp_path, "params.txt", lines))
    assert result.returncode != 0


# ==============================================================================
# Unknown lp
# ==============================================================================

# EN high with lp at X, then low: NaN while lp is X, and finite once the
# wake-up and an lp fall time are over
UNKNOWN_LP = """
`timescale 1ps/1fs
module tb_unknown_lp;
  real  rfin = 1.0e-4, vdd = 2.2, rfout, idd;
  logic en = 1'b1;
  logic lp = 1'bx;

  beglna dut (.rfin(rfin), .rfout(rfout), .en(en), .lp(lp), .vdd(vdd), .idd(idd));

  initial begin
    #1000.5;
    $display("x rfout = %g", rfout);
    $display("x idd = %g", idd);
    lp = 1'b0;
    #200000;
    $display("low rfout = %g", rfout);
    $display("low idd = %g", idd);
    $finish(0);
  end
endmodule
"""


def test_unknown_lp_drives_nan(tmp_path):
    folder = copy_model(tmp_path)
    (folder / "model" / "tb_unknown_lp.sv").write_text(UNKNOWN_LP)
    result = run(build(folder, "tb_unknown_lp"), known_file(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    value = {name: float(text) for name, text in
             (line.split(" = ") for line in result.stdout.splitlines() if " = " in line)}
    assert math.isnan(value["x rfout"]) and math.isnan(value["x idd"])
    assert math.isfinite(value["low rfout"])
    assert value["low idd"] == pytest.approx(5e-3, rel=1e-3)


# ==============================================================================
# Linearity
# ==============================================================================

def test_linearity_of_the_cubic(tmp_path):
    """A cubic compresses by 1 dB at 9.64 dB below its input IP3."""
    folder = copy_model(tmp_path)
    result = run(build(folder, "tb_linearity"), CASE)
    assert result.returncode == 0, result.stdout + result.stderr
    value = {name: float(text) for name, text in
             (line.split(" = ") for line in result.stdout.splitlines()
              if line.startswith("model_"))}
    _, gain_db, iip3_dbm = expected(CASE)
    cubic_db = 10 * math.log10(1 - 10 ** (-1 / 20))

    assert value["model_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert value["model_iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.05)
    assert value["model_ip1db_dbm"] == pytest.approx(iip3_dbm + cubic_db, abs=0.05)
    assert "PASS" in result.stdout.splitlines()
