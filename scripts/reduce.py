#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

LOAD_LOW = 0.8e-6
LOAD_HIGH = 8e-6
LOAD_MIDPOINT = (LOAD_LOW + LOAD_HIGH) / 2
BASELINE_SPAN = 10e-6
SWEEP_TOLERANCE = 1e-3
WINDOW_LOW = 1.056
WINDOW_HIGH = 1.344


class ReduceError(Exception):
    pass


# reading wrdata files

def read_table(path, scale, names):
    if not path.is_file():
        raise ReduceError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].split():
        raise ReduceError(f"{path}: no header line")
    header = lines[0].split()
    if header[0] != scale:
        raise ReduceError(f"{path}: first column is {header[0]}, expected {scale}")
    rows = [parse_row(path, number, line, len(header))
            for number, line in enumerate(lines[1:], start=2) if line.strip()]
    if not rows:
        raise ReduceError(f"{path}: no data rows")
    data = np.array(rows)
    return {name: column(path, header, data, name) for name in [scale, *names]}


def parse_row(path, number, line, width):
    fields = line.split()
    if len(fields) != width:
        raise ReduceError(f"{path}:{number}: {len(fields)} fields, header has {width}")
    try:
        return [float(field) for field in fields]
    except ValueError:
        raise ReduceError(f"{path}:{number}: not a row of numbers") from None


def column(path, header, data, name):
    count = header.count(name)
    if count != 1:
        reason = "missing" if count == 0 else "ambiguous"
        raise ReduceError(f"{path}: column {name} {reason}")
    values = data[:, header.index(name)]
    if not np.all(np.isfinite(values)):
        raise ReduceError(f"{path}: column {name} holds NaN or infinite values")
    return values


def read_value(path, name):
    if not path.is_file():
        raise ReduceError(f"{path}: file not found")
    pattern = re.compile(rf"^\s*{name}\s*=\s*(\S+)\s*$")
    matches = [pattern.match(line) for line in path.read_text().splitlines()]
    found = [match.group(1) for match in matches if match]
    if len(found) != 1:
        raise ReduceError(f"{path}: expected one line '{name} = number', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReduceError(f"{path}: {name} is not a number") from None
    if not math.isfinite(value):
        raise ReduceError(f"{path}: {name} is not finite")
    return value


# trace helpers

def check_time(time, path, least=2):
    if len(time) < least:
        raise ReduceError(f"{path}: {len(time)} samples, need at least {least}")
    if np.any(np.diff(time) < 0):
        raise ReduceError(f"{path}: time is not increasing")


def clip(time, values, start, stop):
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    clipped_time = np.concatenate([[start], time[inside], [stop]])
    clipped_values = np.concatenate([edges[:1], values[inside], edges[1:]])
    return clipped_time, clipped_values


def crossing(time, values, index, level):
    span = values[index + 1] - values[index]
    if span == 0:
        return time[index]
    fraction = (level - values[index]) / span
    return time[index] + fraction * (time[index + 1] - time[index])


def interval_mean(time, values, start, stop):
    clipped_time, clipped_values = clip(time, values, start, stop)
    return np.trapezoid(clipped_values, clipped_time) / (stop - start)


# settle

def settle(directory, options):
    if not 0 < options.band < 1:
        raise ReduceError(f"band {options.band} is not between 0 and 1")
    path = directory / "startup.txt"
    trace = read_table(path, "time", ["vout"])
    time, vout = trace["time"], trace["vout"]
    check_time(time, path)
    final = read_value(directory / "final.txt", "vfinal")
    if final <= 0:
        raise ReduceError(f"vfinal = {final} is not positive, the band is undefined")
    if not time[0] <= options.t0 < time[-1]:
        raise ReduceError(f"{path}: trace does not cover t0 = {options.t0} s")

    time, vout = clip(time, vout, options.t0, time[-1])
    upper = final * (1 + options.band)
    lower = final * (1 - options.band)
    outside = (vout > upper) | (vout < lower)
    if outside[-1]:
        raise ReduceError(f"{path}: last sample {vout[-1]:.6g} V is outside the band, not settled")
    if not outside.any():
        return [("t_settle_ms", 0.0)]

    last = np.flatnonzero(outside)[-1]
    edge = upper if vout[last] > upper else lower
    leave = crossing(time, vout, last, edge)
    return [("t_settle_ms", (leave - options.t0) * 1e3)]


# psrr

def psrr(directory, options):
    band, least, worst = rejection(directory / "psrr.txt")
    band_10k, least_10k, _ = rejection(directory / "psrr_10k.txt")
    delta = max(abs(band_10k - band), abs(least_10k - least))
    return [
        ("psrr_band_db", band),
        ("psrr_min_db", least),
        ("psrr_fmin_hz", worst),
        ("psrr_band_10k_db", band_10k),
        ("psrr_min_10k_db", least_10k),
        ("source_delta_db", delta),
    ]


def rejection(path):
    sweep = read_table(path, "frequency", ["psrr_db"])
    frequency, values = sweep["frequency"], sweep["psrr_db"]
    check_sweep(path, frequency)

    logarithm = np.log10(frequency)
    _, band = clip(logarithm, values, 1.0, 2.0)
    worst = int(np.argmin(values))
    return band.min(), values[worst], frequency[worst]


def check_sweep(path, frequency):
    if len(frequency) < 2:
        raise ReduceError(f"{path}: {len(frequency)} points, need at least 2")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ReduceError(f"{path}: frequency is not positive and increasing")
    if frequency[0] > 1.0 * (1 + SWEEP_TOLERANCE):
        raise ReduceError(f"{path}: sweep starts at {frequency[0]:.6g} Hz, above 1 Hz")
    if frequency[-1] < 1e7 * (1 - SWEEP_TOLERANCE):
        raise ReduceError(f"{path}: sweep ends at {frequency[-1]:.6g} Hz, below 10 MHz")
    widest = np.diff(np.log10(frequency)).max()
    if widest > (1 + SWEEP_TOLERANCE) / 20:
        raise ReduceError(f"{path}: {1 / widest:.3g} points per decade somewhere, need 20")


# life

def life(directory, options):
    path = directory / "life.txt"
    trace = read_table(path, "time", ["vout", "iload"])
    time, vout, load = trace["time"], trace["vout"], trace["iload"]
    check_time(time, path, least=1)
    start, stop = options.start, time[-1]
    if stop < start:
        raise ReduceError(f"{path}: window from {start} s holds no samples")
    if time[0] > start:
        raise ReduceError(f"{path}: trace starts at {time[0]:.6g} s, after the window")

    window_time, window_vout = clip(time, vout, start, stop)
    _, window_load = clip(time, load, start, stop)
    if window_load.max() < 0.95 * LOAD_HIGH:
        raise ReduceError(f"{path}: load peaks at {window_load.max():.3g} A, never reaches 8 uA")
    steps = find_steps(window_time, window_load)
    if not steps:
        raise ReduceError(f"{path}: no load step inside the window")

    figures = [("vout_min_v", window_vout.min()), ("vout_max_v", window_vout.max())]
    return figures + step_figures(time, vout, steps, stop)


def find_steps(time, load):
    high = load >= LOAD_MIDPOINT
    steps = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        moment = crossing(time, load, index, LOAD_MIDPOINT)
        steps.append((moment, bool(high[index + 1])))
    return steps


def step_figures(time, vout, steps, stop):
    droops, overshoots = [], []
    ends = [moment for moment, _ in steps[1:]] + [stop]
    for (moment, rising), end in zip(steps, ends):
        if moment - BASELINE_SPAN < time[0]:
            raise ReduceError(f"no 10 us of trace before the step at {moment:.6g} s")
        baseline = interval_mean(time, vout, moment - BASELINE_SPAN, moment)
        _, after = clip(time, vout, moment, end)
        if rising:
            droops.append((baseline - after.min()) * 1e3)
        else:
            overshoots.append((after.max() - baseline) * 1e3)
    return numbered("droop_mv", droops) + numbered("overshoot_mv", overshoots)


def numbered(name, values):
    if not values:
        return []
    figures = [(f"{name}_{index}", value) for index, value in enumerate(values, start=1)]
    return figures + [(name, max(values))]


# returns

def returns(directory, options):
    path = directory / "returns.txt"
    trace = read_table(path, "time", ["vout", "vin"])
    time, vout, vin = trace["time"], trace["vout"], trace["vin"]
    check_time(time, path)
    dips, backs = read_events(directory / "events.txt", time)

    lowest = []
    for kind, start, stop in dips:
        _, dip_vin = clip(time, vin, start, stop)
        _, dip_vout = clip(time, vout, start, stop)
        if kind == "gap" and (dip_vin - dip_vout).min() >= 0:
            raise ReduceError(f"{path}: the pin never fell below vout in the gap from {start:.6g} s")
        lowest.append(dip_vin.min())

    first = min(stop for _, _, stop in dips)
    _, after = clip(time, vout, first, time[-1])
    figures = [("vin_min_v", min(lowest)), ("vout_peak_v", after.max())]
    if backs:
        figures.append(("t_back_us", max(back_time(time, vout, start, stop) for start, stop in backs) * 1e6))
    return figures + [("vout_final_v", vout[-1])]


def read_events(path, time):
    if not path.is_file():
        raise ReduceError(f"{path}: file not found")
    dips, backs = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] not in ("gap", "sag", "back") or len(fields) != 3:
            raise ReduceError(f"{path}:{number}: expected 'gap|sag|back start stop'")
        try:
            start, stop = float(fields[1]), float(fields[2])
        except ValueError:
            raise ReduceError(f"{path}:{number}: not a pair of times") from None
        if not (time[0] <= start < stop <= time[-1]):
            raise ReduceError(f"{path}:{number}: {start:.6g} to {stop:.6g} s is not inside the trace")
        if fields[0] == "back":
            backs.append((start, stop))
        else:
            dips.append((fields[0], start, stop))
    if not dips:
        raise ReduceError(f"{path}: no gap or sag")
    return dips, backs


def back_time(time, vout, start, stop):
    window_time, window_vout = clip(time, vout, start, stop)
    outside = (window_vout < WINDOW_LOW) | (window_vout > WINDOW_HIGH)
    if outside[-1]:
        raise ReduceError(f"the rail is outside its window at {stop:.6g} s, not back after the return at {start:.6g} s")
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    edge = WINDOW_HIGH if window_vout[last] > WINDOW_HIGH else WINDOW_LOW
    return crossing(window_time, window_vout, last, edge) - start


# command line

def arguments():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, help="run folder, overrides SIGNOFF_DIR")
    parser = argparse.ArgumentParser(description="reduce bench traces to figures")
    modes = parser.add_subparsers(dest="mode", required=True)

    mode = modes.add_parser("settle", parents=[common])
    mode.add_argument("--t0", type=float, default=0.0, help="start of the input ramp (s)")
    mode.add_argument("--band", type=float, default=0.02, help="relative settling band")
    mode.set_defaults(reduce=settle)

    mode = modes.add_parser("psrr", parents=[common])
    mode.set_defaults(reduce=psrr)

    mode = modes.add_parser("life", parents=[common])
    mode.add_argument("--from", dest="start", type=float, default=2e-3,
                      help="start of the window (s)")
    mode.set_defaults(reduce=life)

    mode = modes.add_parser("returns", parents=[common])
    mode.set_defaults(reduce=returns)
    return parser.parse_args()


def run_folder(options):
    if options.dir is not None:
        return options.dir
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    raise ReduceError("no run folder, set SIGNOFF_DIR or give --dir")


def main():
    options = arguments()
    try:
        figures = options.reduce(run_folder(options), options)
        for name, value in figures:
            if not math.isfinite(value):
                raise ReduceError(f"{name} is not finite")
    except ReduceError as error:
        print(f"reduce.py {options.mode}: {error}", file=sys.stderr)
        return 2
    # a bug must not leave signoff with a traceback and status 1
    except Exception as error:
        print(f"reduce.py {options.mode}: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
