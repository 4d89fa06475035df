import importlib.util
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plots.py"

HEADERS = {
    "tt": "* run at tt, 2 V, 27 C",
    "slow": "* run at ss, 1.5 V, 0 C, res wcs, cap wcs, hbt wcs",
    "fast": "* run at ff, 3 V, 70 C, res bcs, cap bcs, hbt bcs",
}
CELLS = ["* regulator, extracted by the project", "* regulator", ".subckt regulator vin vout gnd", ".ends"]

STEP_UP, STEP_DOWN, EDGE = 3.5e-3, 4.5e-3, 100e-9
LEVEL, REGULATION = 1.2, 0.01


def load_script():
    specification = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


PLOTS = load_script()


def write_table(path, names, columns):
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# synthetic benches

def psrr_sweep():
    frequency = 10 ** (np.arange(176) / 25)
    psrr = 70 - 8 * np.clip(np.log10(frequency) - 2, 0, None)
    psrr[150] = 12.0
    return frequency, psrr


# bumps of height one at tau after the load's midpoint, on top of 10 mV of load regulation,
# and a ring after the step down that reaches below the droop
def bump(time, start, tau):
    delay = np.clip(time - start, 0, None) / tau
    return delay * np.exp(1 - delay)


def life_trace(droop_mv, overshoot_mv, tau_up, tau_down, ring_mv=0.0):
    fine = [moment + np.linspace(0, 100e-6, 2001) for moment in (STEP_UP, STEP_DOWN)]
    time = np.unique(np.concatenate([np.linspace(0, 5.5e-3, 5501), *fine]))
    up_mid, down_mid = STEP_UP + EDGE / 2, STEP_DOWN + EDGE / 2

    load = np.interp(time, [0, STEP_UP, STEP_UP + EDGE, STEP_DOWN, STEP_DOWN + EDGE, 1],
                     [0.8e-6, 0.8e-6, 8e-6, 8e-6, 0.8e-6, 0.8e-6])
    base = np.where((time >= up_mid) & (time < down_mid), LEVEL - REGULATION, LEVEL)
    rise = np.where(time >= up_mid, bump(time, up_mid, tau_up), 0.0)
    fall = np.where(time >= down_mid, bump(time, down_mid, tau_down), 0.0)
    ring = np.where(time >= down_mid, bump(time, down_mid + 20e-6, tau_down), 0.0)
    vout = (base - (droop_mv * 1e-3 - REGULATION) * rise
            + (overshoot_mv * 1e-3 - REGULATION) * fall - ring_mv * 1e-3 * ring)
    vin = np.full(len(time), 2.2)
    return time, vout, load, vin


def write_run(run, trace=None):
    trace = trace or life_trace(70.0, 35.0, 2e-6, 5e-6)
    for corner, header in HEADERS.items():
        for bench, name in (("psrr", f"{corner}_iload_8u"), ("life", corner)):
            folder = run / "spec" / bench / name
            folder.mkdir(parents=True)
            (folder / "run.sp").write_text(header + "\n.end\n")
            (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n" + "\n".join(CELLS) + "\n")
        write_table(run / "spec" / "psrr" / f"{corner}_iload_8u" / "psrr.txt",
                    ["frequency", "psrr_db"], psrr_sweep())
        write_table(run / "spec" / "life" / corner / "life.txt", ["time", "vout", "iload", "vin"], trace)
    return run


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# reading off the curves

def test_psrr_figures():
    figures = PLOTS.psrr_figures(*psrr_sweep())
    assert figures["100 Hz"] == pytest.approx(70.0)
    assert figures["100 kHz"] == pytest.approx(46.0)
    assert figures["least"] == 12.0
    assert figures["least at"] == pytest.approx(1e6)


@pytest.mark.parametrize("droop_mv, overshoot_mv, tau_up, tau_down, ring_mv", [
    (70.0, 35.0, 2e-6, 5e-6, 0.0),
    (25.0, 48.0, 6e-6, 1.5e-6, 60.0),
], ids=["droop_larger", "overshoot_larger_with_ring"])
def test_load_steps(droop_mv, overshoot_mv, tau_up, tau_down, ring_mv):
    time, vout, load, _ = life_trace(droop_mv, overshoot_mv, tau_up, tau_down, ring_mv)
    rise, fall = PLOTS.load_steps(time, vout, load)

    assert rise.rising and not fall.rising
    assert rise.moment == pytest.approx(STEP_UP + EDGE / 2, abs=1e-9)
    assert fall.moment == pytest.approx(STEP_DOWN + EDGE / 2, abs=1e-9)
    assert rise.level == pytest.approx(LEVEL, abs=1e-4)
    assert fall.level == pytest.approx(LEVEL - REGULATION, abs=1e-4)
    assert rise.deviation_mv == pytest.approx(droop_mv, abs=0.05)
    assert fall.deviation_mv == pytest.approx(overshoot_mv, abs=0.05)
    assert rise.delay == pytest.approx(tau_up, abs=0.1e-6)
    assert fall.delay == pytest.approx(tau_down, abs=0.1e-6)


def test_load_steps_fail_without_step_down():
    time, vout, load, _ = life_trace(70.0, 35.0, 2e-6, 5e-6)
    load = np.where(time > STEP_UP, 8e-6, 0.8e-6)
    with pytest.raises(PLOTS.PlotError, match="one step up and one step down"):
        PLOTS.load_steps(time, vout, load)


# the whole script

def test_writes_plots_and_figures(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    assert PLOTS.main([str(run), str(tmp_path / "doc")]) == 0

    for name in ("psrr.png", "loadstep.png"):
        path = tmp_path / "doc" / name
        width, height = png_size(path)
        assert width <= 800 and height <= 450
        assert path.stat().st_size < 100_000
        assert b"generated by make plots" in path.read_bytes()

    text = (run / "figures.txt").read_text()
    assert capsys.readouterr().out == text
    assert "top cell's extraction" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("slow")]
    assert lines[0][1:] == ["70.0", "46.0", "12.0", "1e+06"]
    assert lines[1][1:] == ["1.2000", "70.0", "2.00", "1.1900", "35.0", "5.00"]


def test_missing_file_fails(tmp_path):
    run = write_run(tmp_path / "run")
    (run / "spec" / "life" / "slow" / "life.txt").unlink()
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), str(tmp_path / "doc")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "life/slow/life.txt: file not found" in result.stderr
    assert not (tmp_path / "doc").exists()
    assert not (run / "figures.txt").exists()


def garble_row(path):
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def cut_short(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100]) + "\n")


def drop_column(path):
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("bench, name, damage, message", [
    ("psrr", "fast_iload_8u/psrr.txt", garble_row, "not a row of numbers"),
    ("psrr", "fast_iload_8u/psrr.txt", cut_short, "below 10 MHz"),
    ("life", "tt/life.txt", drop_column, "column vin missing"),
    ("life", "tt/life.txt", cut_short, "one step up and one step down"),
], ids=["garbled_row", "short_sweep", "missing_column", "short_trace"])
def test_garbled_file_fails(tmp_path, capsys, bench, name, damage, message):
    run = write_run(tmp_path / "run")
    damage(run / "spec" / bench / name)
    assert PLOTS.main([str(run), str(tmp_path / "doc")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("folder, text, message", [
    ("psrr/slow_iload_8u/run.sp", "* run at ff, 3 V, 70 C\n", "not the slow corner"),
    ("life/tt/cells.spice", "* regulator\n", "regulator is not the extracted view"),
], ids=["wrong_corner", "schematic_core"])
def test_wrong_run_fails(tmp_path, capsys, folder, text, message):
    run = write_run(tmp_path / "run")
    (run / "spec" / folder).write_text(text)
    assert PLOTS.main([str(run), str(tmp_path / "doc")]) == 2
    assert message in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "spec" / "psrr" / "tt_iload_8u").rename(run / "spec" / "psrr" / "tt_iload_0")
    assert PLOTS.main([str(run), str(tmp_path / "doc")]) == 2
    assert "no psrr run at corner tt (found: fast_iload_8u, slow_iload_8u, tt_iload_0)" in capsys.readouterr().err
