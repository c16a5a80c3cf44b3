"""Two-tone IIP3 of the lane pairs from a transient record.

P_IIP3 = P_s + (P_out - P_IM,out) / 2, where P_s is the power of one tone in the
100 ohm differential shunt at the lane input. We take each IM3 sideband with its
neighbouring tone (2f1 - f2 with f1, 2f2 - f1 with f2) and report the worse one.
"""

import argparse
import math
import sys

import numpy as np

SHUNT_OHMS = 100.0


class RecordError(Exception):
    """The record cannot give an IIP3."""


def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one frequency over a coherent record (single-bin DFT)."""
    phase = 2.0 * math.pi * frequency * time
    return 2.0 * abs(np.mean(signal * np.exp(-1j * phase)))


def dbm(amplitude_volts, ohms=SHUNT_OHMS):
    watts = amplitude_volts**2 / (2.0 * ohms)
    if watts <= 0.0:
        raise RecordError("a tone has zero amplitude")
    return 10.0 * math.log10(watts / 1e-3)


def window(time, columns, start, length):
    """Cut a uniform record [start, start + length) out of the columns."""
    if time.size < 2:
        raise RecordError("the record has fewer than two samples")
    step = float(np.median(np.diff(time)))
    count = int(round(length / step))
    if count < 16:
        raise RecordError("the window holds fewer than 16 samples")
    last = start + step * (count - 1)
    if time[0] > start + 0.01 * step or time[-1] < last - 0.01 * step:
        raise RecordError(
            f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, "
            f"short of the window {start:.4g} to {start + length:.4g} s"
        )
    uniform = start + step * np.arange(count)
    return uniform, [np.interp(uniform, time, column) for column in columns]


def iip3_dbm(time, vin, vout, f1, f2, level_dbm=None):
    """IIP3 in dBm of one lane from its differential input and output.

    With level_dbm given, each tone must arrive within 0.5 dB of that level, because the
    intercept of a pair that fully steers depends on the test level.
    """
    low_im = 2 * f1 - f2
    high_im = 2 * f2 - f1
    results = []
    for tone, sideband in ((f1, low_im), (f2, high_im)):
        source_dbm = dbm(tone_amplitude(time, vin, tone))
        if level_dbm is not None and abs(source_dbm - level_dbm) > 0.5:
            raise RecordError(
                f"the tone at {tone:.4g} Hz arrives at {source_dbm:.2f} dBm, not {level_dbm:.2f} dBm"
            )
        fundamental = tone_amplitude(time, vout, tone)
        intermod = tone_amplitude(time, vout, sideband)
        if fundamental <= 0.0 or intermod <= 0.0:
            raise RecordError("a tone or sideband has zero amplitude at the output")
        gap_db = 20.0 * math.log10(fundamental / intermod)
        results.append(source_dbm + gap_db / 2.0)
    return min(results)


def read_record(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise RecordError(f"{path} is empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path} line {number}: {error}") from error
    if len(rows) < 2:
        raise RecordError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    return names, data


def lane_iip3(path, f1, f2, start, length, lanes, level_dbm=None):
    """IIP3 of each lane over [start, start + length); start None puts the window at the record's end."""
    names, data = read_record(path)
    time = data[:, 0]
    if start is None:
        start = time[-1] - length
    results = []
    for lane in range(lanes):
        columns = []
        for kind in ("vin", "vout"):
            name = f"{kind}{lane}"
            matches = [index for index, column in enumerate(names) if column.lower() == name]
            if len(matches) != 1:
                raise RecordError(f"{path} has no single column {name}")
            columns.append(data[:, matches[0]])
        uniform, (vin, vout) = window(time, columns, start, length)
        results.append(iip3_dbm(uniform, vin, vout, f1, f2, level_dbm))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lane IIP3 from a two-tone record")
    parser.add_argument("record")
    parser.add_argument("--f1", type=float, default=10e6)
    parser.add_argument("--f2", type=float, default=11e6)
    placement = parser.add_mutually_exclusive_group(required=True)
    placement.add_argument("--start", type=float, help="record start, s")
    placement.add_argument("--at-end", action="store_true", help="window ends with the record")
    parser.add_argument("--length", type=float, default=1e-6, help="record length, s")
    parser.add_argument("--lanes", type=int, default=4)
    parser.add_argument("--level-dbm", type=float, help="tone level the bench applies, dBm")
    parser.add_argument("--name", default="iip3_dbm", help="name of the printed figure")
    args = parser.parse_args(argv)
    if not args.name.isidentifier():
        parser.error(f"--name {args.name!r} is not a figure name")
    try:
        results = lane_iip3(
            args.record, args.f1, args.f2, None if args.at_end else args.start, args.length, args.lanes, args.level_dbm
        )
    except RecordError as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    for value in results:
        print(f"{args.name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
