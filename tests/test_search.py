# ==============================================================================
# test_search.py  search, start-up and untrimmed figures on known waveforms
# ==============================================================================

import math

import pytest

from ngspice_case import run_case

# ---- end of the search ----


def test_search_that_finishes_gives_its_code(tmp_path):
    figures, _ = run_case("search_case.sp", tmp_path)
    assert figures["code"] == 17
    assert figures["t_ready_us"] == pytest.approx(6.0, abs=0.01)
    assert figures["ready_rises"] == 1
    assert figures["vcc_ready_v"] == pytest.approx(2.4, abs=1e-3)


def test_search_that_never_starts_gives_no_code(tmp_path):
    figures, output = run_case("search_case.sp", tmp_path, {"t_r1": 1, "t_f1": 2, "t_r2": 3})
    assert "code" not in figures
    assert "search: ready did not rise" in output


def test_search_that_restarts_in_the_window_gives_no_code(tmp_path):
    figures, _ = run_case("search_case.sp", tmp_path, {"t_f1": "7u", "t_r2": "7.7u"})
    assert "code" not in figures
    assert figures["ready_rises"] == 2
    assert figures["t_ready_us"] == pytest.approx(7.7, abs=0.01)


def test_search_that_restarted_before_the_window_counts_once_held(tmp_path):
    figures, _ = run_case("search_case.sp", tmp_path, {"t_f1": "6.5u", "t_r2": "7u"})
    assert figures["code"] == 17
    assert figures["ready_rises"] == 2
    assert figures["t_ready_us"] == pytest.approx(7.0, abs=0.01)


@pytest.mark.parametrize("late", ["6.2u", "7u"])
def test_code_that_moves_after_ready_gives_no_code(tmp_path, late):
    figures, _ = run_case("search_case.sp", tmp_path, {"t_late": late})
    assert "code" not in figures


def test_last_bit_landing_with_ready_counts(tmp_path):
    figures, _ = run_case("search_case.sp", tmp_path, {"t_late": "6.05u"})
    assert figures["code"] == 19


def test_ready_before_vcc_is_in_range_counts_when_the_window_is(tmp_path):
    # vcc reaches 2.0 V by 2 us and steps to 2.4 V at 7 us, ahead of the window.
    figures, _ = run_case("search_case.sp", tmp_path,
                          {"vcc_end": 2.0, "t_top": "7u", "vcc_top": 2.4})
    assert figures["code"] == 17
    assert figures["vcc_ready_v"] == pytest.approx(2.0, abs=1e-3)


def test_vcc_out_of_range_in_the_window_gives_no_code(tmp_path):
    figures, _ = run_case("search_case.sp", tmp_path,
                          {"vcc_end": 2.0, "t_top": "7.8u", "vcc_top": 2.4})
    assert "code" not in figures


# ---- start-up and the reset code ----


def test_startup_of_a_known_exponential(tmp_path):
    figures, _ = run_case("startup_case.sp", tmp_path)
    assert figures["startup_ns"] == pytest.approx(200 * math.log(100), abs=3)
    assert figures["iq_err_untrimmed_pct"] == pytest.approx(5.0, abs=0.01)
    assert figures["irep_off_pct"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("tau_ns", [100, 400])
def test_startup_scales_with_the_time_constant(tmp_path, tau_ns):
    # The reset code is held for 15 time constants, so the settled window is settled.
    hold_us = 15 * tau_ns / 1000
    figures, _ = run_case("startup_case.sp", tmp_path, {
        "tau": f"{tau_ns}n", "t_move": f"{10 + hold_us}u", "t_end": f"{11 + hold_us}u"})
    assert figures["startup_ns"] == pytest.approx(tau_ns * math.log(100), abs=3)


@pytest.mark.parametrize("error", [-0.2, 0.3])
def test_untrimmed_error_keeps_its_sign(tmp_path, error):
    figures, _ = run_case("startup_case.sp", tmp_path, {"err_iq": error})
    assert figures["iq_err_untrimmed_pct"] == pytest.approx(100 * error, abs=0.01)


def test_peak_current_after_en_without_a_bump_is_the_settled_one(tmp_path):
    figures, _ = run_case("startup_case.sp", tmp_path)
    assert figures["iq_peak_ma"] == pytest.approx(8.4, abs=0.01)


def test_peak_current_after_en_includes_an_overshoot(tmp_path):
    # At 10.5 us the output current has risen to 8.4 mA x (1 - exp(-2.5)).
    figures, _ = run_case("startup_case.sp", tmp_path, {"bump": "30m"})
    assert figures["iq_peak_ma"] == pytest.approx(30 + 8.4 * (1 - math.exp(-2.5)), abs=0.05)


@pytest.mark.parametrize("t_bump", ["5u", "13.5u"])
def test_peak_current_outside_en_to_the_first_move_is_left_out(tmp_path, t_bump):
    figures, _ = run_case("startup_case.sp", tmp_path, {"bump": "30m", "t_bump": t_bump})
    assert figures["iq_peak_ma"] == pytest.approx(8.4, abs=0.01)


def test_startup_from_a_bias_that_was_not_off_is_refused(tmp_path):
    figures, output = run_case("startup_case.sp", tmp_path, {"i_start": "0.3m"})
    assert "startup_ns" not in figures
    assert figures["irep_off_pct"] == pytest.approx(30.0, abs=0.1)
    assert "replica not off" in output


def test_startup_with_vcc_still_rising_at_en_is_refused(tmp_path):
    figures, output = run_case("startup_case.sp", tmp_path, {"t_vup": "10.5u"})
    assert "startup_ns" not in figures
    assert "vcc was not in range" in output


def test_search_that_never_moves_the_code_gives_no_startup(tmp_path):
    figures, output = run_case("startup_case.sp", tmp_path, {"t_move": 1})
    assert "startup_ns" not in figures
    assert "iq_err_untrimmed_pct" not in figures
    assert "no settled window" in output


# ---- start-up of the self-biased blocks ----


def test_startup_of_each_block_from_known_exponentials(tmp_path):
    figures, _ = run_case("startup_case.sp", tmp_path)
    assert figures["startup_ref_ns"] == pytest.approx(300 * math.log(100), abs=3)
    assert figures["startup_casc_ns"] == pytest.approx(100 * math.log(0.6 / 1.8 * 100), abs=3)
    assert figures["startup_ota_ns"] == pytest.approx(150 * math.log(100), abs=3)


@pytest.mark.parametrize("tau_ref, tau_ota", [("100n", "400n"), ("400n", "100n")])
def test_block_startups_are_not_mixed_up(tmp_path, tau_ref, tau_ota):
    # The reset code is held for 15 of the longer time constants.
    figures, _ = run_case("startup_case.sp", tmp_path, {
        "tau_ref": tau_ref, "tau_ota": tau_ota, "t_move": "16u", "t_end": "17u"})
    assert figures["startup_ref_ns"] == pytest.approx(float(tau_ref[:-1]) * math.log(100), abs=3)
    assert figures["startup_ota_ns"] == pytest.approx(float(tau_ota[:-1]) * math.log(100), abs=3)


def test_block_that_was_not_off_at_en_gives_no_startup(tmp_path):
    figures, output = run_case("startup_case.sp", tmp_path, {"ota_start": 1.005})
    assert "startup_ota_ns" not in figures
    assert "startup_ref_ns" in figures and "startup_casc_ns" in figures
    assert "ota not off" in output


def test_block_still_moving_in_the_window_gives_no_startup(tmp_path):
    figures, output = run_case("startup_case.sp", tmp_path, {"tau_casc": "2u"})
    assert "startup_casc_ns" not in figures
    assert "casc did not settle" in output


def test_block_startup_with_vcc_still_rising_is_refused(tmp_path):
    figures, output = run_case("startup_case.sp", tmp_path, {"t_vup": "10.5u"})
    assert not any(name.startswith("startup_") for name in figures)


def test_missing_block_output_gives_no_startup(tmp_path):
    figures, output = run_case("startup_case.sp", tmp_path, replace={"let sb_ota  = v(ota_n)\n": ""})
    assert "startup_ota_ns" not in figures
    assert "no output of ota" in output
    assert figures["startup_casc_ns"] == pytest.approx(100 * math.log(0.6 / 1.8 * 100), abs=3)
