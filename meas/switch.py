# ------------------------------------------------------------------------------
# switch.py   current settling after each edge of a mode pin
# ------------------------------------------------------------------------------

from meas.common import Fault, Parser, mean, number, read_table, run
from meas.wake import FINAL_WINDOW, crossings, settled

GUARD = 1e-9

parser = Parser(prog="meas.switch", description="Current settling after each edge of a mode pin")
parser.add_argument("file")
parser.add_argument("--current", required=True)
parser.add_argument("--control", required=True)
parser.add_argument("--vdd", type=number, required=True)


def measure(args):
    time, columns = read_table(args.file, [args.current, args.control])
    current = columns[args.current]

    edges = crossings(time, columns[args.control], args.vdd / 2)
    directions = {rising for _, rising in edges}
    if directions != {True, False}:
        raise Fault(f"{args.control} does not both rise and fall across {args.vdd / 2:g} V")

    # Each edge settles towards the mean of the 10 ns before the next edge,
    # or before the end of the record after the last one. The next edge's own
    # gate charge reaches the current before the control crosses VDD/2, so the
    # level ends GUARD ahead of that crossing.
    times  = {True: [], False: []}
    finals = {True: [], False: []}
    ends = [at - GUARD for at, _ in edges[1:]] + [time[-1]]
    for (edge, rising), end in zip(edges, ends):
        start = end - FINAL_WINDOW
        if start <= edge:
            raise Fault(f"{args.control} holds a level for less than the 10 ns final window")
        final = mean(time, current, start, end)
        if final == 0:
            raise Fault(f"final {args.current} is zero")
        name = "rises" if rising else "falls"
        done = settled(time, current, final, edge, end,
                       (f"{args.control} {name}", f"the next edge of {args.control}"))
        if done >= start:
            raise Fault("current leaves final +-1% inside the final 10 ns window")
        times[rising].append(done - edge)
        finals[rising].append(final)

    rise = max(times[True])
    fall = max(times[False])
    return {"rise_ns":     1e9 * rise,
            "fall_ns":     1e9 * fall,
            "switch_ns":   1e9 * max(rise, fall),
            "level_ratio": (sum(finals[True]) / len(finals[True]))
                           / (sum(finals[False]) / len(finals[False]))}


if __name__ == "__main__":
    run(parser, measure)
