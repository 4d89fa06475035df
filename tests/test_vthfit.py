import importlib.util
import io
import json
import math
import sys
from contextlib import redirect_stderr, redirect_stdout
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
KELVIN = np.array(VTHFIT.TEMPERATURES_C, dtype=float) + VTHFIT.KELVIN
DEVICE = VTHFIT.Device("sg13_hv_nmos", 0.6, (1.0, 5.0), "sg13g2_moshv_parm.lib",
                       "sg13g2_hv_nmos_psp")
EXPONENT = 1.7


def thermal(kelvin):
    return VTHFIT.BOLTZMANN * kelvin / VTHFIT.CHARGE


def gate_grid():
    count = round((VTHFIT.SWEEP_STOP - VTHFIT.SWEEP_START) / VTHFIT.SWEEP_STEP) + 1
    return VTHFIT.SWEEP_START + np.arange(count) * VTHFIT.SWEEP_STEP


def write_sweep(path, gate, currents):
    names = ["v-sweep", *[f"id{index}" for index in range(1, len(currents) + 1)]]
    lines = [" " + " ".join(f"{name:<16}" for name in names)]
    for row in zip(gate, *currents):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def subthreshold(gate, vth, slope, scale):
    # I = scale exp((VGS - Vth) / (n VT)), the subthreshold form the fit inverts
    return scale * np.exp((gate - vth) / slope)


def write_device(directory, vth0, kappa, factor, offset=0.0):
    """Sweeps at every temperature whose VGS at the Ueno current is vth0 - b T.

    Vth(T) = vth0 - kappa T and I = ueno current * exp((VGS - Vth)/(n VT)) / factor,
    so VGS at the Ueno current is Vth + n VT ln(factor): the slope is
    b = kappa - n (k_B/q) ln(factor) and the intercept is vth0.
    """
    gate = gate_grid()
    for celsius, kelvin in zip(VTHFIT.TEMPERATURES_C, KELVIN):
        currents = []
        for index, length in enumerate(DEVICE.lengths_um):
            slope = (1.3 + 0.05 * index) * thermal(kelvin)
            target = VTHFIT.ueno_current(VTHFIT.WIDTH_UM / length, kelvin, EXPONENT)
            vth = vth0 + offset * index - kappa * kelvin
            currents.append(subthreshold(gate, vth, slope, target / factor))
        write_sweep(directory / f"{VTHFIT.deck_name(DEVICE, celsius)}.txt", gate, currents)


def run_main(*argv):
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        code = VTHFIT.main(list(argv))
    return code, stdout.getvalue(), stderr.getvalue()


# the line fit

def test_fit_line_recovers_intercept_and_slope():
    rng = np.random.default_rng(1)
    vgs = 0.80 - 1.3e-3 * KELVIN + rng.normal(0, 50e-6, len(KELVIN))
    fit = VTHFIT.fit_line(KELVIN, vgs)
    assert fit["vth0_v"] == pytest.approx(0.80, abs=2e-3)
    assert fit["b_v_per_k"] == pytest.approx(1.3e-3, rel=0.02)
    assert 0 < fit["resid_rms_mv"] < 0.2


def test_fit_line_sign_of_rising_slope():
    fit = VTHFIT.fit_line(KELVIN, 0.2 + 0.5e-3 * KELVIN)
    assert fit["b_v_per_k"] == pytest.approx(-0.5e-3, rel=1e-9)
    assert fit["vth0_v"] == pytest.approx(0.2, abs=1e-9)
    assert fit["resid_max_mv"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("kelvin, vgs", [
    ([300.0, 310.0], [0.5, 0.49]),
    ([300.0, 300.0, 300.0], [0.5, 0.49, 0.48]),
    ([300.0, 310.0, 320.0], [0.5, math.nan, 0.48]),
], ids=["two_points", "one_temperature", "nan"])
def test_fit_line_fails_on_bad_input(kelvin, vgs):
    with pytest.raises(VTHFIT.FitError):
        VTHFIT.fit_line(kelvin, vgs)


# gate voltage at a current

def test_gate_at_interpolates_in_log_current():
    gate = gate_grid()
    slope = 1.35 * thermal(300.0)
    current = subthreshold(gate, 0.4, slope, 1e-7)
    vgs, n = VTHFIT.gate_at(gate, current, 1e-8, 300.0, "test")
    assert vgs == pytest.approx(0.4 + slope * math.log(0.1), abs=1e-6)
    assert n == pytest.approx(1.35, rel=1e-6)


def test_gate_at_fails_when_the_current_is_never_reached():
    gate = gate_grid()
    current = subthreshold(gate, 0.4, 0.035, 1e-12)
    with pytest.raises(VTHFIT.FitError, match="0 times"):
        VTHFIT.gate_at(gate, current, 1.0, 300.0, "test")


# the whole fit from ngspice output

def test_fit_device_on_synthetic_sweeps(tmp_path):
    write_device(tmp_path, vth0=0.82, kappa=1.6e-3, factor=1e3, offset=0.05)
    with mock.patch.object(VTHFIT, "mobility_exponent", return_value=EXPONENT):
        rows = VTHFIT.fit_device(tmp_path, DEVICE)
    assert [row["l_um"] for row in rows] == [1.0, 5.0]
    for index, row in enumerate(rows):
        n = 1.3 + 0.05 * index
        fit = row["ueno"]
        slope = 1.6e-3 - n * VTHFIT.BOLTZMANN / VTHFIT.CHARGE * math.log(1e3)
        assert fit["vth0_v"] == pytest.approx(0.82 + 0.05 * index, abs=1e-4)
        assert fit["b_v_per_k"] == pytest.approx(slope, rel=1e-3)
        assert fit["n"] == pytest.approx(n, rel=1e-4)
        assert fit["resid_max_mv"] < 0.01
        # the constant current differs from the Ueno current by (T/T0)^(2 - m),
        # which bends VGS(T) and moves its intercept
        assert row["constant_current"]["vth0_v"] != pytest.approx(fit["vth0_v"], abs=1e-3)


def test_main_writes_the_table_and_the_command(tmp_path):
    write_device(tmp_path, vth0=0.82, kappa=1.6e-3, factor=1e3)
    out = tmp_path / "fit.json"
    devices = {DEVICE.name: DEVICE}
    with mock.patch.object(VTHFIT, "run_all"), mock.patch.dict(VTHFIT.DEVICES, devices, clear=True), \
            mock.patch.object(VTHFIT, "mobility_exponent", return_value=EXPONENT):
        code, stdout, stderr = run_main("--run-dir", str(tmp_path), "--out", str(out),
                                        "--devices", DEVICE.name)
    assert code == 0, stderr
    table = json.loads(out.read_text())
    assert table["generated_by"] == (f"python3 scripts/vthfit.py --run-dir {tmp_path} "
                                     f"--out {out} --devices {DEVICE.name}")
    assert table["used"] == "ueno"
    assert len(table["rows"]) == 2
    assert table["rows"][0]["ueno"]["vth0_v"] == pytest.approx(0.82, abs=1e-4)
    assert "used = ueno" in stdout


def test_main_fails_on_garbled_output(tmp_path):
    out = tmp_path / "fit.json"
    with mock.patch.object(VTHFIT, "run_all"):
        code, stdout, stderr = run_main("--run-dir", str(CASES / "vthfit_garbled"),
                                        "--out", str(out), "--devices", "sg13_hv_nmos")
    assert code == 2
    assert "sg13_hv_nmos_t0.txt:5: not a row of numbers" in stderr
    assert stdout == ""
    assert not out.exists()


def test_main_fails_on_missing_output(tmp_path):
    out = tmp_path / "fit.json"
    with mock.patch.object(VTHFIT, "run_all"):
        code, stdout, stderr = run_main("--run-dir", str(tmp_path), "--out", str(out))
    assert code == 2
    assert "file not found" in stderr
    assert not out.exists()


def test_fails_on_truncated_sweep(tmp_path):
    write_device(tmp_path, vth0=0.82, kappa=1.6e-3, factor=1e3)
    path = tmp_path / f"{VTHFIT.deck_name(DEVICE, 30)}.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-100]) + "\n")
    with mock.patch.object(VTHFIT, "mobility_exponent", return_value=EXPONENT), \
            pytest.raises(VTHFIT.FitError, match="sweep points"):
        VTHFIT.fit_device(tmp_path, DEVICE)


def test_fails_on_wrong_header(tmp_path):
    write_device(tmp_path, vth0=0.82, kappa=1.6e-3, factor=1e3)
    path = tmp_path / f"{VTHFIT.deck_name(DEVICE, 0)}.txt"
    path.write_text(path.read_text().replace("id2", "i(vd2)", 1))
    with mock.patch.object(VTHFIT, "mobility_exponent", return_value=EXPONENT), \
            pytest.raises(VTHFIT.FitError, match="header"):
        VTHFIT.fit_device(tmp_path, DEVICE)


# decks and runs

def test_deck_sets_one_thread_models_and_temperature(tmp_path):
    name = VTHFIT.write_deck(tmp_path, DEVICE, 40)
    lines = (tmp_path / f"{name}.sp").read_text().splitlines()
    assert lines[1:4] == VTHFIT.HEADER
    assert "set num_threads=1" in lines
    assert ".temp 40" in lines
    assert "xm2 d2 g 0 0 sg13_hv_nmos w=10.0u l=5.0u ng=1" in lines
    assert any(line.startswith("pre_osdi ") and line.endswith("psp103.osdi") for line in lines)


@pytest.mark.parametrize("code, log", [(1, "fine\n"), (0, "Error on line 3\n")],
                         ids=["exit_status", "error_in_log"])
def test_run_all_fails_on_ngspice_error(tmp_path, code, log):
    def fake(directory, name):
        (directory / f"{name}.log").write_text(log)
        return name, code

    with mock.patch.object(VTHFIT, "run_deck", side_effect=fake), \
            pytest.raises(VTHFIT.FitError):
        VTHFIT.run_all(tmp_path, [DEVICE])


def test_mobility_exponent_from_kit():
    assert VTHFIT.mobility_exponent(VTHFIT.DEVICES["sg13_hv_nmos"]) == pytest.approx(1.6942)
    assert VTHFIT.mobility_exponent(VTHFIT.DEVICES["sg13_lv_nmos"]) == pytest.approx(2.4165)
