#!/usr/bin/env python3
"""Choose the reference device and divider ratio, and size the reference, from vthfit.json.

The reference puts out vref = Vth0 of its device (a Ueno-type subthreshold reference),
and the regulator puts out vout = vref N/k with a divider tap k of N equal elements.
"""
import argparse
import json
import math
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

VOUT = 1.20
VOUT_TOLERANCE = 0.01
VREF_LOW = 0.75
VREF_HIGH = 0.95
N_MAX = 6

SIGMA_TARGET_MV = 20.0
# mismatch coefficient of the gate voltage, mV um
AVT_MV_UM = {"sg13_hv_nmos": 7.0}
# vref = VGS1 - VGS2 + VGS3 - VGS4 + VGS5: one device and two stage pairs
PAIRS = 2


class SizingError(Exception):
    pass


# reading the fit

def number(row, key, where):
    value = row.get(key) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}: {key} missing or not a finite number")
    return float(value)


def read_fit(path):
    if not path.is_file():
        raise SizingError(f"{path}: file not found")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})") from None
    if not isinstance(table, dict) or not isinstance(table.get("rows"), list) or not table["rows"]:
        raise SizingError(f"{path}: no rows")
    used = table.get("used")
    if not isinstance(used, str):
        raise SizingError(f"{path}: no 'used' field naming the fit to use")
    devices = []
    for index, row in enumerate(table["rows"], start=1):
        where = f"{path}: row {index}"
        if not isinstance(row, dict) or not isinstance(row.get("device"), str):
            raise SizingError(f"{where}: no device name")
        fit = row.get(used)
        if not isinstance(fit, dict):
            raise SizingError(f"{where}: no '{used}' fit")
        device = {
            "device": row["device"],
            "l_um": number(row, "l_um", where),
            "vth0_v": number(fit, "vth0_v", where),
            "b_v_per_k": number(fit, "b_v_per_k", where),
            "n": number(fit, "n", where),
        }
        if device["l_um"] <= 0 or device["n"] <= 0:
            raise SizingError(f"{where}: l_um and n must be positive")
        devices.append(device)
    return used, devices


# (a) device and divider

def candidates(devices):
    found = []
    for order, device in enumerate(devices):
        if not VREF_LOW <= device["vth0_v"] <= VREF_HIGH:
            continue
        for total in range(2, N_MAX + 1):
            for tap in range(1, total):
                vout = device["vth0_v"] * total / tap
                error = abs(vout - VOUT) / VOUT
                found.append({**device, "k": tap, "n_div": total, "vout_v": vout,
                              "error": error, "order": order})
    return found


def choose(devices):
    found = candidates(devices)
    if not found:
        values = ", ".join(f"{device['device']} L={device['l_um']:g}u {device['vth0_v']:.4f} V"
                           for device in devices)
        raise SizingError(f"no device has Vth0 between {VREF_LOW} and {VREF_HIGH} V ({values})")
    # smallest ratio error, then smallest N, then the table's order
    best = min(found, key=lambda item: (item["error"], item["n_div"], item["order"]))
    if best["error"] > VOUT_TOLERANCE:
        raise SizingError(
            f"no k/N with N <= {N_MAX} puts Vth0 N/k within {VOUT_TOLERANCE:.0%} of {VOUT} V; "
            f"closest is {best['device']} L={best['l_um']:g}u with {best['k']}/{best['n_div']}: "
            f"{best['vout_v']:.4f} V, {best['error']:.2%} off")
    return best


# (b) sizes

def sizes(chosen, pairs=PAIRS):
    # Each stage pair of the bias chain with width ratio r adds n (k_B T / q) ln(r) to
    # vref; the fit's VGS falls by b per kelvin, so cancelling it takes
    #     pairs * ln(r) = b q / (n k_B).
    ratio_ln = chosen["b_v_per_k"] * CHARGE / (chosen["n"] * BOLTZMANN)
    # vref sums 2 pairs + 1 gate voltages with sigma Avt / sqrt(W L) each:
    #     sigma_vref = Avt sqrt(terms / (W L)) < target  =>  W L > terms (Avt / target)^2
    terms = 2 * pairs + 1
    avt = AVT_MV_UM.get(chosen["device"])
    if avt is None:
        raise SizingError(f"no Avt known for {chosen['device']}, cannot size for mismatch")
    area = terms * (avt / SIGMA_TARGET_MV) ** 2
    return {
        "ratio_ln": ratio_ln,
        "ratio_total": math.exp(ratio_ln),
        "pairs": pairs,
        "ratio_per_pair": math.exp(ratio_ln / pairs),
        "vgs_terms": terms,
        "avt_mv_um": avt,
        "sigma_target_mv": SIGMA_TARGET_MV,
        "area_um2_min": area,
        "w_um_min": area / chosen["l_um"],
    }


def size(path, pairs=PAIRS):
    used, devices = read_fit(path)
    chosen = choose(devices)
    result = {
        "fit_used": used,
        "device": chosen["device"],
        "l_um": chosen["l_um"],
        "vth0_v": chosen["vth0_v"],
        "k": chosen["k"],
        "n_div": chosen["n_div"],
        "vout_v": chosen["vout_v"],
        "ratio_error_pct": chosen["error"] * 100,
        "b_mv_per_k": chosen["b_v_per_k"] * 1e3,
        "n_slope": chosen["n"],
    }
    result.update(sizes(chosen, pairs))
    return result


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(description="choose and size the reference from vthfit.json")
    parser.add_argument("fit", type=Path, nargs="?",
                        default=Path(__file__).resolve().with_name("vthfit.json"),
                        help="fit table (default scripts/vthfit.json)")
    parser.add_argument("--pairs", type=int, default=PAIRS,
                        help="stage pairs of the bias chain that share the slope")
    parser.add_argument("--json", type=Path, help="also write the result to this JSON file")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        if options.pairs < 1:
            raise SizingError(f"--pairs {options.pairs} is not positive")
        result = size(options.fit, options.pairs)
        for name, value in result.items():
            if isinstance(value, float) and not math.isfinite(value):
                raise SizingError(f"{name} is not finite")
    except SizingError as error:
        print(f"sizing.py: {error}", file=sys.stderr)
        return 2
    # a bug must not pass for a sizing
    except Exception as error:
        print(f"sizing.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    for name, value in result.items():
        shown = f"{value:.6g}" if isinstance(value, float) else value
        print(f"{name} = {shown}")
    if options.json is not None:
        options.json.write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
