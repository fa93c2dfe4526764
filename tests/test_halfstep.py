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

LOG = (
    "code = 16\nop1db_dbm = 12.31\nampm_deg = 4.02\nstep01_gain_db = 26.4\n"
    "t_bound_ps = 0.6\ncpu_s = 301.5\n"
)


def test_figures_of_a_chain_log():
    assert halfstep.figures_of(LOG) == {"op1db_dbm": 12.31, "ampm_deg": 4.02, "cpu_s": 301.5,
                                        "t_bound_ps": 0.6}


def test_a_log_without_figures_reads_as_none():
    assert halfstep.figures_of("chain: error: the staircase never reaches 1 dB compression\n") is None
    assert halfstep.figures_of(LOG.replace("ampm_deg", "ampm")) is None


BENCH = {"op1db_dbm": 12.0, "ampm_deg": 4.0}


@pytest.mark.parametrize("op1db, ampm, agree", [
    (12.09, 4.49, True), (11.91, 3.51, True),
    (12.11, 4.0, False), (11.89, 4.0, False),
    (12.0, 4.51, False), (12.0, 3.49, False),
])
def test_agreement_within_a_tenth_of_a_db_and_half_a_degree(op1db, ampm, agree):
    assert halfstep.compare(BENCH, {"op1db_dbm": op1db, "ampm_deg": ampm})[2] is agree
