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
# Rapp compressor with smoothness 2, whose 1 dB point has a closed form.
# Phase moves linearly with output power. Levels are in dB against the input
# 1 dB point.
GAIN = 10.0
SATURATION = 3.0
SMOOTHNESS = 2
X_1DB = (10 ** (SMOOTHNESS / 10) - 1) ** (1 / (2 * SMOOTHNESS))


def one_db_amplitude(gain=GAIN, saturation=SATURATION):
    return X_1DB * saturation / gain


A_1DB = one_db_amplitude()
OP1DB_DBM = 10 * np.log10((GAIN * A_1DB * 10 ** (-1 / 20)) ** 2 / 100 / 1e-3)
IP1DB_DBM = 10 * np.log10(A_1DB ** 2 / 100 / 1e-3)

DRIVER_GAIN = 4.0
DRIVER_COMP_DB = 0.2
DRIVER_X = (10 ** (DRIVER_COMP_DB * SMOOTHNESS / 10) - 1) ** (1 / (2 * SMOOTHNESS))
DRIVER_SATURATION = DRIVER_GAIN * A_1DB / DRIVER_X

# Cascode swings per unit of drive, pair A positive side the largest. Each
# side's four cascodes swing alike unless a unit is given its own.
SWING = {"ap": 0.9, "an": 0.7, "bp": 0.5, "bn": 0.6}
VCE_DC = 1.3
VCB_DC = 1.0

# Steps that keep the rule: 3 dB apart below OP1dB - 12 dB, 1 dB through to
# past OP1dB + 1 dB in output power, then the overdrive step.
STEPS_DB = [-19.2, -16.2, -13.2] + [round(-12.2 + k, 1) for k in range(16)] + [6.2]


def rapp(amplitude, gain=GAIN, saturation=SATURATION):
    x = gain * amplitude / saturation
    return gain * amplitude / (1 + x ** (2 * SMOOTHNESS)) ** (1 / (2 * SMOOTHNESS))


def envelope(steps_db, one_db, quiet_ns=3.0, ramp_cycles=4, hold_ns=1.2):
    corners_t = [0.0, quiet_ns * 1e-9]
    corners_v = [0.0, 0.0]
    for level_db in steps_db:
        corners_t.append(corners_t[-1] + ramp_cycles / F0)
        corners_v.append(one_db * 10 ** (level_db / 20))
        corners_t.append(corners_t[-1] + hold_ns * 1e-9)
        corners_v.append(corners_v[-1])
    return np.array(corners_t), np.array(corners_v)


def synthetic(steps_db=STEPS_DB, phase_slope=0.3, gain=GAIN, saturation=SATURATION,
              ivddl=2e-4, swing=None, unit_swing=None, one_db=None, seed=7, hold_ns=1.2):
    one_db = one_db or one_db_amplitude(gain, saturation)
    op1db = 10 * np.log10((gain * one_db * 10 ** (-1 / 20)) ** 2 / 100 / 1e-3)
    corners_t, corners_v = envelope(steps_db, one_db, hold_ns=hold_ns)
    rng = np.random.default_rng(seed)
    increments = rng.uniform(0.6e-12, 1.4e-12, int(corners_t[-1] / 0.6e-12) + 10)
    time = np.cumsum(np.concatenate(([0.0], increments)))
    time = np.union1d(time[time < corners_t[-1]], corners_t)
    env = np.interp(time, corners_t, corners_v)

    out_amplitude = rapp(env, gain, saturation)
    pout_dbm = 10 * np.log10(np.maximum(out_amplitude, 1e-30) ** 2 / 100 / 1e-3)
    phase = np.radians(phase_slope * (pout_dbm - op1db))
    ratio = env / one_db
    vin = env * np.cos(OMEGA * time)
    vout = out_amplitude * np.cos(OMEGA * time + phase)
    vdrv = rapp(env, DRIVER_GAIN, DRIVER_SATURATION * one_db / A_1DB) * np.cos(OMEGA * time + 1.0)
    data = {
        "time": time, "env": env,
        "vin": vin, "iin": vin / 50, "vout": vout, "iout": vout / 50,
        "vcc": np.full_like(time, 2.4), "ivcc": 0.02 + 0.01 * ratio ** 2,
        "vddl": np.full_like(time, 1.2), "ivddl": np.full_like(time, ivddl),
        "vbo": 0.9 + 0.21 * ratio, "vtail": 0.08 + 0.05 * ratio ** 2,
        "vbf": 0.95 + 0.003 * ratio,
        "vdp": 1.5 + 0.5 * vdrv, "vdn": 1.5 - 0.5 * vdrv,
        "ipairs": 0.008 + 0.012 * ratio ** 2, "idrv": 0.006 + 0.001 * ratio ** 2,
    }
    for side, amplitude in (swing or SWING).items():
        wave = amplitude * ratio * np.cos(OMEGA * time + phase + np.pi)
        data["vcb_" + side] = VCB_DC + wave
        for unit in range(1, 5):
            own = (unit_swing or {}).get((side, unit), amplitude)
            data[f"vce_m{side}{unit}"] = VCE_DC + own * ratio * np.cos(OMEGA * time + phase + np.pi)
    return data


def write(path, data, columns=staircase.COLUMNS):
    table = np.column_stack([data[name] for name in columns])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(columns), comments=" ")
    return path


def step_ratio(index, steps_db=STEPS_DB):
    return 10 ** (steps_db[index] / 20)


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    path = write(tmp_path_factory.mktemp("chain") / "chain.dat", synthetic())
    return staircase.analyse(staircase.load(path))


@pytest.fixture(scope="module")
def figures(result):
    return result[0]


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
    assert figures["op1db_dbm"] == pytest.approx(OP1DB_DBM, abs=0.03)
    assert figures["pin_op1db_dbm"] == pytest.approx(IP1DB_DBM, abs=0.03)
    assert figures["gain_ss_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["steps"] == len(STEPS_DB)


def test_available_power_at_compression(figures):
    # The synthetic env is the port voltage into a matched 50 ohm input, a
    # quarter of the available power of a source of that open-circuit amplitude.
    assert figures["pavail_op1db_dbm"] == pytest.approx(IP1DB_DBM - 10 * np.log10(4), abs=0.03)


def test_gain_of_every_step(figures):
    for index, level in enumerate(STEPS_DB):
        amplitude = A_1DB * 10 ** (level / 20)
        expected = 20 * np.log10(rapp(amplitude) / amplitude)
        assert figures[f"step{index + 1:02d}_gain_db"] == pytest.approx(expected, abs=0.01)
        assert figures[f"step{index + 1:02d}_pout_dbm"] == pytest.approx(
            10 * np.log10(rapp(amplitude) ** 2 / 100 / 1e-3), abs=0.01)


def test_ampm_of_a_linear_phase_slope(figures):
    assert figures["ampm_deg"] == pytest.approx(3.0, abs=0.05)


def test_bias_movements_at_compression(figures):
    assert figures["boost_mv"] == pytest.approx(210.0, abs=4.0)
    assert figures["tail_rise_mv"] == pytest.approx(50.0, abs=3.0)
    assert figures["driver_comp_db"] == pytest.approx(DRIVER_COMP_DB, abs=0.03)


def test_currents_at_compression(figures):
    assert figures["pairs_ma"] == pytest.approx(20.0, rel=0.01)
    assert figures["pairs_quiescent_ma"] == pytest.approx(8.0, rel=1e-3)
    assert figures["driver_ma"] == pytest.approx(7.0, rel=0.01)
    assert figures["driver_quiescent_ma"] == pytest.approx(6.0, rel=1e-3)


def test_currents_above_the_supply_are_left_out(tmp_path, capsys):
    data = synthetic()
    data["ipairs"] = data["ipairs"] + 0.02
    figures, _ = staircase.analyse(staircase.load(write(tmp_path / "chain.dat", data)))
    assert "pairs_ma" not in figures and "driver_ma" not in figures
    assert "exceed the vcc current" in capsys.readouterr().err


def test_cascode_voltages_at_compression(result):
    figures, _ = result
    # The worse of the two steps around OP1dB is the one past it.
    ratio = step_ratio(STEPS_DB.index(0.8))
    assert figures["vce_peak_op1db_v"] == pytest.approx(VCE_DC + 0.9 * ratio, abs=2e-3)
    assert figures["vcb_peak_op1db_v"] == pytest.approx(VCB_DC + 0.9 * ratio, abs=2e-3)
    assert figures["vce_least_op1db_v"] == pytest.approx(VCE_DC - 0.9 * ratio, abs=2e-3)


def test_cascode_voltages_at_overdrive(figures):
    ratio = step_ratio(len(STEPS_DB) - 1)
    assert figures["vcb_peak_overdrive_v"] == pytest.approx(VCB_DC + 0.9 * ratio, abs=2e-3)
    assert figures["vce_least_overdrive_v"] == pytest.approx(VCE_DC - 0.9 * ratio, abs=2e-3)
    assert figures["vcb_peak_v"] == pytest.approx(figures["vcb_peak_overdrive_v"])


@pytest.mark.parametrize("side, unit", [("ap", 4), ("an", 1), ("bp", 2), ("bn", 3)])
def test_cascode_worst_vce_is_taken_from_any_unit(side, unit, tmp_path):
    swing = {name: 0.4 for name in SWING}
    figures, _ = staircase.analyse(staircase.load(write(
        tmp_path / "chain.dat", synthetic(swing=swing, unit_swing={(side, unit): 0.8}))))
    ratio = step_ratio(len(STEPS_DB) - 1)
    assert figures["vce_peak_overdrive_v"] == pytest.approx(VCE_DC + 0.8 * ratio, abs=2e-3)
    assert figures["vce_least_overdrive_v"] == pytest.approx(VCE_DC - 0.8 * ratio, abs=2e-3)
    assert figures["vcb_peak_overdrive_v"] == pytest.approx(VCB_DC + 0.4 * ratio, abs=2e-3)


@pytest.mark.parametrize("largest", ["an", "bp", "bn"])
def test_cascode_worst_is_taken_from_any_side(largest, tmp_path):
    swing = {side: 0.4 for side in SWING}
    swing[largest] = 0.8
    figures, _ = staircase.analyse(staircase.load(write(tmp_path / "chain.dat", synthetic(swing=swing))))
    ratio = step_ratio(len(STEPS_DB) - 1)
    assert figures["vcb_peak_overdrive_v"] == pytest.approx(VCB_DC + 0.8 * ratio, abs=2e-3)
    assert figures["vce_least_overdrive_v"] == pytest.approx(VCE_DC - 0.8 * ratio, abs=2e-3)


def test_overdrive_step(figures):
    assert figures["overdrive_db"] == pytest.approx(6.2, abs=0.05)
    ratio = 10 ** (6.2 / 20)
    assert figures["vbf_shift_mv"] == pytest.approx(3.0 * ratio, rel=0.02)
    assert figures["icc_overdrive_ma"] == pytest.approx(20 + 10 * ratio ** 2, rel=0.01)
    assert figures["icc_quiescent_ma"] == pytest.approx(20.0, rel=1e-3)


def test_a_periodic_staircase_has_no_spur(figures):
    assert figures["spur_dbc"] < -60


def test_phase_follows_the_output_sign():
    rising = staircase.measure_steps(synthetic(phase_slope=0.3))[0]["phase_deg"]
    falling = staircase.measure_steps(synthetic(phase_slope=-0.3))[0]["phase_deg"]
    assert rising[-1] - rising[0] > 2.0
    assert falling[-1] - falling[0] < -2.0


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    write(tmp_path / "chain.dat", synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert staircase.main(["staircase.py"]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["op1db_dbm"]) == pytest.approx(OP1DB_DBM, abs=0.03)


# ---- PAE ----
# A low gain and a large vddl current make both the input power and the vddl
# rail matter by more than ten times the tolerance.

PAE_GAIN = 3.0
PAE_IVDDL = 10e-3
PAE_STEPS = [-19.2, -16.2, -13.2] + [float(k) for k in range(-12, -1)] + \
            [round(-1.0 + 0.1 * k, 1) for k in range(20)] + [1.5, 2.5, 3.5, 6.0]


def pae_terms():
    one_db = one_db_amplitude(PAE_GAIN)
    pout = (PAE_GAIN * one_db * 10 ** (-1 / 20)) ** 2 / 100
    pin = one_db ** 2 / 100
    return pout, pin, 2.4 * 0.03, 1.2 * PAE_IVDDL


def test_pae_counts_input_power_and_both_rails(tmp_path):
    data = synthetic(steps_db=PAE_STEPS, gain=PAE_GAIN, ivddl=PAE_IVDDL)
    figures, _ = staircase.analyse(staircase.load(write(tmp_path / "chain.dat", data)))
    pout, pin, pvcc, pvddl = pae_terms()
    expected = 100 * (pout - pin) / (pvcc + pvddl)
    assert figures["pae_pct"] == pytest.approx(expected, rel=0.003)

    without_input = 100 * pout / (pvcc + pvddl)
    without_vddl = 100 * (pout - pin) / pvcc
    for wrong in (without_input, without_vddl):
        assert abs(wrong / expected - 1) > 0.03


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


# ---- spacing rule ----

def dense(low, high, step=0.9):
    return list(np.arange(low, high + 1e-9, step))


def test_spacing_rule_holds_for_a_dense_window():
    pout = np.array([-19.0, -16.0, -13.0] + dense(-12.2, 1.3))
    staircase.check_spacing(pout, 0.0)


def test_spacing_rule_ends_where_the_output_saturates():
    pout = np.array([-16.0, -13.0] + dense(-12.2, 0.2) + [0.45, 0.6, 0.65])
    staircase.check_spacing(pout, 0.0)


def test_spacing_rule_leaves_steps_past_the_window_free():
    pout = np.array([-16.0, -13.0] + dense(-12.2, 1.3) + [7.0])
    staircase.check_spacing(pout, 0.0)


@pytest.mark.parametrize("pout, message", [
    ([-19.0, -16.0, -13.0] + dense(-12.2, -6.0) + [0.0] + dense(0.5, 1.5), "apart in output power"),
    ([-25.0, -13.0] + dense(-12.2, 1.3), "apart in output power"),
    (dense(-11.5, 1.3), "lowest step"),
    ([-19.0, -16.0, -13.0] + dense(-12.2, -3.0) + [-1.0, 0.4], "apart in output power"),
])
def test_spacing_rule_refuses_a_gap(pout, message):
    with pytest.raises(staircase.StaircaseError, match=message):
        staircase.check_spacing(np.array(pout), 0.0)


def test_six_db_gap_at_compression_prints_no_figure(tmp_path, capsys):
    steps = [level for level in STEPS_DB if not -5.5 < level < 0.5]
    path = write(tmp_path / "chain.dat", synthetic(steps_db=steps))
    assert staircase.main(["staircase.py", str(path)]) != 0
    captured = capsys.readouterr()
    assert "op1db_dbm" not in captured.out
    assert "apart in output power" in captured.err


# ---- settling and periodicity ----

def test_step_with_a_spur_in_the_window_prints_no_figure(tmp_path, capsys):
    data = synthetic()
    start, end, _ = [p for p in staircase.find_steps(data["time"], data["env"]) if p[2] != 0][-4]
    inside = (data["time"] >= start) & (data["time"] <= end)
    spur = 0.05 * np.abs(data["vout"]).max() * np.sin(2 * np.pi * 8.4e9 * data["time"])
    data["vout"] = data["vout"] + inside * spur
    data["iout"] = data["vout"] / 50
    path = write(tmp_path / "chain.dat", data)
    assert staircase.main(["staircase.py", str(path)]) != 0
    assert "not periodic" in capsys.readouterr().err


def test_spur_past_the_window_is_reported_not_refused(tmp_path):
    data = synthetic()
    start, end, _ = [p for p in staircase.find_steps(data["time"], data["env"]) if p[2] != 0][-1]
    inside = (data["time"] >= start) & (data["time"] <= end)
    spur = 0.05 * np.abs(data["vout"]).max() * np.sin(2 * np.pi * 8.4e9 * data["time"])
    data["vout"] = data["vout"] + inside * spur
    data["iout"] = data["vout"] / 50
    figures, _ = staircase.analyse(staircase.load(write(tmp_path / "chain.dat", data)))
    assert figures["spur_dbc"] > -40
    assert figures["spur_pin_dbm"] == pytest.approx(IP1DB_DBM + 6.2, abs=0.05)


def test_step_still_moving_prints_no_figure(tmp_path, capsys):
    # A drift about the middle of the window leaves the step's power, and so
    # the spacing, as it was.
    data = synthetic()
    start, end, _ = [p for p in staircase.find_steps(data["time"], data["env"]) if p[2] != 0][8]
    a, b = staircase.settled_window(start, end)
    inside = (data["time"] >= a) & (data["time"] <= b)
    drift = 1 + inside * 0.02 * ((data["time"] - a) / (b - a) - 0.5)
    data["vout"] = data["vout"] * drift
    data["iout"] = data["vout"] / 50
    path = write(tmp_path / "chain.dat", data)
    assert staircase.main(["staircase.py", str(path)]) != 0
    assert "has not settled" in capsys.readouterr().err


def drifting(gain_db, phase_deg):
    """The synthetic staircase with step 9 drifting linearly across its window,
    so that its halves differ by gain_db and phase_deg."""
    data = synthetic()
    start, end, _ = [p for p in staircase.find_steps(data["time"], data["env"]) if p[2] != 0][8]
    a, b = staircase.settled_window(start, end)
    inside = (data["time"] >= a) & (data["time"] <= b)
    ramp = inside * ((data["time"] - a) / (b - a) - 0.5)
    shift = ramp * np.radians(2 * phase_deg) / OMEGA
    vout = np.interp(data["time"] - shift, data["time"], data["vout"])
    data["vout"] = vout * (1 + ramp * 2 * (10 ** (gain_db / 20) - 1))
    data["iout"] = data["vout"] / 50
    return data


@pytest.mark.parametrize("gain_db, phase_deg, settled", [
    (0.005, 0.0, True), (0.015, 0.0, False), (-0.015, 0.0, False),
    (0.0, 0.05, True), (0.0, 0.15, False), (0.0, -0.15, False),
])
def test_settling_limits_of_the_halves(tmp_path, capsys, gain_db, phase_deg, settled):
    path = write(tmp_path / "chain.dat", drifting(gain_db, phase_deg))
    assert (staircase.main(["staircase.py", str(path)]) == 0) == settled
    assert ("has not settled" in capsys.readouterr().err) != settled


# ---- start of the staircase ----

def probe_rows(gain=GAIN, saturation=SATURATION, onset_db=0.6):
    """Probe of the synthetic amplifier, available power equal to absorbed."""
    rows = []
    level = -40.0
    while True:
        amplitude = np.sqrt(0.1 * 10 ** (level / 10))
        output = rapp(amplitude, gain, saturation)
        rows.append((level, amplitude ** 2 / 100, output ** 2 / 100))
        compression = 20 * np.log10(gain) - 20 * np.log10(output / amplitude)
        if len(rows) > 1 and compression >= onset_db:
            return rows
        level = -8 - 20 * np.log10(gain) if len(rows) == 1 else level + 3


def onset_output_dbm(compression_db=0.5):
    """Output power of the synthetic amplifier where the gain has fallen compression_db."""
    levels = np.linspace(-30, 10, 40001)
    amplitude = A_1DB * 10 ** (levels / 20)
    output = rapp(amplitude)
    fallen = 20 * np.log10(GAIN) - 20 * np.log10(output / amplitude)
    index = np.nonzero(fallen >= compression_db)[0][0]
    return 10 * np.log10(output[index] ** 2 / 100 / 1e-3)


def test_start_lies_below_the_window():
    first, start, gaps, estimate = staircase.plan(probe_rows())
    assert estimate["probe_onset_dbm"] == pytest.approx(onset_output_dbm(), abs=0.3)
    start_output = start + 20
    assert start_output <= OP1DB_DBM - 12
    assert start_output >= OP1DB_DBM - 15
    assert 2.0 <= start - first <= gaps * staircase.BRIDGE_DB


def slow_knee(op1db=3.0, levels=np.arange(-40.0, -16.0, 3.0), gain_db=25.0):
    """Probe rows of a gain that falls in proportion to output power, 1 dB at
    op1db and 0.5 dB 3 dB of output below it."""
    rows = []
    for level in levels:
        pout = level + gain_db
        for _ in range(50):
            pout = level + gain_db - 10 ** ((pout - op1db) / 10)
        rows.append((level, 1e-3 * 10 ** (level / 10), 1e-3 * 10 ** (pout / 10)))
    return rows


def test_slow_knee_places_the_steps_from_the_half_db_point():
    # The probe's last step short of 1 dB lies 0.1 dB of output under OP1dB,
    # so the 0.5 dB point, 3 dB under it, gives the lower start.
    rows = slow_knee(levels=[-40.0, -31.0, -28.0, -25.0, -21.12, -18.12])
    pout = [10 * np.log10(row[2] / 1e-3) for row in rows]
    first, start, gaps, estimate = staircase.plan(rows)
    assert pout[4] == pytest.approx(2.9, abs=0.02)
    assert estimate["probe_onset_dbm"] == pytest.approx(0.0, abs=0.15)
    assert estimate["probe_onset_dbm"] - 10.5 < pout[4] - 12.5
    assert start + 25 == pytest.approx(estimate["probe_onset_dbm"] - 10.5, abs=0.1)
    assert first + 25 == pytest.approx(estimate["probe_onset_dbm"] - 14.7, abs=0.1)
    assert gaps == 2


def test_sharp_knee_places_the_steps_from_the_last_step_short_of_1_db():
    # The Rapp amplifier's gain falls from 0.5 to 1 dB within 1.3 dB of
    # output, so the 0.5 dB point alone would start the steps above OP1dB - 12.
    rows = probe_rows(onset_db=1.2)
    pout = np.array([10 * np.log10(row[2] / 1e-3) for row in rows])
    gain = np.array([10 * np.log10(row[2] / row[1]) for row in rows])
    last = np.max(pout[gain[0] - gain < 1.0])
    first, start, gaps, estimate = staircase.plan(rows)
    assert estimate["probe_onset_dbm"] - 10.5 > OP1DB_DBM - 12
    assert start + 20 == pytest.approx(last - 12.5, abs=0.02)
    assert start + 20 <= OP1DB_DBM - 12


def test_small_signal_step_and_equal_gaps_below_the_start():
    # Output equals the available level at every probe step, so no step
    # compresses and the probe's highest output is its onset.
    rows = [(-40.0, 1e-9, 1e-7), (-31.0, 7.9e-9, 7.9e-7), (-28.0, 1.6e-8, 1.6e-6), (-25.0, 3.2e-8, 3.2e-6)]
    first, start, gaps, estimate = staircase.plan(rows)
    top = 10 * np.log10(3.2e-6 / 1e-3)
    assert estimate["probe_onset_dbm"] == pytest.approx(top)
    assert start == pytest.approx(top - 12.5, abs=0.01)
    assert first == pytest.approx(top - 14.7, abs=0.01)
    assert gaps == 1
    _, start, gaps, _ = staircase.plan(slow_knee())
    first = start - 5.5
    assert int(np.ceil((start - first) / staircase.BRIDGE_DB)) == 3


def staircase_from(first, start, gaps):
    """Levels as the staircase run takes them: first, equal gaps up to start,
    then 0.95 dB of output a step."""
    levels = [first + (start - first) * k / gaps for k in range(gaps + 1)]
    output = lambda level: 10 * np.log10(rapp(np.sqrt(0.1 * 10 ** (level / 10))) ** 2 / 100 / 1e-3)
    while output(levels[-1]) < OP1DB_DBM + 1.2:
        slope = (output(levels[-1]) - output(levels[-2])) / (levels[-1] - levels[-2])
        levels.append(levels[-1] + min(0.95 / min(max(slope, 0.3), 3), 1.0))
    levels.append(IP1DB_DBM + 6.3)
    return [level - IP1DB_DBM for level in levels]


def test_staircase_from_the_planned_start_keeps_the_rule(tmp_path):
    first, start, gaps, _ = staircase.plan(probe_rows())
    data = synthetic(steps_db=staircase_from(first, start, gaps))
    figures, _ = staircase.analyse(staircase.load(write(tmp_path / "chain.dat", data)))
    assert figures["op1db_dbm"] == pytest.approx(OP1DB_DBM, abs=0.1)
    assert 5.5 <= figures["overdrive_db"] <= 6.5


@pytest.mark.parametrize("rows, message", [
    ([(-40.0, 1e-9, 1e-7)], "fewer than two"),
    ([(-40.0, 1e-9, 1e-7), (-28.0, 0.0, 1.6e-6), (-25.0, 3.2e-8, 3.2e-6)], "no input or output"),
    ([(-40.0, 1e-9, 1e-7), (-25.0, 3.2e-8, 3.2e-6), (-28.0, 1.6e-8, 1.0e-6)], "do not rise"),
])
def test_plan_refuses_a_bad_probe(rows, message):
    with pytest.raises(staircase.StaircaseError, match=message):
        staircase.plan(rows)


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
    data = synthetic(saturation=1e3, one_db=A_1DB)
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "never reaches 1 dB" in capsys.readouterr().err


def test_too_few_steps_fail(tmp_path, capsys):
    data = synthetic(steps_db=[-25.2, -10.2, 0.3, 6.3])
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "tone steps" in capsys.readouterr().err


def test_staircase_short_of_overdrive_fails(tmp_path, capsys):
    data = synthetic(steps_db=STEPS_DB[:-1])
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "dB above the input 1 dB point" in capsys.readouterr().err


def test_reversed_load_current_fails(tmp_path, capsys):
    data = synthetic()
    data["iout"] = -data["iout"]
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    assert "current signs" in capsys.readouterr().err


def test_ampm_range_below_the_first_step_fails(tmp_path, capsys):
    data = synthetic(steps_db=[-6.2, -5.2, -4.2, -3.2, -2.2, -1.2, -0.2, 0.8, 1.8, 2.8, 6.2])
    assert run_main(write(tmp_path / "chain.dat", data)) != 0
    out = capsys.readouterr()
    assert "op1db_dbm" not in out.out
    assert "lowest step" in out.err
