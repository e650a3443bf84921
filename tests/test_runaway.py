"""The runaway bench's reading of a run, clocked or stopped."""

import pytest

import runaway

CLOCKED = {"vx1_end_v": 0.50, "vx1_mean_v": 0.51, "vx1_early_v": 0.512, "vx1_late_v": 0.5115,
           "f_khz": 450.0, "periods": 12}
STOPPED = {"vx1_end_v": 0.31}


def test_a_stopped_clock_counts_as_collapsed_at_its_end_voltage():
    assert not runaway.clocked(STOPPED)
    assert runaway.collapsed(STOPPED)
    assert not runaway.settled(STOPPED)
    assert runaway.final_vx1(STOPPED) == pytest.approx(0.31)


def test_a_clocked_run_uses_its_late_half():
    assert runaway.clocked(CLOCKED)
    assert runaway.settled(CLOCKED)
    assert not runaway.collapsed(CLOCKED)
    assert runaway.final_vx1(CLOCKED) == pytest.approx(0.5115)


@pytest.mark.parametrize("early, late, steady", [(0.512, 0.5115, True), (0.512, 0.508, False), (0.508, 0.512, False)])
def test_settled_in_both_directions(early, late, steady):
    values = dict(CLOCKED, vx1_early_v=early, vx1_late_v=late)
    assert runaway.settled(values) is steady


def test_a_low_late_mean_is_collapsed():
    assert runaway.collapsed(dict(CLOCKED, vx1_early_v=0.26, vx1_late_v=0.2))
