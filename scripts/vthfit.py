#!/usr/bin/env python3
# the bias law follows Ueno, Hirose, Asai and Amemiya, "A 300 nW, 15 ppm/C, 20 ppm/V CMOS voltage
# reference circuit consisting of subthreshold MOSFETs", IEEE JSSC, 2009, Sections II and III
import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

KIT_NAME = "ihp-sg13g2"
DEVICE = "sg13_hv_nmos"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REFERENCE = 300.15

TEMPERATURES_C = [0, 10, 20, 30, 40, 50, 60, 70]
LENGTHS_UM = (0.45, 1.0, 2.0, 5.0, 10.0)
WIDTH_UM = 1.0
VDS = 0.6
# the top pair of a stack on a common substrate sits near 0.2 V above the bulk
VSB_V = (0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8)
IC_VALUES = (1e-4, 3e-4, 1e-3, 3e-3, 0.01, 0.03, 0.1, 0.3, 1.0)

SWEEP_START = -0.4
SWEEP_STOP = 1.5
SWEEP_STEP = 1e-3
# a target current must stand this far above the junction leakage
LEAKAGE_MARGIN = 100
PARALLEL_RUNS = 2

# charge-based EKV: gm n UT / ID = 1 / (0.5 + sqrt(0.25 + IC)), so IC = 1 where gm/ID
# has fallen to this fraction of its weak-inversion value
EFFICIENCY_AT_IC1 = 1 / (0.5 + math.sqrt(1.25))


class FitError(Exception):
    pass


# kit

def kit_directory():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FitError("PDK_ROOT is not set")
    directory = Path(root) / KIT_NAME / "libs.tech" / "ngspice"
    if not (directory / "models" / "cornerMOShv.lib").is_file():
        raise FitError(f"{KIT_NAME} not found under PDK_ROOT={root}")
    return directory


# decks and runs

def deck_name(celsius):
    return f"{DEVICE}_t{celsius}"


def devices():
    """(length, vsb) of every device in a deck, in column order."""
    return [(length, vsb) for vsb in VSB_V for length in LENGTHS_UM]


def write_deck(directory, kit, celsius):
    name = deck_name(celsius)
    lines = [f"vgs of {DEVICE} at {celsius} C",
             f".lib {kit}/models/cornerMOShv.lib mos_tt",
             ".option seed=1 method=gear reltol=1e-4",
             f".temp {celsius}", "vg g 0 0", f"vd d 0 {VDS}"]
    for index, vsb in enumerate(VSB_V, start=1):
        lines.append(f"vb{index} b{index} 0 {-vsb}")
    # source currents, so the drain-bulk leakage stays out of the reading
    for index, (length, vsb) in enumerate(devices(), start=1):
        bulk = VSB_V.index(vsb) + 1
        lines.append(f"vs{index} s{index} 0 0")
        lines.append(f"xm{index} d g s{index} b{bulk} {DEVICE} w={WIDTH_UM}u l={length}u ng=1")
    count = len(devices())
    lines += [".control", f"pre_osdi {kit}/osdi/psp103.osdi", "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              f"dc vg {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}"]
    lines += [f"let is{index} = i(vs{index})" for index in range(1, count + 1)]
    columns = " ".join(f"is{index}" for index in range(1, count + 1))
    lines += [f"wrdata {name}.txt {columns}", ".endc", ".end"]
    (directory / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return name


def run_deck(directory, name):
    with open(directory / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT)
    return name, result.returncode


def run_all(directory, kit):
    names = [write_deck(directory, kit, celsius) for celsius in TEMPERATURES_C]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda name: run_deck(directory, name), names))
    for name, code in results:
        if code != 0:
            raise FitError(f"{name}.log: ngspice exited with {code}")
        log = (directory / f"{name}.log").read_text(errors="replace")
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if errors:
            raise FitError(f"{name}.log: {errors[0].strip()}")


# reading a sweep

def read_sweep(path, count):
    """Gate voltage and the source currents of count devices from a wrdata file."""
    if not path.is_file():
        raise FitError(f"{path.name}: file not found, ngspice wrote no output")
    lines = path.read_text().splitlines()
    expected = ["v-sweep", *[f"is{index}" for index in range(1, count + 1)]]
    if not lines or lines[0].split() != expected:
        raise FitError(f"{path.name}: header is not 'v-sweep is1 .. is{count}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(expected):
            raise FitError(f"{path.name}:{number}: {len(fields)} fields, header has {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path.name}:{number}: not a row of numbers") from None
    points = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    if len(rows) != points:
        raise FitError(f"{path.name}: {len(rows)} sweep points, expected {points}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path.name}: NaN or infinite values")
    gate = data[:, 0]
    grid = SWEEP_START + np.arange(points) * SWEEP_STEP
    if not np.allclose(gate, grid, rtol=0, atol=SWEEP_STEP / 100):
        raise FitError(f"{path.name}: gate sweep is not {SWEEP_START} to {SWEEP_STOP} V "
                       f"in {SWEEP_STEP} V steps")
    return gate, data[:, 1:].T


def channel(current, where):
    """The current less its leakage, from the first point that stands clear of the leakage.

    The leakage is read at the start of the sweep, where the channel is off. Returns the
    corrected current and the index where it clears LEAKAGE_MARGIN times the leakage.
    """
    leakage = abs(current[0])
    corrected = current - current[0]
    clear = corrected > LEAKAGE_MARGIN * leakage
    if not clear.any():
        raise FitError(f"{where}: the current never clears the leakage")
    start = int(np.argmax(clear))
    if not clear[start:].all():
        raise FitError(f"{where}: the current falls back into the leakage")
    return corrected, start


def gate_at(gate, current, target, where):
    """VGS where the current reaches target, interpolated in log current."""
    corrected, start = channel(current, where)
    if target <= corrected[start]:
        raise FitError(f"{where}: {target:.3g} A is within {LEAKAGE_MARGIN}x of the "
                       f"leakage ({abs(current[0]):.3g} A)")
    offset = np.log(corrected[start:]) - math.log(target)
    crossings = np.flatnonzero(np.sign(offset[1:]) != np.sign(offset[:-1]))
    if len(crossings) != 1:
        raise FitError(f"{where}: current crosses {target:.3g} A {len(crossings)} times, need 1")
    index = start + crossings[0]
    fraction = offset[crossings[0]] / (offset[crossings[0]] - offset[crossings[0] + 1])
    return gate[index] + fraction * (gate[index + 1] - gate[index])


def specific_current(gate, current, kelvin, where):
    """I_spec = 2 n mu Cox UT^2 W/L and n, from the gm/ID curve.

    n UT is one over the peak of gm/ID, and I_spec is the current where gm/ID has
    fallen to EFFICIENCY_AT_IC1 of that peak.
    """
    corrected, start = channel(current, where)
    gate, current = gate[start:], corrected[start:]
    efficiency = np.gradient(np.log(current), gate)
    peak = int(np.argmax(efficiency))
    below = np.flatnonzero(efficiency[peak:] < EFFICIENCY_AT_IC1 * efficiency[peak])
    if len(below) == 0:
        raise FitError(f"{where}: gm/ID does not fall to IC = 1 inside the sweep")
    index = peak + below[0]
    level = EFFICIENCY_AT_IC1 * efficiency[peak]
    fraction = (efficiency[index - 1] - level) / (efficiency[index - 1] - efficiency[index])
    log_current = np.log(current)
    log_ispec = log_current[index - 1] + fraction * (log_current[index] - log_current[index - 1])
    thermal = BOLTZMANN * kelvin / CHARGE
    return math.exp(log_ispec), 1 / (efficiency[peak] * thermal)


# the fits

def fit_line(kelvin, vgs):
    """Least squares VGS = V0 - b T; returns V0, b, rms and largest residual (mV)."""
    kelvin = np.asarray(kelvin, dtype=float)
    vgs = np.asarray(vgs, dtype=float)
    if len(kelvin) < 3 or len(kelvin) != len(vgs):
        raise FitError(f"fit needs at least 3 paired points, got {len(kelvin)} and {len(vgs)}")
    if not (np.all(np.isfinite(kelvin)) and np.all(np.isfinite(vgs))):
        raise FitError("fit input holds NaN or infinite values")
    if np.ptp(kelvin) <= 0:
        raise FitError("fit needs more than one temperature")
    matrix = np.column_stack([np.ones_like(kelvin), -kelvin])
    (intercept, slope), *_ = np.linalg.lstsq(matrix, vgs, rcond=None)
    residual = vgs - (intercept - slope * kelvin)
    return {
        "v0_v": float(intercept),
        "b_v_per_k": float(slope),
        "resid_rms_mv": float(np.sqrt(np.mean(residual ** 2)) * 1e3),
        "resid_max_mv": float(np.max(np.abs(residual)) * 1e3),
    }


def fit_power(kelvin, values):
    """values = A (T / T_REFERENCE)^alpha by least squares in logs; returns A, alpha, worst misfit."""
    ratio = np.log(np.asarray(kelvin, dtype=float) / T_REFERENCE)
    logs = np.log(np.asarray(values, dtype=float))
    alpha, intercept = np.polyfit(ratio, logs, 1)
    misfit = np.max(np.abs(np.exp(logs - (intercept + alpha * ratio)) - 1))
    return math.exp(intercept), float(alpha), float(misfit)


def characterise(directory):
    kelvin = np.array(TEMPERATURES_C, dtype=float) + KELVIN
    columns = devices()
    sweeps = [read_sweep(directory / f"{deck_name(celsius)}.txt", len(columns))
              for celsius in TEMPERATURES_C]

    lengths, fits = [], []
    for length in LENGTHS_UM:
        squares = WIDTH_UM / length
        column = columns.index((length, VSB_V[0]))
        measured = [specific_current(gate, currents[column], temperature,
                                     f"L={length}u at {celsius} C")
                    for celsius, temperature, (gate, currents)
                    in zip(TEMPERATURES_C, kelvin, sweeps)]
        ispec = [value / squares for value, _ in measured]
        ispec_reference, alpha, misfit = fit_power(kelvin, ispec)
        lengths.append({
            "l_um": length,
            "ispec_na_per_square": round(ispec_reference * 1e9, 2),
            "ispec_exponent": round(alpha, 4),
            "ispec_misfit_pct": round(misfit * 100, 3),
            "ispec_na_per_square_by_temperature": [round(value * 1e9, 2) for value in ispec],
            "n": [round(n, 4) for _, n in measured],
        })

        # the current follows the smooth I_spec(T), so IC holds at every temperature
        smooth = ispec_reference * (kelvin / T_REFERENCE) ** alpha
        for vsb in VSB_V:
            column = columns.index((length, vsb))
            for ic in IC_VALUES:
                vgs = [gate_at(gate, currents[column], ic * current * squares,
                               f"L={length}u VSB={vsb} V IC={ic:g} at {celsius} C")
                       for celsius, (gate, currents), current in zip(TEMPERATURES_C, sweeps, smooth)]
                fit = fit_line(kelvin, vgs)
                fits.append({
                    "l_um": length, "vsb_v": vsb, "ic": ic,
                    "v0_v": round(fit["v0_v"], 7),
                    "b_v_per_k": round(fit["b_v_per_k"], 10),
                    "resid_rms_mv": round(fit["resid_rms_mv"], 4),
                    "resid_max_mv": round(fit["resid_max_mv"], 4),
                    "vgs_v": [round(float(value), 6) for value in vgs],
                })
    return lengths, fits


# output

def dump(result):
    """JSON with one line for every entry of a list of records."""
    items = list(result.items())
    lines = ["{"]
    for index, (key, value) in enumerate(items):
        if isinstance(value, list) and value and isinstance(value[0], dict):
            body = ",\n".join("  " + json.dumps(item) for item in value)
            text = f" {json.dumps(key)}: [\n{body}\n ]"
        else:
            text = f" {json.dumps(key)}: {json.dumps(value)}"
        lines.append(text + ("," if index < len(items) - 1 else ""))
    return "\n".join(lines + ["}"]) + "\n"


def table(result):
    lines = [f"{'L/um':>6} {'Ispec/(nA/sq)':>14} {'alpha':>7} {'IC':>7} {'V0/V':>8} "
             f"{'b/(mV/K)':>9} {'rms/mV':>7} {'max/mV':>7}"]
    fits = [fit for fit in result["fits"] if fit["vsb_v"] == 0]
    for length in result["lengths"]:
        for fit in (fit for fit in fits if fit["l_um"] == length["l_um"]):
            lines.append(f"{length['l_um']:>6.3g} {length['ispec_na_per_square']:>14.1f} "
                         f"{length['ispec_exponent']:>7.3f} {fit['ic']:>7.3g} {fit['v0_v']:>8.4f} "
                         f"{fit['b_v_per_k'] * 1e3:>9.4f} {fit['resid_rms_mv']:>7.3f} "
                         f"{fit['resid_max_mv']:>7.3f}")
    return "\n".join(lines)


def arguments(argv):
    parser = argparse.ArgumentParser(
        description=f"fit VGS(T) of {DEVICE} at constant inversion coefficient")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().with_name("vthfit.json"),
                        help="JSON table to write (default scripts/vthfit.json)")
    parser.add_argument("--run-dir", type=Path,
                        help="folder for decks and ngspice output (default a temporary folder)")
    return parser.parse_args(argv)


def generate(options):
    kit = kit_directory()
    with tempfile.TemporaryDirectory(prefix="vthfit_") as scratch:
        directory = options.run_dir if options.run_dir is not None else Path(scratch)
        directory.mkdir(parents=True, exist_ok=True)
        run_all(directory, kit)
        lengths, fits = characterise(directory)
    return {
        # the run folder and the output name do not change the table
        "generated_by": "python3 scripts/vthfit.py",
        "kit": KIT_NAME,
        "corner": "tt",
        "device": DEVICE,
        "w_um": WIDTH_UM,
        "vds_v": VDS,
        "temperatures_c": TEMPERATURES_C,
        "t0_k": T_REFERENCE,
        "ispec": "I_spec = 2 n mu Cox UT^2 W/L, the current where gm/ID falls to "
                 "1/(0.5 + sqrt(1.25)) of its peak; per square at t0_k from a power law in T",
        "current": "I = IC I_spec(T) W/L with I_spec(T) = ispec_na_per_square (T/t0_k)^ispec_exponent",
        "fit": "VGS(T) = v0_v - b_v_per_k T, T in K, least squares; source at vsb_v above the bulk",
        "lengths": lengths,
        "fits": fits,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    try:
        result = generate(options)
    except FitError as error:
        print(f"vthfit.py: {error}", file=sys.stderr)
        return 2
    # a bug must not pass for a fit
    except Exception as error:
        print(f"vthfit.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    options.out.write_text(dump(result))
    print(table(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
