"""The start-up bench's settling error against known answers."""

import re
from pathlib import Path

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


def test_only_the_including_deck_sets_settled():
    # ngspice takes the last .param of a name, so a default in the shared body would override the deck's
    benches = Path(ramp.__file__).resolve().parent
    assert not re.search(r"(?im)^\s*\.param\s+settled\b", (benches / "ramp_body.sp").read_text())
    for stage, value in (("settled", "1"), ("start", "0")):
        text = (benches / f"ramp_{stage}.sp").read_text()
        assert re.findall(r"(?im)^\s*\.param\s+settled\s*=\s*(\S+)", text) == [value]
