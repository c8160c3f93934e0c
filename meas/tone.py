# ------------------------------------------------------------------------------
# tone.py   transducer gain and output power of one tone
# ------------------------------------------------------------------------------

from meas.common import Parser, amplitudes, dbm, number, read_table, run

parser = Parser(prog="meas.tone", description="Transducer gain and output power of one tone")
parser.add_argument("file")
parser.add_argument("--source", required=True)
parser.add_argument("--output", required=True)
parser.add_argument("--freq", type=number, required=True)
parser.add_argument("--from", dest="start", type=number, required=True)
parser.add_argument("--to", dest="stop", type=number, required=True)


def measure(args):
    time, columns = read_table(args.file, [args.source, args.output])
    tone = [args.freq]
    (source,) = amplitudes(time, columns[args.source], tone, args.start, args.stop)
    (output,) = amplitudes(time, columns[args.output], tone, args.start, args.stop)

    # The source column is the EMF, so half of it drives a matched load.
    output_dbm = dbm(output, f"{args.output} at {args.freq:g} Hz")
    available_dbm = dbm(source / 2, f"{args.source} at {args.freq:g} Hz")
    return {"gain_db": output_dbm - available_dbm, "output_dbm": output_dbm}


if __name__ == "__main__":
    run(parser, measure)
