# ======================================================================
# test_check_faults.py : clock and power checks on broken copies
# ======================================================================

import pytest

from patched import failing_tests

COPIED = ("measure", "bench", "spice")

CLOCK = "test_clockcheck.py"
POWER = "test_loopcheck.py"

# Tests each file's selection runs in the copy
SELECTED = {
    CLOCK: ["test_known_duty_and_edges", "test_edges_are_interpolated_between_samples",
            "test_rise_and_fall_swapped", "test_alternating_duty_reads_both_ends",
            "test_only_the_last_reference_cycles_are_read", "test_run_shorter_than_the_window_fails"],
    POWER: ["test_early_reference_with_opposing_charge", "test_power_of_each_block",
            "test_power_is_read_from_the_first_reference_edge", "test_blocks_that_miss_the_whole_fail",
            "test_supplies_with_a_vector_missing_fail", "test_each_supply_source_feeds_its_own_pin"],
}

# Fault, the test file it breaks, and the tests that must fail on it
FAULTS = [
    ("clock_edges_swapped", CLOCK, {"test_known_duty_and_edges", "test_edges_are_interpolated_between_samples",
                                    "test_rise_and_fall_swapped"}),
    ("clock_duty_from_low", CLOCK, {"test_known_duty_and_edges", "test_rise_and_fall_swapped",
                                    "test_alternating_duty_reads_both_ends"}),
    ("clock_from_run_start", CLOCK, {"test_known_duty_and_edges", "test_only_the_last_reference_cycles_are_read",
                                     "test_run_shorter_than_the_window_fails"}),
    ("clock_edges_on_samples", CLOCK, {"test_edges_are_interpolated_between_samples"}),
    ("power_ring_buffer_swapped", POWER, {"test_power_of_each_block",
                                          "test_power_is_read_from_the_first_reference_edge",
                                          "test_each_supply_source_feeds_its_own_pin"}),
    ("power_blocks_unchecked", POWER, {"test_blocks_that_miss_the_whole_fail"}),
    ("power_blocks_from_run_start", POWER, {"test_power_is_read_from_the_first_reference_edge"}),
    ("power_sources_swapped", POWER, {"test_each_supply_source_feeds_its_own_pin"}),
]


def failed_tests(tmp_path, test_file, fault=None):
    """Names of the selected tests of test_file that fail in a copy of
    the tree, with tests/faults/FAULT.patch applied if given."""
    return failing_tests(tmp_path, test_file, SELECTED[test_file], COPIED, fault)


@pytest.mark.parametrize("test_file", [CLOCK, POWER])
def test_selection_passes_on_a_clean_copy(tmp_path, test_file):
    assert failed_tests(tmp_path, test_file) == set()


@pytest.mark.parametrize("fault, test_file, expected", FAULTS, ids=[fault for fault, _, _ in FAULTS])
def test_check_fails_on_its_fault(tmp_path, fault, test_file, expected):
    failed = failed_tests(tmp_path, test_file, fault)
    assert expected <= failed, f"{fault}: {sorted(expected - failed)} passed on the broken copy"
