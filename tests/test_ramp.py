"""The start-up bench's settling error against known answers."""

import pytest

import ramp
import spicerun


def test_settle_error_in_both_directions():
    assert ramp.settle_error_pct(0.6, 0.54, 30) == pytest.approx(10.0)
    assert ramp.settle_error_pct(0.6, 0.66, 30) == pytest.approx(10.0)
    assert ramp.settle_error_pct(0.6, 0.3, 30) == pytest.approx(50.0)


def test_settle_error_needs_load_en_in_time_and_a_reference():
    assert ramp.settle_error_pct(0.6, 0.6, None) is None
    assert ramp.settle_error_pct(0.6, 0.6, 100) is None
    with pytest.raises(spicerun.SimulationError):
        ramp.settle_error_pct(0.0, 0.6, 30)
