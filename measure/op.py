"""Saturation margins, servo gate levels and junction share from an ngspice operating point.

The deck prints its node levels as name = value lines and lists every MOS device with
"show m : vds vdsat vbs id ibs" after "set width=300". ngspice prints that list in blocks
of up to 13 devices, one row a parameter, with device names cut to 21 characters.
"""
import argparse
import math
import os
import sys

from measure.waves import (
    MeasureError, add_dir_argument, failures, prefixed, read_lines, read_printed, report, run_dir,
    thermal_voltage)

PARAMETERS = ("vds", "vdsat", "vbs", "id", "ibs")
MIN_CURRENT = 10e-12   # amperes; below it a device counts as off
MIN_WELL_BIAS = 1e-3   # volts of forward bias from source to well


# SHOW TABLE

def _number(token, where):
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{where}: not a number: {token!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: non-finite value {token!r}")
    return value


def read_show(lines):
    """Devices of every "show" block, as dicts of the cut name and the parameters."""
    devices = []
    index = 0
    while index < len(lines):
        fields = lines[index].split()
        if not fields or fields[0] != "device":
            index += 1
            continue
        names = fields[1:]
        where = f"line {index + 1}"
        model = lines[index + 1].split() if index + 1 < len(lines) else []
        if not model or model[0] != "model" or len(model) != len(names) + 1:
            raise MeasureError(f"{where}: device row without a matching model row")
        block = [{"name": name} for name in names]
        row = index + 2
        while row < len(lines) and lines[row].split():
            values = lines[row].split()
            if len(values) != len(names) + 1:
                raise MeasureError(
                    f"line {row + 1}: {len(values) - 1} values for {len(names)} devices")
            for device, token in zip(block, values[1:]):
                device[values[0]] = _number(token, f"line {row + 1}")
            row += 1
        for device in block:
            missing = [name for name in PARAMETERS if name not in device]
            if missing:
                raise MeasureError(f"{where}: device {device['name']} lacks {', '.join(missing)}")
        devices += block
        index = row
    if not devices:
        raise MeasureError("no device table (show m : vds vdsat vbs id ibs)")
    return devices


# FIGURES

def saturation_margin(devices, temp_c):
    """Least |VDS| - max(|VDSAT|, 4 kT/q) over the conducting devices, and that device."""
    floor = 4 * thermal_voltage(temp_c)
    worst = None
    for device in devices:
        if abs(device["id"]) < MIN_CURRENT:
            continue
        margin = abs(device["vds"]) - max(abs(device["vdsat"]), floor)
        if worst is None or margin < worst[0]:
            worst = (margin, device["name"])
    if worst is None:
        raise MeasureError(f"no device carries {MIN_CURRENT:g} A or more")
    return worst


def junction_share(devices):
    """Well-to-source current of the forward-biased devices over their drain current, in percent.

    ngspice gives vbs with the sign of an n-channel device, so a pfet whose source sits above its
    well shows a positive vbs. No nfet can, because the substrate is the lowest node.
    """
    junction = drain = 0.0
    for device in devices:
        if abs(device["id"]) < MIN_CURRENT or device["vbs"] < MIN_WELL_BIAS:
            continue
        junction += abs(device["ibs"])
        drain += abs(device["id"])
    if drain == 0:
        raise MeasureError("no bulk-driven pfet carries current")
    return 100 * junction / drain


def gate_margin(values, gates):
    """Least distance of the servo gate lines from VSS and VDD."""
    if "vdd" not in values:
        raise MeasureError("no vdd value printed")
    vdd = values["vdd"]
    margins = []
    for gate in gates:
        if gate not in values:
            raise MeasureError(f"no {gate} value printed")
        margins.append(min(values[gate], vdd - values[gate]))
    return min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.op")
    parser.add_argument("--file", default="run.log")
    parser.add_argument("--gates", default="vg1_v,vg2_v")
    parser.add_argument("--temp", type=float, help="degrees C (default: $SIGNOFF_TEMP)")
    parser.add_argument("--skip", action="append", default=[],
                        help="leave out the devices whose name starts with this, a bench's own test devices")
    add_dir_argument(parser)
    args = parser.parse_args(argv)

    with failures("op"):
        temp = args.temp
        if temp is None:
            if "SIGNOFF_TEMP" not in os.environ:
                raise MeasureError("SIGNOFF_TEMP is not set and no --temp was given")
            temp = float(os.environ["SIGNOFF_TEMP"])
        path = run_dir(args.dir) / args.file
        lines = read_lines(path)
        with prefixed(path):
            devices = [device for device in read_show(lines)
                       if not any(device["name"].startswith(prefix) for prefix in args.skip)]
            margin, weakest = saturation_margin(devices, temp)
            figures = {
                "sat_margin_mv": 1000 * margin,
                "junction_pct": junction_share(devices),
                "servo_gate_margin_v": gate_margin(read_printed(lines), args.gates.split(",")),
            }
        print(f"op: least saturation margin in {weakest}", file=sys.stderr)
        report(figures)


if __name__ == "__main__":
    main()
