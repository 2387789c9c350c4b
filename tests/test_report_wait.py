# ======================================================================
# test_report_wait.py : the replay's wait for a window's count
# ======================================================================

import pytest

from model import calibration


@pytest.mark.parametrize("frequency, cycles", [(250e6, 16), (56e6, 16), (55e6, 17), (40e6, 22), (1.13e9 / 28, 22),
                                               (12.5e6, 63), (12e6, 64), (1e6, 64)])
def test_wait_follows_the_echo_of_a_slow_clock(frequency, cycles):
    assert calibration.report_wait(frequency) == cycles
