import importlib.util
import io
import math
import os
import shutil
import subprocess
import sys
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "reduce.py"
CASES = Path(__file__).resolve().parent / "cases"

TAU = 0.2e-3
VFINAL = 1.2


def run(mode, directory=None, *options, environment=None):
    command = [sys.executable, str(SCRIPT), mode, *options]
    if directory is not None:
        command += ["--dir", str(directory)]
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run(command, capture_output=True, text=True, env=env, cwd=ROOT)


def load_script():
    specification = importlib.util.spec_from_file_location("reduce", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


REDUCE = load_script()


def parse(stdout):
    table = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        table[name] = float(value)
    return table


def figures(result):
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


# in-process run for the passing cases, to keep the file fast
def reduce(mode, directory, *options):
    argv = ["reduce.py", mode, "--dir", str(directory), *options]
    stdout = io.StringIO()
    with mock.patch.object(sys, "argv", argv), redirect_stdout(stdout):
        assert REDUCE.main() == 0
    return parse(stdout.getvalue())


def assert_fails(result, message):
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1
    assert message in lines[0]


def write_table(path, names, columns):
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for row in zip(*columns):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


# settle

def write_startup(directory, time, vout, final=VFINAL):
    write_table(directory / "startup.txt", ["time", "vout"], [time, vout])
    (directory / "final.txt").write_text(f"vfinal = {final}\n")


def exponential(start, delay=0.0, tau=TAU, stop=3e-3):
    time = np.arange(0, stop + 0.5e-6, 1e-6)
    elapsed = np.clip(time - delay, 0, None)
    return time, VFINAL + (start - VFINAL) * np.exp(-elapsed / tau)


def test_settle_rising_exponential(tmp_path):
    write_startup(tmp_path, *exponential(0.0))
    result = reduce("settle", tmp_path)
    assert result["t_settle_ms"] == pytest.approx(0.78240, rel=1e-3)


def test_settle_falling_exponential(tmp_path):
    write_startup(tmp_path, *exponential(1.5 * VFINAL))
    result = reduce("settle", tmp_path)
    assert result["t_settle_ms"] == pytest.approx(0.64378, rel=1e-3)


def test_settle_counts_from_t0(tmp_path):
    write_startup(tmp_path, *exponential(0.0, delay=0.5e-3))
    shifted = reduce("settle", tmp_path, "--t0", "0.5e-3")
    assert shifted["t_settle_ms"] == pytest.approx(0.78240, rel=1e-3)
    plain = reduce("settle", tmp_path)
    assert plain["t_settle_ms"] == pytest.approx(1.28240, rel=1e-3)


def test_settle_band_option(tmp_path):
    write_startup(tmp_path, *exponential(0.0))
    result = reduce("settle", tmp_path, "--band", "0.05")
    assert result["t_settle_ms"] == pytest.approx(0.59915, rel=1e-3)


def test_settle_inside_band_from_start(tmp_path):
    write_startup(tmp_path, *exponential(1.01 * VFINAL))
    assert reduce("settle", tmp_path)["t_settle_ms"] == 0


def test_settle_takes_last_exit():
    # back inside the band (1.224 V) on the falling edge of the spike
    result = figures(run("settle", CASES / "settle_spike"))
    assert result["t_settle_ms"] == pytest.approx(1.676, abs=1e-6)


def test_settle_reads_signoff_dir():
    result = run("settle", environment={"SIGNOFF_DIR": str(CASES / "settle_spike")})
    assert figures(result)["t_settle_ms"] == pytest.approx(1.676, abs=1e-6)


def test_settle_dir_overrides_signoff_dir(tmp_path):
    environment = {"SIGNOFF_DIR": str(CASES / "settle_spike")}
    assert_fails(run("settle", tmp_path, environment=environment), "startup.txt: file not found")


def test_settle_fails_when_unsettled(tmp_path):
    write_startup(tmp_path, *exponential(0.0, tau=2e-3))
    assert_fails(run("settle", tmp_path), "is outside the band, not settled")


def test_settle_fails_on_nan(tmp_path):
    time, vout = exponential(0.0)
    vout[100] = np.nan
    write_startup(tmp_path, time, vout)
    assert_fails(run("settle", tmp_path), "column vout holds NaN or infinite values")


def test_settle_fails_without_final(tmp_path):
    write_startup(tmp_path, *exponential(0.0))
    (tmp_path / "final.txt").write_text("vout_final = 1.2\n")
    assert_fails(run("settle", tmp_path), "expected one line 'vfinal = number', found 0")


@pytest.mark.parametrize("case, message", [
    ("garbled_row", "startup.txt:5: 6 fields, header has 2"),
    ("missing_column", "startup.txt: column vout missing"),
])
def test_settle_fails_on_bad_case(case, message):
    assert_fails(run("settle", CASES / case), message)


def test_settle_fails_on_repeated_header(tmp_path):
    shutil.copy(CASES / "settle_spike" / "final.txt", tmp_path)
    lines = (CASES / "settle_spike" / "startup.txt").read_text().splitlines()
    lines.insert(3, lines[0])
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    assert_fails(run("settle", tmp_path), "startup.txt:4: not a row of numbers")


def test_no_run_folder_fails():
    assert_fails(run("settle"), "no run folder, set SIGNOFF_DIR or give --dir")


@pytest.mark.parametrize("mode, name", [
    ("settle", "startup.txt"), ("psrr", "psrr.txt"), ("life", "life.txt"), ("returns", "returns.txt"),
])
def test_missing_file_fails(tmp_path, mode, name):
    assert_fails(run(mode, tmp_path), f"{name}: file not found")


# psrr

def sweep(start=0.9, stop=1.001e7, per_decade=100):
    count = math.ceil(per_decade * math.log10(stop / start)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def notched(frequency, base):
    notch = 1 - np.exp(-((np.log10(frequency) - math.log10(30e3)) / 0.1) ** 2)
    return base(np.log10(frequency)) * notch


def write_psrr(directory, frequency, rejection, source=None):
    write_table(directory / "psrr.txt", ["frequency", "psrr_db"], [frequency, rejection])
    source = rejection if source is None else source
    write_table(directory / "psrr_10k.txt", ["frequency", "psrr_db"], [frequency, source])


@pytest.mark.parametrize("base", [
    lambda decade: 35 + 5 * np.abs(decade - 3),
    lambda decade: 35 + 5 * decade,
], ids=["least_at_100_hz", "least_at_10_hz"])
def test_psrr_band_edge_and_notch(tmp_path, base):
    frequency = sweep()
    write_psrr(tmp_path, frequency, notched(frequency, base))
    result = reduce("psrr", tmp_path)
    assert result["psrr_band_db"] == pytest.approx(40, abs=1e-3)
    assert result["psrr_min_db"] == pytest.approx(0, abs=0.1)
    assert result["psrr_fmin_hz"] == pytest.approx(30e3, rel=0.02)


def test_psrr_dip_inside_band(tmp_path):
    frequency = sweep()
    rejection = notched(frequency, lambda decade: 35 + 5 * np.abs(decade - 3))
    rejection[np.argmin(np.abs(frequency - 40))] = 25
    write_psrr(tmp_path, frequency, rejection)
    assert reduce("psrr", tmp_path)["psrr_band_db"] == pytest.approx(25, abs=1e-6)


@pytest.mark.parametrize("depths, worst", [((20, 10), 1e5), ((10, 20), 1e3)])
def test_psrr_deeper_of_two_notches(tmp_path, depths, worst):
    frequency = sweep()
    decade = np.log10(frequency)
    rejection = np.full(len(frequency), 50.0)
    for depth, centre in zip(depths, [3.0, 5.0]):
        rejection -= (50 - depth) * np.exp(-((decade - centre) / 0.2) ** 2)
    write_psrr(tmp_path, frequency, rejection)
    result = reduce("psrr", tmp_path)
    assert result["psrr_min_db"] == pytest.approx(10, abs=0.1)
    assert result["psrr_fmin_hz"] == pytest.approx(worst, rel=0.02)
    assert result["psrr_band_db"] == pytest.approx(50, abs=0.1)


def test_psrr_accepts_twenty_per_decade_within_tolerance(tmp_path):
    frequency = sweep(start=1.0009, stop=1e7, per_decade=20)
    write_psrr(tmp_path, frequency, np.full(len(frequency), 50.0))
    result = reduce("psrr", tmp_path)
    assert result["psrr_band_db"] == 50


@pytest.mark.parametrize("frequency, message", [
    (sweep(start=1.002), "sweep starts at 1.002 Hz, above 1 Hz"),
    (sweep(start=2.0), "sweep starts at 2 Hz, above 1 Hz"),
    (sweep(stop=5e6), "below 10 MHz"),
    (sweep(per_decade=19), "points per decade somewhere, need 20"),
    (np.concatenate([sweep(stop=1e3), sweep(start=1e4)[1:]]), "points per decade somewhere, need 20"),
], ids=["start_1p002", "start_2", "stop_5meg", "per_decade_19", "gap"])
def test_psrr_fails_on_short_or_sparse_sweep(tmp_path, frequency, message):
    write_psrr(tmp_path, frequency, np.full(len(frequency), 50.0))
    assert_fails(run("psrr", tmp_path), message)


def test_psrr_fails_on_decreasing_frequency(tmp_path):
    frequency = sweep()
    frequency[200], frequency[201] = frequency[201], frequency[200]
    write_psrr(tmp_path, frequency, np.full(len(frequency), 50.0))
    assert_fails(run("psrr", tmp_path), "frequency is not positive and increasing")


def test_psrr_fails_on_nan(tmp_path):
    frequency = sweep()
    rejection = np.full(len(frequency), 50.0)
    rejection[300] = np.nan
    write_psrr(tmp_path, frequency, rejection)
    assert_fails(run("psrr", tmp_path), "column psrr_db holds NaN or infinite values")


@pytest.mark.parametrize("band_shift, notch_shift, delta", [(0.3, -0.7, 0.7), (-0.9, 0.2, 0.9)],
                         ids=["minimum_moves_more", "band_moves_more"])
def test_psrr_source_delta(tmp_path, band_shift, notch_shift, delta):
    frequency = sweep()
    base = notched(frequency, lambda decade: 35 + 5 * np.abs(decade - 3))
    source = base + np.where(frequency < 1e3, band_shift, notch_shift)
    write_psrr(tmp_path, frequency, base, source)
    result = reduce("psrr", tmp_path)
    assert result["psrr_band_10k_db"] == pytest.approx(40 + band_shift, abs=1e-3)
    assert result["psrr_min_10k_db"] == pytest.approx(result["psrr_min_db"] + notch_shift, abs=1e-6)
    assert result["source_delta_db"] == pytest.approx(delta, abs=1e-3)


def test_psrr_same_source_gives_no_delta(tmp_path):
    frequency = sweep()
    write_psrr(tmp_path, frequency, notched(frequency, lambda decade: 35 + 5 * decade))
    assert reduce("psrr", tmp_path)["source_delta_db"] == 0


def test_psrr_fails_without_10k_sweep(tmp_path):
    frequency = sweep()
    write_psrr(tmp_path, frequency, np.full(len(frequency), 50.0))
    (tmp_path / "psrr_10k.txt").unlink()
    assert_fails(run("psrr", tmp_path), "psrr_10k.txt: file not found")


def test_psrr_fails_on_garbled_10k_sweep(tmp_path):
    frequency = sweep()
    write_psrr(tmp_path, frequency, np.full(len(frequency), 50.0))
    path = tmp_path / "psrr_10k.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].split()[0] + " 50.0 12"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run("psrr", tmp_path), "psrr_10k.txt:5: 3 fields, header has 2")


def test_psrr_fails_on_short_10k_sweep(tmp_path):
    frequency = sweep()
    flat = np.full(len(frequency), 50.0)
    write_psrr(tmp_path, frequency, flat)
    short = sweep(stop=5e6)
    write_table(tmp_path / "psrr_10k.txt", ["frequency", "psrr_db"], [short, np.full(len(short), 50.0)])
    assert_fails(run("psrr", tmp_path), "psrr_10k.txt: sweep ends at")


# life

def pulse(time, moment, tau=20e-6):
    elapsed = np.clip((time - moment) / tau, 0, None)
    return elapsed * np.exp(1 - elapsed)


def life_trace(steps, high=8e-6, stop=5e-3):
    time = np.arange(0, stop + 0.5e-6, 1e-6)
    vout = np.minimum(time / 1e-3, 1) * VFINAL
    knots, levels = [0.0], [0.8e-6]
    for moment, rising, size in steps:
        knots += [moment - 1e-6, moment + 1e-6]
        levels += [levels[-1], high if rising else 0.8e-6]
        sign = -1 if rising else 1
        vout = vout + sign * size * 1e-3 * pulse(time, moment)
    load = np.interp(time, knots, levels)
    vin = 2.0 - 0.4 * np.exp(-(((time - 2.5e-3) / 50e-6) ** 2))
    return time, vout, load, vin


def write_life(directory, trace):
    write_table(directory / "life.txt", ["time", "vout", "iload", "vin"], trace)


# steps at 1.2 and 1.6 ms lie before the window and must be ignored
EARLY = [(1.2e-3, True, 200), (1.6e-3, False, 150)]


@pytest.mark.parametrize("droops, overshoots", [((80, 30), (50, 20)), ((30, 80), (20, 50))])
def test_life_steps_in_both_orders(tmp_path, droops, overshoots):
    steps = EARLY + [
        (3.0e-3, True, droops[0]), (3.5e-3, False, overshoots[0]),
        (4.0e-3, True, droops[1]), (4.5e-3, False, overshoots[1]),
    ]
    write_life(tmp_path, life_trace(steps))
    result = reduce("life", tmp_path)
    expected = {
        "droop_mv_1": droops[0], "droop_mv_2": droops[1], "droop_mv": 80,
        "overshoot_mv_1": overshoots[0], "overshoot_mv_2": overshoots[1], "overshoot_mv": 50,
        "vout_min_v": VFINAL - 0.080, "vout_max_v": VFINAL + 0.050,
    }
    assert set(result) == set(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-4), name


def test_life_from_option(tmp_path):
    steps = [(1.2e-3, True, 200), (1.6e-3, False, 150), (3.0e-3, True, 80)]
    write_life(tmp_path, life_trace(steps))
    result = reduce("life", tmp_path, "--from", "1.1e-3")
    assert result["droop_mv"] == pytest.approx(200, abs=1e-4)
    assert result["overshoot_mv"] == pytest.approx(150, abs=1e-4)
    assert result["vout_min_v"] == pytest.approx(VFINAL - 0.2, abs=1e-4)


def test_life_fails_when_load_never_reaches_8u(tmp_path):
    steps = [(3.0e-3, True, 80), (3.5e-3, False, 50)]
    write_life(tmp_path, life_trace(steps, high=6e-6))
    assert_fails(run("life", tmp_path), "load peaks at 6e-06 A, never reaches 8 uA")


def test_life_fails_without_steps_in_window(tmp_path):
    steps = [(1.2e-3, True, 80)]
    write_life(tmp_path, life_trace(steps))
    assert_fails(run("life", tmp_path), "no load step inside the window")


def test_life_fails_on_empty_window(tmp_path):
    steps = [(3.0e-3, True, 80), (3.5e-3, False, 50)]
    write_life(tmp_path, life_trace(steps))
    assert_fails(run("life", tmp_path, "--from", "6e-3"), "window from 0.006 s holds no samples")


def test_life_fails_on_missing_column(tmp_path):
    steps = [(3.0e-3, True, 80), (3.5e-3, False, 50)]
    time, vout, load, vin = life_trace(steps)
    write_table(tmp_path / "life.txt", ["time", "vout", "i(vload)", "vin"], [time, vout, load, vin])
    assert_fails(run("life", tmp_path), "life.txt: column iload missing")


# returns

def return_trace(gaps, stop=1e-3):
    """Rail at 1.2 V and pin at 2.0 V. Each gap (start, back, dip, bump, recovery) holds the pin at
    0.5 V and the rail dip volts low until back, then sets the rail bump volts off 1.2 V, decaying
    with the recovery time."""
    time = np.arange(0, stop + 0.05e-6, 0.1e-6)
    vin = np.full(len(time), 2.0)
    vout = np.full(len(time), VFINAL)
    for start, back, dip, bump, recovery in gaps:
        inside = (time >= start) & (time < back)
        vin[inside] = 0.5
        vout[inside] -= dip
        after = time >= back
        vout[after] += bump * np.exp(-(time[after] - back) / recovery)
    return time, vout, vin


def write_returns(directory, trace, events):
    write_table(directory / "returns.txt", ["time", "vout", "vin"], trace)
    (directory / "events.txt").write_text("".join(f"{kind} {start} {stop}\n" for kind, start, stop in events))


def test_returns_peak_and_time_back(tmp_path):
    # 0.2 V over the rail, back under 1.344 V when 0.2 exp(-t/20us) = 0.144
    trace = return_trace([(100e-6, 130e-6, 0.05, 0.2, 20e-6)])
    write_returns(tmp_path, trace, [("gap", 100e-6, 130e-6), ("back", 130e-6, 900e-6)])
    result = reduce("returns", tmp_path)
    assert result["vout_peak_v"] == pytest.approx(1.4, abs=1e-3)
    assert result["t_back_us"] == pytest.approx(20 * math.log(0.2 / 0.144), abs=0.2)
    assert result["vin_min_v"] == pytest.approx(0.5, abs=1e-6)
    assert result["vout_final_v"] == pytest.approx(VFINAL, abs=1e-6)


def test_returns_below_window_counts_too(tmp_path):
    # a rail that comes back low: 0.3 V under the rail, back over 1.056 V when 0.3 exp(-t/10us) = 0.144
    trace = return_trace([(100e-6, 130e-6, 0.3, -0.3, 10e-6)])
    write_returns(tmp_path, trace, [("gap", 100e-6, 130e-6), ("back", 130e-6, 900e-6)])
    result = reduce("returns", tmp_path)
    assert result["t_back_us"] == pytest.approx(10 * math.log(0.3 / 0.144), abs=0.2)
    assert result["vout_peak_v"] == pytest.approx(VFINAL, abs=1e-3)


@pytest.mark.parametrize("bumps", [(0.2, 0.05), (0.05, 0.2)])
def test_returns_worst_of_two_in_both_orders(tmp_path, bumps):
    gaps = [(100e-6, 130e-6, 0.0, bumps[0], 20e-6), (500e-6, 530e-6, 0.0, bumps[1], 20e-6)]
    events = [("sag", 100e-6, 130e-6), ("back", 130e-6, 450e-6),
              ("sag", 500e-6, 530e-6), ("back", 530e-6, 900e-6)]
    write_returns(tmp_path, return_trace(gaps), events)
    result = reduce("returns", tmp_path)
    assert result["vout_peak_v"] == pytest.approx(1.4, abs=1e-3)
    assert result["t_back_us"] == pytest.approx(20 * math.log(0.2 / 0.144), abs=0.2)


def test_returns_inside_window_gives_zero(tmp_path):
    trace = return_trace([(100e-6, 130e-6, 0.0, 0.1, 20e-6)])
    write_returns(tmp_path, trace, [("gap", 100e-6, 130e-6), ("back", 130e-6, 900e-6)])
    assert reduce("returns", tmp_path)["t_back_us"] == 0.0


def test_returns_fails_when_pin_stays_above_rail(tmp_path):
    time, vout, vin = return_trace([(100e-6, 130e-6, 0.0, 0.1, 20e-6)])
    vin = np.full(len(time), 2.0)
    write_returns(tmp_path, (time, vout, vin), [("gap", 100e-6, 130e-6), ("back", 130e-6, 900e-6)])
    assert_fails(run("returns", tmp_path), "the pin never fell below vout")


def test_returns_sag_needs_no_dip_below_rail(tmp_path):
    time, vout, vin = return_trace([(100e-6, 130e-6, 0.0, 0.1, 20e-6)])
    vin = np.full(len(time), 1.3)
    write_returns(tmp_path, (time, vout, vin), [("sag", 100e-6, 130e-6), ("back", 130e-6, 900e-6)])
    assert reduce("returns", tmp_path)["vin_min_v"] == pytest.approx(1.3)


def test_returns_fails_when_not_back_by_deadline(tmp_path):
    trace = return_trace([(100e-6, 130e-6, 0.0, 0.3, 200e-6)])
    write_returns(tmp_path, trace, [("gap", 100e-6, 130e-6), ("back", 130e-6, 160e-6)])
    assert_fails(run("returns", tmp_path), "not back after the return")


@pytest.mark.parametrize("events, message", [
    ("", "no gap or sag"),
    ("gap 1e-4\n", "expected 'gap|sag|back start stop'"),
    ("dip 1e-4 1.3e-4\n", "expected 'gap|sag|back start stop'"),
    ("gap 1e-4 late\n", "not a pair of times"),
    ("gap 1e-4 2e-3\n", "is not inside the trace"),
])
def test_returns_fails_on_bad_events(tmp_path, events, message):
    write_table(tmp_path / "returns.txt", ["time", "vout", "vin"], return_trace([(100e-6, 130e-6, 0.1, 0.1, 20e-6)]))
    (tmp_path / "events.txt").write_text(events)
    assert_fails(run("returns", tmp_path), message)


def test_returns_fails_without_events(tmp_path):
    write_table(tmp_path / "returns.txt", ["time", "vout", "vin"], return_trace([(100e-6, 130e-6, 0.1, 0.1, 20e-6)]))
    assert_fails(run("returns", tmp_path), "events.txt: file not found")


def test_returns_fails_on_missing_column(tmp_path):
    time, vout, vin = return_trace([(100e-6, 130e-6, 0.1, 0.1, 20e-6)])
    write_table(tmp_path / "returns.txt", ["time", "v(vout)", "vin"], [time, vout, vin])
    (tmp_path / "events.txt").write_text("gap 1e-4 1.3e-4\n")
    assert_fails(run("returns", tmp_path), "returns.txt: column vout missing")
