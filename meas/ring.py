# ------------------------------------------------------------------------------
# ring.py   peak-to-peak ringing against the mean in a window
# ------------------------------------------------------------------------------

from meas.common import Fault, Parser, clip, mean, number, read_table, run

parser = Parser(prog="meas.ring", description="Peak-to-peak ringing against the mean")
parser.add_argument("file")
parser.add_argument("--column", action="append", required=True)
parser.add_argument("--from", dest="start", type=number, required=True)
parser.add_argument("--to", dest="stop", type=number, required=True)


def measure(args):
    time, columns = read_table(args.file, args.column)
    worst = []
    for name in args.column:
        points, samples = clip(time, columns[name], args.start, args.stop)
        level = mean(time, columns[name], args.start, args.stop)

        # zero to within the nine digits that wrdata writes
        if abs(level) <= 1e-8 * abs(samples).max():
            raise Fault(f"mean of {name} is zero")
        worst.append(100 * (samples.max() - samples.min()) / (2 * abs(level)))
    return {"ring_pct": max(worst)}


if __name__ == "__main__":
    run(parser, measure)
