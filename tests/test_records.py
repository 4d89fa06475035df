import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import records  # noqa: E402


def test_box_drift_of_a_known_line():
    celsius = np.arange(0, 71, 5)
    vout = 1.2 * (1 + 100e-6 * (celsius - 35))
    assert records.box_tc_ppm(celsius, vout) == pytest.approx(100, rel=1e-3)
    assert records.box_tc_ppm(celsius[::-1], vout[::-1]) == pytest.approx(100, rel=1e-3)


def test_harmonics_of_a_known_ripple():
    period = 25e-6
    time = np.linspace(200e-6, 200e-6 + 40 * period, 20001)
    phase = 2 * np.pi * (time - time[0]) / period
    signal = 1.2 + 3e-3 * np.sin(phase) + 1e-3 * np.cos(3 * phase + 0.4)
    amplitudes = records.harmonics(time, signal, period)
    assert amplitudes[0] == pytest.approx(3e-3, rel=1e-6)
    assert amplitudes[1] == pytest.approx(0, abs=1e-9)
    assert amplitudes[2] == pytest.approx(1e-3, rel=1e-6)


def test_harmonics_refuse_a_part_period():
    time = np.linspace(0, 10.5 * 25e-6, 2001)
    with pytest.raises(records.RecordError, match="whole number"):
        records.harmonics(time, np.sin(time), 25e-6)


def test_psrr_table_and_least():
    frequency = np.logspace(0, 7, 141)
    psrr = np.maximum(70 - 10 * np.log10(1 + (frequency / 200) ** 2), 30)
    psrr[100] = 10.0
    values, least, where = records.psrr_table(frequency, psrr)
    assert values[1] == pytest.approx(70 - 10 * math.log10(1.25), abs=0.05)
    assert least == 10.0 and where == pytest.approx(frequency[100])


def test_psrr_table_refuses_a_short_sweep():
    frequency = np.logspace(1, 6, 101)
    with pytest.raises(records.RecordError, match="covers"):
        records.psrr_table(frequency, 0 * frequency + 40)


def test_mismatch_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    'sigma,"tt, sigma of 3 samples",0.02,V,schematic\n'
                    "startup_mismatch,tt iload=8u sample 1,1.21,V,schematic\n"
                    "startup_mismatch,tt iload=8u sample 2,1.05,V,schematic\n"
                    "startup_mismatch,tt iload=8u sample 3,1.30,V,schematic\n")
    assert records.mismatch_samples(path) == {1: 1.21, 2: 1.05, 3: 1.30}


def test_mismatch_record_lists_samples_outside_the_window(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "startup_mismatch,tt sample 1,1.21,V,schematic\n"
        "startup_mismatch,tt sample 2,1.05,V,schematic\n"
        "startup_mismatch,tt sample 3,1.30,V,schematic\n")
    text, failures = records.record_mismatch(tmp_path)
    assert "1050.0 (sample 2)" in text and "1300.0 (sample 3)" in text
    assert failures == ["sample 2 at 1.0500 V is outside the window"]


def test_missing_or_garbled_mismatch_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="not found"):
        records.mismatch_samples(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nstartup_mismatch,tt sample 1,1.2x\n")
    with pytest.raises(records.RecordError, match="not a number"):
        records.mismatch_samples(path)


def test_model_record_without_a_model_run_fails(tmp_path):
    with pytest.raises(records.RecordError, match="no model run"):
        records.record_psrr(tmp_path)
