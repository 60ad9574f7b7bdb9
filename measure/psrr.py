import argparse
import math

from measure.cmrr import file_gain
from measure.waves import add_dir_argument, failures, report, run_dir


def gains(dm_path, supply_path, f, cycles=None):
    """Differential gain and the supply ripple's gains to the differential and common-mode outputs."""
    return {
        "adm": file_gain(dm_path, "vod", "vid", f, cycles),
        "supply_dm": file_gain(supply_path, "vod", "vsupply", f, cycles),
        "supply_cm": file_gain(supply_path, "ocm", "vsupply", f, cycles),
    }


def figures(gain):
    return {
        "adm_db": 20 * math.log10(gain["adm"]),
        "supply_dm_db": 20 * math.log10(gain["supply_dm"]),
        "supply_cm_db": 20 * math.log10(gain["supply_cm"]),
        "psrr_db": 20 * math.log10(gain["adm"] / gain["supply_dm"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.psrr")
    parser.add_argument("--f", type=float, required=True)
    parser.add_argument("--cycles", type=int)
    parser.add_argument("--dm-file", default="dm.txt")
    parser.add_argument("--supply-file", default="supply.txt")
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("psrr"):
        directory = run_dir(args.dir)
        gain = gains(directory / args.dm_file, directory / args.supply_file, args.f, args.cycles)
        report(figures(gain))


if __name__ == "__main__":
    main()
