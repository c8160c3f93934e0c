# ------------------------------------------------------------------------------
# em.py   line and coil figures from Palace port-S.csv files
# ------------------------------------------------------------------------------

import argparse
import math
import re

import numpy as np

from meas.common import Fault, Parser, number, run

PORT_OHM       = 50.0
LIGHT_SPEED    = 299792458.0
SAME_FREQUENCY = 1e-9
PHASE_MARGIN   = 0.01
ROUNDING       = 1e-6

FREQUENCY_COLUMN = "f (GHz)"
MAGNITUDE = re.compile(r"\|S\[(\d+)\]\[(\d+)\]\| \(dB\)")

LAYOUT = """\
Every figure is printed as 'name = value'. Frequencies are in Hz, lengths
in um.

line prints one block for each frequency of the two solves, each name
carrying the frequency in GHz (eeff_30ghz): z0_ohm, z0_imag_ohm, eeff,
r_ohm_per_mm, l_nh_per_mm, g_s_per_mm, c_pf_per_mm, q and port_check.
gamma comes from the trace of M = T(long) T(short)^-1, so the phase over
the length difference must stay below pi. Z0 is sqrt(B/C) of M and keeps a
second-order term of the port transition. port_check is |A - D| of M,
which is zero only when port 1's transition leaves the line's waves as
they are (no transition, or one matched to the line).

coil prints l_ph and q at --f0, then z_re_ohm and z_im_ohm at --f0 and at
every --freq, named as for line. A one-port is read as Z to ground, a
two-port by its series arm -1/Y21.
"""

parser = Parser(prog="meas.em", description="Line and coil figures from Palace port-S.csv files",
                epilog=LAYOUT, formatter_class=argparse.RawDescriptionHelpFormatter)
commands = parser.add_subparsers(dest="command", required=True)

line_parser = commands.add_parser(
    "line", help="line constants from two lengths",
    description="Line constants from two-port solves of one cross-section at two lengths "
                "in um, given in either order")
line_parser.add_argument("first", metavar="FIRST_CSV")
line_parser.add_argument("first_length", type=number, metavar="FIRST_UM")
line_parser.add_argument("second", metavar="SECOND_CSV")
line_parser.add_argument("second_length", type=number, metavar="SECOND_UM")

coil_parser = commands.add_parser(
    "coil", help="inductance, Q and impedance of a coil",
    description="Inductance and Q at --f0 and impedance at --f0 and every --freq, in Hz")
coil_parser.add_argument("file")
coil_parser.add_argument("--f0", type=number, default=30e9)
coil_parser.add_argument("--freq", type=number, nargs="+", default=[])


# ==============================================================================
# port-S.csv
# ==============================================================================

def load(path):
    """Frequency in Hz and S of shape (n, p, p) from a Palace port-S.csv."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise Fault(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise Fault(f"{path} is empty")

    header = [field.strip() for field in lines[0].split(",")]
    for name in header:
        if header.count(name) > 1:
            raise Fault(f"{path}: column {name} is repeated")
    indices = [int(index) for name in header if (match := MAGNITUDE.fullmatch(name))
               for index in match.groups()]
    if not indices:
        raise Fault(f"{path}: no |S[i][j]| (dB) column")
    ports = max(indices)

    wanted = [FREQUENCY_COLUMN]
    for row in range(1, ports + 1):
        for column in range(1, ports + 1):
            wanted += [f"|S[{row}][{column}]| (dB)", f"arg(S[{row}][{column}]) (deg.)"]
    for name in wanted:
        if name not in header:
            raise Fault(f"{path}: column {name} is missing")

    rows = []
    for index, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise Fault(f"{path} line {index}: expected {len(header)} fields, found {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise Fault(f"{path} line {index}: unreadable number")
        if not all(math.isfinite(value) for value in row):
            raise Fault(f"{path} line {index}: value is not finite")
        rows.append(row)
    if not rows:
        raise Fault(f"{path} holds no rows")

    data = np.array(rows)
    frequency = 1e9 * data[:, header.index(FREQUENCY_COLUMN)]
    if frequency[0] <= 0:
        raise Fault(f"{path}: frequency {frequency[0]:g} Hz is not positive")
    if np.any(np.diff(frequency) <= 0):
        raise Fault(f"{path}: frequency does not increase")

    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            db = data[:, header.index(f"|S[{row + 1}][{column + 1}]| (dB)")]
            degrees = data[:, header.index(f"arg(S[{row + 1}][{column + 1}]) (deg.)")]
            s[:, row, column] = 10 ** (db / 20) * np.exp(1j * np.radians(degrees))
    return frequency, s


def load_ports(path, allowed):
    frequency, s = load(path)
    ports = s.shape[1]
    if ports not in allowed:
        wanted = " or ".join(f"{count}-port" for count in allowed)
        raise Fault(f"{path} holds a {ports}-port, not a {wanted}")
    return frequency, s


def tag(frequency):
    return f"{frequency / 1e9:.9g}ghz"


def point(frequency, wanted, path):
    found = np.flatnonzero(np.isclose(frequency, wanted, rtol=SAME_FREQUENCY, atol=0))
    if len(found) != 1:
        held = ", ".join(f"{value / 1e9:g}" for value in frequency)
        raise Fault(f"{path} holds no point at {wanted / 1e9:g} GHz (it holds {held} GHz)")
    return found[0]


# ==============================================================================
# Network conversions
# ==============================================================================

def abcd(s, reference=PORT_OHM):
    """ABCD matrices of two-port S referred to a real reference impedance."""
    s11, s12 = s[:, 0, 0], s[:, 0, 1]
    s21, s22 = s[:, 1, 0], s[:, 1, 1]
    if np.any(s21 == 0):
        raise Fault("S21 is zero, so the two-port has no ABCD matrix")

    t = np.empty_like(s)
    t[:, 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    t[:, 0, 1] = reference * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    t[:, 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * reference)
    t[:, 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return t


def admittance(s, reference=PORT_OHM):
    identity = np.eye(s.shape[1])
    try:
        return np.linalg.solve(identity + s, identity - s) / reference
    except np.linalg.LinAlgError:
        raise Fault("I + S is singular, so the network has no Y matrix")


# ==============================================================================
# Lines
# ==============================================================================

def ratio(t_short, t_long):
    """M = T(long) T(short)^-1, the line's difference inside port 1's transition."""
    return t_long @ np.linalg.inv(t_short)


def propagation(frequency, m, difference):
    """gamma in 1/m from the trace of M, which the port transitions leave alone."""
    angle = np.arccosh((m[:, 0, 0] + m[:, 1, 1]) / 2)

    # cosh is even, so the root with a positive phase is kept. Its real part
    # is then the attenuation, and a lossless line may leave it a rounding
    # below zero.
    angle = np.where(angle.imag < 0, -angle, angle)
    for f, value in zip(frequency, angle):
        if not PHASE_MARGIN < value.imag < math.pi - PHASE_MARGIN:
            raise Fault(f"at {f / 1e9:g} GHz the phase over the length difference is "
                        f"{value.imag:.4g} rad, too near 0 or pi to choose the branch of acosh")
        if value.real < -ROUNDING * abs(value):
            raise Fault(f"at {f / 1e9:g} GHz the trace gives a negative attenuation, "
                        f"a gain or a phase beyond pi over the length difference")
    return angle / difference


def extract(frequency, s_short, length_short, s_long, length_long):
    """Line constants per metre at each frequency of two solves of one cross-section."""
    if not (length_short > 0 and length_long > 0):
        raise Fault(f"lengths {1e6 * length_short:g} and {1e6 * length_long:g} um "
                    f"must be positive")
    if length_short == length_long:
        raise Fault(f"the two lengths are equal ({1e6 * length_short:g} um)")
    if length_short > length_long:
        s_short, length_short, s_long, length_long = s_long, length_long, s_short, length_short

    m = ratio(abcd(s_short), abcd(s_long))
    gamma = propagation(frequency, m, length_long - length_short)
    if np.any(m[:, 1, 0] == 0):
        raise Fault("C of T(long) T(short)^-1 is zero, so Z0 is undefined")
    z0 = np.sqrt(m[:, 0, 1] / m[:, 1, 0])
    if np.any(z0.real <= 0):
        raise Fault("B/C of T(long) T(short)^-1 gives no Z0 with a positive real part")

    omega = 2 * np.pi * frequency
    series = gamma * z0
    shunt = gamma / z0
    alpha, beta = gamma.real, gamma.imag
    with np.errstate(divide="ignore"):
        q = np.where(alpha > 0, beta / (2 * alpha), np.inf)

    return {
        "gamma":      gamma,
        "z0":         z0,
        "r":          series.real,
        "l":          series.imag / omega,
        "g":          shunt.real,
        "c":          shunt.imag / omega,
        "eeff":       (beta * LIGHT_SPEED / omega) ** 2,
        "q":          q,
        "port_check": abs(m[:, 0, 0] - m[:, 1, 1]),
    }


def line(first, first_length, second, second_length):
    """Line constants of two port-S.csv files and their lengths in m, in either order."""
    frequency, s_first = load_ports(first, [2])
    other, s_second = load_ports(second, [2])
    if len(other) != len(frequency) or not np.allclose(other, frequency,
                                                        rtol=SAME_FREQUENCY, atol=0):
        raise Fault(f"{first} and {second} do not hold the same frequencies")
    return frequency, extract(frequency, s_first, first_length, s_second, second_length)


# ==============================================================================
# Coils
# ==============================================================================

def impedance(s):
    """Z to ground of a one-port, or the series arm -1/Y21 of a two-port."""
    ports = s.shape[1]
    if ports == 1:
        s11 = s[:, 0, 0]
        if np.any(s11 == 1):
            raise Fault("S11 is 1, an open circuit")
        return PORT_OHM * (1 + s11) / (1 - s11)
    if ports == 2:
        y21 = admittance(s)[:, 1, 0]
        if np.any(y21 == 0):
            raise Fault("Y21 is zero, so the two-port has no series arm")
        return -1 / y21
    raise Fault(f"a coil is a 1-port or a 2-port, not a {ports}-port")


def coil(frequency, s):
    """Impedance, inductance in H and Q at each frequency."""
    z = impedance(s)
    negative = np.flatnonzero(z.real < -ROUNDING * abs(z))
    if len(negative):
        raise Fault(f"the coil shows a negative resistance at {frequency[negative[0]] / 1e9:g} GHz")
    resistance = np.maximum(z.real, 0)
    with np.errstate(divide="ignore"):
        q = np.where(resistance > 0, z.imag / resistance, np.sign(z.imag) * np.inf)
    return z, z.imag / (2 * np.pi * frequency), q


# ==============================================================================
# Command line
# ==============================================================================

def measure_line(args):
    frequency, constants = line(args.first, 1e-6 * args.first_length,
                                args.second, 1e-6 * args.second_length)
    figures = {}
    for index, f in enumerate(frequency):
        z0 = constants["z0"][index]
        figures |= {
            f"z0_ohm_{tag(f)}":       z0.real,
            f"z0_imag_ohm_{tag(f)}":  z0.imag,
            f"eeff_{tag(f)}":         constants["eeff"][index],
            f"r_ohm_per_mm_{tag(f)}": 1e-3 * constants["r"][index],
            f"l_nh_per_mm_{tag(f)}":  1e6 * constants["l"][index],
            f"g_s_per_mm_{tag(f)}":   1e-3 * constants["g"][index],
            f"c_pf_per_mm_{tag(f)}":  1e9 * constants["c"][index],
            f"q_{tag(f)}":            constants["q"][index],
            f"port_check_{tag(f)}":   constants["port_check"][index],
        }
    return {name: float(value) for name, value in figures.items()}


def measure_coil(args):
    frequency, s = load_ports(args.file, [1, 2])
    z, inductance, q = coil(frequency, s)

    at = point(frequency, args.f0, args.file)
    figures = {"l_ph": 1e12 * inductance[at], "q": q[at]}
    for wanted in [args.f0, *args.freq]:
        index = point(frequency, wanted, args.file)
        figures[f"z_re_ohm_{tag(frequency[index])}"] = z[index].real
        figures[f"z_im_ohm_{tag(frequency[index])}"] = z[index].imag
    return {name: float(value) for name, value in figures.items()}


def measure(args):
    if args.command == "line":
        return measure_line(args)
    return measure_coil(args)


if __name__ == "__main__":
    run(parser, measure)
