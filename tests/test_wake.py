# ==============================================================================
# test_wake.py  settled state, start check and sweeps of the wake bench
# ==============================================================================

import importlib.util
import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "post"))
spec = importlib.util.spec_from_file_location("wake", ROOT / "bench" / "post" / "wake.py")
wake = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake)
chain = wake.chain

SETTLED_IC = """* Intermediate Transient Solution
* Circuit: wake settle
.ic v(vcc) = 2.28
.ic v(ramp) = 1
.ic v(en) = 5.8e-08
.ic v(xdut.xota.vo) = 2.7e-06
.ic v(xdut.repc) = 2.2794
.ic v(xdut.vbref) = 4.2e-07
.ic v(xdut.vcas) = 2.28
.ic v(xdut.xcore.tr) = 4.1e-15
"""

WAKE_PRINT = """start_vo = 2.7e-06
start_repc = 2.2794
start_vbref = 4.2e-07
start_vcas = 2.28
start_tr = 4.1e-15
"""


def settled_file(tmp_path, text=SETTLED_IC):
    (tmp_path / wake.SETTLED_FILE).write_text(text)
    return str(tmp_path)


# ---- settled state ----

def test_settled_state_is_read_at_the_supply(tmp_path):
    voltages = wake.settled(settled_file(tmp_path), 2.28)
    assert voltages["xdut.repc"] == pytest.approx(2.2794)
    assert voltages["xdut.xota.vo"] == pytest.approx(2.7e-06)


@pytest.mark.parametrize("vdd", [2.4, 1.14])
def test_settled_state_short_of_the_supply_fails(tmp_path, vdd):
    with pytest.raises(chain.BenchError, match="ended at vcc"):
        wake.settled(settled_file(tmp_path), vdd)


def test_settled_state_without_a_start_node_fails(tmp_path):
    text = SETTLED_IC.replace(".ic v(xdut.vcas) = 2.28\n", "")
    with pytest.raises(chain.BenchError, match="xdut.vcas"):
        wake.settled(settled_file(tmp_path, text), 2.28)


@pytest.mark.parametrize("text, message", [
    (SETTLED_IC.replace("= 2.2794", "= 2.27x"), "unread voltage"),
    (SETTLED_IC + "garbage\n", "unread line"),
])
def test_garbled_settled_state_fails(tmp_path, text, message):
    with pytest.raises(chain.BenchError, match=message):
        wake.settled(settled_file(tmp_path, text), 2.28)


def test_missing_settled_state_fails(tmp_path):
    with pytest.raises(chain.BenchError, match="no node voltages from the settle run"):
        wake.settled(str(tmp_path), 2.28)


def test_start_file_holds_the_device_nodes_as_initial_conditions(tmp_path):
    lines = chain.nodesets(settled_file(tmp_path) + "/" + wake.SETTLED_FILE, "the settle run", ".ic")
    assert lines.splitlines() == [
        ".ic v(en)=5.8e-08", ".ic v(xdut.xota.vo)=2.7e-06", ".ic v(xdut.repc)=2.2794",
        ".ic v(xdut.vbref)=4.2e-07", ".ic v(xdut.vcas)=2.28", ".ic v(xdut.xcore.tr)=4.1e-15"]


# ---- state that en meets ----

def test_start_offset_of_the_settled_state_is_zero(tmp_path):
    voltages = wake.settled(settled_file(tmp_path), 2.28)
    assert wake.start_offset_mv(voltages, WAKE_PRINT) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [("2.2894", "2.26"), ("2.2694", "2.30")])
def test_start_offset_is_the_largest_move_of_either_sign(tmp_path, first, second):
    voltages = wake.settled(settled_file(tmp_path), 2.28)
    output = WAKE_PRINT.replace("start_repc = 2.2794", f"start_repc = {first}")
    output = output.replace("start_vcas = 2.28", f"start_vcas = {second}")
    expected = max(abs(float(first) - 2.2794), abs(float(second) - 2.28)) * 1e3
    assert wake.start_offset_mv(voltages, output) == pytest.approx(expected, abs=1e-6)


def test_start_offset_without_a_printed_node_fails(tmp_path):
    voltages = wake.settled(settled_file(tmp_path), 2.28)
    with pytest.raises(chain.BenchError, match="start_tr"):
        wake.start_offset_mv(voltages, WAKE_PRINT.replace("start_tr = 4.1e-15\n", ""))


# ---- sweeps to the power-down state ----

def failing_sweeps(monkeypatch, failures):
    """chain.simulate in place, failing the first failures settle runs; returns their decks."""
    decks = []

    def simulate(name, text, folder, attempts=1, bench="chain"):
        decks.append(text)
        if len(decks) <= failures:
            raise chain.BenchError(f"{name} run failed: Error: Transient op failed, timestep too small")
        return ""
    monkeypatch.setattr(chain, "simulate", simulate)
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    return decks


def last_param(text, name):
    return re.findall(rf"\b{name} = (\S+)", text)[-1]


def test_first_sweep_that_converges_is_kept(monkeypatch, tmp_path):
    decks = failing_sweeps(monkeypatch, 2)
    assert wake.settle(str(ROOT), str(tmp_path)) == 3
    assert len(decks) == 3
    step, vcc_lead, vddl_lead = wake.SETTLE_SWEEPS[2]
    assert last_param(decks[-1], "settle_step") == step
    assert last_param(decks[-1], "vcc_lead") == str(vcc_lead)
    assert last_param(decks[-1], "vddl_lead") == str(vddl_lead)


def test_every_sweep_failing_fails(monkeypatch, tmp_path):
    decks = failing_sweeps(monkeypatch, len(wake.SETTLE_SWEEPS))
    with pytest.raises(chain.BenchError, match="no sweep reached"):
        wake.settle(str(ROOT), str(tmp_path))
    assert len(decks) == len(wake.SETTLE_SWEEPS)


def test_wake_deck_runs_the_settled_case_from_the_start_file(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = chain.deck(str(ROOT), "wake", ["bench/trim.sp"],
                      before=f".include {wake.START_FILE}", after=wake.WAKE_AFTER)
    assert f".include {wake.START_FILE}" in text
    assert re.findall(r"^\.param en_settled\s*=\s*(\S+)", text, flags=re.MULTILINE)[-1] == "1"
    assert text.count("\n.end\n") == 1


def test_wake_without_signoff_refuses(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wake.main() == 2
