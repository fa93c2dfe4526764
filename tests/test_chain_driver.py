# ==============================================================================
# test_chain_driver.py  decks, envelope and state checks of the chain bench
# ==============================================================================

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "post"))
spec = importlib.util.spec_from_file_location("chain", ROOT / "bench" / "post" / "chain.py")
chain = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain)


def test_search_deck_inlines_the_logic_and_keeps_the_top_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = chain.deck(str(ROOT), "chain search", ["bench/chain.sp"])
    assert text.startswith("chain search\n.include /run/header.spice\n.include /run/cells.spice")
    assert f".include {ROOT / 'rf' / 'pa26.sp'}" in text
    assert "d_cosim" in text and "$ROOT" not in text
    assert 'sim_args=["./trim_sar.vvp"]' in text
    assert str(ROOT / "build" / "logic") not in text
    assert text.count("\n.end\n") == 1 and text.rstrip().endswith(".end")


SEARCHED = {"q_icc_ma": 19.3, "q_vbo": 0.856, "q_vbf": 0.834, "q_vtail": 0.079}


def quiescent(icc=19.3e-3, vbo=0.856, vbf=0.834, vtail=0.079):
    return {"ivcc": icc, "vbo": vbo, "vbf": vbf, "vtail": vtail}


def test_tone_run_in_the_powered_up_state_passes():
    chain.check_quiescent(SEARCHED, quiescent(icc=19.35e-3, vbo=0.858))


@pytest.mark.parametrize("state, message", [
    (quiescent(icc=19.6e-3), "mA on vcc"),
    (quiescent(icc=19.0e-3), "mA on vcc"),
    (quiescent(vbo=0.862), "vbo"),
    (quiescent(vbf=0.829), "vbf"),
])
def test_tone_run_in_another_state_fails(state, message):
    with pytest.raises(chain.BenchError, match=message):
        chain.check_quiescent(SEARCHED, state)


def test_printed_takes_the_last_value_of_each_name():
    output = "code = 1.5e+01\nq_vbo = 8.5e-01\ncode = 1.6e+01\nnoise\n"
    assert chain.printed(output, ("code", "q_vbo", "t_ready_us")) == {"code": 16.0, "q_vbo": 0.85}


def test_chain_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert chain.main() == 2
    assert "run by signoff" in capsys.readouterr().err


# ---- CPU and time points of each phase ----

RUSAGE = """Accepted timepoints = 3894

Rejected timepoints = 529

Transient iterations = 15235
"""


def test_time_points_read_from_the_rusage_lines():
    assert chain.time_points("noise\n" + RUSAGE) == (3894, 529, 15235)


def test_time_points_take_the_last_rusage_of_a_repeated_run():
    later = RUSAGE.replace("3894", "4100").replace("529", "12").replace("15235", "9000")
    assert chain.time_points(RUSAGE + later) == (4100, 12, 9000)


@pytest.mark.parametrize("output", [
    RUSAGE.replace("Rejected timepoints = 529", ""),
    RUSAGE.replace("= 3894", "= 3.9e3"),
    "",
])
def test_time_points_missing_or_garbled_fail(output):
    with pytest.raises(chain.BenchError, match="printed no"):
        chain.time_points(output)


def test_cost_adds_the_probe_parts_and_keeps_the_phases_apart(monkeypatch):
    monkeypatch.setattr(chain, "CPU", {"search": 80.0, "probe": 20.0, "probe2": 5.5, "stair": 190.0})
    monkeypatch.setattr(chain, "POINTS", {"search": (3000, 400, 12000), "probe": (1800, 0, 0),
                                          "stair": (16000, 3, 47000)})
    figures = chain.cost()
    assert figures["search_cpu_s"] == 80.0
    assert figures["probe_cpu_s"] == 25.5
    assert figures["stair_cpu_s"] == 190.0
    assert (figures["search_points"], figures["search_rejected"], figures["search_iterations"]) == (3000, 400, 12000)
    assert (figures["stair_points"], figures["stair_rejected"], figures["stair_iterations"]) == (16000, 3, 47000)
    assert figures["probe_points"] == 1800


def test_cost_without_a_phase_fails(monkeypatch):
    monkeypatch.setattr(chain, "CPU", {"search": 80.0})
    monkeypatch.setattr(chain, "POINTS", {"search": (3000, 400, 12000)})
    with pytest.raises(chain.BenchError, match="for the probe"):
        chain.cost()


# ---- probe stopped by the simulator ----

GAIN_DB = 28.0


def probe_table(path, first=0, count=None, last_step=None, onset_step=8):
    """probe.dat of steps first to first + count - 1, whose gain falls 0.3 dB a
    step from onset_step on, cut after step last_step."""
    count = chain.PROBE_STEPS - first if count is None else count
    steps = count if last_step is None else last_step - first + 1
    end = chain.probe_end(steps - 1)
    time = np.append(np.arange(0, end, 1e-12), end)
    index = np.searchsorted([chain.probe_end(k) for k in range(count)], time, side="left")
    index = np.clip(index, 0, count - 1) + first
    level = chain.probe_level(index)
    pin = 1e-3 * 10 ** (level / 10)
    gain = GAIN_DB - 0.3 * np.maximum(index - onset_step + 1, 0)
    pout = pin * 10 ** (gain / 10)
    with open(path, "w") as handle:
        handle.write("time env pin pout\n")
        np.savetxt(handle, np.column_stack([time, np.sqrt(pin), pin, pout]))


def run_probe(monkeypatch, tmp_path, parts, stops_in=None):
    """The probe with each part's table written by parts[k](path) as its run."""
    calls = []

    def simulate(name, text, folder, attempts=1):
        part = len(calls)
        calls.append(name)
        parts[part](tmp_path / "probe.dat")
        if part == stops_in:
            raise chain.BenchError("probe run failed: run simulation(s) aborted")
        return ""
    monkeypatch.setattr(chain, "simulate", simulate)
    monkeypatch.setattr(chain, "deck", lambda *args, **kwargs: "")
    return chain.probe(str(ROOT), str(tmp_path), 16, 2e-12), calls


FIRST, SECOND = chain.PROBE_PARTS


def test_probe_levels_skip_to_the_second_step_then_rise_3_db():
    assert [chain.probe_level(index) for index in range(4)] == [-40.0, -31.0, -28.0, -25.0]
    assert [chain.probe_level(index) for index in (FIRST - 1, FIRST, chain.PROBE_STEPS - 1)] == [
        -19.0, -16.0, -7.0]


def test_onset_in_the_first_part_runs_no_second(monkeypatch, tmp_path):
    rows, calls = run_probe(monkeypatch, tmp_path, [
        lambda path: probe_table(path, 0, FIRST, onset_step=FIRST - 2)])
    assert calls == ["probe"]
    assert len(rows) == FIRST
    assert [row[0] for row in rows[:2]] == [-40.0, -31.0]
    assert 10 * np.log10(rows[0][2] / rows[0][1]) == pytest.approx(GAIN_DB, abs=1e-3)
    assert 10 * np.log10(rows[-1][2] / rows[-1][1]) == pytest.approx(GAIN_DB - 0.6, abs=1e-3)


def test_onset_in_the_second_part_gives_every_step(monkeypatch, tmp_path):
    rows, calls = run_probe(monkeypatch, tmp_path, [
        lambda path: probe_table(path, 0, FIRST, onset_step=FIRST + 1),
        lambda path: probe_table(path, FIRST, SECOND, onset_step=FIRST + 1)])
    assert calls == ["probe", "probe2"]
    assert len(rows) == chain.PROBE_STEPS
    assert [row[0] for row in rows[FIRST - 1:FIRST + 1]] == [-19.0, -16.0]
    assert chain.compressed(rows)
    assert not chain.compressed(rows[:FIRST])


def test_probe_stopped_past_the_onset_keeps_its_whole_steps(monkeypatch, tmp_path, capsys):
    rows, calls = run_probe(monkeypatch, tmp_path, [
        lambda path: probe_table(path, 0, FIRST, onset_step=FIRST + 1),
        lambda path: probe_table(path, FIRST, SECOND, last_step=FIRST + 2, onset_step=FIRST + 1)],
        stops_in=1)
    assert len(rows) == FIRST + 3
    assert chain.compressed(rows)
    assert f"stopped after {FIRST + 3} steps" in capsys.readouterr().err


def test_probe_stopped_short_of_the_onset_fails(monkeypatch, tmp_path):
    with pytest.raises(chain.BenchError, match="before the gain had fallen"):
        run_probe(monkeypatch, tmp_path, [
            lambda path: probe_table(path, 0, FIRST, last_step=FIRST - 2, onset_step=FIRST)], stops_in=0)


def test_probe_with_a_garbled_table_fails(monkeypatch, tmp_path):
    with pytest.raises(chain.BenchError, match="no readable"):
        run_probe(monkeypatch, tmp_path, [
            lambda path: path.write_text("time env pin pout\n0 1 x 2\n")], stops_in=0)


def test_probe_without_its_table_fails(monkeypatch, tmp_path):
    with pytest.raises(chain.BenchError, match="no readable"):
        run_probe(monkeypatch, tmp_path, [lambda path: None])


@pytest.mark.parametrize("gains, expected", [
    ((28.0, 28.0, 27.6), False), ((28.0, 27.9, 27.5), True), ((27.5, 28.0, 28.1), False), ((28.0,), False)])
def test_compression_reaches_the_onset_from_the_first_step(gains, expected):
    rows = [(-40 + 3 * k, 1e-6, 1e-6 * 10 ** (gain / 10)) for k, gain in enumerate(gains)]
    assert chain.compressed(rows) == expected


def log_run(monkeypatch, tmp_path, content):
    """ngspice in place, writing content into the stair log and exiting 0."""
    def run(command, cwd, stdout, stderr):
        with open(tmp_path / "stair.log", "ab") as raw:
            raw.write(content)
        return type("Result", (), {"returncode": 0})()
    monkeypatch.setattr(chain.subprocess, "run", run)


def test_log_with_undecodable_bytes_is_read(monkeypatch, tmp_path):
    log_run(monkeypatch, tmp_path, b"stair_step 1 \xc0\xd2\xa2\n")
    output = chain.simulate("stair", "deck\n", str(tmp_path))
    assert "stair_step 1" in output


def test_log_with_an_error_line_still_fails(monkeypatch, tmp_path):
    log_run(monkeypatch, tmp_path, b"\xc0 garbage\nError: Transient op failed, timestep too small\n")
    with pytest.raises(chain.BenchError, match="timestep too small"):
        chain.simulate("stair", "deck\n", str(tmp_path))


# ---- held tone ----

def held_table(length_ns=100.0, gain_step_db=-0.3, phase_step_deg=2.0, at_ns=60.0, vbf_step=0.004):
    """A held tone whose gain and phase step once at at_ns, and whose vbf steps with them."""
    f0 = chain.staircase.FREQUENCY_HZ
    start = 0.3e-9 + chain.RAMP_CYCLES / f0
    time = np.arange(0, start + length_ns * 1e-9, 1e-12)
    late = time > at_ns * 1e-9
    gain = 10 ** ((20 + gain_step_db * late) / 20)
    phase = np.radians(10 + phase_step_deg * late)
    vin = 0.05 * np.sin(2 * np.pi * f0 * time)
    return {"time": time, "env": np.full_like(time, 0.1), "vin": vin,
            "vout": 0.05 * gain * np.sin(2 * np.pi * f0 * time + phase),
            "vbo": np.full_like(time, 0.9), "vbf": 0.95 + vbf_step * late}


@pytest.mark.parametrize("gain_step, phase_step, vbf_step", [(-0.3, 2.0, 0.004), (0.2, -1.5, -0.002)])
def test_held_tone_drift_has_its_size_and_sign(gain_step, phase_step, vbf_step):
    drift = chain.held_drift(held_table(gain_step_db=gain_step, phase_step_deg=phase_step,
                                        vbf_step=vbf_step), 100e-9)
    assert drift["hold_gain_drift_db"] == pytest.approx(gain_step, abs=0.005)
    assert drift["hold_phase_drift_deg"] == pytest.approx(phase_step, abs=0.02)
    assert drift["hold_vbf_drift_mv"] == pytest.approx(1e3 * vbf_step, abs=0.01)
    assert drift["hold_vbo_drift_mv"] == pytest.approx(0, abs=1e-6)
    assert drift["hold_ns"] == pytest.approx(100, abs=0.01)


def test_held_tone_stopped_short_fails():
    with pytest.raises(chain.BenchError, match="short of"):
        chain.held_drift(held_table(length_ns=50.0), 100e-9)


# ---- probe envelope in ngspice ----

def probe_case_rows(tmp_path, first, count):
    from ngspice_case import run_case
    params = {"probe_t0": f"{chain.PROBE_LEAD:.3e}", "probe_first": f"{chain.probe_first():.6e}",
              "probe_step": f"{chain.probe_step():.6e}",
              "probe_db0": f"{chain.probe_level(first):g}",
              "probe_skip": f"{3 if first else chain.PROBE_SKIP_DB:g}", "probe_n": count,
              "ramp_cycles": chain.RAMP_CYCLES}
    run_case("probe_case.sp", tmp_path, params)
    with open(tmp_path / "probe.dat") as handle:
        header = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    keep = np.append(np.diff(table[:, header.index("time")]) > 0, True)
    data = {name: table[keep, header.index(name)] for name in ("time", "pin", "pout")}
    return chain.probe_rows(data, first, count)


@pytest.mark.parametrize("first, count", [(0, FIRST), (FIRST, SECOND)])
def test_probe_deck_steps_at_the_levels_that_are_read(tmp_path, first, count):
    rows = probe_case_rows(tmp_path, first, count)
    assert len(rows) == count
    for index, (level, absorbed, delivered) in enumerate(rows):
        assert level == chain.probe_level(first + index)
        assert 10 * np.log10(absorbed / 1e-3) == pytest.approx(level, abs=0.01)
        assert 10 * np.log10(delivered / absorbed) == pytest.approx(10, abs=0.01)


# ---- node voltages from the search ----

SEARCH_IC = """* Intermediate Transient Solution
* Circuit: chain search
* Recorded at simulation time: 8.5e-06
.ic v(vcc) = 2.4
.ic v(clk) = 0
.ic v(iref) = 0.993646
.ic v(d4) = 1.2
.ic v(d3_drv) = 0
.ic v(xdut.vbo) = 0.836631
.ic v(xdut.xcore.ta) = 3.9e-02
"""


def test_nodesets_keep_the_device_nodes_and_its_pins_behind_a_resistor(tmp_path):
    path = tmp_path / "search.ic"
    path.write_text(SEARCH_IC)
    assert chain.nodesets(str(path)).splitlines() == [
        ".nodeset v(iref)=0.993646", ".nodeset v(d4)=1.2",
        ".nodeset v(xdut.vbo)=0.836631", ".nodeset v(xdut.xcore.ta)=0.039"]


@pytest.mark.parametrize("text, message", [
    (SEARCH_IC.replace("= 0.836631", "= 0.83x"), "unread voltage"),
    (SEARCH_IC + "garbage\n", "unread line"),
    ("* Intermediate Transient Solution\n.ic v(vcc) = 2.4\n", "no node of the device"),
])
def test_nodesets_from_a_garbled_file_fail(tmp_path, text, message):
    path = tmp_path / "search.ic"
    path.write_text(text)
    with pytest.raises(chain.BenchError, match=message):
        chain.nodesets(str(path))


def test_nodesets_without_a_file_fail(tmp_path):
    with pytest.raises(chain.BenchError, match="no node voltages"):
        chain.nodesets(str(tmp_path / "search.ic"))


def test_tone_decks_start_from_the_search_state():
    text = chain.tone_params(21, 6e-13)
    assert text.startswith(f".include {chain.NODESET_FILE}\n.param ")
    assert "b0=1 b1=0 b2=1 b3=0 b4=1" in text
    assert "t_bound=6.000e-13" in text
