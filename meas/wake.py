# ------------------------------------------------------------------------------
# wake.py   wake time after EN and cascode VCE peak
# ------------------------------------------------------------------------------

import math

import numpy as np

from meas.common import Fault, Parser, mean, number, read_table, run

FINAL_WINDOW = 10e-9
BAND         = 0.01

parser = Parser(prog="meas.wake", description="Wake time after EN and cascode VCE peak")
parser.add_argument("file")
parser.add_argument("--current", required=True)
parser.add_argument("--enable", required=True)
parser.add_argument("--vdd", type=number, required=True)
parser.add_argument("--vce", action="append", default=[])
parser.add_argument("--gate", action="append", default=[])
parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("VCE", "GATE"))
parser.add_argument("--off", action="store_true")


def crossings(time, values, level):
    """Interpolated times at which values cross level, each with its direction."""
    high = values > level
    edges = []
    for k in np.flatnonzero(high[1:] != high[:-1]):
        fraction = (level - values[k]) / (values[k + 1] - values[k])
        edges.append((time[k] + fraction * (time[k + 1] - time[k]), bool(high[k + 1])))
    return edges


def settled(time, current, final, rise, fall, edges=("EN rises", "the EN falling edge")):
    """Last time between the edges at which the current leaves final +-1%."""
    after = np.flatnonzero((time > rise) & (time < fall))
    outside = np.flatnonzero(abs(current[after] - final) > BAND * abs(final))
    if not outside.size:
        raise Fault(f"current never leaves final +-1% after {edges[0]}")
    if outside[-1] == after.size - 1:
        raise Fault(f"current is still outside final +-1% at {edges[1]}")

    k = after[outside[-1]]
    edge = final + math.copysign(BAND * abs(final), current[k] - final)
    fraction = (edge - current[k]) / (current[k + 1] - current[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def released(time, current, final, fall):
    """Last time after EN falls at which the current is above 1% of final."""
    after = np.flatnonzero(time >= fall)
    if after.size < 2:
        raise Fault("record ends at the EN falling edge")
    after = np.concatenate(([after[0] - 1], after))
    above = np.flatnonzero(abs(current[after]) > BAND * abs(final))
    if not above.size:
        raise Fault("current is below 1% of final before EN falls")
    if above[-1] == after.size - 1:
        raise Fault("current is still above 1% of final at the end of the record")

    k = after[above[-1]]
    edge = math.copysign(BAND * abs(final), current[k])
    fraction = (edge - current[k]) / (current[k + 1] - current[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def measure(args):
    if bool(args.vce) != bool(args.gate):
        raise Fault("--vce and --gate must be given together")
    paired = [name for pair in args.pair for name in pair]
    time, columns = read_table(args.file, [args.current, args.enable, *args.vce, *args.gate, *paired])

    # EN edges
    edges = crossings(time, columns[args.enable], args.vdd / 2)
    if [rising for _, rising in edges] != [True, False]:
        raise Fault(f"{args.enable} does not rise once and then fall once "
                    f"across {args.vdd / 2:g} V")
    (rise, _), (fall, _) = edges
    start = fall - FINAL_WINDOW
    if start <= rise:
        raise Fault("EN pulse is shorter than the 10 ns final window")

    # Wake time
    current = columns[args.current]
    final = mean(time, current, start, fall)
    if final == 0:
        raise Fault(f"final {args.current} is zero")
    end = settled(time, current, final, rise, fall)
    if end >= start:
        raise Fault("current leaves final +-1% inside the final 10 ns window")
    figures = {"wake_ns": 1e9 * (end - rise)}
    if args.off:
        figures["off_ns"] = 1e9 * (released(time, current, final, fall) - fall)

    def conducting(name):
        level = mean(time, columns[name], start, fall)
        if level == 0:
            raise Fault(f"final {name} is zero")
        return abs(columns[name]) > BAND * abs(level)

    # VCE of the cascode while any of its gates conducts, and of each paired
    # device while its own gate conducts
    peaks = []
    if args.vce:
        either = np.zeros(time.size, dtype=bool)
        for name in args.gate:
            either |= conducting(name)
        peaks += [columns[name][either].max() for name in args.vce]
    for vce, gate in args.pair:
        peaks.append(columns[vce][conducting(gate)].max())
    if peaks:
        figures["vce_peak"] = float(max(peaks))
    return figures


if __name__ == "__main__":
    run(parser, measure)
