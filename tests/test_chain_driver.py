# ==============================================================================
# test_chain_driver.py  decks, envelope and state checks of the chain bench
# ==============================================================================

import importlib.util
import pathlib
import sys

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
