# ------------------------------------------------------------------------------
# sparam.py   S-parameter figures from an ngspice Touchstone file
# ------------------------------------------------------------------------------

import numpy as np
import skrf

from meas.common import Fault, Parser, number, run

parser = Parser(prog="meas.sparam", description="S-parameter figures of a 2-port")
parser.add_argument("file")
parser.add_argument("--f0", type=number, default=30e9)
parser.add_argument("--band", type=number, nargs=2, default=(28e9, 32e9), metavar=("LO", "HI"))
parser.add_argument("--span", type=number, nargs=2, default=(0.1e9, 60e9), metavar=("LO", "HI"))

# Below about 1 GHz the DC blocks make both ports almost fully reflective and
# mu tends to 1 from above, so its minimum is also taken above this frequency.
MU_ABOVE_HZ = 1e9


def load(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Fault(f"cannot read {path}: {error.strerror}")
    rows = [line for line in lines if line.strip() and line.split()[0][0] not in "!#"]
    if not rows:
        raise Fault(f"{path} holds no data")

    try:
        network = skrf.Network(path)
    except Exception as error:
        raise Fault(f"{path}: unreadable Touchstone data ({error})")

    # skrf takes a drop in frequency for the start of a noise block and
    # reshapes short or long lines without a word, so the data lines are
    # counted against the points read.
    if network.nports != 2:
        raise Fault(f"{path} holds a {network.nports}-port, not a 2-port")
    if network.noisy or len(network.f) != len(rows):
        raise Fault(f"{path}: {len(rows)} data lines read as {len(network.f)} points "
                    f"(a split, joined or out-of-order line)")
    if not np.allclose(network.z0, 50):
        raise Fault(f"{path}: reference impedance is not 50 ohm")
    if not np.all(np.isfinite(network.s)):
        raise Fault(f"{path}: S-parameter is not finite")
    return network


def cover(frequency, low, high, what):
    if low > high:
        raise Fault(f"{what} runs from {low:g} down to {high:g} Hz")
    if low < frequency[0] or high > frequency[-1]:
        raise Fault(f"{what} {low:g} to {high:g} Hz is outside the file's "
                    f"{frequency[0]:g} to {frequency[-1]:g} Hz")


def select(frequency, low, high, what):
    cover(frequency, low, high, what)
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        raise Fault(f"no frequency point in the {what} {low:g} to {high:g} Hz")
    return inside


def stability(network):
    """Rollett K, the S-matrix determinant and Edwards-Sinsky mu at every point."""
    s11, s12 = network.s[:, 0, 0], network.s[:, 0, 1]
    s21, s22 = network.s[:, 1, 0], network.s[:, 1, 1]
    delta = s11 * s22 - s12 * s21

    with np.errstate(divide="ignore", invalid="ignore"):
        # skrf gives +inf wherever S12 S21 = 0, so the sign of the numerator,
        # (1 - |S11|^2)(1 - |S22|^2) there, is put back.
        k = network.stability
        unilateral = s12 * s21 == 0
        k[unilateral] = np.inf * np.sign((1 - abs(s11) ** 2) * (1 - abs(s22) ** 2))[unilateral]

        mu = (1 - abs(s11) ** 2) / (abs(s22 - np.conj(s11) * delta) + abs(s12 * s21))
    return k, delta, mu


def measure(args):
    network = load(args.file)
    frequency = network.f
    cover(frequency, args.f0, args.f0, "f0")
    band = select(frequency, *args.band, "band")
    span = select(frequency, *args.span, "span")
    above = span & (frequency > MU_ABOVE_HZ)
    if not above.any():
        raise Fault(f"no frequency point in the span above {MU_ABOVE_HZ:g} Hz")

    # a zero S-parameter reads as -inf dB, without a warning
    with np.errstate(divide="ignore"):
        db = network.s_db
    k, delta, mu = stability(network)

    return {
        "s21_db":     float(np.interp(args.f0, frequency, db[:, 1, 0])),
        "s11_max_db": float(db[band, 0, 0].max()),
        "s22_max_db": float(db[band, 1, 1].max()),
        "k_min":      float(k[span].min()),
        "delta_max":  float(abs(delta[span]).max()),
        "mu_min":     float(mu[span].min()),
        "mu_min_1g":  float(mu[above].min()),
    }


if __name__ == "__main__":
    run(parser, measure)
