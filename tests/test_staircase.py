# ==============================================================================
# test_staircase.py  known answers and bad inputs of the chain measurement
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("staircase", ROOT / "bench" / "post" / "staircase.py")
staircase = importlib.util.module_from_spec(spec)
spec.loader.exec_module(staircase)

F0 = staircase.FREQUENCY_HZ
OMEGA = 2 * np.pi * F0

# ---- synthetic amplifier ----
# Rapp compressor with a voltage gain of 10 and smoothness 2, whose 1 dB point
# has a closed form. Phase moves linearly with output power.
GAIN = 10.0
SATURATION = 3.0
SMOOTHNESS = 2
X_1DB = (10 ** (SMOOTHNESS / 10) - 1) ** (1 / (2 * SMOOTHNESS))
A_1DB = X_1DB * SATURATION / GAIN
OP1DB_DBM = 10 * np.log10((GAIN * A_1DB * 10 ** (-1 / 20)) ** 2 / 100 / 1e-3)
IP1DB_DBM = 10 * np.log10(A_1DB ** 2 / 100 / 1e-3)

DRIVER_GAIN = 4.0
DRIVER_COMP_DB = 0.2
DRIVER_X = (10 ** (DRIVER_COMP_DB * SMOOTHNESS / 10) - 1) ** (1 / (2 * SMOOTHNESS))
DRIVER_SATURATION = DRIVER_GAIN * A_1DB / DRIVER_X

STEPS_DB = [-25.2, -20.2, -15.2, -12.2, -10.2, -8.2, -6.2, -4.2, -3.2, -2.2,
            -1.7, -1.2, -0.7, -0.2, 0.3, 0.8, 1.8, 2.8, 3.8, 4.8, 5.8, 6.8]


def rapp(amplitude, gain, saturation):
    x = gain * amplitude / saturation
    return gain * amplitude / (1 + x ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))


def output_dbm(amplitude):
    out = rapp(amplitude, GAIN, SATURATION)
    return 10 * np.log10(np.maximum(out, 1e-30) ** 2 / 100 / 1e-3)


def envelope(steps_db, quiet_ns=3.0, ramp_cycles=4, hold_ns=1.6):
    corners_t = [0.0, quiet_ns * 1e-9]
    corners_v = [0.0, 0.0]
    for level_db in steps_db:
        corners_t.append(corners_t[-1] + ramp_cycles / F0)
        corners_v.append(A_1DB * 10 ** (level_db / 20))
        corners_t.append(corners_t[-1] + hold_ns * 1e-9)
        corners_v.append(corners_v[-1])
    return np.array(corners_t), np.array(corners_v)


def synthetic(steps_db=STEPS_DB, phase_slope=0.3, gain=GAIN, saturation=SATURATION, seed=7):
    corners_t, corners_v = envelope(steps_db)
    rng = np.random.default_rng(seed)
    increments = rng.uniform(0.6e-12, 1.4e-12, int(corners_t[-1] / 0.6e-12) + 10)
    time = np.cumsum(np.concatenate(([0.0], increments)))
    time = np.union1d(time[time < corners_t[-1]], corners_t)
    env = np.interp(time, corners_t, corners_v)

    out_amplitude = rapp(env, gain, saturation)
    pout_dbm = 10 * np.log10(np.maximum(out_amplitude, 1e-30) ** 2 / 100 / 1e-3)
    phase = np.radians(phase_slope * (pout_dbm - OP1DB_DBM))
    ratio = env / A_1DB
    vin = env * np.cos(OMEGA * time)
    vout = out_amplitude * np.cos(OMEGA * time + phase)
    vdrv = rapp(env, DRIVER_GAIN, DRIVER_SATURATION) * np.cos(OMEGA * time + 1.0)
    return {
        "time": time, "env": env,
        "vin": vin, "iin": vin / 50, "vout": vout, "iout": vout / 50,
        "vcc": np.full_like(time, 2.4), "ivcc": 0.02 + 0.01 * ratio ** 2,
        "vddl": np.full_like(time, 1.2), "ivddl": np.full_like(time, 2e-4),
        "vbo": 0.9 + 0.21 * ratio, "vtail": 0.08 + 0.05 * ratio ** 2,
        "vbf": 0.95 + 0.003 * ratio,
        "vdp": 1.5 + 0.5 * vdrv, "vdn": 1.5 - 0.5 * vdrv,
        "ready": np.full_like(time, 1.2),
    }


def write(path, data, columns=staircase.COLUMNS):
    table = np.column_stack([data[name] for name in columns])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(columns), comments=" ")
    return path


def expected_pae():
    pout = (GAIN * A_1DB * 10 ** (-1 / 20)) ** 2 / 100
    pin = A_1DB ** 2 / 100
    pdc = 2.4 * 0.03 + 1.2 * 2e-4
    return 100 * (pout - pin) / pdc


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    path = write(tmp_path_factory.mktemp("chain") / "chain.dat", synthetic())
    return staircase.analyse(staircase.load(path))


# ---- known answers ----

def test_phasor_amplitude_and_sign_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.5e-12, 1.5e-12, 4000))
    end = time[0] + 30 / F0
    for phase_deg in (35.0, -35.0):
        signal = 0.7 * np.cos(OMEGA * time + np.radians(phase_deg)) + 0.2
        value = staircase.phasor(time, signal, time[0], end)
        assert abs(value) == pytest.approx(0.7, rel=2e-4)
        assert np.degrees(np.angle(value)) == pytest.approx(phase_deg, abs=0.1)
        assert staircase.mean(time, signal, time[0], end) == pytest.approx(0.2, abs=1e-3)


def test_compression_point(figures):
    assert figures["op1db_dbm"] == pytest.approx(OP1DB_DBM, abs=0.05)
    assert figures["pin_op1db_dbm"] == pytest.approx(IP1DB_DBM, abs=0.05)
    assert figures["gain_ss_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["steps"] == len(STEPS_DB)


def test_pae_counts_both_rails(figures):
    assert figures["pae_pct"] == pytest.approx(expected_pae(), rel=0.02)


def test_ampm_of_a_linear_phase_slope(figures):
    assert figures["ampm_deg"] == pytest.approx(3.0, abs=0.05)


def test_bias_movements_at_compression(figures):
    assert figures["boost_mv"] == pytest.approx(210.0, abs=4.0)
    assert figures["tail_rise_mv"] == pytest.approx(50.0, abs=3.0)
    assert figures["driver_comp_db"] == pytest.approx(DRIVER_COMP_DB, abs=0.03)


def test_overdrive_step(figures):
    assert figures["overdrive_db"] == pytest.approx(5.8, abs=0.05)
    ratio = 10 ** (5.8 / 20)
    assert figures["vbf_shift_mv"] == pytest.approx(3.0 * ratio, rel=0.02)
    assert figures["icc_overdrive_ma"] == pytest.approx(20 + 10 * ratio ** 2, rel=0.01)
    assert figures["icc_quiescent_ma"] == pytest.approx(20.0, rel=1e-3)


def test_phase_follows_the_output_sign(tmp_path):
    rising = staircase.measure_steps(synthetic(phase_slope=0.3))[0]["phase_deg"]
    falling = staircase.measure_steps(synthetic(phase_slope=-0.3))[0]["phase_deg"]
    assert rising[-1] - rising[0] > 2.0
    assert falling[-1] - falling[0] < -2.0


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write(tmp_path / "chain.dat", synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert staircase.main(["staircase.py"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["op1db_dbm"]) == pytest.approx(OP1DB_DBM, abs=0.05)


# ---- worst-case picking ----

POUT = np.array([-20.0, -12.0, -9.0, -6.0, -3.0, 0.0, 2.0])


@pytest.mark.parametrize("phases", [
    [0.0, 0.0, 0.0, 4.0, -2.0, 0.0, 0.0],
    [0.0, 0.0, 0.0, -2.0, 4.0, 0.0, 0.0],
])
def test_ampm_takes_the_largest_change_in_either_order(phases):
    assert staircase.ampm(POUT, np.array(phases), 1.0) == pytest.approx(6.0)


def test_ampm_ignores_phase_below_the_range():
    phases = np.array([25.0, 10.0, 0.0, 1.0, 2.0, 3.0, 5.0])
    assert staircase.ampm(POUT, phases, 1.0) == pytest.approx(4.0)


@pytest.mark.parametrize("phases, expected", [
    ([0.0, 0.0, 6.0, 6.0, 6.0, 6.0, 6.0], 3.0),
    ([0.0, 0.0, -6.0, -6.0, -6.0, -6.0, -6.0], 3.0),
])
def test_ampm_interpolates_the_range_ends(phases, expected):
    assert staircase.ampm(POUT, np.array(phases), 1.0, span_db=11.5) == pytest.approx(expected)


# ---- inputs that must fail ----

def run_main(path):
    return staircase.main(["staircase.py", str(path)])


def test_missing_file_fails(tmp_path, capsys):
    assert run_main(tmp_path / "chain.dat") != 0
    assert "no waveform file" in capsys.readouterr().err


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert staircase.main(["staircase.py"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["chain_garbled.dat", "chain_truncated.dat", "chain_no_header.dat"])
def test_garbled_file_fails(name, capsys):
    assert run_main(CASES / name) != 0
    assert "staircase: error:" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, capsys):
    columns = [name for name in staircase.COLUMNS if name != "vtail"]
    assert run_main(write(tmp_path / "chain.dat", synthetic(), columns)) != 0
    assert "vtail" in capsys.readouterr().err


def test_no_compression_fails(tmp_path, capsys):
    data = synthetic(saturation=1e3)
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "never reaches 1 dB" in capsys.readouterr().err


def test_too_few_steps_fail(tmp_path, capsys):
    data = synthetic(steps_db=[-25.2, -10.2, 0.3, 6.3])
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "tone steps" in capsys.readouterr().err


def test_staircase_short_of_overdrive_fails(tmp_path, capsys):
    data = synthetic(steps_db=STEPS_DB[:-5])
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "dB above the input 1 dB point" in capsys.readouterr().err


def test_reversed_load_current_fails(tmp_path, capsys):
    data = synthetic()
    data["iout"] = -data["iout"]
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "current signs" in capsys.readouterr().err


def test_tone_before_the_search_ends_fails(tmp_path, capsys):
    data = synthetic()
    data["ready"] = np.where(data["time"] < 6e-9, 0.0, 1.2)
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "not ready" in capsys.readouterr().err


def test_ampm_left_out_when_the_first_step_is_inside_its_range(tmp_path, capsys):
    data = synthetic(steps_db=[-6.2, -4.2, -3.2, -2.2, -1.2, -0.2, 0.8, 1.8, 2.8, 3.8, 4.8, 5.8, 6.8])
    assert run_main(write(tmp_path / "chain.dat", data)) == 0
    out = capsys.readouterr()
    assert "op1db_dbm" in out.out
    assert "ampm_deg" not in out.out
    assert "ampm_deg not measured" in out.err
