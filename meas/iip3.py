# ------------------------------------------------------------------------------
# iip3.py   input IP3 from a two-tone transient
# ------------------------------------------------------------------------------

from meas.common import Fault, Parser, amplitudes, dbm, number, read_table, run

PIN_TOLERANCE_DB = 0.1

parser = Parser(prog="meas.iip3", description="Input IP3 from a two-tone transient")
parser.add_argument("file")
parser.add_argument("--source", required=True)
parser.add_argument("--output", required=True)
parser.add_argument("--f1", type=number, required=True)
parser.add_argument("--f2", type=number, required=True)
parser.add_argument("--pin-dbm", type=number, required=True)
parser.add_argument("--from", dest="start", type=number, required=True)
parser.add_argument("--to", dest="stop", type=number, required=True)


def measure(args):
    if args.f1 == args.f2:
        raise Fault("--f1 and --f2 are equal")
    time, columns = read_table(args.file, [args.source, args.output])
    tones = [args.f1, args.f2, 2 * args.f1 - args.f2, 2 * args.f2 - args.f1]
    source = amplitudes(time, columns[args.source], tones[:2], args.start, args.stop)
    output = amplitudes(time, columns[args.output], tones, args.start, args.stop)

    output_dbm = [dbm(value, f"{args.output} at {tone:g} Hz")
                  for value, tone in zip(output, tones)]
    available_dbm = [dbm(value / 2, f"{args.source} at {tone:g} Hz")
                     for value, tone in zip(source, tones)]

    # The formula uses the bench's input power, which must be the one the
    # source column really delivers.
    for power, tone in zip(available_dbm, tones):
        if abs(power - args.pin_dbm) > PIN_TOLERANCE_DB:
            raise Fault(f"{args.source} offers {power:.2f} dBm at {tone:g} Hz, "
                        f"not --pin-dbm {args.pin_dbm:g}")

    fundamental = (output_dbm[0] + output_dbm[1]) / 2
    third_order = (output_dbm[2] + output_dbm[3]) / 2
    gain = (output_dbm[0] - available_dbm[0] + output_dbm[1] - available_dbm[1]) / 2
    return {"iip3_dbm": args.pin_dbm + (fundamental - third_order) / 2, "gain_db": gain}


if __name__ == "__main__":
    run(parser, measure)
