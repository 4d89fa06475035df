#!/usr/bin/env python3
"""Records too long for CI, from the model fitted at each corner and from a mismatch run.

Run by the Makefile's records targets, which write build/records/NAME.rst and then doc/records.rst.
"""
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import ROOT, ModelError, read_table  # noqa: E402

CORNERS = ("tt", "slow", "fast")
WINDOW_LOW = 1.056
WINDOW_HIGH = 1.344
DIP_PERIOD = 25e-6
HARMONICS = 5
PSRR_POINTS = (10.0, 100.0, 1e3, 10e3, 100e3, 1e6, 10e6)


LOADS = {"0": "0 uA", "0.8u": "0.8 uA", "8u": "8 uA"}


class RecordError(Exception):
    pass


# reductions

def box_tc_ppm(celsius, vout):
    """Drift by the box method: the spread over the range, per degree, against the mean."""
    celsius, vout = np.asarray(celsius, float), np.asarray(vout, float)
    if len(celsius) < 2 or np.ptp(celsius) <= 0:
        raise RecordError("a temperature sweep needs two or more temperatures")
    return float(np.ptp(vout) / (np.mean(vout) * np.ptp(celsius)) * 1e6)


def harmonics(time, signal, period, count=HARMONICS):
    """Peak amplitudes of the first harmonics of a periodic signal, from a whole number of periods."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if len(time) < 16 or np.any(np.diff(time) <= 0):
        raise RecordError("the ripple trace is too short or its time does not rise")
    step = np.diff(time)
    if np.ptp(step) > 1e-6 * np.mean(step):
        raise RecordError("the ripple trace is not evenly sampled")
    # a trace from one sample to the same phase a whole number of periods on repeats its first point
    for points, span in ((len(signal) - 1, time[-1] - time[0]), (len(signal), time[-1] - time[0] + np.mean(step))):
        whole = round(span / period)
        if whole >= 1 and abs(span / period - whole) < 0.01:
            spectrum = np.fft.rfft(signal[:points])
            return [float(2 * abs(spectrum[whole * k]) / points) for k in range(1, count + 1)]
    raise RecordError(f"the ripple trace holds {(time[-1] - time[0]) / period:.3f} periods, not a whole number")


def psrr_table(frequency, psrr_db):
    """PSRR at the record's frequencies, and its least value with its frequency."""
    frequency, psrr_db = np.asarray(frequency, float), np.asarray(psrr_db, float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise RecordError("the PSRR curve has too few points or a frequency out of order")
    if frequency[0] > PSRR_POINTS[0] * 1.001 or frequency[-1] < PSRR_POINTS[-1] * 0.999:
        raise RecordError(f"the PSRR curve covers {frequency[0]:g} to {frequency[-1]:g} Hz")
    values = [float(np.interp(math.log(f), np.log(frequency), psrr_db)) for f in PSRR_POINTS]
    least = int(np.argmin(psrr_db))
    return values, float(psrr_db[least]), float(frequency[least])


def mismatch_samples(path, row="startup_mismatch"):
    """The per-sample values of one row from signoff's values.csv, by sample number."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: file not found")
    samples = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            found = re.search(r"\bsample (\d+)\b", line["where"])
            if not found:
                continue
            try:
                samples[int(found[1])] = float(line["value"])
            except ValueError:
                raise RecordError(f"{path}: value {line['value']!r} of sample {found[1]} is not a number") from None
    if not samples:
        raise RecordError(f"{path}: no samples of {row}")
    return samples


def table(header, rows):
    """A reStructuredText simple table."""
    cells = [header, *rows]
    widths = [max(len(str(row[k])) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule])


# running the model

def corner_setting(folder):
    """The temperature and supply of a model run, from the header that signoff wrote for it."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise RecordError(f"{header}: file not found")
    text = header.read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?m)^\.param\s+vdd=(\S+)", text)
    options = re.search(r"(?m)^\.option\s+(.*)$", text)
    if not temp or not vdd or not options:
        raise RecordError(f"{header}: no .temp, vdd or .option line")
    return float(temp[1]), float(vdd[1]), options[1]


def run_model(folder, deck):
    """A model deck in a corner's model run folder, with the fitted card and compiled model there."""
    folder = Path(folder)
    for name in ("model.spice", "regulator.osdi"):
        if not (folder / name).is_file():
            raise RecordError(f"{folder / name}: file not found; run the model bench first")
    temp, vdd, options = corner_setting(folder)
    lines = Path(deck).read_text().splitlines()
    body = [line.replace("../benches/", f"{ROOT}/benches/") for line in lines[1:]]
    text = "\n".join([lines[0], f".option {options}", f".temp {temp}", f".param vdd={vdd}", *body]) + "\n"
    path = folder / f"record_{Path(deck).stem}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    errors = re.findall(r"(?im)^\s*(?:error|fatal)\b.*$|^.*\berror:.*$|^.*unrecognized parameter.*$", output)
    if done.returncode != 0 or errors:
        raise RecordError(f"{path}: ngspice failed: {'; '.join(errors[:2]) or 'exit ' + str(done.returncode)}")
    if "Transient op finished" in output:
        raise RecordError(f"{path}: an operating point converged only by the transient fallback")
    return temp, vdd


def corner_folders(run):
    folders = {corner: Path(run) / "spec/model" / corner for corner in CORNERS}
    for corner, folder in folders.items():
        if not folder.is_dir():
            raise RecordError(f"{folder}: no model run at {corner}")
    return folders


# records

def record_temperature(run):
    columns, failures, drifts = {}, [], []
    for corner, folder in corner_folders(run).items():
        run_model(folder, ROOT / "model/temperature.spice")
        for load in ("0", "8u"):
            sweep = read_table(folder / f"temperature_{load}.txt")
            celsius, vout = sweep["temp-sweep"], sweep["v(vout)"]
            columns[(corner, load)] = (celsius, vout)
            drifts.append((corner, load, box_tc_ppm(celsius, vout), float(np.min(vout)), float(np.max(vout))))
            outside = celsius[(vout < WINDOW_LOW) | (vout > WINDOW_HIGH)]
            if len(outside):
                failures.append(f"{corner} at {LOADS[load]} leaves the window at {', '.join(f'{t:g}' for t in outside)} C")
    celsius = next(iter(columns.values()))[0]
    rows = [[f"{t:g}", *(f"{columns[key][1][k] * 1e3:.1f}" for key in columns)] for k, t in enumerate(celsius)]
    header = ["temperature (C)", *(f"{corner}, {LOADS[load]} (mV)" for corner, load in columns)]
    summary = [[corner, LOADS[load], f"{low * 1e3:.1f}", f"{high * 1e3:.1f}", f"{tc:.0f}"] for corner, load, tc, low, high in drifts]
    return "\n\n".join([table(header, rows),
                        table(["corner", "load", "lowest (mV)", "highest (mV)", "drift (ppm/C)"], summary)]), failures


def record_ripple(run):
    rows, failures = [], []
    for corner, folder in corner_folders(run).items():
        run_model(folder, ROOT / "model/ripple.spice")
        for load in ("0.8u", "8u"):
            trace = read_table(folder / f"ripple_{load}.txt")
            vout = trace["v(vout)"]
            amplitudes = harmonics(trace["time"], vout, DIP_PERIOD)
            rows.append([corner, LOADS[load], f"{np.ptp(trace['v(vin)']) * 1e3:.0f}", f"{np.ptp(vout) * 1e3:.2f}",
                         *(f"{a * 1e6:.1f}" for a in amplitudes)])
            if vout.min() < WINDOW_LOW or vout.max() > WINDOW_HIGH:
                failures.append(f"{corner} at {LOADS[load]} leaves the window ({vout.min():.4f} to {vout.max():.4f} V)")
    header = ["corner", "load", "vin dip (mV)", "vout ripple (mV pk-pk)",
              *(f"{k * 40:d} kHz (uV)" for k in range(1, HARMONICS + 1))]
    return table(header, rows), failures


def record_psrr(run):
    rows, failures = [], []
    for corner, folder in corner_folders(run).items():
        run_model(folder, ROOT / "model/rejection.spice")
        for load in ("0", "0.8u", "8u"):
            curve = read_table(folder / f"rejection_{load}.txt")
            values, least, where = psrr_table(curve["frequency"], curve["psrr_db"])
            rows.append([corner, LOADS[load], *(f"{v:.1f}" for v in values), f"{least:.1f} at {where:.3g} Hz"])
            if least < 12:
                failures.append(f"{corner} at {LOADS[load]} falls to {least:.1f} dB at {where:.3g} Hz, under the 12 dB of psrr_wide")
    header = ["corner", "load", *(f"{f:g} Hz" for f in PSRR_POINTS), "least (dB)"]
    return table(header, rows), failures


def record_mismatch(run):
    samples = mismatch_samples(Path(run) / "spec/values.csv")
    values = np.array(list(samples.values()))
    worst_low = min(samples, key=samples.get)
    worst_high = max(samples, key=samples.get)
    rows = [[len(values), f"{np.mean(values) * 1e3:.1f}", f"{np.std(values, ddof=1) * 1e3:.1f}",
             f"{samples[worst_low] * 1e3:.1f} (sample {worst_low})", f"{samples[worst_high] * 1e3:.1f} (sample {worst_high})"]]
    outside = sorted(k for k, v in samples.items() if not WINDOW_LOW <= v <= WINDOW_HIGH)
    failures = [f"sample {k} at {samples[k]:.4f} V is outside the window" for k in outside]
    return table(["samples", "mean (mV)", "sigma (mV)", "lowest (mV)", "highest (mV)"], rows), failures


RECORDS = {"temperature": record_temperature, "ripple": record_ripple, "psrr": record_psrr, "mismatch": record_mismatch}

MODEL_RUN = "signoff sim signoff/regulator.toml model --corner tt,slow,fast -j 3 --out build/records/model"
MISMATCH_RUN = ("signoff sim signoff/regulator.toml startup --corner tt --schematic --samples 300 --at vdd=2.0 "
                "--at iload=8u -j 8 --out build/records/mismatch")

SECTIONS = [
    ("temperature", "Output over temperature", "make records-temperature", "model",
     "The model fitted at each corner, at the corner's supply, at no load and at 8 uA, from 0 to 70 C in "
     "5 C steps (a DC sweep of temperature). The model follows temperature through vref(T) and the thermal "
     "voltage; its other parameters keep their values from the corner's own temperature. Drift is by the "
     "box method."),
    ("ripple", "Ripple under the reader's dips", "make records-ripple", "model",
     "The model fitted at each corner under the life bench's input: the corner's supply plus 0.2 V (at most "
     "3.0 V) through 10 ohm and 1 nF, with dips of 0.2 V for 12.5 us every 25 us and 1 us edges, at 0.8 and "
     "8 uA. The spectrum is taken over 40 whole periods (1 ms) after 100 us of dips, and gives the peak "
     "amplitude of vout at the first five harmonics of 40 kHz."),
    ("psrr", "Supply rejection", "make records-psrr", "model",
     "The model fitted at each corner, at the corner's supply through 10 ohm and 1 nF, PSRR at the pin "
     "(v(vout)/v(vin)) from 1 Hz to 10 MHz at 20 points a decade, at no load, 0.8 uA and 8 uA. The model's "
     "PSRR is held to the psrr bench at 8 uA by the model_psrr row; at no load and 0.8 uA it is not compared "
     "with the transistors here."),
    ("mismatch", "Output over mismatch", "make records-mismatch", "schematic",
     "The start-up bench at tt, 2.0 V and 8 uA, 300 seeded mismatch samples (signoff's samples 1 to 300) on the "
     "schematic of every block, vout at the end of the start-up. The window is 1.056 to 1.344 V."),
]


def document(folder, out):
    """doc/records.rst from the tables that the record targets wrote."""
    parts = ["Records", "=======", "",
             "These records are too long for CI and are made by make targets; this file is generated by "
             "``make records`` with ``scripts/records.py`` from the tables that the targets write in "
             "``build/records``. The model records read the model fitted at tt, slow and fast by the model "
             f"bench (``{MODEL_RUN}``), the same block runs and fit that CI runs. Each record lists its "
             "failures, which are the points that leave the output window or, for supply rejection, fall "
             "under the 12 dB of psrr_wide.", ""]
    missing = []
    for name, title, command, source, about in SECTIONS:
        path = Path(folder) / f"{name}.rst"
        if not path.is_file():
            missing.append(str(path))
            continue
        run = MISMATCH_RUN if name == "mismatch" else MODEL_RUN
        parts += [title, "-" * len(title), "",
                  f"``{command}``, from the {source} (``{run}``). {about}", "", path.read_text().rstrip(), ""]
    if missing:
        raise RecordError(f"no table at {', '.join(missing)}; run its records target first")
    Path(out).write_text("\n".join(parts))


def main():
    parser = argparse.ArgumentParser(description="records too long for CI")
    steps = parser.add_subparsers(dest="step", required=True)
    one = steps.add_parser("table", help="write one record's table from its runs")
    one.add_argument("record", choices=sorted(RECORDS))
    one.add_argument("run", help="the signoff sim output folder the record reads")
    one.add_argument("out", help="the reStructuredText file to write")
    whole = steps.add_parser("document", help="write doc/records.rst from the tables")
    whole.add_argument("folder")
    whole.add_argument("out")
    options = parser.parse_args()
    if options.step == "document":
        try:
            document(options.folder, options.out)
        except RecordError as error:
            sys.exit(f"records.py: {error}")
        print(f"records.py: wrote {options.out}")
        return
    try:
        text, failures = RECORDS[options.record](options.run)
    except (RecordError, ModelError) as error:
        text, failures = "", [f"the record could not be made: {error}"]
    lines = [text] if text else []
    lines.append("Failures: " + ("; ".join(failures) + "." if failures else "none."))
    Path(options.out).write_text("\n\n".join(lines) + "\n")
    print(f"records.py {options.record}: wrote {options.out}" + (f", {len(failures)} failures" if failures else ""))
    if text == "":
        sys.exit(1)


if __name__ == "__main__":
    main()
