import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model  # noqa: E402

THERMAL = model.BOLTZMANN_OVER_Q * 300.15
CASES = ROOT / "tests/cases"


# reading

def test_table_pairs_complex_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" frequency a a b\n 10 1.0 2.0 3.0\n 100 4.0 -5.0 6.0\n")
    table = model.read_table(path)
    assert table["a"][1] == complex(4, -5)
    assert table["b"][0] == 3.0


def test_missing_block_run_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.read_table(tmp_path / "pass_dc.txt")


def test_garbled_block_run_fails():
    with pytest.raises(model.ModelError, match="not a table of numbers"):
        model.read_table(CASES / "model_garbled/ea_dc.txt")


def test_short_row_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" v-sweep iout\n 0.79 1e-9\n 0.80\n")
    with pytest.raises(model.ModelError, match="1 fields, the header has 2 columns"):
        model.read_table(path)


def test_figures_from_meas_and_echo():
    text = "vref_v              =  7.991530e-01\nvref_v = 0.799153\nline_mv = 0.36\n"
    assert model.read_figures(text, ["vref_v", "line_mv"]) == {"vref_v": 0.799153, "line_mv": 0.36}


def test_missing_or_conflicting_figure_fails():
    with pytest.raises(model.ModelError, match="missing"):
        model.read_figures("vref_v = 0.8\n", ["line_mv"])
    with pytest.raises(model.ModelError, match="different values"):
        model.read_figures("ratio = 0.6667\nratio = 0.3333\n", ["ratio"])


# block fits with known answers

def test_reference_quadratic_and_line():
    figures = {"vref_v": 0.80, "i_vdd_na": 110.0, "ibias_na": 20.0, "line_mv": 0.576}
    for celsius in model.TEMPERATURES:
        figures[f"vref_{celsius}c_v"] = 0.80 + 2e-5 * (celsius - 27) - 3e-7 * (celsius - 27) ** 2
    reference = model.fit_reference(figures)
    assert reference["vref0"] == pytest.approx(0.80, abs=1e-9)
    assert reference["vref_t1"] == pytest.approx(2e-5, rel=1e-6)
    assert reference["vref_t2"] == pytest.approx(-3e-7, rel=1e-6)
    assert reference["vref_line"] == pytest.approx(0.002, rel=1e-6)
    assert reference["i_ref"] == pytest.approx(110e-9)


def test_balance_of_a_known_amplifier():
    fb = np.linspace(0.79, 0.81, 41)
    current = 1.25e-6 * (fb - 0.8012)
    centre, slope = model.balance(fb, current)
    assert centre == pytest.approx(0.8012, abs=1e-7)
    assert slope == pytest.approx(1.25e-6, rel=1e-6)


def test_balance_refuses_an_inverted_or_railed_amplifier():
    fb = np.linspace(0.79, 0.81, 41)
    with pytest.raises(model.ModelError, match="falls"):
        model.balance(fb, -1e-6 * (fb - 0.8))
    with pytest.raises(model.ModelError, match="0 times"):
        model.balance(fb, 1e-9 + 0 * fb)


def test_swing_of_a_tanh_amplifier():
    fb = np.linspace(0.74, 0.86, 241)
    gm, limit = 1e-6, 40e-9
    current = limit * np.tanh(gm * (fb - 0.8) / limit)
    assert model.fit_swing(fb, current, 0.8, gm) == pytest.approx(limit, rel=1e-3)


def test_pass_device_through_both_points():
    known = {"is_p": 5e-6, "vt_p": 0.61, "n_p": 1.37, "lambda_p": 0.02}
    vsd, low, high = 0.8, 0.48, 0.68
    step = 1e-5
    current = lambda vsg, drop=vsd: float(model.pass_current(known, vsg, drop, THERMAL))
    gm = (current(high + step) - current(high - step)) / (2 * step)
    gds = (current(high, vsd + step) - current(high, vsd - step)) / (2 * step)
    fitted = model.fit_pass(low, high, current(low), current(high), gm, gds, vsd, THERMAL)
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=2e-3), name


def test_pass_device_with_an_impossible_ratio_fails():
    with pytest.raises(model.ModelError):
        model.fit_pass(0.48, 0.68, 1e-7, 1e-3, 1e-3, 1e-7, 0.8, THERMAL)


def test_level_at_a_current():
    vsg = np.linspace(0.2, 1.0, 161)
    current = 1e-9 * np.exp(vsg / 0.04)
    assert model.level_at(vsg, current, 1e-9 * math.exp(0.5 / 0.04)) == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(model.ModelError, match="outside"):
        model.level_at(vsg, current, 1e3)


def test_damping_network():
    frequency = np.logspace(2, 7, 51)
    omega = 2 * np.pi * frequency
    shunt, resistance, capacitance = 0.5e-12, 2.5e6, 2e-12
    admittance = 1j * omega * shunt + 1 / (resistance + 1 / (1j * omega * capacitance))
    fitted = model.fit_damping(frequency, admittance)
    assert fitted["c_gv"] == pytest.approx(shunt, rel=1e-3)
    assert fitted["r_d"] == pytest.approx(resistance, rel=1e-3)
    assert fitted["c_d"] == pytest.approx(capacitance, rel=1e-3)


def test_damping_line_with_its_body():
    frequency = np.logspace(2, 6.3, 44)
    omega = 2 * np.pi * frequency
    shunt, resistance, body, capacitance = 0.55e-12, 11e6, 0.24e-12, 2.05e-12
    admittance = model.line_admittance(omega, shunt, resistance, body, capacitance)
    fitted = model.fit_damping(frequency, admittance)
    assert fitted["c_gv"] == pytest.approx(shunt, rel=0.02)
    assert fitted["r_d"] == pytest.approx(resistance, rel=0.02)
    assert fitted["c_b"] == pytest.approx(body, rel=0.05)
    assert fitted["c_d"] == pytest.approx(capacitance, rel=0.02)


def test_damping_needs_both_sides_of_100_khz():
    frequency = np.logspace(2, 4.5, 20)
    admittance = model.line_admittance(2 * np.pi * frequency, 0.5e-12, 2.5e6, 0.1e-12, 2e-12)
    with pytest.raises(model.ModelError, match="100 kHz"):
        model.fit_damping(frequency, admittance)


def test_damping_rejects_a_resistor():
    frequency = np.logspace(2, 6.3, 44)
    with pytest.raises(model.ModelError):
        model.fit_damping(frequency, np.full(44, 1e-6, complex))


def test_one_pole_transconductance():
    frequency = np.logspace(1, 7, 61)
    level, pole = 1.25e-6, 1.4e6
    gm = level / (1 + 1j * frequency / pole)
    fitted_level, tau = model.fit_pole(frequency, gm)
    assert fitted_level == pytest.approx(level, rel=1e-3)
    assert 1 / (2 * np.pi * tau) == pytest.approx(pole, rel=1e-2)


def test_bias_responses_with_shared_poles():
    frequency = np.logspace(1, 7, 61)
    omega = 2 * np.pi * frequency
    poles = (6e-7, 5e6, 0.5)
    basis = model.bias_basis(omega, *poles)
    first = np.array([3e-6, -8e-6, -1.6e-6, 1e-7]) @ basis
    second = np.array([-1e-6, 1.6e-5, -1e-6, -2e-8]) @ basis
    fitted, weights, residual = model.fit_bias(frequency, [first, second])
    assert residual < 1e-4
    for target, found in zip((first, second), weights):
        assert np.max(np.abs(found @ model.bias_basis(omega, *fitted.values()) / target - 1)) < 0.02


def test_limiter_sink_and_leak():
    vin = np.arange(1.5, 3.41, 0.02)
    sink = 2e-5 * model.ekv((vin - 2.65) / (1.4 * THERMAL))
    leak = 3e-13 * np.exp(vin / 0.24)
    fitted = model.fit_limiter(vin, sink + leak, THERMAL)
    assert fitted["v0_l"] == pytest.approx(2.65, abs=0.01)
    assert fitted["m_l"] == pytest.approx(1.4, abs=0.05)
    assert fitted["vl_l"] == pytest.approx(0.24, rel=0.1)


def test_offset_quartic():
    vins = np.linspace(1.5, 3.0, 5)
    offsets = 1e-4 + 2e-4 * (vins - 2.0) - 5e-5 * (vins - 2.0) ** 2 + 1e-5 * (vins - 2.0) ** 4
    assert np.allclose(model.fit_offset(vins, offsets, 2.0), [1e-4, 2e-4, -5e-5, 0, 1e-5], atol=1e-10)


# comparison

def test_sweep_error_finds_the_worst_point_both_ways():
    vin = np.linspace(1.5, 3.0, 151)
    flat = (vin, 1.2 + 0 * vin)
    bumped = (vin, 1.2 + 0.003 * np.exp(-((vin - 2.2) / 0.05) ** 2) - 0.001 * (vin > 2.8))
    assert model.sweep_error(flat, bumped) == pytest.approx(3.0, abs=0.05)
    assert model.sweep_error(bumped, flat) == pytest.approx(3.0, abs=0.05)


def test_sweep_that_misses_the_range_fails():
    vin = np.linspace(1.6, 3.0, 141)
    with pytest.raises(model.ModelError, match="covers"):
        model.sweep_error((vin, 1.2 + 0 * vin), (vin, 1.2 + 0 * vin))


def test_rising_part_keeps_the_window_only():
    time = np.linspace(0, 10e-3, 1001)
    vin = np.interp(time, [0, 6e-3, 10e-3, 10e-3], [2.0, 1.5, 3.0, 3.0])
    vout = 1.2 + 0.001 * (time > 6e-3)
    rising, level = model.rising_part(time, vin, vout, 6e-3, 10e-3)
    assert rising[0] == pytest.approx(1.5, abs=1e-3) and rising[-1] == pytest.approx(3.0)
    assert np.all(np.diff(rising) > 0)


def test_psrr_points_and_least():
    frequency = np.logspace(0, 7, 176)
    psrr = 70 - 20 * np.log10(np.sqrt(1 + (frequency / 200) ** 2)) + 30 * np.exp(-np.log10(frequency / 1e6) ** 2 / 0.01)
    points = model.psrr_points(frequency, np.minimum(psrr, 200))
    assert points[0] == pytest.approx(70 - 20 * math.log10(math.sqrt(1 + 0.25)), abs=0.05)
    assert points[1] == pytest.approx(70 - 20 * math.log10(500), abs=0.1)
    assert points[2] == pytest.approx(np.min(psrr), abs=1e-9)


def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "scripts/model.py")], capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
