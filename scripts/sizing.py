#!/usr/bin/env python3
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

DEVICE = "sg13_hv_nmos"
KELVIN = 273.15
T_REFERENCE = 300.15

VOUT = 1.20
VOUT_TOLERANCE = 0.01
GAIN = 3 / 2
RATIO_MAX = 30
AREA_MIN_UM2 = 1.0
# mismatch coefficient of the gate voltage, mV um
AVT_MV_UM = 7.0

NAMES = ("a", "b", "c", "d", "e")
SIGNS = (1, -1, 1, -1, 1)
PAIRS = ("a/b", "c/d")


class SizingError(Exception):
    pass


# reading the fit

def number(record, key, where, positive=False):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} missing or not a finite number")
    if positive and value <= 0:
        raise SizingError(f"{where}: {key} is not positive")
    return float(value)


class Fit:
    """V0 and b of one length on a grid of IC and source-bulk voltage."""

    def __init__(self, ic, vsb, v0, slope, ispec, exponent, temperatures):
        self.ic = np.array(ic)
        self.vsb = np.array(vsb)
        self.v0 = np.array(v0)
        self.slope = np.array(slope)
        self.ispec = ispec
        self.exponent = exponent
        self.temperatures = temperatures
        self.columns = {}

    def column(self, ic):
        """V0 and b against VSB at one IC, linear in log IC."""
        if not self.ic[0] * (1 - 1e-9) <= ic <= self.ic[-1] * (1 + 1e-9):
            raise SizingError(f"IC {ic:.4g} is outside the fit's {self.ic[0]:g} to {self.ic[-1]:g}")
        if ic not in self.columns:
            log_ic = np.log(self.ic)
            self.columns[ic] = (np.array([np.interp(math.log(ic), log_ic, row) for row in self.v0]),
                                np.array([np.interp(math.log(ic), log_ic, row) for row in self.slope]))
        return self.columns[ic]

    def at(self, ic, vsb):
        """V0 and b, linear in log IC and then in VSB, never beyond the grid."""
        v0, slope = self.column(ic)
        if not -1e-9 <= vsb <= self.vsb[-1] + 1e-9:
            raise SizingError(f"source-bulk voltage {vsb:.4g} V is outside the fit's "
                              f"0 to {self.vsb[-1]:g} V")
        return float(np.interp(vsb, self.vsb, v0)), float(np.interp(vsb, self.vsb, slope))

    def vgs(self, ic, vsb, kelvin):
        v0, slope = self.at(ic, vsb)
        return v0 - slope * kelvin


def read_fit(path, length):
    if not path.is_file():
        raise SizingError(f"{path.name}: file not found")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"{path.name}: not JSON ({error})") from None
    if not isinstance(table, dict):
        raise SizingError(f"{path.name}: not a table")
    if table.get("device") != DEVICE:
        raise SizingError(f"{path.name}: device is {table.get('device')!r}, not {DEVICE}")

    temperatures = table.get("temperatures_c")
    if not isinstance(temperatures, list) or len(temperatures) < 2:
        raise SizingError(f"{path.name}: temperatures_c missing or shorter than 2")
    temperatures = [number({"t": value}, "t", f"{path.name}: temperatures_c") for value in temperatures]

    lengths = table.get("lengths")
    if not isinstance(lengths, list) or not lengths:
        raise SizingError(f"{path.name}: no lengths")
    found = [entry for index, entry in enumerate(lengths, start=1)
             if number(entry, "l_um", f"{path.name}: length {index}", positive=True) == length]
    if len(found) != 1:
        known = ", ".join(f"{entry['l_um']:g}" for entry in lengths)
        raise SizingError(f"{path.name}: {len(found)} entries for L = {length:g} um (has {known})")
    ispec = number(found[0], "ispec_na_per_square", f"{path.name}: L = {length:g} um", positive=True)
    exponent = number(found[0], "ispec_exponent", f"{path.name}: L = {length:g} um")

    fits = table.get("fits")
    if not isinstance(fits, list) or not fits:
        raise SizingError(f"{path.name}: no fits")
    points = {}
    for index, entry in enumerate(fits, start=1):
        where = f"{path.name}: fit {index}"
        if number(entry, "l_um", where, positive=True) != length:
            continue
        key = (number(entry, "ic", where, positive=True), number(entry, "vsb_v", where))
        if key in points:
            raise SizingError(f"{where}: IC {key[0]:g} at {key[1]:g} V given twice")
        points[key] = (number(entry, "v0_v", where), number(entry, "b_v_per_k", where))

    ics = sorted({ic for ic, _ in points})
    vsbs = sorted({vsb for _, vsb in points})
    if len(ics) < 2 or not vsbs or vsbs[0] != 0:
        raise SizingError(f"{path.name}: L = {length:g} um needs 2 IC values or more, and VSB = 0")
    if len(points) != len(ics) * len(vsbs):
        raise SizingError(f"{path.name}: L = {length:g} um does not hold every IC at every VSB")
    v0 = [[points[(ic, vsb)][0] for ic in ics] for vsb in vsbs]
    slope = [[points[(ic, vsb)][1] for ic in ics] for vsb in vsbs]
    return Fit(ics, vsbs, v0, slope, ispec, exponent, temperatures)


# the stack

def stack_ic(added, ratios):
    """IC of a, b, c, d and e from the added devices' IC and the pairs' K."""
    return [added[0], added[0] / ratios[0], added[1], added[1] / ratios[1], added[2]]


def own_bulk(fit, ics):
    """vref and its drift (V/K) with every bulk at its own source."""
    terms = [fit.at(ic, 0.0) for ic in ics]
    vref = sum(sign * v0 for sign, (v0, _) in zip(SIGNS, terms))
    drift = -sum(sign * slope for sign, (_, slope) in zip(SIGNS, terms))
    return vref, drift


def settle(function):
    value = 0.0
    for _ in range(200):
        new = function(value)
        if abs(new - value) < 1e-12:
            return new
        value = new
    raise SizingError("the source voltages of the stack do not settle")


def substrate_at(fit, ics, kelvin):
    """vref and the source-bulk voltages of a to e, every bulk on gnd."""
    def vgs(index, vsb):
        return fit.vgs(ics[index], vsb, kelvin)

    first = settle(lambda source: vgs(0, 0.0) - vgs(1, source))
    second = settle(lambda source: first + vgs(2, first) - vgs(3, source))
    return second + vgs(4, second), [0.0, first, first, second, second]


def substrate(fit, ics):
    """vref at 27 C, its drift (V/K) and the source-bulk voltages at 27 C on a common substrate."""
    kelvin = np.array(fit.temperatures) + KELVIN
    values = [substrate_at(fit, ics, temperature)[0] for temperature in kelvin]
    drift = np.polyfit(kelvin, values, 1)[0]
    vref, sources = substrate_at(fit, ics, T_REFERENCE)
    return vref, float(drift), sources


def solve(drift_of, fit, added, fixed):
    """K of both pairs for zero drift: equal K, or pair a/b fixed and pair c/d solved."""
    def ratios(log_k):
        return (math.exp(log_k) if fixed is None else fixed, math.exp(log_k))

    def drift(log_k):
        return drift_of(fit, stack_ic(added, ratios(log_k)))

    lowest = min(added[:2]) if fixed is None else added[1]
    limit = math.log(lowest / fit.ic[0])
    if drift(0.0) >= 0:
        raise SizingError("zero drift needs K of 1 or less at pair c/d, a pair that adds no PTAT")

    # step up in K so the source-bulk voltages stay inside the fit until the drift turns
    low, high = 0.0, 0.0
    while True:
        if high >= limit:
            raise SizingError(f"zero drift needs a subtracted device below the fit's lowest IC "
                              f"({fit.ic[0]:g})")
        low, high = high, min(high + 0.25, limit)
        if drift(high) >= 0:
            break
    for _ in range(40):
        middle = (low + high) / 2
        low, high = (middle, high) if drift(middle) < 0 else (low, middle)
    return ratios((low + high) / 2)


def check_ratio(pair, name, value):
    if max(value, 1 / value) > RATIO_MAX:
        raise SizingError(f"pair {pair} {name} {value:.4g} is beyond {RATIO_MAX} to 1")


def check_k(pair, value):
    if value <= 1 + 1e-9:
        raise SizingError(f"pair {pair} has K = {value:.4g}, 1 or less, so it adds no PTAT")


def devices(fit, length, ics, unit, currents):
    rows = []
    for name, sign, ic, share in zip(NAMES, SIGNS, ics, (1, 1 / currents[0], 1, 1 / currents[1], 1)):
        current = unit * share
        width = length * current / (ic * fit.ispec)
        rows.append({"name": name, "sign": sign, "ic": ic, "current_na": current,
                     "w_um": width, "l_um": length, "area_um2": width * length})
    return rows


def smallest_unit(fit, length, solutions, currents):
    """Unit current that gives every stacked device AREA_MIN_UM2, rounded up to 0.1 nA."""
    shares = (1, 1 / currents[0], 1, 1 / currents[1], 1)
    need = max(AREA_MIN_UM2 * ic * fit.ispec / (length ** 2 * share)
               for ics in solutions for ic, share in zip(ics, shares))
    return math.ceil(need * 10 - 1e-9) / 10


def summary(fit, length, ics, ratios, currents, unit, vref, drift):
    rows = devices(fit, length, ics, unit, currents)
    vout = vref * GAIN
    return {
        "k": list(ratios),
        "width_ratio": [k / current for k, current in zip(ratios, currents)],
        "vref_v": vref,
        "drift_uv_per_k": drift * 1e6,
        "vout_v": vout,
        "vout_error_pct": (vout - VOUT) / VOUT * 100,
        "within_tolerance": abs(vout - VOUT) <= VOUT_TOLERANCE * VOUT,
        "sigma_vref_mv": AVT_MV_UM * math.sqrt(sum(1 / row["area_um2"] for row in rows)),
        "devices": rows,
    }


def size(options):
    length = options.length
    added = tuple(options.ic_out if value is None else value
                  for value in (options.ic_a, options.ic_c, options.ic_out))
    if min(added) <= 0:
        raise SizingError("every IC must be positive")
    currents = tuple(options.current_ratio)
    for pair, ratio in zip(PAIRS, currents):
        if ratio <= 0:
            raise SizingError(f"pair {pair} current ratio {ratio:g} is not positive")
        check_ratio(pair, "current ratio", ratio)
    fixed = None
    if options.width_ratio_ab is not None:
        if options.width_ratio_ab <= 0:
            raise SizingError(f"pair a/b width ratio {options.width_ratio_ab:g} is not positive")
        check_ratio("a/b", "width ratio", options.width_ratio_ab)
        fixed = options.width_ratio_ab * currents[0]
        check_k("a/b", fixed)

    fit = read_fit(options.fit, length)

    own_ratios = solve(lambda fit, ics: own_bulk(fit, ics)[1], fit, added, fixed)
    common_ratios = solve(lambda fit, ics: substrate(fit, ics)[1], fit, added, fixed)
    for ratios in (own_ratios, common_ratios):
        for pair, k, current in zip(PAIRS, ratios, currents):
            check_k(pair, k)
            check_ratio(pair, "width ratio", k / current)

    own_ics = stack_ic(added, own_ratios)
    common_ics = stack_ic(added, common_ratios)
    least = smallest_unit(fit, length, (own_ics, common_ics), currents)
    unit = least if options.unit_na is None else options.unit_na
    if unit < least - 1e-9:
        raise SizingError(f"a unit current of {unit:g} nA leaves a stacked device below "
                          f"{AREA_MIN_UM2:g} um2, {least:g} nA is needed")

    own_vref, own_drift = own_bulk(fit, own_ics)
    common_vref, common_drift, sources = substrate(fit, common_ics)
    crossed_vref, crossed_drift, _ = substrate(fit, own_ics)
    own = summary(fit, length, own_ics, own_ratios, currents, unit, own_vref, own_drift)
    common = summary(fit, length, common_ics, common_ratios, currents, unit,
                     common_vref, common_drift)
    for row, source in zip(common["devices"], sources):
        row["vsb_v"] = source
    return {
        "device": DEVICE,
        "l_um": length,
        "ispec_na_per_square": fit.ispec,
        "ispec_exponent": fit.exponent,
        "ic_added": list(added),
        "current_ratio": list(currents),
        "split": "equal K per pair" if fixed is None else "pair a/b width ratio given",
        "unit_na": unit,
        "stack_current_na": unit * (3 + 1 / currents[0] + 1 / currents[1]),
        "own_bulk": own,
        "common_substrate": common,
        "own_bulk_sizes_on_substrate": {"vref_v": crossed_vref, "drift_uv_per_k": crossed_drift * 1e6},
    }


# command line

def report(result):
    own, common = result["own_bulk"], result["common_substrate"]
    lines = [
        f"{result['device']}, L = {result['l_um']:g} um, I_spec {result['ispec_na_per_square']:.1f} nA "
        f"per square at 27 C",
        f"added devices a c e at IC {' '.join(f'{ic:g}' for ic in result['ic_added'])}, "
        f"current ratios I_a/I_b {result['current_ratio'][0]:g} and I_c/I_d {result['current_ratio'][1]:g}",
        f"unit current {result['unit_na']:g} nA, stack current {result['stack_current_na']:.1f} nA, "
        f"{result['split']}",
        "",
        f"{'':<24} {'own bulk':>12} {'common substrate':>17}",
    ]
    rows = [
        ("K of pair a/b", lambda side: f"{side['k'][0]:.2f}"),
        ("K of pair c/d", lambda side: f"{side['k'][1]:.2f}"),
        ("width ratio W_b/W_a", lambda side: f"{side['width_ratio'][0]:.2f}"),
        ("width ratio W_d/W_c", lambda side: f"{side['width_ratio'][1]:.2f}"),
        ("vref (V)", lambda side: f"{side['vref_v']:.4f}"),
        ("vref*3/2 (V)", lambda side: f"{side['vout_v']:.4f}"),
        ("error against 1.20 V", lambda side: f"{side['vout_error_pct']:+.2f}%"),
        ("within 1%", lambda side: "yes" if side["within_tolerance"] else "no"),
        ("sigma of vref (mV)", lambda side: f"{side['sigma_vref_mv']:.2f}"),
    ]
    for label, shown in rows:
        lines.append(f"{label:<24} {shown(own):>12} {shown(common):>17}")
    crossed = result["own_bulk_sizes_on_substrate"]
    lines += [
        "",
        "own bulk: every bulk tied to its own source, vref is the sum of the signed V0 terms",
        "common substrate: every bulk on gnd, each VGS at its own source-bulk voltage, vref at 27 C",
        f"both hold IC over temperature only if the unit current rises as I_spec, "
        f"T^{result['ispec_exponent']:.2f} at this length",
        f"own-bulk sizes on a common substrate: vref {crossed['vref_v']:.4f} V, "
        f"drift {crossed['drift_uv_per_k']:+.1f} uV/K",
    ]
    for title, side in (("own bulk", own), ("common substrate", common)):
        lines += ["", f"devices, {title}",
                  f"{'':<3} {'sign':>4} {'IC':>8} {'I/nA':>7} {'W/um':>8} {'L/um':>6} {'WL/um2':>7}"
                  + (f" {'VSB/V':>6}" if "vsb_v" in side["devices"][0] else "")]
        for row in side["devices"]:
            lines.append(f"{row['name']:<3} {'+' if row['sign'] > 0 else '-':>4} {row['ic']:>8.4g} "
                         f"{row['current_na']:>7.2f} {row['w_um']:>8.3f} {row['l_um']:>6g} "
                         f"{row['area_um2']:>7.2f}"
                         + (f" {row['vsb_v']:>6.3f}" if "vsb_v" in row else ""))
    return "\n".join(lines)


def arguments(argv):
    parser = argparse.ArgumentParser(description="size the reference's threshold chain from vthfit.json")
    parser.add_argument("fit", type=Path, nargs="?",
                        default=Path(__file__).resolve().with_name("vthfit.json"),
                        help="fit table (default scripts/vthfit.json)")
    parser.add_argument("--length", type=float, default=2.0, help="L of every stacked device, um")
    parser.add_argument("--ic-out", type=float, default=0.1, help="IC of the output device e")
    parser.add_argument("--ic-a", type=float, help="IC of device a (default that of e)")
    parser.add_argument("--ic-c", type=float, help="IC of device c (default that of e)")
    parser.add_argument("--current-ratio", type=float, nargs=2, default=[1.0, 1.0],
                        metavar=("AB", "CD"), help="I_a/I_b and I_c/I_d")
    parser.add_argument("--width-ratio-ab", type=float,
                        help="fix W_b/W_a and let pair c/d take the rest (default equal K per pair)")
    parser.add_argument("--unit-na", type=float,
                        help="current of a, c and e, nA (default the least that gives every "
                             "stacked device 1 um2)")
    parser.add_argument("--json", type=Path, help="also write the result to this JSON file")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        result = size(options)
    except SizingError as error:
        print(f"sizing.py: {error}", file=sys.stderr)
        return 2
    # a bug must not pass for a sizing
    except Exception as error:
        print(f"sizing.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print(report(result))
    if options.json is not None:
        options.json.write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
