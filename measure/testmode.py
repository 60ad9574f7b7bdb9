import argparse
import math

from measure.cmrr import file_gain
from measure.waves import (
    MeasureError, add_dir_argument, column, failures, prefixed, read_wrdata, report, run_dir,
    sine_fit)

# A follower input that moves less than this at f gives no gain, because the run then shows
# nothing but the simulator's tolerances (vntol is 1 uV by default).
MIN_FOLLOWER_INPUT = 50e-6  # volts


def rise_db(gain_closed, gain_open):
    """Rise of a gain when the compensation is opened, in dB."""
    return 20 * math.log10(gain_open / gain_closed)


# FOLLOWER GAINS

def in_phase_gain(t, output, drive, f, cycles=None):
    """Real part of the complex gain from drive to output at f, negative for an inverting stage."""
    drive_amplitude, drive_phase, _ = sine_fit(t, drive, f, cycles)
    if drive_amplitude < MIN_FOLLOWER_INPUT:
        raise MeasureError(f"input moves {1e6 * drive_amplitude:.3g} uV at {f:g} Hz, "
                           f"less than {1e6 * MIN_FOLLOWER_INPUT:g} uV")
    output_amplitude, output_phase, _ = sine_fit(t, output, f, cycles)
    return output_amplitude / drive_amplitude * math.cos(output_phase - drive_phase)


def file_in_phase_gain(path, output, drive, f, cycles=None):
    columns = read_wrdata(path)
    with prefixed(path):
        time = column(columns, "time")
        return in_phase_gain(time, column(columns, output), column(columns, drive), f, cycles)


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
        observe_closed = directory / "observe_closed.txt"
        observe_open = directory / "observe_open.txt"
        closed_atp2 = file_gain(observe_closed, "atp2", "vic", args.f, args.cycles)
        opened_atp2 = file_gain(observe_open, "atp2", "vic", args.f, args.cycles)

        # VC carries the tone with TM_OPEN low, the output CM with TM_OPEN high
        atp1 = file_in_phase_gain(observe_closed, "atp1", "vc", args.f, args.cycles)
        atp2 = file_in_phase_gain(observe_open, "atp2", "ocm", args.f, args.cycles)
        report({
            "ocm_gain_closed_db": 20 * math.log10(closed),
            "ocm_gain_open_db": 20 * math.log10(opened),
            "ocm_gain_rise_out_db": rise_db(closed, opened),
            "atp2_gain_closed_db": 20 * math.log10(closed_atp2),
            "atp2_gain_open_db": 20 * math.log10(opened_atp2),
            "ocm_gain_rise_db": rise_db(closed_atp2, opened_atp2),
            "vocm_cm_gain_db": 20 * math.log10(vocm),
            "atp1_gain": atp1,
            "atp2_gain": atp2,
            "obs_follower_gain": min(atp1, atp2),
        })


if __name__ == "__main__":
    main()
