#!/usr/bin/env python3
"""Fits model/regulator.va to block runs at one corner and holds it to the transistors.

Run by signoff as the model bench, in $SIGNOFF_DIR, with the corner's header and cells.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN_OVER_Q = 8.617333262e-5
LOAD_HIGH = 8e-6
VIN_LOW = 1.5
VIN_HIGH = 3.0
SWEEP_STEP = 0.05
PIN_DROP = 0.02
TEMPERATURES = (0, 27, 35, 70)
LINE_SPAN = 1.344 - 1.056
PSRR_FREQUENCIES = (100.0, 100e3)


class ModelError(Exception):
    pass


# reading ngspice output

def read_table(path):
    """Columns of a wrdata file; a name that appears twice in a row is a complex vector."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError(f"{path}: no data rows")
    header = lines[0].split()
    for number, line in enumerate(lines[1:], start=2):
        if len(line.split()) != len(header):
            raise ModelError(f"{path}:{number}: {len(line.split())} fields, the header has {len(header)} columns")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise ModelError(f"{path}: not a table of numbers") from None
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: NaN or infinite values")
    columns, index = {}, 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def read_figures(text, names):
    """The values of 'name = number' lines; a name printed twice (by meas and echo) must agree."""
    found = {}
    for name in names:
        values = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise ModelError(f"figure {name} is missing")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {values}") from None
        if max(numbers) - min(numbers) > 1e-6 * max(abs(x) for x in numbers):
            raise ModelError(f"figure {name} printed with different values: {values}")
        found[name] = numbers[-1]
    return found


def at_frequency(columns, name, frequency):
    """A complex vector at one frequency, interpolated on a log scale."""
    scale = columns["frequency"]
    if not scale[0] <= frequency <= scale[-1]:
        raise ModelError(f"{frequency:g} Hz is outside the run's {scale[0]:g} to {scale[-1]:g} Hz")
    values = columns[name]
    where = np.log(scale)
    return complex(np.interp(math.log(frequency), where, values.real),
                   np.interp(math.log(frequency), where, values.imag))


# block fits

def fit_reference(figures):
    """vref(T) as a quadratic about 27 C, its line sensitivity to the rail, and the rail's current."""
    celsius = np.array(TEMPERATURES, dtype=float) - 27
    levels = np.array([figures[f"vref_{t}c_v"] for t in TEMPERATURES])
    second, first, level = np.polyfit(celsius, levels, 2)
    return {"vref0": level, "vref_t1": first, "vref_t2": second,
            "vref_line": figures["line_mv"] * 1e-3 / LINE_SPAN,
            "vref_at_rail": figures["vref_v"], "i_ref": figures["i_vdd_na"] * 1e-9,
            "i_bias": figures["ibias_na"] * 1e-9}


def balance(fb, current):
    """The input where the output current crosses zero, and the transconductance there."""
    fb, current = np.asarray(fb, float), np.asarray(current, float)
    if len(fb) < 3:
        raise ModelError("too few points to find the balance")
    crossings = np.nonzero(np.diff(current >= 0))[0]
    if len(crossings) != 1:
        raise ModelError(f"the output current crosses zero {len(crossings)} times in the sweep, expected once")
    k = crossings[0]
    slope = (current[k + 1] - current[k]) / (fb[k + 1] - fb[k])
    if slope <= 0:
        raise ModelError("the output current falls as fb rises, so out does not rise with fb")
    return fb[k] - current[k] / slope, slope


def fit_swing(fb, current, centre, gm):
    """The output current's limit under a tanh law, from the ends of a sweep about the balance."""
    fb, current = np.asarray(fb, float), np.asarray(current, float)
    limits = []
    for end in (0, -1):
        reach = abs(fb[end] - centre)
        level = abs(current[end])
        if not 0 < level < gm * reach:
            raise ModelError("the amplifier's output current does not bend toward a limit over the sweep")
        low, high = level, 1e3 * level
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if middle * math.tanh(gm * reach / middle) < level else (low, middle)
        limits.append(low)
    return min(limits)


def ekv(x):
    """ln(1 + exp(x/2)) squared, the EKV interpolation from weak to strong inversion."""
    return np.logaddexp(0, np.asarray(x, float) / 2) ** 2


def forward(vsd):
    """The drop that channel-length modulation acts on: vsd when forward, zero when reversed."""
    return 0.05 * np.logaddexp(0, np.asarray(vsd, float) / 0.05)


def pass_current(params, vsg, vsd, thermal):
    slope = params["n_p"] * thermal
    along = ekv((vsg - params["vt_p"]) / slope)
    back = ekv((vsg - params["vt_p"] - params["n_p"] * vsd) / slope)
    return params["is_p"] * (along - back) * (1 + params["lambda_p"] * forward(vsd))


def level_at(vsg, current, target):
    """The source-gate voltage that carries a current, interpolated on a log scale."""
    vsg, current = np.asarray(vsg, float), np.asarray(current, float)
    order = np.argsort(vsg)
    vsg, current = vsg[order], current[order]
    if np.any(current <= 0) or np.any(np.diff(current) <= 0):
        raise ModelError("the pass current does not rise steadily with the source-gate voltage")
    if not current[0] <= target <= current[-1]:
        raise ModelError(f"{target:g} A is outside the sweep's {current[0]:g} to {current[-1]:g} A")
    return float(np.interp(math.log(target), np.log(current), vsg))


def fit_pass(vsg_low, vsg_high, i_low, i_high, gm_high, gds_high, vsd, thermal):
    """EKV parameters through both operating points, with the measured gm and gds at the high one."""
    if not (vsg_high > vsg_low and i_high > i_low > 0 and gm_high > 0 and gds_high >= 0):
        raise ModelError("the pass device's operating points are out of order")
    lam = 0.0

    def through(n):
        # threshold that gives the measured current ratio, then the scale
        slope = n * thermal

        def ratio(vt):
            return ekv((vsg_high - vt) / slope) / ekv((vsg_low - vt) / slope)

        low, high = vsg_low - 2.0, vsg_high + 2.0
        target = i_high / i_low
        if not ratio(low) < target < ratio(high):
            raise ModelError("no threshold reproduces the pass device's current ratio")
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if ratio(middle) < target else (low, middle)
        vt = (low + high) / 2
        scale = i_high / ((ekv((vsg_high - vt) / slope) - ekv((vsg_high - vt - n * vsd) / slope)) * (1 + lam * float(forward(vsd))))
        return {"is_p": float(scale), "vt_p": float(vt), "n_p": n, "lambda_p": lam}

    def gm_of(params):
        step = 1e-4
        return (pass_current(params, vsg_high + step, vsd, thermal) - pass_current(params, vsg_high - step, vsd, thermal)) / (2 * step)

    # in weak inversion at both points the slope factor alone sets the current ratio
    weakest = (vsg_high - vsg_low) / (thermal * math.log(i_high / i_low))
    for _ in range(3):
        low, high = 0.5, min(3.0, weakest * 0.999)
        if not (gm_of(through(low)) < gm_high < gm_of(through(high))):
            raise ModelError("no slope factor reproduces the pass device's gm with its current ratio")
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if gm_of(through(middle)) < gm_high else (low, middle)
        params = through((low + high) / 2)
        lam = gds_high / (i_high - gds_high * float(forward(vsd)))
    return through(params["n_p"])


def lumped_damping(frequency, admittance):
    """A capacitor in parallel with a series R-C, fitted to an admittance over frequency."""
    frequency, admittance = np.asarray(frequency, float), np.asarray(admittance, complex)
    omega = 2 * np.pi * frequency
    low, high = 0, len(frequency) - 1

    def elements(shunt):
        z_low = 1 / (admittance[low] - 1j * omega[low] * shunt)
        z_high = 1 / (admittance[high] - 1j * omega[high] * shunt)
        return float(z_high.real), float(-1 / (omega[low] * z_low.imag))

    def error(shunt):
        resistance, capacitance = elements(shunt)
        model = 1j * omega * shunt + 1 / (resistance + 1 / (1j * omega * capacitance))
        return float(np.sum(np.abs(np.log(model / admittance)) ** 2))

    top = admittance[high].imag / omega[high]
    low_shunt, high_shunt = 0.0, top
    for _ in range(100):
        a = low_shunt + (high_shunt - low_shunt) * 0.382
        b = low_shunt + (high_shunt - low_shunt) * 0.618
        if error(a) < error(b):
            high_shunt = b
        else:
            low_shunt = a
    shunt = (low_shunt + high_shunt) / 2
    resistance, capacitance = elements(shunt)
    if not (shunt > 0 and resistance > 0 and capacitance > 0):
        raise ModelError("the gate's admittance to vin is not a capacitor beside a series R-C")
    return {"c_gv": shunt, "r_d": resistance, "c_d": capacitance}


def line_admittance(omega, shunt, resistance, body, capacitance):
    """A capacitor beside the damping resistor in two halves, with the body capacitance between them,
    in series with the damping capacitor."""
    half = resistance / 2
    middle = 1j * omega * body + 1 / (half + 1 / (1j * omega * capacitance))
    return 1j * omega * shunt + 1 / (half + 1 / middle)


def fit_damping(frequency, admittance):
    """The gate's network to vin: c_gv beside r_d, whose capacitance to its body on vin (c_b) sits at
    its middle, in series with c_d. The R-C without a body, fitted below 100 kHz, is the start."""
    frequency, admittance = np.asarray(frequency, float), np.asarray(admittance, complex)
    omega = 2 * np.pi * frequency
    low = frequency <= 1e5
    if low.sum() < 3 or low.sum() == len(frequency):
        raise ModelError("the gate's admittance needs points both below and above 100 kHz")
    start = lumped_damping(frequency[low], admittance[low])

    def error(logs):
        return float(np.sum(np.abs(np.log(line_admittance(omega, *np.exp(logs)) / admittance)) ** 2))

    logs = np.log([start["c_gv"], start["r_d"], 0.1 * start["c_gv"], start["c_d"]])
    for _ in range(3):
        logs, value = simplex(error, logs, steps=1500)
    if value > 0.01 * len(frequency):
        raise ModelError("the gate's admittance to vin does not fit a capacitor beside the damping line")
    shunt, resistance, body, capacitance = (float(v) for v in np.exp(logs))
    return {"c_gv": shunt, "r_d": resistance, "c_b": body, "c_d": capacitance}


def simplex(function, start, steps=400):
    """Nelder-Mead minimum of a function of a few variables."""
    points = [np.asarray(start, float)]
    for k in range(len(start)):
        point = np.array(start, float)
        point[k] += 0.5
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(steps):
        order = np.argsort(values)
        points, values = [points[k] for k in order], [values[k] for k in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = function(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [function(point) for point in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_pole(frequency, transconductance):
    """A transconductance with one pole: its low-frequency value and time constant."""
    frequency, transconductance = np.asarray(frequency, float), np.asarray(transconductance, complex)
    level = transconductance[0].real
    if level <= 0:
        raise ModelError("the amplifier's transconductance is not positive")
    lag = (level / transconductance).imag
    band = (np.abs(transconductance) < 0.95 * level) & (np.abs(transconductance) > 0.2 * level)
    if band.sum() < 2:
        raise ModelError("the amplifier's transconductance does not roll off inside the run")
    # 1/gm grows as (1 + j f/fp)/gm0 under one pole
    slope = np.sum(lag[band] * frequency[band]) / np.sum(frequency[band] ** 2)
    return level, 1 / (2 * np.pi / slope) if slope > 0 else 0.0


def bias_basis(omega, tau_h, w_h, q_h):
    """The four responses of the bias state to the source-gate voltage: a pole at 1/tau_h, then a
    resonance at w_h of quality q_h, taken from its two states, its input and the voltage itself."""
    s = 1j * omega
    resonant = 1 + s / (q_h * w_h) + (s / w_h) ** 2
    whole = (1 + s * tau_h) * resonant
    return np.stack([1 / whole, (s / w_h) / whole, resonant / whole, np.ones_like(s)])


def fit_bias(frequency, targets):
    """Shared poles and one set of weights for each target response, on a relative error."""
    frequency = np.asarray(frequency, float)
    targets = [np.asarray(target, complex) for target in targets]
    omega = 2 * np.pi * frequency
    weights = [1 / np.maximum(np.abs(target), 0.05 * np.sqrt(np.mean(np.abs(target) ** 2))) for target in targets]

    def solve(logs):
        basis = bias_basis(omega, *np.exp(logs))
        found, error = [], 0.0
        for target, weight in zip(targets, weights):
            matrix = (basis * weight).T
            stacked = np.vstack([matrix.real, matrix.imag])
            wanted = np.concatenate([(target * weight).real, (target * weight).imag])
            weights_fit = np.linalg.lstsq(stacked, wanted, rcond=None)[0]
            found.append(weights_fit)
            error += float(np.mean(np.abs(weights_fit @ basis * weight - target * weight) ** 2))
        return found, error / len(targets)

    best = None
    for pole in (0.03, 0.1, 0.3):
        for resonance in (0.3, 1.0, 3.0):
            for quality in (0.5, 1.0, 2.0):
                start = np.log([1 / (2 * np.pi * pole * 1e6), 2 * np.pi * resonance * 1e6, quality])
                logs, value = simplex(lambda x: solve(x)[1], start, 600)
                if best is None or value < best[1]:
                    best = (logs, value)
    logs, value = simplex(lambda x: solve(x)[1], best[0], 1500)
    if value > 0.05:
        raise ModelError(f"the amplifier's bias response fits its law only to {value:.3g}")
    found, _ = solve(logs)
    return dict(zip(("tau_h", "w_h", "q_h"), (float(x) for x in np.exp(logs)))), found, value


def fit_limiter(vin, current, thermal, knee=30e-9, floor=3e-9):
    """The sink's EKV-like law fitted on a log scale where the limiter conducts, and the leakage
    below as an exponential."""
    vin, current = np.asarray(vin, float), np.asarray(current, float)
    if np.any(current <= 0):
        raise ModelError("the limiter's current is not positive over the sweep")
    sink, leak = current > knee, current < floor
    if sink.sum() < 4 or leak.sum() < 2:
        raise ModelError("the limiter's sweep has too few points on its sink or its leakage")
    logs = np.log(current[sink])
    slopes = np.linspace(1, 20, 191)[:, None, None]
    onsets = np.arange(vin[0] - 0.5, vin[-1], 0.005)[None, :, None]
    shapes = np.log(ekv((vin[sink][None, None, :] - onsets) / (slopes * thermal)))
    scales = np.mean(logs - shapes, axis=2, keepdims=True)
    errors = np.sum((logs - shapes - scales) ** 2, axis=2)
    k, j = np.unravel_index(np.argmin(errors), errors.shape)
    if errors[k, j] / sink.sum() > 0.05:
        raise ModelError("the limiter's current does not fit the sink law")
    rate, level = np.polyfit(vin[leak], np.log(current[leak]), 1)
    if rate <= 0:
        raise ModelError("the limiter's leakage does not rise with the input")
    return {"is_l": float(math.exp(scales[k, j, 0])), "v0_l": float(onsets[0, j, 0]), "m_l": float(slopes[k, 0, 0]),
            "il_l": float(math.exp(level)), "vl_l": float(1 / rate)}


def fit_offset(vins, offsets, vin0):
    """Offset as a quartic in vin about the corner's supply, through five input levels."""
    if len(vins) != 5:
        raise ModelError("the offset needs five input levels")
    return np.polyfit(np.asarray(vins, float) - vin0, np.asarray(offsets, float), 4)[::-1]


# comparison

def sweep_error(transistor, model, step=SWEEP_STEP, reach=PIN_DROP):
    """Largest difference of vout between two vout(vin) curves, in mV, on a grid of vin from 1.5 V
    to the lower of their tops, which the limiter's current through the source may hold a little
    under 3.0 V."""
    for name, (vin, vout) in (("transistor", transistor), ("model", model)):
        vin = np.asarray(vin, float)
        if len(vin) < 2 or np.any(np.diff(vin) <= 0):
            raise ModelError(f"the {name} sweep does not rise steadily in vin")
        if vin[0] > VIN_LOW + 1e-3 or vin[-1] < VIN_HIGH - reach:
            raise ModelError(f"the {name} sweep covers {vin[0]:.3f} to {vin[-1]:.3f} V, not {VIN_LOW} to {VIN_HIGH} V")
    top = min(transistor[0][-1], model[0][-1], VIN_HIGH)
    grid = np.append(np.arange(VIN_LOW, top, step), top)
    worst = 0.0
    for point in grid:
        a = np.interp(point, *transistor)
        b = np.interp(point, *model)
        worst = max(worst, abs(a - b) * 1e3)
    return worst


def rising_part(time, vin, vout, start, stop):
    """The part of a transient between two times, as vout against a rising vin."""
    time, vin, vout = (np.asarray(x, float) for x in (time, vin, vout))
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 10:
        raise ModelError("the transient has too few points on its rising sweep")
    vin, vout = vin[keep], vout[keep]
    # ngspice can repeat a level on a step; keep the first of equal levels
    order = np.argsort(vin, kind="stable")
    vin, vout = vin[order], vout[order]
    unique = np.concatenate(([True], np.diff(vin) > 0))
    return vin[unique], vout[unique]


def psrr_points(frequency, psrr_db):
    """PSRR at the comparison frequencies and its least value."""
    frequency, psrr_db = np.asarray(frequency, float), np.asarray(psrr_db, float)
    if len(frequency) < 10 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the PSRR curve has too few points or a frequency out of order")
    points = [float(np.interp(math.log(f), np.log(frequency), psrr_db)) for f in PSRR_FREQUENCIES]
    return points + [float(np.min(psrr_db))]


# running ngspice

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: file not found")

    def deck(self, source, params, name, with_cells=True, prelude=""):
        """A committed deck with the corner's header and cells, its .param lines overridden."""
        lines = Path(source).read_text().splitlines()
        body, includes = [], []
        for line in lines[1:]:
            match = re.match(r"(?i)^\.include\s+(\S+)", line)
            if match:
                # files beside the deck are the project's; others are written in the run's folder
                beside = Path(source).parent / match[1]
                includes.append(f".include {beside.resolve() if beside.exists() else match[1]}")
            elif line.strip().lower() != ".end":
                body.append(line)
        head = [f"{lines[0]}", prelude, f".include {self.header.resolve()}"]
        if with_cells:
            head.append(f".include {self.netlist.resolve()}")
        overrides = [f".param {key}={value:.10g}" if isinstance(value, float) else f".param {key}={value}"
                     for key, value in params.items()]
        # the last .param wins, so the overrides stand after the deck's own
        first_control = next((i for i, line in enumerate(body) if line.strip().lower().startswith(".control")), len(body))
        text = "\n".join([*head, *includes, *body[:first_control], *overrides, *body[first_control:], ".end", ""])
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, source, params, name, **options):
        deck = self.deck(source, params, name, **options)
        log = self.folder / f"{name}.log"
        with open(log, "w") as out:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=out, stderr=subprocess.STDOUT)
        text = log.read_text()
        errors = re.findall(r"(?im)^\s*(?:error|fatal)\b.*$|^.*\berror:.*$|^.*unrecognized parameter.*$", text)
        if done.returncode != 0 or errors:
            raise ModelError(f"{name}: ngspice {'exit ' + str(done.returncode) if done.returncode else 'reported'} "
                             f"{'; '.join(errors[:2]) or 'no error text'} (see {log})")
        if "Transient op finished" in text:
            raise ModelError(f"{name}: the operating point converged only by the transient fallback")
        return text


# the bench

def corner_from_environment():
    try:
        return {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                "folder": Path(os.environ["SIGNOFF_DIR"]), "header": Path(os.environ["SIGNOFF_HEADER"]),
                "netlist": Path(os.environ["SIGNOFF_NETLIST"])}
    except KeyError as missing:
        raise ModelError(f"{missing} is not set; signoff runs this as the model bench") from None


def characterise_reference(runner):
    """vref(T), its line sensitivity and the rail's current, from the reference's own bench."""
    text = runner.run(ROOT / "benches/ref.spice", {}, "ref")
    names = ["vref_v", "i_vdd_na", "ibias_na", "line_mv", *(f"vref_{t}c_v" for t in TEMPERATURES)]
    return fit_reference(read_figures(text, names))


def characterise_divider(runner, reference):
    """The divider's ratio at the rail that the reference gives, and the rail that follows."""
    guess = reference["vref_at_rail"] / (2 / 3)
    divider = read_figures(runner.run(ROOT / "model/divider.spice", {"vrail": guess}, "divider"), ["ratio", "i_top"])
    rail = (reference["vref_at_rail"] + reference["vref_line"] * (guess - 1.2)) / divider["ratio"]
    return divider, rail


def characterise_pass(runner, vdd, rail, i_low, thermal):
    """The pass device's law from a sweep, and its network's elements at the full load."""
    runner.run(ROOT / "model/pass.spice", {"vin": vdd, "vrail": rail, "vsg": 0.6}, "pass_sweep")
    sweep = read_table(runner.folder / "pass_dc.txt")
    i_high = i_low + LOAD_HIGH
    vsg_low = level_at(sweep["vsg"], sweep["id"], i_low)
    vsg_high = level_at(sweep["vsg"], sweep["id"], i_high)
    runner.run(ROOT / "model/pass.spice", {"vin": vdd, "vrail": rail, "vsg": vsg_high}, "pass")
    gate = read_table(runner.folder / "pass_gate.txt")
    out = read_table(runner.folder / "pass_out.txt")
    gm_pass = at_frequency(gate, "g_vin", 10).real
    gds_pass = -at_frequency(out, "o_vout", 10).real
    params = fit_pass(vsg_low, vsg_high, i_low, i_high, gm_pass, gds_pass, vdd - rail, thermal)
    params |= {"i_high": i_high, "gm_p_high": gm_pass, "vsg_low": vsg_low, "vsg_high": vsg_high}

    # the gm current leaves vin and enters vout, so the gate's own admittance to vin is what stays
    band = (gate["frequency"] >= 100) & (gate["frequency"] <= 2e6)
    params |= fit_damping(gate["frequency"][band], gate["g_vin"][band] + gate["g_vout"][band].real)
    omega = 2 * math.pi * 1e6
    params["c_gd"] = at_frequency(gate, "g_vout", 1e6).imag / omega
    to_ground = -(at_frequency(gate, "g_gate", 1e6) + at_frequency(gate, "g_vin", 1e6) + at_frequency(gate, "g_vout", 1e6))
    params["c_gg"] = to_ground.imag / omega
    params["c_c"] = at_frequency(out, "o_casc", 1e6).imag / omega
    params["c_out"] = -at_frequency(out, "o_vout", 1e6).imag / omega - params["c_gd"] - params["c_c"]
    return params


def characterise_amplifier(runner, vdd, rail, vref, ibias, vsg_low, vsg_high):
    """The amplifier's balance over vin at both loads, then its admittances at the full load."""
    params = {"vin0": vdd}
    vins = tuple(np.linspace(VIN_LOW, VIN_HIGH, 5))
    for load, vsg in (("low", vsg_low), ("high", vsg_high)):
        offsets, slopes, supplies = [], [], []
        for index, vin in enumerate(vins):
            settings = {"vin": vin, "vrail": rail, "vref": vref, "ibias": ibias, "vsg": vsg, "fb": vref}
            runner.run(ROOT / "model/ea.spice", settings, f"ea_{load}_{index}")
            table = read_table(runner.folder / "ea_dc.txt")
            fb, slope = balance(table["v-sweep"], table["iout"])
            if index == 0:
                params[f"imax_{load}"] = fit_swing(table["v-sweep"], table["iout"], fb, slope)
            offsets.append(fb - vref)
            slopes.append(slope)
            supplies.append(float(np.interp(fb, table["v-sweep"], table["isupply"])))
        params |= {f"vos{order}_{load}": float(value) for order, value in enumerate(fit_offset(vins, offsets, vdd))}
        params[f"gm_{load}"] = float(np.interp(vdd, vins, slopes))
        params[f"iq_{load}"] = float(np.interp(vdd, vins, supplies))

    settings = {"vin": vdd, "vrail": rail, "vref": vref, "ibias": ibias, "vsg": vsg_high, "fb": vref + params["vos0_high"]}
    runner.run(ROOT / "model/ea_ac.spice", settings, "ea_ac")
    from_fb = read_table(runner.folder / "ea_fb.txt")
    from_out = read_table(runner.folder / "ea_out.txt")
    from_vin = read_table(runner.folder / "ea_vin.txt")
    cascode = read_table(runner.folder / "ea_casc.txt")
    gm_ac, params["tau_gm"] = fit_pole(from_fb["frequency"], from_fb["a_fb"])
    params["gmc"] = 1 / at_frequency(cascode, "z_casc", 10).real
    omega = 2 * math.pi * 1e6
    params["c_casc"] = (1 / at_frequency(cascode, "z_casc", 1e6)).imag / omega

    # The replica moves the bias with the pass gate's source-gate voltage, and the gate's own swing
    # reaches the bias through the devices' capacitances. Each shifts the cascode's source and the
    # output current, so four responses are fitted with shared poles.
    s = 2j * np.pi * from_vin["frequency"]
    top = abs(s[-1])
    params["c_ov"] = max(from_vin["a_vin"][-1].imag / top, 0.0)
    common = from_vin["a_vin"] + from_out["a_out"]
    params["c_og"] = max(-common[-1].imag / top, 0.0)
    casc_vsg = from_vin["c_vin"] / cascode["z_casc"]
    casc_gate = (from_vin["c_vin"] + from_out["c_out"]) / cascode["z_casc"]
    out_vsg = from_vin["a_vin"] - from_vin["a_vin"][0].real - cascode["a_casc"] * casc_vsg - s * params["c_ov"]
    out_gate = common - common[0].real + s * params["c_og"] - cascode["a_casc"] * casc_gate
    poles, weights, residual = fit_bias(from_vin["frequency"], [casc_vsg, out_vsg, casc_gate, out_gate])
    params |= poles
    for name, found in zip(("kc", "kd", "kcg", "kdg"), weights):
        params |= {f"{name}_{part}": float(value) for part, value in zip(("ring", "swing", "slow", "now"), found)}

    # At DC the bias's pull on the cascode's source and on the output cancel. The DC law carries
    # the measured output conductance, so the fit may not add one of its own.
    for into_casc, into_out in (("kc", "kd"), ("kcg", "kdg")):
        net = sum(params[f"{name}_{part}"] for name in (into_casc, into_out) for part in ("ring", "slow", "now"))
        params[f"{into_out}_now"] -= net

    notes = {"gm_ac": gm_ac, "go_ac": -at_frequency(from_out, "a_out", 10).real, "bias_fit": residual,
             "rail_coupling": abs(at_frequency(read_table(runner.folder / "ea_rail.txt"), "a_rail", 1e6))}
    return params, notes


def characterise(runner, vdd, temp):
    """Every block at the corner, and the model's parameters from them."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    reference = characterise_reference(runner)
    params = {key: reference[key] for key in ("vref0", "vref_t1", "vref_t2", "vref_line")}
    params["vrail0"] = 1.2
    divider, rail = characterise_divider(runner, reference)
    params["ratio"] = divider["ratio"]
    params["i_rail"] = reference["i_ref"] + divider["i_top"]
    params |= characterise_pass(runner, vdd, rail, params["i_rail"], thermal)
    vref = reference["vref_at_rail"] + reference["vref_line"] * (rail - 1.2)
    amplifier, notes = characterise_amplifier(runner, vdd, rail, vref, reference["i_bias"],
                                              params["vsg_low"], params["vsg_high"])
    params |= amplifier
    runner.run(ROOT / "model/limiter.spice", {}, "limiter")
    table = read_table(runner.folder / "limiter_dc.txt")
    params |= fit_limiter(table["v-sweep"], table["ilim"], thermal)
    return params, notes | {"rail": rail}


def model_card(params):
    return ".model regmodel regulator " + " ".join(f"{key}={value:.10g}" for key, value in sorted(params.items())) + "\n"


def main():
    corner = corner_from_environment()
    folder = corner["folder"]
    runner = Runner(folder, corner["header"], corner["netlist"])
    params, diagnostics = characterise(runner, corner["vdd"], corner["temp"])
    (folder / "model.spice").write_text(model_card(params))

    compiled = subprocess.run(["openvaf", str(ROOT / "model/regulator.va"), "-o", str(folder / "regulator.osdi")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"openvaf: {compiled.stderr.strip() or compiled.stdout.strip()}")

    runner.run(ROOT / "model/check.spice", {}, "check", with_cells=False, prelude="")
    errors, models = [], {}
    for load in ("0", "8u"):
        text = runner.run(ROOT / "benches/dc.spice", {"iload": load}, f"dc_{load}")
        timing = read_figures(text, ["sweep_start_s", "sweep_stop_s"])
        table = read_table(folder / "dc.txt")
        transistor = rising_part(table["time"], table["v(vin)"], table["v(vout)"],
                                 timing["sweep_start_s"], timing["sweep_stop_s"])
        model = read_table(folder / f"model_dc_{load}.txt")
        models[load] = (model["v(vin)"], model["v(vout)"])
        errors.append(sweep_error(transistor, models[load]))
        (folder / f"dc_{load}.txt").write_text((folder / "dc.txt").read_text())

    runner.run(ROOT / "benches/psrr.spice", {"iload": "8u"}, "psrr")
    transistor = read_table(folder / "psrr.txt")
    model = read_table(folder / "model_psrr.txt")
    points_t = psrr_points(transistor["frequency"], transistor["psrr_db"])
    points_m = psrr_points(model["frequency"], model["psrr_db"])
    differences = [abs(a - b) for a, b in zip(points_t, points_m)]

    for load, (vin, vout) in models.items():
        print(f"vout_model_{load}_v = {np.interp(corner['vdd'], vin, vout):.6g}")
    print(f"vout_err_mv = {max(errors):.6g}")
    print(f"vout_err_0_mv = {errors[0]:.6g}")
    print(f"vout_err_8u_mv = {errors[1]:.6g}")
    print(f"psrr_err_db = {max(differences):.6g}")
    for label, a, b in zip(("100hz", "100khz", "min"), points_t, points_m):
        print(f"psrr_{label}_transistor_db = {a:.6g}")
        print(f"psrr_{label}_model_db = {b:.6g}")
    for key, value in diagnostics.items():
        if value is not None:
            print(f"note: {key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ModelError as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
