#!/usr/bin/env python3
"""Fit Vth(T) of the kit's NMOS over 0 to 70 C and extrapolate Vth0 to 0 K.

In subthreshold a drain current I = J (W/L) mu(T) T^2 / (mu(T0) T0^2), the form of
the bias current of a Ueno-type reference (Ueno, Hirose, Asai, Amemiya, IEEE JSSC
44(7), 2009), sets VGS(T) = Vth(T) + n VT ln(const), which is linear in T. A least
squares fit VGS(T) = a - b T then gives a = Vth0, the threshold at 0 K that such a
reference puts out, and b, the slope the reference has to cancel. The plainer fit
at a constant current I = J (W/L) is made too and written beside it.
"""
import argparse
import json
import math
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

KIT = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice")
OSDI = [KIT / "osdi" / "psp103.osdi", KIT / "osdi" / "psp103_nqs.osdi"]
HEADER = [
    f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
    f".lib {KIT}/models/cornerMOShv.lib mos_tt",
    ".option seed=1 method=gear reltol=1e-4",
]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
# temperature where the Ueno current equals the constant current
T_REFERENCE = 300.15

TEMPERATURES_C = [0, 10, 20, 30, 40, 50, 60, 70]
WIDTH_UM = 10.0
DENSITY = 1e-9
# the lv device conducts nanoamps at VGS = 0, so the sweep starts below it
SWEEP_START = -0.4
SWEEP_STOP = 1.2
SWEEP_STEP = 1e-3
# half width of the window, in decades of current, where n is taken from the log-I slope
SLOPE_DECADES = 0.25
PARALLEL_RUNS = 2
USED = "ueno"


@dataclass(frozen=True)
class Device:
    name: str
    vds: float
    lengths_um: tuple
    parameters: str
    model: str


DEVICES = {
    device.name: device for device in [
        Device("sg13_hv_nmos", 0.6, (0.34, 0.4, 0.42, 0.45, 0.5, 1.0, 2.0, 5.0, 10.0),
               "sg13g2_moshv_parm.lib", "sg13g2_hv_nmos_psp"),
        Device("sg13_lv_nmos", 0.4, (0.13, 0.25, 0.5, 1.0, 2.0, 5.0),
               "sg13g2_moslv_parm.lib", "sg13g2_lv_nmos_psp"),
    ]
}


class FitError(Exception):
    pass


# kit parameters

def mobility_exponent(device):
    """STBETO of the kit's PSP card: the mobility goes as T^-STBETO.

    Its length and width terms (STBETL, STBETW) are a few percent and are left out.
    """
    path = KIT / "models" / device.parameters
    if not path.is_file():
        raise FitError(f"{path}: file not found")
    text = path.read_text()
    start = re.search(rf"^\.model\s+{device.model}\s", text, re.MULTILINE | re.IGNORECASE)
    if start is None:
        raise FitError(f"{path}: no .model {device.model}")
    card = re.split(r"^\.model", text[start.end():], maxsplit=1,
                    flags=re.MULTILINE | re.IGNORECASE)[0]
    found = re.findall(r"\bstbeto\s*=\s*([-+0-9.eE]+)(?=\s)", card, re.IGNORECASE)
    if len(found) != 1:
        raise FitError(f"{path}: {device.model} has {len(found)} numeric stbeto values, need 1")
    return float(found[0])


# decks and runs

def deck_name(device, celsius):
    return f"{device.name}_t{celsius}"


def write_deck(directory, device, celsius):
    name = deck_name(device, celsius)
    lines = [f"vth fit {device.name} at {celsius} C", *HEADER, f".temp {celsius}", "vg g 0 0"]
    for index, length in enumerate(device.lengths_um, start=1):
        lines.append(f"vd{index} d{index} 0 {device.vds}")
        lines.append(f"xm{index} d{index} g 0 0 {device.name} w={WIDTH_UM}u l={length}u ng=1")
    lines += [".control", *[f"pre_osdi {path}" for path in OSDI], "set num_threads=1",
              "set wr_singlescale", "set wr_vecnames",
              f"dc vg {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}"]
    lines += [f"let id{index} = -i(vd{index})" for index in range(1, len(device.lengths_um) + 1)]
    columns = " ".join(f"id{index}" for index in range(1, len(device.lengths_um) + 1))
    lines += [f"wrdata {name}.txt {columns}", ".endc", ".end"]
    (directory / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return name


def run_deck(directory, name):
    with open(directory / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT)
    return name, result.returncode


def run_all(directory, devices):
    names = [write_deck(directory, device, celsius)
             for device in devices for celsius in TEMPERATURES_C]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = list(pool.map(lambda name: run_deck(directory, name), names))
    for name, code in results:
        if code != 0:
            raise FitError(f"{directory / name}.log: ngspice exited with {code}")
        log = (directory / f"{name}.log").read_text(errors="replace")
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if errors:
            raise FitError(f"{directory / name}.log: {errors[0].strip()}")


# reading the sweep

def read_sweep(path, count):
    """Gate voltage and the drain currents of count devices from a wrdata file."""
    if not path.is_file():
        raise FitError(f"{path}: file not found, ngspice wrote no output")
    lines = path.read_text().splitlines()
    expected = ["v-sweep", *[f"id{index}" for index in range(1, count + 1)]]
    if not lines or lines[0].split() != expected:
        raise FitError(f"{path}: header is not '{' '.join(expected)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(expected):
            raise FitError(f"{path}:{number}: {len(fields)} fields, header has {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a row of numbers") from None
    points = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    if len(rows) != points:
        raise FitError(f"{path}: {len(rows)} sweep points, expected {points}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: NaN or infinite values")
    gate = data[:, 0]
    grid = SWEEP_START + np.arange(points) * SWEEP_STEP
    if not np.allclose(gate, grid, rtol=0, atol=SWEEP_STEP / 100):
        raise FitError(f"{path}: gate sweep is not {SWEEP_START} to {SWEEP_STOP} V "
                       f"in {SWEEP_STEP} V steps")
    return gate, data[:, 1:].T


def gate_at(gate, current, target, kelvin, where):
    """VGS where the drain current reaches target (log-I interpolation) and n there."""
    if np.any(current <= 0):
        raise FitError(f"{where}: drain current not positive at some gate voltage")
    offset = np.log(current) - math.log(target)
    crossings = np.flatnonzero(np.sign(offset[1:]) != np.sign(offset[:-1]))
    if len(crossings) != 1:
        raise FitError(f"{where}: current crosses {target:.3g} A {len(crossings)} times, need 1")
    index = crossings[0]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    vgs = gate[index] + fraction * (gate[index + 1] - gate[index])

    window = np.abs(offset) <= SLOPE_DECADES * math.log(10)
    if window.sum() < 5:
        raise FitError(f"{where}: {window.sum()} points within {SLOPE_DECADES} decades, need 5")
    slope = np.polyfit(gate[window], np.log(current[window]), 1)[0]
    if slope <= 0:
        raise FitError(f"{where}: log-I slope {slope:.3g} /V is not positive")
    thermal = BOLTZMANN * kelvin / CHARGE
    return vgs, 1 / (slope * thermal)


# the fit

def fit_line(kelvin, vgs):
    """Least squares VGS = a - b T; returns a, b, rms and largest residual (V)."""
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
        "vth0_v": float(intercept),
        "b_v_per_k": float(slope),
        "resid_rms_mv": float(np.sqrt(np.mean(residual ** 2)) * 1e3),
        "resid_max_mv": float(np.max(np.abs(residual)) * 1e3),
    }


def ueno_current(squares, kelvin, exponent, density=DENSITY):
    """J (W/L) mu(T) T^2 / (mu(T0) T0^2), with mu going as T^-exponent."""
    return density * squares * (kelvin / T_REFERENCE) ** (2 - exponent)


def fit_device(directory, device):
    exponent = mobility_exponent(device)
    kelvin = np.array(TEMPERATURES_C, dtype=float) + KELVIN
    sweeps = [read_sweep(directory / f"{deck_name(device, celsius)}.txt", len(device.lengths_um))
              for celsius in TEMPERATURES_C]
    rows = []
    for index, length in enumerate(device.lengths_um):
        squares = WIDTH_UM / length
        targets = {
            "ueno": ueno_current(squares, kelvin, exponent),
            "constant_current": np.full(len(kelvin), DENSITY * squares),
        }
        row = {"device": device.name, "l_um": length, "w_um": WIDTH_UM, "vds_v": device.vds,
               "mobility_exponent": exponent}
        for form, currents in targets.items():
            points = []
            for celsius, temperature, (gate, currents_at), target in zip(
                    TEMPERATURES_C, kelvin, sweeps, currents):
                where = f"{device.name} L={length}u at {celsius} C"
                points.append(gate_at(gate, currents_at[index], target, temperature, where))
            vgs = [vgs for vgs, _ in points]
            slopes = [n for _, n in points]
            fit = fit_line(kelvin, vgs)
            fit["n"] = float(np.mean(slopes))
            fit["n_spread"] = float(np.ptp(slopes))
            fit["vgs_v"] = [round(float(value), 6) for value in vgs]
            row[form] = fit
        rows.append(row)
    return rows


# command line

def table(rows):
    lines = [f"{'device':<14} {'L/um':>6} {'form':<16} {'Vth0/V':>8} {'b/(mV/K)':>9} "
             f"{'n':>6} {'rms/mV':>7} {'max/mV':>7}"]
    for row in rows:
        for form in ("ueno", "constant_current"):
            fit = row[form]
            lines.append(f"{row['device']:<14} {row['l_um']:>6.3g} {form:<16} "
                         f"{fit['vth0_v']:>8.4f} {fit['b_v_per_k'] * 1e3:>9.4f} {fit['n']:>6.3f} "
                         f"{fit['resid_rms_mv']:>7.3f} {fit['resid_max_mv']:>7.3f}")
    return "\n".join(lines)


def arguments(argv):
    parser = argparse.ArgumentParser(description="fit Vth(T) of the kit's NMOS and extrapolate Vth0")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().with_name("vthfit.json"),
                        help="JSON table to write (default scripts/vthfit.json)")
    parser.add_argument("--run-dir", type=Path,
                        help="folder for decks and ngspice output (default a temporary folder)")
    parser.add_argument("--devices", nargs="+", choices=sorted(DEVICES), default=sorted(DEVICES),
                        help="devices to fit")
    return parser.parse_args(argv)


def generate(options, command):
    devices = [DEVICES[name] for name in options.devices]
    with tempfile.TemporaryDirectory(prefix="vthfit_") as scratch:
        directory = options.run_dir if options.run_dir is not None else Path(scratch)
        directory.mkdir(parents=True, exist_ok=True)
        run_all(directory, devices)
        rows = [row for device in devices for row in fit_device(directory, device)]
    return {
        "generated_by": command,
        "kit": str(KIT),
        "corner": "tt",
        "used": USED,
        "forms": {
            "ueno": "VGS at I = J (W/L) (T/T0)^(2 - m), mu ~ T^-m with m = the kit's STBETO",
            "constant_current": "VGS at I = J (W/L)",
        },
        "fit": "VGS(T) = vth0_v - b_v_per_k * T, T in K, least squares",
        "density_a": DENSITY,
        "t0_k": T_REFERENCE,
        "temperatures_c": TEMPERATURES_C,
        "rows": rows,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    command = " ".join(["python3 scripts/vthfit.py", *argv])
    try:
        result = generate(options, command)
    except FitError as error:
        print(f"vthfit.py: {error}", file=sys.stderr)
        return 2
    # a bug must not pass for a fit
    except Exception as error:
        print(f"vthfit.py: {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    options.out.write_text(json.dumps(result, indent=1) + "\n")
    print(f"used = {USED}")
    print(table(result["rows"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
