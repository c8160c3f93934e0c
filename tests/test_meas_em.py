# ------------------------------------------------------------------------------
# test_meas_em.py   known lines and coils through meas.em
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from skrf.network import a2s

from meas import em

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.array([10e9, 20e9, 30e9, 40e9, 50e9, 60e9])
OMEGA = 2 * np.pi * FREQUENCY
LIGHT = 299792458.0

Z0        = 45.0
EEFF      = 10.0
TAN_DELTA = 0.005
L_LINE    = Z0 * math.sqrt(EEFF) / LIGHT
C_LINE    = math.sqrt(EEFF) / (Z0 * LIGHT)
SHORT     = 100e-6
LONG      = 450e-6


# ==============================================================================
# Helpers
# ==============================================================================

def write_port_s(path, frequency, s):
    """port-S.csv in the layout of Palace."""
    ports = s.shape[1]
    pairs = [(row, column) for column in range(ports) for row in range(ports)]
    names = [f"{'f (GHz)':>15}"]
    for row, column in pairs:
        names += [f"{f'|S[{row + 1}][{column + 1}]| (dB)':>27}",
                  f"{f'arg(S[{row + 1}][{column + 1}]) (deg.)':>27}"]
    lines = [",".join(names)]
    for point, matrix in zip(frequency, s):
        fields = [f"{point / 1e9:>15.8e}"]
        for row, column in pairs:
            value = matrix[row, column]
            fields += [f"{20 * np.log10(abs(value)):>27.12e}",
                       f"{np.degrees(np.angle(value)):>27.12e}"]
        lines.append(",".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def series(z):
    t = np.zeros((len(z), 2, 2), dtype=complex)
    t[:, 0, 0] = t[:, 1, 1] = 1
    t[:, 0, 1] = z
    return t


def shunt(y):
    t = np.zeros((len(y), 2, 2), dtype=complex)
    t[:, 0, 0] = t[:, 1, 1] = 1
    t[:, 1, 0] = y
    return t


def line_abcd(gamma, impedance, length):
    t = np.empty((len(gamma), 2, 2), dtype=complex)
    t[:, 0, 0] = t[:, 1, 1] = np.cosh(gamma * length)
    t[:, 0, 1] = impedance * np.sinh(gamma * length)
    t[:, 1, 0] = np.sinh(gamma * length) / impedance
    return t


def propagation(resistance, conductance):
    series_arm = resistance + 1j * OMEGA * L_LINE
    shunt_arm = conductance + 1j * OMEGA * C_LINE
    return np.sqrt(series_arm * shunt_arm), np.sqrt(series_arm / shunt_arm)


def q_at_30ghz(resistance):
    gamma, _ = propagation(resistance, OMEGA * C_LINE * TAN_DELTA)
    return gamma[2].imag / (2 * gamma[2].real)


R_LINE = brentq(lambda resistance: q_at_30ghz(resistance) - 10, 1, 1e5)
G_LINE = OMEGA * C_LINE * TAN_DELTA

PORT_1 = series(1j * OMEGA * 8e-12)
PORT_2 = shunt(1j * OMEGA * 5e-15)


def solves(tmp_path, gamma, impedance, first=PORT_1, second=PORT_2, lengths=(SHORT, LONG)):
    paths = []
    for length in lengths:
        t = first @ line_abcd(gamma, impedance, length) @ second
        paths.append(write_port_s(tmp_path / f"line_{length * 1e6:g}.csv", FREQUENCY, a2s(t, 50)))
    return paths


def run(*args):
    return subprocess.run([sys.executable, "-m", "meas.em", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(*args):
    result = run(*args)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def blocks(*args):
    """Line figures as {frequency in Hz: {name: value}}."""
    table = {}
    for name, value in figures(*args).items():
        figure, _, frequency = name.rpartition("_")
        table.setdefault(float(frequency.removesuffix("ghz")) * 1e9, {})[figure] = value
    return table


def refused(*args):
    result = run(*args)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    return result.stderr


def line_figures(tmp_path, gamma, impedance, **networks):
    short, long = solves(tmp_path, gamma, impedance, **networks)
    table = blocks("line", short, SHORT * 1e6, long, LONG * 1e6)
    assert list(table) == list(FREQUENCY)
    return table


# ==============================================================================
# Lines
# ==============================================================================

def test_known_line_between_unequal_ports(tmp_path):
    gamma, impedance = propagation(R_LINE, G_LINE)
    assert gamma[2].imag / (2 * gamma[2].real) == pytest.approx(10, rel=1e-9)
    table = line_figures(tmp_path, gamma, impedance)

    for index, block in enumerate(table.values()):
        beta = gamma[index].imag
        assert block["z0_ohm"] == pytest.approx(impedance[index].real, rel=5e-3)
        assert block["z0_imag_ohm"] == pytest.approx(impedance[index].imag, rel=5e-3)
        assert block["eeff"] == pytest.approx((beta * LIGHT / OMEGA[index]) ** 2, rel=5e-3)
        assert block["q"] == pytest.approx(beta / (2 * gamma[index].real), rel=5e-3)
        assert block["r_ohm_per_mm"] == pytest.approx(R_LINE / 1e3, rel=5e-3)
        assert block["l_nh_per_mm"] == pytest.approx(L_LINE * 1e6, rel=5e-3)
        assert block["c_pf_per_mm"] == pytest.approx(C_LINE * 1e9, rel=5e-3)

        # Z0 from M keeps port 1's second-order term, whose phase moves the
        # small G' by up to 1.7% at 60 GHz with these ports.
        assert block["g_s_per_mm"] == pytest.approx(G_LINE[index] / 1e3, rel=2e-2)

    assert table[30e9]["eeff"] == pytest.approx(EEFF, rel=2e-2)
    assert table[30e9]["q"] == pytest.approx(10, rel=5e-3)


def test_lengths_in_either_order(tmp_path):
    gamma, impedance = propagation(R_LINE, G_LINE)
    short, long = solves(tmp_path, gamma, impedance)
    forward = run("line", short, 100, long, 450)
    reverse = run("line", long, 450, short, 100)
    assert forward.returncode == 0, forward.stderr
    assert reverse.stdout == forward.stdout


def test_lossless_line(tmp_path):
    gamma, impedance = propagation(0, 0)
    for block in line_figures(tmp_path, gamma, impedance).values():
        assert block["q"] > 1e6
        assert block["eeff"] == pytest.approx(EEFF, rel=5e-3)
        assert block["z0_ohm"] == pytest.approx(Z0, rel=5e-3)
        assert block["r_ohm_per_mm"] == pytest.approx(0, abs=1e-6)
        assert block["g_s_per_mm"] == pytest.approx(0, abs=1e-9)


def test_trace_not_a(tmp_path):
    # The ports sit in M as a similarity transform, so acosh(A) alone is off
    # by far more than the tolerance wherever acosh((A + D)/2) is right.
    gamma, impedance = propagation(R_LINE, G_LINE)
    short, long = solves(tmp_path, gamma, impedance)
    table = blocks("line", short, 100, long, 450)

    m = em.ratio(em.abcd(em.load(short)[1]), em.abcd(em.load(long)[1]))
    wrong = np.arccosh(m[:, 0, 0]) / (LONG - SHORT)
    wrong_eeff = (wrong.imag * LIGHT / OMEGA) ** 2
    wrong_q = wrong.imag / (2 * wrong.real)

    true_eeff = (gamma.imag * LIGHT / OMEGA) ** 2
    true_q = gamma.imag / (2 * gamma.real)
    for index, block in enumerate(table.values()):
        assert block["eeff"] == pytest.approx(true_eeff[index], rel=5e-3)
        assert block["q"] == pytest.approx(true_q[index], rel=5e-3)
        assert abs(wrong_eeff[index] / true_eeff[index] - 1) > 5e-3
        assert abs(wrong_q[index] / true_q[index] - 1) > 5e-3


def port_check(gamma, impedance, first):
    """|A - D| of P1 T(difference) P1^-1."""
    m = first @ line_abcd(gamma, impedance, LONG - SHORT) @ np.linalg.inv(first)
    return abs(m[:, 0, 0] - m[:, 1, 1])


def test_port_check(tmp_path):
    gamma, impedance = propagation(R_LINE, G_LINE)

    # a piece of the line itself is a symmetric transition matched to it
    matched = line_abcd(gamma, impedance, 20e-6)
    table = line_figures(tmp_path, gamma, impedance, first=matched, second=matched)
    for block in table.values():
        assert block["port_check"] < 1e-9

    expected = port_check(gamma, impedance, PORT_1)
    table = line_figures(tmp_path, gamma, impedance)
    for index, block in enumerate(table.values()):
        assert block["port_check"] == pytest.approx(expected[index], rel=1e-6)
        assert block["port_check"] > 5e-3

    # Identical shunt ports are symmetric but not matched, so the check is
    # not zero for them either.
    capacitor = shunt(1j * OMEGA * 5e-15)
    expected = port_check(gamma, impedance, capacitor)
    table = line_figures(tmp_path, gamma, impedance, first=capacitor, second=capacitor)
    for index, block in enumerate(table.values()):
        assert block["port_check"] == pytest.approx(expected[index], rel=1e-6)
        assert block["port_check"] > 5e-3


def test_swapped_ports_change_the_port_check(tmp_path):
    gamma, impedance = propagation(R_LINE, G_LINE)
    table = line_figures(tmp_path, gamma, impedance, first=PORT_2, second=PORT_1)
    expected = port_check(gamma, impedance, PORT_2)
    other = port_check(gamma, impedance, PORT_1)
    for index, block in enumerate(table.values()):
        assert block["port_check"] == pytest.approx(expected[index], rel=1e-6)
        assert abs(block["port_check"] / other[index] - 1) > 0.1


def test_columns_found_by_name(tmp_path):
    gamma, impedance = propagation(R_LINE, G_LINE)
    short, long = solves(tmp_path, gamma, impedance)
    before = run("line", short, 100, long, 450)
    assert before.returncode == 0, before.stderr

    order = [0, 7, 8, 3, 4, 1, 2, 5, 6]
    edited(long, lambda lines: [",".join(line.split(",")[index] for index in order)
                                for line in lines])
    assert run("line", short, 100, long, 450).stdout == before.stdout


def test_s_indices(tmp_path):
    s = np.array([[0.1, 0.2j], [-0.3, 0.4 + 0.1j]])
    path = write_port_s(tmp_path / "s.csv", FREQUENCY, np.repeat(s[None], len(FREQUENCY), axis=0))
    frequency, read = em.load(path)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-12)
    assert read == pytest.approx(np.repeat(s[None], len(FREQUENCY), axis=0), abs=1e-12)


# ==============================================================================
# Coils
# ==============================================================================

INDUCTANCE = 150e-12
COIL_OHM = 2 * np.pi * 30e9 * INDUCTANCE / 10


def test_one_port_coil(tmp_path):
    z = COIL_OHM + 1j * OMEGA * INDUCTANCE
    s = ((z - 50) / (z + 50))[:, None, None]
    path = write_port_s(tmp_path / "coil.csv", FREQUENCY, s)
    result = figures("coil", path, "--freq", 10e9, 60e9)
    assert result["l_ph"] == pytest.approx(150, rel=5e-3)
    assert result["q"] == pytest.approx(10, rel=5e-3)
    for name, index in [("30ghz", 2), ("10ghz", 0), ("60ghz", 5)]:
        assert result[f"z_re_ohm_{name}"] == pytest.approx(COIL_OHM, rel=5e-3)
        assert result[f"z_im_ohm_{name}"] == pytest.approx(OMEGA[index] * INDUCTANCE, rel=5e-3)


def test_two_port_coil(tmp_path):
    # shunt capacitance at both ends, which -1/Y21 leaves out
    capacitor = shunt(1j * OMEGA * 20e-15)
    t = capacitor @ series(COIL_OHM + 1j * OMEGA * INDUCTANCE) @ capacitor
    path = write_port_s(tmp_path / "coil.csv", FREQUENCY, a2s(t, 50))
    result = figures("coil", path, "--freq", 60e9)
    assert result["l_ph"] == pytest.approx(150, rel=5e-3)
    assert result["q"] == pytest.approx(10, rel=5e-3)
    assert result["z_re_ohm_60ghz"] == pytest.approx(COIL_OHM, rel=5e-3)
    assert result["z_im_ohm_60ghz"] == pytest.approx(OMEGA[5] * INDUCTANCE, rel=5e-3)


# ==============================================================================
# Refusals
# ==============================================================================

@pytest.fixture
def pair(tmp_path):
    gamma, impedance = propagation(R_LINE, G_LINE)
    return solves(tmp_path, gamma, impedance)


def edited(path, change):
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    return path


def drop_column(lines, name):
    index = [field.strip() for field in lines[0].split(",")].index(name)
    return [",".join(field for number, field in enumerate(line.split(",")) if number != index)
            for line in lines]


def set_field(lines, row, column, text):
    fields = lines[row].split(",")
    fields[column] = text
    return [*lines[:row], ",".join(fields), *lines[row + 1:]]


def test_missing_column(pair):
    short, long = pair
    edited(short, lambda lines: drop_column(lines, "arg(S[2][1]) (deg.)"))
    assert "arg(S[2][1]) (deg.) is missing" in refused("line", short, 100, long, 450)


def test_missing_frequency_column(pair):
    short, long = pair
    edited(long, lambda lines: drop_column(lines, "f (GHz)"))
    assert "f (GHz) is missing" in refused("line", short, 100, long, 450)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_value_not_finite(pair, text):
    short, long = pair
    edited(long, lambda lines: set_field(lines, 3, 5, text))
    assert "line 4: value is not finite" in refused("line", short, 100, long, 450)


def test_garbled_number(pair):
    short, long = pair
    edited(long, lambda lines: set_field(lines, 3, 5, " -1.2x3e+00"))
    assert "unreadable number" in refused("line", short, 100, long, 450)


def test_short_row(pair):
    short, long = pair
    edited(long, lambda lines: [*lines[:3], lines[3].rsplit(",", 1)[0], *lines[4:]])
    assert "expected 9 fields" in refused("line", short, 100, long, 450)


def test_frequency_does_not_increase(pair):
    short, long = pair
    edited(short, lambda lines: [*lines[:2], lines[3], lines[2], *lines[4:]])
    assert "frequency does not increase" in refused("line", short, 100, long, 450)


def test_empty_file(pair):
    short, long = pair
    short.write_text("")
    assert "is empty" in refused("line", short, 100, long, 450)


def test_header_without_rows(pair):
    short, long = pair
    edited(short, lambda lines: lines[:1])
    assert "holds no rows" in refused("line", short, 100, long, 450)


def test_missing_file(tmp_path, pair):
    assert "cannot read" in refused("line", tmp_path / "none.csv", 100, pair[1], 450)


def test_frequencies_differ(pair):
    short, long = pair
    edited(long, lambda lines: set_field(lines, 3, 0, f"{30.5:>15.8e}"))
    assert "do not hold the same frequencies" in refused("line", short, 100, long, 450)


def test_frequency_missing_from_one_file(pair):
    short, long = pair
    edited(long, lambda lines: lines[:-1])
    assert "do not hold the same frequencies" in refused("line", short, 100, long, 450)


@pytest.mark.parametrize("lengths, message", [
    ((100, 100), "equal"), ((0, 450), "positive"), ((-100, 450), "positive")])
def test_bad_lengths(pair, lengths, message):
    short, long = pair
    assert message in refused("line", short, lengths[0], long, lengths[1])


def test_one_port_to_line(tmp_path, pair):
    s = np.full((len(FREQUENCY), 1, 1), 0.5 + 0.5j)
    stub = write_port_s(tmp_path / "stub.csv", FREQUENCY, s)
    assert "1-port, not a 2-port" in refused("line", stub, 100, pair[1], 450)


def test_three_port_to_coil(tmp_path):
    s = np.full((len(FREQUENCY), 3, 3), 0.2 + 0.1j)
    path = write_port_s(tmp_path / "three.csv", FREQUENCY, s)
    assert "3-port" in refused("coil", path)


def test_coil_frequency_not_held(tmp_path):
    s = np.full((len(FREQUENCY), 1, 1), 0.5j)
    path = write_port_s(tmp_path / "coil.csv", FREQUENCY, s)
    assert "no point at 35 GHz" in refused("coil", path, "--freq", 35e9)
    assert "no point at 30.1 GHz" in refused("coil", path, "--f0", 30.1e9)


def test_trace_beyond_one_without_loss(tmp_path):
    # A cut-off ladder (series L, shunt L) is lossless with a real gamma, so
    # the trace is real and above 1 and gives no phase.
    series_arm = 1j * OMEGA * L_LINE
    shunt_arm = 1 / (1j * OMEGA * 1e-12)
    gamma = np.sqrt(series_arm * shunt_arm)
    impedance = np.sqrt(series_arm / shunt_arm)
    short, long = solves(tmp_path, gamma, impedance, lengths=(SHORT, SHORT + 50e-6))
    assert "branch of acosh" in refused("line", short, 100, long, 150)


def test_phase_beyond_pi(tmp_path):
    gamma, impedance = propagation(R_LINE, G_LINE)
    short, long = solves(tmp_path, gamma, impedance, lengths=(SHORT, 2100e-6))
    assert "at 30 GHz" in refused("line", short, 100, long, 2100)


def test_coil_with_negative_resistance(tmp_path):
    z = -0.5 + 1j * OMEGA * INDUCTANCE
    s = ((z - 50) / (z + 50))[:, None, None]
    path = write_port_s(tmp_path / "coil.csv", FREQUENCY, s)
    assert "negative resistance at 10 GHz" in refused("coil", path)
