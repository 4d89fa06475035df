import importlib.util
import io
import json
import subprocess
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sizing.py"
CASES = Path(__file__).resolve().parent / "cases"
FIT = CASES / "sizing_fit.json"


def load_script():
    specification = importlib.util.spec_from_file_location("sizing", SCRIPT)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


SIZING = load_script()


def run(*argv, fit=FIT):
    stdout, stderr = io.StringIO(), io.StringIO()
    with redirect_stdout(stdout), redirect_stderr(stderr):
        code = SIZING.main([str(fit), *argv])
    return code, stdout.getvalue(), stderr.getvalue()


def sized(tmp_path, *argv):
    out = tmp_path / "sizing.json"
    code, stdout, stderr = run(*argv, "--json", str(out))
    assert code == 0, stderr
    return json.loads(out.read_text()), stdout


def assert_refused(result, message):
    code, stdout, stderr = result
    assert code == 2
    assert stdout == ""
    assert len(stderr.strip().splitlines()) == 1
    assert message in stderr


def widths(side):
    return [row["w_um"] for row in side["devices"]]


# known cases on the typed-in fit: b falls 0.3 mV/K a decade of IC, V0 is not linear in
# log IC, and the body effect at 0.5 V is 0.12 V below IC 0.01 and 0.10 V from IC 0.1 up

def test_output_device_at_ic_0p1_own_bulk(tmp_path):
    # -0.6 + 0.9 - 0.6 + 0.9 - 0.6 mV/K is zero with b and d at IC 0.01, so K = 10 a pair
    result, stdout = sized(tmp_path, "--ic-out", "0.1", "--unit-na", "10")
    own = result["own_bulk"]
    assert own["k"] == pytest.approx([10, 10], rel=1e-6)
    assert own["width_ratio"] == pytest.approx([10, 10], rel=1e-6)
    assert own["vref_v"] == pytest.approx(0.800, abs=1e-6)
    assert own["vout_v"] == pytest.approx(1.200, abs=1e-6)
    assert own["drift_uv_per_k"] == pytest.approx(0, abs=1e-3)
    # W = L I / (IC I_spec): 2 um 10 nA / (0.1 250 nA) and 2 um 10 nA / (0.01 250 nA)
    assert widths(own) == pytest.approx([0.8, 8.0, 0.8, 8.0, 0.8], rel=1e-6)
    # 7 mV um over sqrt(3 / 1.6 + 2 / 16) um
    assert own["sigma_vref_mv"] == pytest.approx(9.8995, rel=1e-4)
    assert result["stack_current_na"] == pytest.approx(50, rel=1e-9)
    assert "every bulk tied to its own source" in stdout


def test_output_device_at_ic_0p1_common_substrate(tmp_path):
    # s1 = P / 1.24 and vref = 1.2 s2 + VGS_e with P = VGS_a - VGS_b at no body effect,
    # so vref = 1.90427 P + VGS_e and zero drift needs log10 K = 2 / 1.90427
    result, stdout = sized(tmp_path, "--ic-out", "0.1", "--unit-na", "10")
    common = result["common_substrate"]
    assert common["k"] == pytest.approx([11.2272, 11.2272], rel=1e-4)
    assert common["vref_v"] == pytest.approx(0.799426, abs=2e-6)
    assert common["drift_uv_per_k"] == pytest.approx(0, abs=0.01)
    assert [row["vsb_v"] for row in common["devices"]] == pytest.approx(
        [0, 0.070942, 0.070942, 0.139596, 0.139596], abs=2e-6)
    crossed = result["own_bulk_sizes_on_substrate"]
    assert crossed["vref_v"] == pytest.approx(0.791954, abs=2e-6)
    assert crossed["drift_uv_per_k"] == pytest.approx(-28.720, abs=0.01)
    assert "every bulk on gnd" in stdout
    assert "rises as I_spec, T^1.20 at this length" in stdout


def test_output_device_at_ic_0p3_with_unequal_current_ratios(tmp_path):
    # log10 K = b(0.3) / 0.6 mV/K, K = 10 / sqrt(3), so b and d sit at IC 0.05196 between
    # the fit's points; vref = 3 V0(0.3) - 2 V0(0.05196) = 3 0.806275 - 2 0.813706
    result, _ = sized(tmp_path, "--ic-out", "0.3", "--current-ratio", "2", "1", "--unit-na", "20")
    own = result["own_bulk"]
    assert own["k"] == pytest.approx([5.77350, 5.77350], rel=1e-5)
    assert own["width_ratio"] == pytest.approx([2.88675, 5.77350], rel=1e-5)
    assert own["vref_v"] == pytest.approx(0.791412, abs=2e-6)
    assert own["vout_v"] == pytest.approx(1.187118, abs=3e-6)
    assert own["vout_error_pct"] == pytest.approx(-1.0735, abs=1e-3)
    assert own["within_tolerance"] is False
    assert widths(own) == pytest.approx([0.53333, 1.53960, 0.53333, 3.07920, 0.53333], rel=1e-5)
    assert [row["current_na"] for row in own["devices"]] == pytest.approx([20, 10, 20, 20, 20])


def test_pair_ab_width_ratio_given(tmp_path):
    # K of a/b is 20 2 = 40, so c/d takes 100 / 40 for the same total of 100
    result, _ = sized(tmp_path, "--ic-out", "0.1", "--current-ratio", "2", "1",
                      "--width-ratio-ab", "20", "--unit-na", "10")
    own = result["own_bulk"]
    assert own["k"] == pytest.approx([40, 2.5], rel=1e-6)
    assert own["width_ratio"] == pytest.approx([20, 2.5], rel=1e-6)
    assert result["split"] == "pair a/b width ratio given"


def test_default_unit_current_gives_every_device_1um2(tmp_path):
    # device a at IC 0.3 needs I = 1 um2 0.3 250 nA / (2 um)^2 = 18.75 nA, rounded up
    result, _ = sized(tmp_path, "--ic-out", "0.3", "--current-ratio", "2", "1")
    assert result["unit_na"] == pytest.approx(18.8)
    areas = [row["area_um2"] for side in ("own_bulk", "common_substrate")
             for row in result[side]["devices"]]
    assert min(areas) >= 1.0


def test_unit_current_too_small_is_refused():
    assert_refused(run("--ic-out", "0.3", "--unit-na", "15"), "below 1 um2, 18.8 nA is needed")


# refusals

@pytest.mark.parametrize("argv", [
    ("--width-ratio-ab", "1"),
    ("--width-ratio-ab", "0.5", "--current-ratio", "2", "1"),
], ids=["width_1_current_1", "width_half_current_2"])
def test_pair_of_ratio_1_is_refused(argv):
    assert_refused(run("--ic-out", "0.1", *argv), "pair a/b has K = 1, 1 or less, so it adds no PTAT")


def test_pair_cd_left_with_k_below_1_is_refused():
    # K of a/b is 900: b at IC 1e-4 alone adds 0.9 mV/K against 0.6 mV/K of e
    assert_refused(run("--ic-out", "0.1", "--width-ratio-ab", "30", "--current-ratio", "30", "1"),
                   "K of 1 or less at pair c/d")


def test_current_ratio_above_30_is_refused():
    assert_refused(run("--current-ratio", "31", "1"), "pair a/b current ratio 31 is beyond 30 to 1")


def test_width_ratio_given_above_30_is_refused():
    assert_refused(run("--width-ratio-ab", "35"), "pair a/b width ratio 35 is beyond 30 to 1")


def test_solved_width_ratio_above_30_is_refused():
    # at IC 0.01 zero drift needs log10 K = 0.9 / 0.6, K = 31.6 a pair
    assert_refused(run("--ic-out", "0.01"), "pair a/b width ratio 31.62 is beyond 30 to 1")


def test_solved_width_ratio_within_30_passes(tmp_path):
    result, _ = sized(tmp_path, "--ic-out", "0.01", "--current-ratio", "2", "2")
    assert result["own_bulk"]["width_ratio"] == pytest.approx([15.8114, 15.8114], rel=1e-5)


def test_subtracted_device_below_the_fit_is_refused():
    assert_refused(run("--ic-out", "0.001", "--current-ratio", "5", "5"), "below the fit's lowest IC")


def test_length_not_in_the_fit_is_refused():
    assert_refused(run("--length", "5"), "0 entries for L = 5 um")


# the fit file

def test_missing_fit_fails(tmp_path):
    assert_refused(run(fit=tmp_path / "absent.json"), "absent.json: file not found")


def test_garbled_fit_fails():
    assert_refused(run(fit=CASES / "sizing_garbled.json"), "fit 3: v0_v missing or not a finite number")


def edited(tmp_path, change):
    table = json.loads(FIT.read_text())
    change(table)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("change, message", [
    (lambda table: table["fits"].pop(3), "does not hold every IC at every VSB"),
    (lambda table: table["fits"].append(dict(table["fits"][0])), "given twice"),
    (lambda table: table.update(device="sg13_lv_nmos"), "not sg13_hv_nmos"),
    (lambda table: table.pop("lengths"), "no lengths"),
    (lambda table: table["lengths"][0].update(ispec_na_per_square=0), "is not positive"),
    (lambda table: table["lengths"][0].pop("ispec_exponent"), "ispec_exponent missing"),
    (lambda table: table["fits"][0].update(ic=None), "ic missing"),
    (lambda table: table.update(temperatures_c=[0]), "temperatures_c"),
], ids=["hole", "duplicate", "device", "no_lengths", "zero_ispec", "no_exponent", "null_ic",
         "one_temperature"])
def test_broken_fit_fails(tmp_path, change, message):
    assert_refused(run(fit=edited(tmp_path, change)), message)


@pytest.mark.parametrize("text", ["", "{not json", "[]"], ids=["empty", "garbled", "list"])
def test_not_a_table_fails(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    code, stdout, stderr = run(fit=path)
    assert code == 2
    assert stdout == ""
    assert len(stderr.strip().splitlines()) == 1


def test_command_line():
    result = subprocess.run([sys.executable, str(SCRIPT), str(FIT), "--ic-out", "0.1"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "vref*3/2 (V)" in result.stdout
