"""Lane current steps, carry glitches and replica switching peaks of a background pass."""

import argparse
import sys

import numpy as np

from niktailcal.iip3 import RecordError, read_record

LANES = 4
COLUMNS = ("code", "busy", "rep_en", "burst") + tuple(f"lane{lane}" for lane in range(LANES))


def column(names, data, name, path):
    matches = [index for index, entry in enumerate(names) if entry.lower() == name]
    if len(matches) != 1:
        raise RecordError(f"{path} has no single column {name}")
    return data[:, matches[0]]


def read_pass(path):
    names, data = read_record(path)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return time, {name: column(names, data, name, path) for name in COLUMNS}


def rising(time, level, after=-np.inf, last=False):
    high = level > 0.5
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    edges = edges[time[edges] > after]
    if not edges.size:
        return None
    return time[edges[-1]] if last else time[edges[0]]


def falling(time, level, after=-np.inf):
    return rising(time, 1.0 - level, after)


def mean_over(time, values, start, stop):
    """Time-weighted mean of a piecewise linear record over [start, stop]."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (stop - start)


def code_changes(time, code, start, stop, dwell):
    """Times in (start, stop] where the code takes a new value and keeps it for at least dwell."""
    inside = (time >= start) & (time <= stop)
    times = time[inside]
    codes = code[inside]
    if times.size < 2:
        raise RecordError("the record holds no samples while the replica is on")
    edges = np.flatnonzero(np.diff(codes) != 0) + 1
    ends = np.append(times[edges], stop)
    changes = []
    held = codes[0]
    for first, until in zip(edges, ends[1:]):
        if codes[first] != held and until - times[first] >= dwell:
            changes.append(times[first])
            held = codes[first]
    return changes


def excursion(time, current, start, stop, levels):
    """Largest distance of the current beyond both levels within (start, stop), in % of their mean."""
    inside = (time > start) & (time < stop)
    if not np.any(inside):
        return 0.0
    samples = current[inside]
    beyond = max(np.max(samples) - max(levels), min(levels) - np.min(samples), 0.0)
    return 100.0 * beyond / (0.5 * sum(levels))


def analyse(time, record, period=50e-9, dwell=20e-9, guard=2e-9, settle=100e-9):
    """Largest step change, carry glitch and switching peak of any lane, in % of its settled current.

    The pass is the last stretch with rep_en high, since the replica is on during the power-up
    before it too. A step is a stretch of constant code after rep_en rises, settled over the clock period
    that ends guard before the next code. The last step ends where the second burst starts (or the
    record ends), so the replica is off by then. The switching peaks are measured from rep_en
    rising to guard ahead of the first step against the current before it, and from rep_en
    falling to the end against the last step's settled value. At a carry the code lines pass
    other codes for a fraction of a nanosecond, so the first step's glitch starts before its
    code holds. The pass may move the code a cycle before rep_en falls, so the off window starts
    settle after the last step. The switch's gate ramps over about 1 us, and what it couples
    into the lanes lasts as long as the ramp.

    The glitch of a step is how far the current leaves the band between the settled levels
    before and after it, from guard ahead of the code change until guard ahead of the next one.
    The last step is watched for settle only, because the replica's turn-off follows it.
    """
    lanes = [record[f"lane{lane}"] for lane in range(LANES)]

    on = rising(time, record["rep_en"], last=True)
    if on is None:
        raise RecordError("rep_en never rises")
    off = falling(time, record["rep_en"], on)
    if off is None:
        raise RecordError("rep_en does not fall after it rises")
    if on - guard - period < time[0]:
        raise RecordError("the record starts less than a clock period before rep_en rises")
    burst = rising(time, record["burst"], off)
    end = burst if burst is not None else time[-1]

    changes = code_changes(time, record["code"], on, end, dwell)
    if not changes:
        raise RecordError("the code never moves after rep_en rises")
    if changes[-1] > off:
        raise RecordError(f"the code moves at {changes[-1]:.4g} s, after rep_en falls at {off:.4g} s")
    bounds = [on] + changes + [end]
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if stop - start < period + guard:
            raise RecordError(f"the step at {start:.4g} s lasts {stop - start:.3g} s, less than a clock period")

    step_pct = 0.0
    glitch_pct = 0.0
    switch_pct = 0.0
    watched = [(start, stop) for start, stop in zip(changes[:-1], changes[1:])]
    watched.append((changes[-1], min(changes[-1] + settle, end)))
    turning_on = (time >= on) & (time < changes[0] - guard)
    turning_off = (time >= max(off, changes[-1] + settle)) & (time < end)
    if not np.any(turning_off):
        raise RecordError("the record ends before the replica has turned off")
    for current in lanes:
        settled = [mean_over(time, current, stop - guard - period, stop - guard) for stop in bounds[1:]]
        idle = mean_over(time, current, on - guard - period, on - guard)
        if min(settled + [idle]) <= 0.0:
            raise RecordError("a lane carries no current during the pass")
        for before, after in zip(settled[:-1], settled[1:]):
            step_pct = max(step_pct, 100.0 * abs(after - before) / before)
        for (start, stop), before, after in zip(watched, settled[:-1], settled[1:]):
            glitch_pct = max(glitch_pct, excursion(time, current, start - guard, stop - guard, (before, after)))

        switch_pct = max(
            switch_pct,
            100.0 * np.max(np.abs(current[turning_on] - idle)) / idle,
            100.0 * np.max(np.abs(current[turning_off] - settled[-1])) / settled[-1],
        )
    return {"steps": len(changes), "step_pct": step_pct, "glitch_pct": glitch_pct, "switch_pct": switch_pct}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lane current steps, carry glitches and switching peaks of a background pass")
    parser.add_argument("record")
    parser.add_argument("--period", type=float, default=50e-9, help="clock period, s, the settling average")
    parser.add_argument("--dwell", type=float, default=20e-9, help="shortest code that counts as a step, s")
    parser.add_argument("--settle", type=float, default=100e-9, help="settling of the last step, s")
    args = parser.parse_args(argv)
    try:
        time, record = read_pass(args.record)
        result = analyse(time, record, args.period, args.dwell, settle=args.settle)
    except RecordError as error:
        print(f"recal: {error}", file=sys.stderr)
        return 1
    print(f"pass_steps = {result['steps']}")
    print(f"step_pct = {result['step_pct']:.4f}")
    print(f"glitch_pct = {result['glitch_pct']:.4f}")
    print(f"switch_pct = {result['switch_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
