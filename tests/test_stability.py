# ==============================================================================
# test_stability.py  mu, band gain and phase margin on known circuits
# ==============================================================================

import numpy as np
import pytest

from ngspice_case import ROOT, run_case

Z0 = 50.0

# ---- two-port of twoport_known.sp ----

R1, R1S, L1, C1, CF, GM, R2, C2 = 100.0, 20.0, 1e-9, 15e-15, 20e-15, 40e-3, 200.0, 50e-15


def twoport(frequency, gm=GM, cf=CF):
    w = 2 * np.pi * frequency
    shunt = R1S + 1j * w * L1 + 1 / (1j * w * C1)
    y = np.empty((len(w), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / R1 + 1 / shunt + 1j * w * cf
    y[:, 0, 1] = -1j * w * cf
    y[:, 1, 0] = gm - 1j * w * cf
    y[:, 1, 1] = 1 / R2 + 1j * w * (C2 + cf)
    unit = np.eye(2)
    return np.array([(unit - Z0 * m) @ np.linalg.inv(unit + Z0 * m) for m in y])


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


FREQUENCY = np.linspace(1e9, 80e9, 317)


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    return run_case("twoport_known.sp", tmp_path_factory.mktemp("twoport"))[0]


def test_mu_and_where_it_is_least(known):
    expected = mu(twoport(FREQUENCY))
    assert known["mu_min"] == pytest.approx(expected.min(), abs=1e-5)
    assert known["mu_min_ghz"] == pytest.approx(FREQUENCY[np.argmin(expected)] / 1e9, abs=1e-6)
    assert 0.5 < expected.min() < 0.95


def test_gain_in_and_out_of_band(known):
    s = twoport(FREQUENCY)
    gain = 20 * np.log10(abs(s[:, 1, 0]))
    ghz = FREQUENCY / 1e9
    band = (ghz > 24.25 - 1e-6) & (ghz < 29.5 + 1e-6)
    assert known["gain_db"] == pytest.approx(gain[np.argmin(abs(ghz - 26.5))], abs=1e-5)
    assert known["s11_db"] == pytest.approx(20 * np.log10(abs(s[np.argmin(abs(ghz - 26.5)), 0, 0])), abs=1e-5)
    assert known["gain_band_min_db"] == pytest.approx(gain[band].min(), abs=1e-5)
    assert known["gain_out_max_db"] == pytest.approx(gain[~band].max(), abs=1e-5)
    assert known["gain_out_max_db"] > known["gain_band_min_db"]


@pytest.mark.parametrize("gm", ["20m", "80m"])
def test_mu_follows_the_gain_of_the_two_port(tmp_path, gm):
    figures, _ = run_case("twoport_known.sp", tmp_path, replace={"p1  0  40m": f"p1  0  {gm}"})
    expected = mu(twoport(FREQUENCY, gm=float(gm[:-1]) * 1e-3))
    assert figures["mu_min"] == pytest.approx(expected.min(), abs=1e-5)


def test_sweep_without_the_band_edges_gives_no_gain(tmp_path):
    figures, output = run_case("twoport_known.sp", tmp_path, replace={"sp lin 317": "sp lin 300"})
    assert "gain_db" not in figures and "gain_band_min_db" not in figures
    assert "lacks 26.5 GHz" in output
    assert "mu_min" in figures


# ---- loop of margin_loop.sp ----

def loop_gain(frequency, a0, f1, f2, f3, rs, rl):
    s = 2j * np.pi * frequency
    return a0 * rl / (rs + rl) / ((1 + s / (2 * np.pi * f1)) * (1 + s / (2 * np.pi * f2))
                                  * (1 + s / (2 * np.pi * f3)))


def loop_margin(**params):
    frequency = np.logspace(3, 10, 700001)
    gain = loop_gain(frequency, **params)
    index = np.nonzero(abs(gain) < 1)[0][0]
    return 180 + np.degrees(np.unwrap(np.angle(gain)))[index], frequency[index]


@pytest.mark.parametrize("params", [
    {"a0": 1000, "f1": 1e4, "f2": 1e6, "f3": 1e9, "rs": 1e4, "rl": 1e4},
    {"a0": 300, "f1": 1e4, "f2": 1e7, "f3": 1e9, "rs": 1e3, "rl": 3e4},
    {"a0": 1000, "f1": 1e4, "f2": 1e6, "f3": 1e6, "rs": 1e4, "rl": 1e4},
    {"a0": 1000, "f1": 1e4, "f2": 2e5, "f3": 1e6, "rs": 1e4, "rl": 2e4},
])
def test_phase_margin_of_a_known_loop(tmp_path, params):
    figures, _ = run_case("margin_loop.sp", tmp_path, params)
    margin, crossing = loop_margin(**params)
    assert figures["pm_case_deg"] == pytest.approx(margin, abs=0.2)
    assert figures["ugf_case_hz"] == pytest.approx(crossing, rel=0.01)
    assert figures["loop_case_dc_db"] == pytest.approx(
        20 * np.log10(abs(loop_gain(1e3, **params))), abs=0.01)


def test_phase_past_minus_180_reads_as_a_negative_margin(tmp_path):
    params = {"a0": 1000, "f1": 1e4, "f2": 1e6, "f3": 1e6, "rs": 1e4, "rl": 1e4}
    figures, _ = run_case("margin_loop.sp", tmp_path, params)
    assert figures["pm_case_deg"] < -15


def test_loop_of_positive_feedback_gives_no_margin(tmp_path):
    figures, output = run_case("margin_loop.sp", tmp_path, replace={"{-a0}": "{a0}"})
    assert "pm_case_deg" not in figures
    assert "no falling 0 dB crossing" in output


def test_loop_that_never_crosses_gives_no_margin(tmp_path):
    figures, output = run_case("margin_loop.sp", tmp_path, {"a0": 0.5})
    assert "pm_case_deg" not in figures
    assert "no falling 0 dB crossing" in output


# ---- closed-loop impedance of zpeak_tank.sp ----

def tank(frequency, r0=1e3, rl=10.0, lt=1e-9, ct=1e-12, gneg=0.0):
    w = 2 * np.pi * frequency
    return 1 / (1 / r0 + 1 / (rl + 1j * w * lt) + 1j * w * ct + gneg)


SWEEP = 10 ** (6 + np.arange(5 * 50 + 1) / 50)


def test_peaking_of_a_known_tank(tmp_path):
    figures, _ = run_case("zpeak_tank.sp", tmp_path)
    z = tank(SWEEP)
    assert figures["z_case_low_ohm"] == pytest.approx(abs(z[0]), rel=1e-4)
    assert figures["zpeak_case_db"] == pytest.approx(20 * np.log10(abs(z).max() / abs(z[0])), abs=0.01)
    assert figures["zpeak_case_hz"] == pytest.approx(SWEEP[np.argmax(abs(z))], rel=1e-3)
    assert figures["zre_case_min_ohm"] == pytest.approx(z.real.min(), abs=1e-3)
    assert 15 < figures["zpeak_case_db"] < 25


@pytest.mark.parametrize("lt", ["0.5n", "2n"])
def test_peak_follows_the_resonance(tmp_path, lt):
    figures, _ = run_case("zpeak_tank.sp", tmp_path, {"lt": lt})
    z = tank(SWEEP, lt=float(lt[:-1]) * 1e-9)
    assert figures["zpeak_case_hz"] == pytest.approx(SWEEP[np.argmax(abs(z))], rel=1e-3)
    assert figures["zpeak_case_db"] == pytest.approx(20 * np.log10(abs(z).max() / abs(z[0])), abs=0.01)


def test_negative_resistance_shows_in_the_real_part(tmp_path):
    figures, _ = run_case("zpeak_tank.sp", tmp_path, {"gneg": "-20m"})
    z = tank(SWEEP, gneg=-20e-3)
    assert figures["zre_case_min_ohm"] == pytest.approx(z.real.min(), rel=1e-3)
    assert figures["zre_case_min_ohm"] < -50


def test_impedance_of_a_missing_node_gives_no_figures(tmp_path):
    figures, output = run_case("zpeak_tank.sp", tmp_path, replace={"set znode = tank": "set znode = nonode"})
    assert "zpeak_case_db" not in figures and "zre_case_min_ohm" not in figures


def test_injections_swept_differently_give_no_margin(tmp_path):
    bench = tmp_path / "bench"
    bench.mkdir()
    text = (ROOT / "bench" / "margin.inc").read_text()
    assert "ac dec 50 $&loop_lo $&loop_hi" in text
    (bench / "margin.inc").write_text(text.replace("ac dec 50 $&loop_lo $&loop_hi", "ac dec 50 $&loop_lo 1e8"))
    figures, output = run_case("margin_loop.sp", tmp_path, replace={
        str(ROOT / "bench" / "margin.inc"): str(bench / "margin.inc")})
    assert "pm_case_deg" not in figures
    assert "not swept alike" in output
