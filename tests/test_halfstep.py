# ==============================================================================
# test_halfstep.py  reading and judging the half-bound comparison
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("halfstep", ROOT / "bench" / "post" / "halfstep.py")
halfstep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(halfstep)

OUTPUT = (
    "chain fast_hot t_bound=3e-13: code=10, op1db_dbm=15.2, ampm_deg=5.5, cpu_s=610, t_bound_ps=0.3\n"
    "chain typ: code=16, op1db_dbm=12.31, ampm_deg=4.02, cpu_s=301.5, t_bound_ps=0.6\n"
    "row op1db_typ, met on the schematic: 12.31 dBm (at least 8) at typ\n"
)


def test_figures_of_the_named_corner_only():
    figures = halfstep.figures_of(OUTPUT, "typ")
    assert figures == {"op1db_dbm": 12.31, "ampm_deg": 4.02, "cpu_s": 301.5, "t_bound_ps": 0.6}
    assert halfstep.figures_of(OUTPUT, "fast_hot")["t_bound_ps"] == 0.3


def test_a_run_without_figures_reads_as_none():
    assert halfstep.figures_of("chain typ: the command of bench chain exited with 1\n", "typ") is None
    assert halfstep.figures_of(OUTPUT, "slow_cold") is None


BENCH = {"op1db_dbm": 12.0, "ampm_deg": 4.0}


@pytest.mark.parametrize("op1db, ampm, agree", [
    (12.09, 4.49, True), (11.91, 3.51, True),
    (12.11, 4.0, False), (11.89, 4.0, False),
    (12.0, 4.51, False), (12.0, 3.49, False),
])
def test_agreement_within_a_tenth_of_a_db_and_half_a_degree(op1db, ampm, agree):
    assert halfstep.compare(BENCH, {"op1db_dbm": op1db, "ampm_deg": ampm})[2] is agree
