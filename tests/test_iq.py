"""The standby bench's window sizing and period checks against known answers."""

import pytest

import iq
import spicerun


def test_next_window_from_measured_period():
    # edges at 2, 6 and 10 ms in a 12 ms window: 4 ms period, fifth edge at 18 ms
    assert iq.next_window(12e-3, [2e-3, 6e-3, 10e-3], None) == pytest.approx(1.5 * 18e-3)


def test_next_window_is_not_shrunk_by_a_start_up_glitch():
    # two edges 35 us apart, then nothing for 18 ms: the quiet gap bounds the period
    window = iq.next_window(20e-3, [1.81e-3, 1.845e-3], None)
    assert window == pytest.approx(1.5 * (1.845e-3 + 3 * (20e-3 - 1.845e-3)))


def test_next_window_from_the_clock_bench_with_one_edge_or_none():
    assert iq.next_window(20e-3, [5e-3], 30e-3) == pytest.approx(1.5 * (5e-3 + 4 * 30e-3))
    assert iq.next_window(20e-3, [], 30e-3) == pytest.approx(1.5 * (20e-3 + 5 * 30e-3))


def test_lowest_period_interpolates_in_log_frequency():
    assert iq.lowest_period("tt", 3.1) == pytest.approx(1 / 32.817)
    assert iq.lowest_period("tt", 4.1) == pytest.approx(1 / 189.52)
    middle = iq.lowest_period("tt", 3.6)
    assert middle == pytest.approx(1 / (32.817 * 189.52) ** 0.5)
    with pytest.raises(spicerun.SimulationError):
        iq.lowest_period("ff_hot", 4.1)


def test_whole_periods_skip_the_start_up_period():
    edges = [1e-3, 4e-3, 6e-3, 9e-3, 13e-3, 14e-3]
    assert iq.whole_periods(edges) == pytest.approx([2e-3, 3e-3, 4e-3])


def test_edge_times_fail_on_a_missing_or_garbled_list():
    assert iq.edge_times({"rising_edges": 2, "edge_1": 1e-3, "edge_2": 2e-3}) == [1e-3, 2e-3]
    with pytest.raises(spicerun.MissingFigure):
        iq.edge_times({"rising_edges": 2, "edge_1": 1e-3})
    with pytest.raises(spicerun.MissingFigure):
        iq.edge_times({"rising_edges": 2, "edge_1": 2e-3, "edge_2": 1e-3})


@pytest.mark.parametrize("periods, expected", [
    ([5.0e-3, 5.1e-3, 4.9e-3], True),
    ([4.9e-3, 5.1e-3, 5.0e-3], True),
    ([4.988e-3, 0.047e-3, 4.817e-3], False),
    ([44.51e-3, 1.463e-3, 1.371e-3], False),
    ([1.371e-3, 1.463e-3, 44.51e-3], False),
])
def test_steady_needs_three_periods_within_20_percent(periods, expected):
    assert iq.steady(periods) is expected
