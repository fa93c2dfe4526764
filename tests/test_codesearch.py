# ==============================================================================
# test_codesearch.py  trim code search by operating points
# ==============================================================================

import pytest

from ngspice_case import run_case


@pytest.mark.parametrize("threshold, code", [
    (21.5, 21), (16.5, 16), (15.5, 15), (0.5, 0), (40, 31), (-1, 0), (1.5, 1)])
def test_search_ends_below_the_comparator_threshold(tmp_path, threshold, code):
    figures, _ = run_case("codesearch_case.sp", tmp_path, {"thr": threshold})
    assert figures["code"] == code


def test_search_follows_its_own_decisions_msb_first(tmp_path):
    # cmp is high at 16 and 30 only: the search keeps 16, then finds 24, 20,
    # 18 and 17 low, so it never reaches the higher code that cmp accepts.
    figures, _ = run_case("codesearch_case.sp", tmp_path, {"thr": -1, "extra_a": 16, "extra_b": 30})
    assert figures["code"] == 16


@pytest.mark.parametrize("first, second, code", [(16, 20, 20), (20, 16, 20), (8, 12, 12)])
def test_search_keeps_each_bit_it_tried_high(tmp_path, first, second, code):
    figures, _ = run_case("codesearch_case.sp", tmp_path, {"thr": -1, "extra_a": first, "extra_b": second})
    assert figures["code"] == code


def test_search_without_a_comparator_output_gives_no_code(tmp_path):
    figures, output = run_case("codesearch_case.sp", tmp_path, replace={
        "bcmp    cmp": "bcmp    cmx", "rcmp    cmp": "rcmp    cmx"})
    assert "code" not in figures
    assert "no code" in output
