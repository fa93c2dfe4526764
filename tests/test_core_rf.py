# ==============================================================================
# test_core_rf.py  known answers and bad inputs of the core_rf measurement
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from ngspice_case import run_case

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("core_rf", ROOT / "bench" / "post" / "core_rf.py")
core_rf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_rf)

DECK = "core_rf_known.sp"
SWEEP = "ac dec 50 0.9621568451407686e9 80.02872059065343e9"
FREQUENCY = 26.5e9 * 10 ** (np.arange(-72, 25) / 50)

# ---- values of core_rf_known.sp ----
KNOWN = {"ra": 100, "ca": 60.06e-15, "rb": 100, "cb": 104.0e-15, "kb": 4, "gm": 1e-3,
         "r1": 100, "l1": 0.6366e-9, "c1": 1.5915e-12,
         "r2": 50, "l2": 39.79e-12, "c2": 0.3979e-12}


def low_pass(frequency, r, c, k=1):
    return k / (1 + 2j * np.pi * frequency * r * c)


def tank(frequency, r, l, c):
    w = 2 * np.pi * frequency
    return 1 / (1 / r + 1j * w * c + 1 / (1j * w * l))


def reverse(frequency, values):
    return values["gm"] * (tank(frequency, values["r1"], values["l1"], values["c1"])
                           + tank(frequency, values["r2"], values["l2"], values["c2"]))


def db(value):
    return 20 * np.log10(np.abs(value))


def measure(tmp_path, params=None, replace=None):
    run_case(DECK, tmp_path, params, replace)
    return core_rf.analyse(tmp_path)


# ---- known answers ----

def test_gains_of_known_low_pass(tmp_path):
    figures = measure(tmp_path)
    assert figures["gain_a_db"] == pytest.approx(db(low_pass(26.5e9, 100, 60.06e-15)), abs=1e-3)
    assert figures["gain_a_db"] == pytest.approx(-3.010, abs=2e-3)
    assert figures["gain_b_db"] == pytest.approx(db(low_pass(26.5e9, 100, 104.0e-15, 4)), abs=1e-3)
    assert figures["gain_b_db"] == pytest.approx(6.021, abs=2e-3)


@pytest.mark.parametrize("params, near_ghz", [
    ({}, 5.0),
    ({"r1": 50, "r2": 100}, 40.0),
], ids=["low_tank_higher", "high_tank_higher"])
def test_largest_reverse_transfer_of_two_tanks(tmp_path, params, near_ghz):
    figures = measure(tmp_path, params)
    values = {**KNOWN, **params}
    expected = db(reverse(FREQUENCY, values))
    best = int(np.argmax(expected))
    assert figures["reverse_db"] == pytest.approx(expected[best], abs=1e-3)
    assert figures["reverse_ghz"] == pytest.approx(FREQUENCY[best] / 1e9, rel=1e-6)
    assert figures["reverse_ghz"] == pytest.approx(near_ghz, rel=0.05)
    assert figures["reverse_f0_db"] == pytest.approx(db(reverse(26.5e9, values)), abs=1e-3)


def test_peak_below_1_ghz_is_not_read(tmp_path):
    # The sweep starts 87 points below 26.5 GHz and the low tank sits at 0.5 GHz.
    start = 26.5e9 / 10 ** (87 / 50)
    params = {"l1": 6.366e-9, "c1": 15.915e-12}
    figures = measure(tmp_path, params, {SWEEP: f"ac dec 50 {start!r} 80.02872059065343e9"})
    frequency = 26.5e9 * 10 ** (np.arange(-87, 25) / 50)
    expected = db(reverse(frequency, {**KNOWN, **params}))
    inside = (frequency >= 1e9) & (frequency <= 80e9)
    assert expected.max() > expected[inside].max() + 3
    assert figures["reverse_db"] == pytest.approx(expected[inside].max(), abs=1e-3)
    assert figures["reverse_ghz"] >= 1.0


def test_largest_in_both_orders():
    frequency = np.array([1e9, 10e9, 26.5e9, 50e9, 80e9])
    assert core_rf.largest(frequency, np.array([-70, -40, -60, -50, -65])) == (-40, 10e9)
    assert core_rf.largest(frequency, np.array([-65, -50, -60, -40, -70])) == (-40, 50e9)


def test_ratio_sign_and_factor_of_two():
    assert core_rf.ratio_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert core_rf.ratio_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert core_rf.ratio_db(-1j, 0.5) == pytest.approx(6.0206, abs=1e-4)


# ---- sweeps that must give no figure ----

@pytest.mark.parametrize("sweep, message", [
    ("ac dec 50 1e9 80e9", "0 points at 26.5 GHz"),
    ("ac dec 50 0.9621568451407686e9 50e9", "short of 1 to 80 GHz"),
    ("ac dec 50 2e9 80.02872059065343e9", "short of 1 to 80 GHz"),
])
def test_sweep_that_misses_a_point_fails(tmp_path, sweep, message, capsys):
    run_case(DECK, tmp_path, replace={SWEEP: sweep})
    with pytest.raises(core_rf.SweepError, match=message):
        core_rf.analyse(tmp_path)
    assert core_rf.main(["core_rf.py", str(tmp_path)]) == 1
    assert "_db =" not in capsys.readouterr().out


def test_zero_transfer_fails():
    with pytest.raises(core_rf.SweepError, match="zero voltage"):
        core_rf.ratio_db(np.array([1.0, 0.0]), np.array([1.0, 1.0]))


# ---- garbled files ----

@pytest.mark.parametrize("name, message", [
    ("core_rf_garbled.dat", "not a table of numbers"),
    ("core_rf_truncated.dat", "not a table of numbers"),
    ("core_rf_unpaired.dat", "not complex pairs"),
    ("core_rf_nan.dat", "not finite"),
])
def test_garbled_file_fails(name, message):
    with pytest.raises(core_rf.SweepError, match=message):
        core_rf.load(CASES / name, core_rf.FORWARD_VECTORS)


def test_missing_file_fails(tmp_path, capsys):
    assert core_rf.main(["core_rf.py", str(tmp_path)]) == 1
    assert "no sweep file" in capsys.readouterr().err
