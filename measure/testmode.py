import argparse
import math

from measure.cmrr import file_gain
from measure.waves import add_dir_argument, failures, report, run_dir


def rise_db(gain_closed, gain_open):
    """Rise of a gain when the compensation is opened, in dB."""
    return 20 * math.log10(gain_open / gain_closed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.testmode")
    parser.add_argument("--f", type=float, required=True)
    parser.add_argument("--cycles", type=int)
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("testmode"):
        directory = run_dir(args.dir)
        closed = file_gain(directory / "closed.txt", "ocm", "vic", args.f, args.cycles)
        opened = file_gain(directory / "open.txt", "ocm", "vic", args.f, args.cycles)
        vocm = file_gain(directory / "closed.txt", "vocm", "vic", args.f, args.cycles)
        closed_atp2 = file_gain(directory / "closed_atp2.txt", "atp2", "vic", args.f, args.cycles)
        opened_atp2 = file_gain(directory / "open_atp2.txt", "atp2", "vic", args.f, args.cycles)
        report({
            "ocm_gain_closed_db": 20 * math.log10(closed),
            "ocm_gain_open_db": 20 * math.log10(opened),
            "ocm_gain_rise_out_db": rise_db(closed, opened),
            "atp2_gain_closed_db": 20 * math.log10(closed_atp2),
            "atp2_gain_open_db": 20 * math.log10(opened_atp2),
            "ocm_gain_rise_db": rise_db(closed_atp2, opened_atp2),
            "vocm_cm_gain_db": 20 * math.log10(vocm),
        })


if __name__ == "__main__":
    main()
