import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sizing.py"

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


def row(vth0, length=0.45, device="sg13_hv_nmos", b=1.3e-3, n=1.4):
    fit = {"vth0_v": vth0, "b_v_per_k": b, "n": n}
    # the constant-current fit is there to be ignored: sizing follows "used"
    other = {"vth0_v": 0.5, "b_v_per_k": 1e-3, "n": 1.2}
    return {"device": device, "l_um": length, "ueno": fit, "constant_current": other}


def write_fit(path, rows, used="ueno"):
    path.write_text(json.dumps({"generated_by": "test", "used": used, "rows": rows}))
    return path


def run(path, *options):
    command = [sys.executable, str(SCRIPT), str(path), *options]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


def parse(result):
    assert result.returncode == 0, result.stderr
    table = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        try:
            table[name] = float(value)
        except ValueError:
            table[name] = value
    return table


def assert_fails(result, message):
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert message in result.stderr


def test_vth0_0p80_gives_two_thirds(tmp_path):
    result = parse(run(write_fit(tmp_path / "fit.json", [row(0.80)])))
    # 4/6 is as good as 2/3; the smaller N wins
    assert (result["k"], result["n_div"]) == (2, 3)
    assert result["vout_v"] == pytest.approx(1.20, abs=1e-9)
    assert result["ratio_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["device"] == "sg13_hv_nmos"
    assert result["l_um"] == 0.45


def test_sizes_from_the_fit(tmp_path):
    result = parse(run(write_fit(tmp_path / "fit.json", [row(0.80, b=1.2e-3, n=1.5)])))
    ratio_ln = 1.2e-3 / (1.5 * BOLTZMANN_OVER_Q)
    assert result["ratio_ln"] == pytest.approx(ratio_ln, rel=1e-4)
    assert result["ratio_per_pair"] == pytest.approx(math.exp(ratio_ln / 2), rel=1e-4)
    # five VGS terms of 7 mV um each under 20 mV: W L > 5 (7/20)^2
    assert result["area_um2_min"] == pytest.approx(0.6125, rel=1e-6)
    assert result["w_um_min"] == pytest.approx(0.6125 / 0.45, rel=1e-5)


def test_pairs_option(tmp_path):
    result = parse(run(write_fit(tmp_path / "fit.json", [row(0.80)]), "--pairs", "1"))
    assert result["vgs_terms"] == 3
    assert result["ratio_per_pair"] == pytest.approx(result["ratio_total"], rel=1e-5)
    assert result["area_um2_min"] == pytest.approx(3 * (7 / 20) ** 2, rel=1e-6)


def test_vth0_0p667_fails(tmp_path):
    # vout = 1.2 V would need k/N = 5/9; N <= 6 has nothing within 1%, and 0.667 V
    # is outside 0.75 to 0.95 V anyway
    assert_fails(run(write_fit(tmp_path / "fit.json", [row(0.667)])), "between 0.75 and 0.95")


def test_vth0_0p61_alone_fails(tmp_path):
    assert_fails(run(write_fit(tmp_path / "fit.json", [row(0.61)])), "between 0.75 and 0.95")


def test_out_of_range_devices_are_passed_over(tmp_path):
    rows = [row(0.61, length=0.34), row(0.667, length=0.38), row(0.80, length=0.42)]
    result = parse(run(write_fit(tmp_path / "fit.json", rows)))
    assert result["l_um"] == 0.42


def test_no_ratio_within_one_percent_fails(tmp_path):
    # 1.2 / 0.93 = 1.290: 5/4 is 3% off and nothing with N <= 6 is closer
    assert_fails(run(write_fit(tmp_path / "fit.json", [row(0.93)])), "within 1%")


@pytest.mark.parametrize("order", [[0, 1], [1, 0]], ids=["better_first", "better_second"])
def test_smaller_error_wins_in_either_order(tmp_path, order):
    # 0.806 V gives 1.209 V (0.75%), 0.801 V gives 1.2015 V (0.125%)
    rows = [row(0.801, length=0.42), row(0.806, length=0.45)]
    result = parse(run(write_fit(tmp_path / "fit.json", [rows[index] for index in order])))
    assert result["l_um"] == 0.42
    assert (result["k"], result["n_div"]) == (2, 3)
    assert result["ratio_error_pct"] == pytest.approx(0.125, rel=1e-6)


def test_follows_the_used_fit(tmp_path):
    rows = [row(0.80)]
    rows[0]["constant_current"]["vth0_v"] = 0.90
    result = parse(run(write_fit(tmp_path / "fit.json", rows, used="constant_current")))
    assert (result["k"], result["n_div"]) == (3, 4)
    assert result["fit_used"] == "constant_current"


def test_writes_json(tmp_path):
    out = tmp_path / "sizing.json"
    result = parse(run(write_fit(tmp_path / "fit.json", [row(0.80)]), "--json", str(out)))
    written = json.loads(out.read_text())
    assert written["n_div"] == 3 and written["k"] == 2
    assert written["area_um2_min"] == pytest.approx(result["area_um2_min"], rel=1e-5)


def test_no_avt_for_the_device_fails(tmp_path):
    fit = write_fit(tmp_path / "fit.json", [row(0.80, device="sg13_lv_nmos")])
    assert_fails(run(fit), "no Avt")


@pytest.mark.parametrize("text", [
    "",
    "{not json",
    json.dumps({"used": "ueno", "rows": []}),
    json.dumps({"rows": [row(0.80)]}),
    json.dumps({"used": "ueno", "rows": [{"device": "sg13_hv_nmos", "l_um": 0.45}]}),
    json.dumps({"used": "ueno", "rows": [row(None)]}),
], ids=["empty", "garbled", "no_rows", "no_used", "no_fit", "null_vth0"])
def test_bad_table_fails(tmp_path, text):
    path = tmp_path / "fit.json"
    path.write_text(text)
    result = run(path)
    assert result.returncode == 2
    assert result.stdout == ""


def test_missing_table_fails(tmp_path):
    assert_fails(run(tmp_path / "absent.json"), "file not found")
