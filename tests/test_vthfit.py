import importlib.util
import io
import json
import math
from contextlib import contextmanager, redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "vthfit.py"
CASES = Path(__file__).resolve().parent / "cases"


def load_script():
    specification = importlib.util.spec_from_file_location("vthfit", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


VTHFIT = load_script()
KELVIN = np.array(VTHFIT.TEMPERATURES_C, dtype=float) + 273.15

# a charge-based EKV device with Vth = 0.9 V - 0.9 mV/K T + 0.2 VSB, n = 1.3 and
# I_spec per square of 400 nA (L = 1 um) and 200 nA (L = 4 um) at 300.15 K, rising as T^0.5
LENGTHS = (1.0, 4.0)
VSB = (0.0, 0.4)
ICS = (0.01, 0.1, 1.0)
ISPEC = {1.0: 400e-9, 4.0: 200e-9}
SLOPE_FACTOR = 1.3
LEAKAGE = 5e-16
BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def gate_grid():
    count = round((VTHFIT.SWEEP_STOP - VTHFIT.SWEEP_START) / VTHFIT.SWEEP_STEP) + 1
    return VTHFIT.SWEEP_START + np.arange(count) * VTHFIT.SWEEP_STEP


def charge(pinch):
    """q with 2 q + ln q = pinch, by bisection on ln q."""
    low = np.full_like(pinch, -300.0)
    high = np.full_like(pinch, 10.0)
    for _ in range(200):
        middle = (low + high) / 2
        above = 2 * np.exp(middle) + middle > pinch
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return np.exp((low + high) / 2)


def ekv_current(gate, kelvin, length, vsb):
    thermal = BOLTZMANN_OVER_CHARGE * kelvin
    threshold = 0.9 - 0.9e-3 * kelvin + 0.2 * vsb
    q = charge((gate - threshold) / (SLOPE_FACTOR * thermal))
    ispec = ISPEC[length] / length * (kelvin / 300.15) ** 0.5
    return ispec * (q * q + q) + LEAKAGE


def write_sweep(path, gate, currents):
    names = ["v-sweep", *[f"is{index}" for index in range(1, len(currents) + 1)]]
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for row in zip(gate, *currents):
        lines.append(" ".join(f"{value: .10e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


@contextmanager
def small_grid():
    with mock.patch.object(VTHFIT, "LENGTHS_UM", LENGTHS), mock.patch.object(VTHFIT, "VSB_V", VSB), \
            mock.patch.object(VTHFIT, "IC_VALUES", ICS):
        yield


def write_device(directory):
    gate = gate_grid()
    for celsius, kelvin in zip(VTHFIT.TEMPERATURES_C, KELVIN):
        currents = [ekv_current(gate, kelvin, length, vsb) for vsb in VSB for length in LENGTHS]
        write_sweep(directory / f"{VTHFIT.deck_name(celsius)}.txt", gate, currents)


def run_main(*argv):
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        code = VTHFIT.main(list(argv))
    return code, stdout.getvalue(), stderr.getvalue()


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    directory = tmp_path_factory.mktemp("sweeps")
    with small_grid():
        write_device(directory)
        lengths, fits = VTHFIT.characterise(directory)
    return directory, lengths, {(fit["l_um"], fit["vsb_v"], fit["ic"]): fit for fit in fits}


# the line fit

def test_fit_line_recovers_intercept_and_slope():
    rng = np.random.default_rng(1)
    vgs = 0.80 - 1.3e-3 * KELVIN + rng.normal(0, 50e-6, len(KELVIN))
    fit = VTHFIT.fit_line(KELVIN, vgs)
    assert fit["v0_v"] == pytest.approx(0.80, abs=2e-3)
    assert fit["b_v_per_k"] == pytest.approx(1.3e-3, rel=0.02)
    assert 0 < fit["resid_rms_mv"] < 0.2


def test_fit_line_sign_of_rising_slope():
    fit = VTHFIT.fit_line(KELVIN, 0.2 + 0.5e-3 * KELVIN)
    assert fit["b_v_per_k"] == pytest.approx(-0.5e-3, rel=1e-9)
    assert fit["v0_v"] == pytest.approx(0.2, abs=1e-9)
    assert fit["resid_max_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("kelvin, vgs", [
    ([300.0, 310.0], [0.5, 0.49]),
    ([300.0, 300.0, 300.0], [0.5, 0.49, 0.48]),
    ([300.0, 310.0, 320.0], [0.5, math.nan, 0.48]),
], ids=["two_points", "one_temperature", "nan"])
def test_fit_line_fails_on_bad_input(kelvin, vgs):
    with pytest.raises(VTHFIT.FitError):
        VTHFIT.fit_line(kelvin, vgs)


def test_fit_power():
    # 100 nA (T / 300.15 K)^1.5 at 273.15 K and 343.15 K
    scale, alpha, misfit = VTHFIT.fit_power([273.15, 300.15, 343.15], [86.8149e-9, 100e-9, 122.2414e-9])
    assert scale == pytest.approx(100e-9, rel=1e-4)
    assert alpha == pytest.approx(1.5, abs=1e-3)
    assert misfit < 1e-4


# gate voltage and I_spec from one sweep

def test_gate_at_interpolates_in_log_current():
    gate = gate_grid()
    # 1 uA exp((VGS - 0.4 V) / 35 mV) above a leakage that is taken off
    current = 1e-6 * np.exp((gate - 0.4) / 0.035) + 1e-15
    assert VTHFIT.gate_at(gate, current, 1e-8, "test") == pytest.approx(0.23882, abs=1e-5)


def test_gate_at_fails_near_the_leakage():
    gate = gate_grid()
    current = 1e-6 * np.exp((gate - 0.4) / 0.035) + 1e-12
    with pytest.raises(VTHFIT.FitError, match="within 100x of the leakage"):
        VTHFIT.gate_at(gate, current, 5e-11, "test")


def test_gate_at_fails_when_the_current_is_never_reached():
    gate = gate_grid()
    # 60 nA at the top of the sweep
    current = 1e-12 * np.exp((gate - 0.4) / 0.1) + 1e-18
    with pytest.raises(VTHFIT.FitError, match="0 times"):
        VTHFIT.gate_at(gate, current, 1e-6, "test")


def test_specific_current_of_an_ekv_device():
    gate = gate_grid()
    current = ekv_current(gate, 300.15, 1.0, 0.0)
    ispec, slope_factor = VTHFIT.specific_current(gate, current, 300.15, "test")
    assert ispec == pytest.approx(400e-9, rel=5e-3)
    assert slope_factor == pytest.approx(1.3, rel=2e-3)


def test_specific_current_fails_without_a_fall():
    gate = gate_grid()
    current = 1e-6 * np.exp((gate - 2.0) / 0.035) + 1e-21
    with pytest.raises(VTHFIT.FitError, match="does not fall to IC = 1"):
        VTHFIT.specific_current(gate, current, 300.15, "test")


# the whole characterisation

def test_ispec_per_square_and_its_temperature_law(synthetic):
    _, lengths, _ = synthetic
    assert [entry["l_um"] for entry in lengths] == [1.0, 4.0]
    assert [entry["ispec_na_per_square"] for entry in lengths] == pytest.approx([400, 200], rel=5e-3)
    assert [entry["ispec_exponent"] for entry in lengths] == pytest.approx([0.5, 0.5], abs=0.02)
    assert lengths[0]["n"] == pytest.approx([1.3] * 8, rel=2e-3)


# b = 0.9 mV/K - n (k/q) (2 q + ln q) with q = sqrt(0.25 + IC) - 0.5
@pytest.mark.parametrize("ic, b", [(0.01, 1.41478e-3), (0.1, 1.14724e-3), (1.0, 0.81544e-3)])
@pytest.mark.parametrize("length", LENGTHS)
def test_v0_and_b_at_constant_ic(synthetic, length, ic, b):
    _, _, fits = synthetic
    fit = fits[(length, 0.0, ic)]
    assert fit["v0_v"] == pytest.approx(0.9, abs=1e-3)
    assert fit["b_v_per_k"] == pytest.approx(b, rel=0.01)
    assert fit["resid_max_mv"] < 0.1
    assert len(fit["vgs_v"]) == 8


def test_body_effect_moves_v0(synthetic):
    _, _, fits = synthetic
    # 0.2 V of threshold for every volt of VSB: 0.98 V at 0.4 V
    assert fits[(1.0, 0.4, 0.1)]["v0_v"] == pytest.approx(0.98, abs=1e-3)
    assert fits[(1.0, 0.4, 0.1)]["b_v_per_k"] == pytest.approx(1.14724e-3, rel=0.01)


def test_main_writes_the_table_without_machine_paths(tmp_path, synthetic):
    directory, _, _ = synthetic
    out = tmp_path / "fit.json"
    with small_grid(), \
            mock.patch.object(VTHFIT, "kit_directory", return_value=tmp_path), \
            mock.patch.object(VTHFIT, "run_all"):
        code, stdout, stderr = run_main("--run-dir", str(directory), "--out", str(out))
    assert code == 0, stderr
    text = out.read_text()
    table = json.loads(text)
    assert table["generated_by"] == "python3 scripts/vthfit.py"
    assert table["kit"] == "ihp-sg13g2"
    assert str(tmp_path) not in text and str(directory) not in text
    assert len(table["fits"]) == 2 * 2 * 3
    assert "Ispec/(nA/sq)" in stdout


def test_main_fails_on_garbled_output(tmp_path):
    out = tmp_path / "fit.json"
    with mock.patch.object(VTHFIT, "LENGTHS_UM", (1.0, 2.0)), mock.patch.object(VTHFIT, "VSB_V", (0.0,)), \
            mock.patch.object(VTHFIT, "kit_directory", return_value=tmp_path), \
            mock.patch.object(VTHFIT, "run_all"):
        code, stdout, stderr = run_main("--run-dir", str(CASES / "vthfit_garbled"), "--out", str(out))
    assert code == 2
    assert "sg13_hv_nmos_t0.txt:5: not a row of numbers" in stderr
    assert stdout == ""
    assert not out.exists()


def test_main_fails_on_missing_output(tmp_path):
    out = tmp_path / "fit.json"
    with mock.patch.object(VTHFIT, "kit_directory", return_value=tmp_path), \
            mock.patch.object(VTHFIT, "run_all"):
        code, stdout, stderr = run_main("--run-dir", str(tmp_path), "--out", str(out))
    assert code == 2
    assert "file not found" in stderr
    assert not out.exists()


def test_fails_on_truncated_sweep(tmp_path):
    gate = gate_grid()[:-100]
    write_sweep(tmp_path / "sweep.txt", gate, [np.exp(gate)])
    with pytest.raises(VTHFIT.FitError, match="1801 sweep points, expected 1901"):
        VTHFIT.read_sweep(tmp_path / "sweep.txt", 1)


def test_fails_on_wrong_header(tmp_path):
    gate = gate_grid()
    write_sweep(tmp_path / "sweep.txt", gate, [np.exp(gate), np.exp(gate)])
    path = tmp_path / "sweep.txt"
    path.write_text(path.read_text().replace("is2", "i(vs2)", 1))
    with pytest.raises(VTHFIT.FitError, match="header"):
        VTHFIT.read_sweep(path, 2)


# the kit

def test_kit_from_pdk_root(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (kit / "models").mkdir(parents=True)
    (kit / "models" / "cornerMOShv.lib").write_text("* corners\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert VTHFIT.kit_directory() == kit


def test_unset_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, stdout, stderr = run_main("--out", str(tmp_path / "fit.json"))
    assert code == 2
    assert stderr == "vthfit.py: PDK_ROOT is not set\n"


def test_wrong_kit_name_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with mock.patch.object(VTHFIT, "KIT_NAME", "nokit"):
        code, stdout, stderr = run_main("--out", str(tmp_path / "fit.json"))
    assert code == 2
    assert stderr == f"vthfit.py: nokit not found under PDK_ROOT={tmp_path}\n"


# decks and runs

def test_deck_sets_one_thread_models_temperature_and_bulks(tmp_path):
    with small_grid():
        name = VTHFIT.write_deck(tmp_path, tmp_path, 40)
    lines = (tmp_path / f"{name}.sp").read_text().splitlines()
    assert lines[1] == f".lib {tmp_path}/models/cornerMOShv.lib mos_tt"
    assert "set num_threads=1" in lines
    assert ".option seed=1 method=gear reltol=1e-4" in lines
    assert ".temp 40" in lines
    assert "vb2 b2 0 -0.4" in lines
    # columns run over the lengths first, then the source-bulk voltages
    assert "xm3 d g s3 b2 sg13_hv_nmos w=1.0u l=1.0u ng=1" in lines
    assert "xm2 d g s2 b1 sg13_hv_nmos w=1.0u l=4.0u ng=1" in lines
    assert f"pre_osdi {tmp_path}/osdi/psp103.osdi" in lines


@pytest.mark.parametrize("code, log", [(1, "fine\n"), (0, "Error on line 3\n")],
                         ids=["exit_status", "error_in_log"])
def test_run_all_fails_on_ngspice_error(tmp_path, code, log):
    def fake(directory, name):
        (directory / f"{name}.log").write_text(log)
        return name, code

    with mock.patch.object(VTHFIT, "run_deck", side_effect=fake), \
            pytest.raises(VTHFIT.FitError):
        VTHFIT.run_all(tmp_path, tmp_path)
