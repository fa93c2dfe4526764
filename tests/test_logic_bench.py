# ==============================================================================
# test_logic_bench.py  testbench and reset test against known faulty searches
# ==============================================================================

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.MULTILINE)


def run_bench(tmp_path, edits=(), drop=None):
    for folder in ("logic", "bench/logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    source = tmp_path / "logic" / "trim_sar.sv"
    text = source.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    source.write_text(text)
    if drop:
        (tmp_path / drop).unlink()
    result = subprocess.run(["sh", "bench/logic/run.sh"], cwd=tmp_path, capture_output=True,
                            text=True, env={"PATH": os.environ["PATH"],
                                            "SIGNOFF_DIR": str(tmp_path / "work")})
    figures = {name: int(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


# ---- the search as it stands ----


def test_search_passes_every_case(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0
    assert figures == {"cases": 104, "failures": 0, "reset_samples": 68,
                       "reset_wrong": 0, "reset_unknowns": 0}


# ---- known faults ----


def test_no_restart_on_falling_rdy_fails(tmp_path):
    result, figures = run_bench(tmp_path, [("!en_sync || !rdy_sync", "!en_sync")])
    # The wait then counts from en, so nearly every case also reads ready early.
    assert figures["failures"] > 100
    assert "miss: rdy falls while searching: no restart" in result.stderr
    assert "miss: rdy falls after the search: no restart" in result.stderr
    assert "miss: rdy falls while waiting: ready rose 22 clocks" in result.stderr


def test_half_the_wait_fails_on_ready_timing(tmp_path):
    result, figures = run_bench(tmp_path, [("WAIT_CLOCKS = 20", "WAIT_CLOCKS = 10")])
    assert figures["failures"] == 104
    assert "ready rose 32 clocks after en and rdy, not 42" in result.stderr


def test_comparator_sampled_on_the_rising_edge_fails_late_cases(tmp_path):
    result, figures = run_bench(tmp_path, [("@(negedge clk or negedge reset_n) begin",
                                            "@(posedge clk or negedge reset_n) begin")])
    assert figures["failures"] > 0
    assert "miss: late comparator" in result.stderr
    assert "miss: target 0-0.3" not in result.stderr


def test_inverted_decision_fails_targets(tmp_path):
    result, figures = run_bench(tmp_path, [("trial[search.bit_index]        <= cmp_late",
                                            "trial[search.bit_index]        <= !cmp_late")])
    assert figures["failures"] > 60
    assert "miss: target 31+0.3: code" in result.stderr


def test_outputs_from_the_flops_alone_leave_reset_unknown(tmp_path):
    result, figures = run_bench(tmp_path, [
        ("assign code  = reset_n ? trial : CODE_RESET;", "assign code  = trial;"),
        ("assign ready = reset_n & search.ready;", "assign ready = search.ready;")])
    # five samples with the clock stopped, six output bits each
    assert figures["reset_unknowns"] == 30
    assert figures["failures"] == 0


# ---- inputs that can't run ----


def test_missing_source_fails_without_figures(tmp_path):
    result, figures = run_bench(tmp_path, drop="bench/logic/search_plant.sv")
    assert result.returncode != 0
    assert figures == {}


def test_garbled_source_fails_without_figures(tmp_path):
    result, figures = run_bench(tmp_path, [("endmodule", "endmodul")])
    assert result.returncode != 0
    assert figures == {}
