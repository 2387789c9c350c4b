# ======================================================================
# test_div_faults.py : divider and headroom checks on patched copies
# ======================================================================

import numpy as np
import pytest

from patched import failing_tests, patched_module


def failures(tmp_path, fault, test_file, names):
    return failing_tests(tmp_path, test_file, names, ("measure", "doc/tools"), fault)


# ----------------------------------------------------------------------
# divcheck
# ----------------------------------------------------------------------

SPANNING = ["test_new_modulus_in_the_spanning_period_fails_going_up",
            "test_new_modulus_in_the_spanning_period_fails_going_down",
            "test_main_flags_new_modulus_a_period_early",
            "test_step_down_counted_in_order_passes",
            "test_every_modulus_counted"]


def test_new_modulus_allowed_in_the_spanning_period_is_caught(tmp_path):
    assert failures(tmp_path, "spanning_new_modulus", "test_divcheck.py", SPANNING) == set(SPANNING[:3])


def test_patched_check_passes_a_code_taken_early(tmp_path):
    # 20 to 16 six cycles into the first period, which already counts 16
    patched = patched_module(tmp_path, "measure", "divcheck", "spanning_new_modulus")
    edges = np.array([16, 32, 48]) / 7.7e9
    periods, verdicts = patched.judge(np.array([16, 16]), edges, [(20, 0.0), (16, 22 / 7.7e9)])
    assert all(period["ok"] for period in periods)
    assert verdicts == {20: True, 16: True}


HELD = ["test_held_starts_known_answer",
        "test_main_with_a_short_hold_fails",
        "test_main_counts_every_modulus",
        "test_main_without_a_held_modulus_fails"]


def test_hold_counted_after_any_count_is_caught(tmp_path):
    assert failures(tmp_path, "held_after_any_count", "test_divcheck.py", HELD) == set(HELD[:3])


# ----------------------------------------------------------------------
# Headroom check of the range bench
# ----------------------------------------------------------------------
# The two patches of doc/notes/divider-headroom-swallow.md, section 6,
# against the headroom tests of tests/test_loopcheck.py.

HEADROOM = ["test_both_moduli_counted_exactly",
            "test_a_lost_swallow_fails_27_alone",
            "test_a_count_one_off_fails_either_modulus",
            "test_the_moduli_in_the_wrong_order_fail",
            "test_the_period_spanning_the_change_counts_the_old_modulus",
            "test_fewer_than_five_periods_of_a_modulus_fail",
            "test_a_stopped_divider_reads_zero",
            "test_a_missing_or_garbled_wave_fails"]


@pytest.mark.parametrize("fault, failing", [
    ("headroom_end_modulus", set(HEADROOM[:6])),
    ("headroom_first_modulus", {"test_a_lost_swallow_fails_27_alone",
                                "test_a_count_one_off_fails_either_modulus",
                                "test_fewer_than_five_periods_of_a_modulus_fail"}),
])
def test_headroom_faults_are_caught(tmp_path, fault, failing):
    assert failures(tmp_path, fault, "test_loopcheck.py", HEADROOM) == failing


# ----------------------------------------------------------------------
# Margin table
# ----------------------------------------------------------------------

MARGINS = ["test_switch_margin_at_both_wire_scales",
           "test_switch_margin_below_its_aim_is_missed",
           "test_document_carries_the_switch_margin",
           "test_missing_run_is_refused",
           "test_known_margins_and_change"]


def test_switch_margin_from_one_wire_scale_is_caught(tmp_path):
    assert failures(tmp_path, "switch_margin_one_scale", "test_margins.py", MARGINS) == set(MARGINS[:4])
