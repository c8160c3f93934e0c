# ------------------------------------------------------------------------------
# common.py   table reading, windows and tone DFT for meas
# ------------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

POINTS_PER_PERIOD = 32
PERIOD_TOLERANCE  = 1e-3
LOAD_OHM          = 50.0


class Fault(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Fault(message)


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text}")
    return value


# ==============================================================================
# Command line
# ==============================================================================

def run(parser, measure):
    """Print the figures of measure(args), or one line on stderr and exit 1.

    Infinite figures are printed as inf, because an ideal network has them
    exactly (a perfect match, an isolating S12). NaN is a fault.
    """
    try:
        figures = measure(parser.parse_args())
        for name, value in figures.items():
            if math.isnan(value):
                raise Fault(f"{name} is not a number")
    except Fault as error:
        stop(parser.prog, str(error))
    except Exception as error:
        stop(parser.prog, f"{type(error).__name__}: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


def stop(program, message):
    print(f"{program}: {' '.join(message.split())}", file=sys.stderr)
    sys.exit(1)


# ==============================================================================
# ngspice wrdata tables
# ==============================================================================

def read_table(path, names):
    """Time and the named columns of a wrdata file written with wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise Fault(f"cannot read {path}: {error.strerror}")
    if not lines:
        raise Fault(f"{path} is empty")

    header = lines[0].split()
    wanted = ["time", *names]
    for name in wanted:
        if header.count(name) != 1:
            found = "missing" if name not in header else "repeated"
            raise Fault(f"{path}: column {name} is {found}")

    rows = []
    for index, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header):
            raise Fault(f"{path} line {index}: expected {len(header)} numbers")
        if not all(math.isfinite(value) for value in row):
            raise Fault(f"{path} line {index}: value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise Fault(f"{path} holds fewer than two rows")

    data = np.array(rows)
    time = data[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise Fault(f"{path}: time does not increase")
    return time, {name: data[:, header.index(name)] for name in names}


# ==============================================================================
# Windows
# ==============================================================================

def window(time, start, stop):
    if not start < stop:
        raise Fault(f"window {start:g} to {stop:g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise Fault(f"window {start:g} to {stop:g} s is outside the record "
                    f"{time[0]:g} to {time[-1]:g} s")


def clip(time, values, start, stop):
    """Samples inside the window, with interpolated end points."""
    window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, values)


def mean(time, values, start, stop):
    """Time-weighted mean, because ngspice steps are not uniform."""
    points, samples = clip(time, values, start, stop)
    return np.trapezoid(samples, points) / (stop - start)


# ==============================================================================
# Single-bin DFT
# ==============================================================================

def amplitudes(time, values, frequencies, start, stop):
    """Peak amplitude of each frequency by a coherent single-bin DFT."""
    window(time, start, stop)
    duration = stop - start
    for frequency in frequencies:
        periods = frequency * duration
        if round(periods) < 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE:
            raise Fault(f"window {start:g} to {stop:g} s holds {periods:.4f} "
                        f"periods of {frequency:g} Hz, not a whole number")

    # a record coarser than the resampling grid is refused
    shortest = 1 / max(frequencies)
    span = (time > start) & (time < stop)
    step = np.diff(np.concatenate(([start], time[span], [stop]))).max()
    if step > shortest / POINTS_PER_PERIOD:
        raise Fault(f"time step {step:.3g} s in the window is coarser than "
                    f"1/{POINTS_PER_PERIOD} of the {shortest:.3g} s period")

    count = max(math.ceil(POINTS_PER_PERIOD * duration / shortest), np.count_nonzero(span))
    grid = start + duration * np.arange(count) / count
    # Resample by a cubic spline, because linear interpolation between the
    # uneven steps of a transient reads a sine low and makes false products.
    samples = CubicSpline(time, values)(grid)

    # Remove the bias first, so the leakage of a large DC level through the
    # period tolerance does not land in the tone bin.
    samples = samples - samples.mean()
    return [2 * abs(np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - start))))
            for frequency in frequencies]


def dbm(amplitude, what):
    """Power in dBm of a peak voltage amplitude across the 50 ohm load."""
    if amplitude == 0:
        raise Fault(f"{what} is zero")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)
