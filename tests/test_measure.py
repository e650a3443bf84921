"""The benches' own measurements against signals whose answers are known."""

import subprocess
from pathlib import Path

import pytest

import spicerun

CASES = Path(__file__).resolve().parent / "cases"


def simulate(name):
    done = subprocess.run(["ngspice", "-b", name], cwd=CASES, capture_output=True, text=True, check=True)
    return spicerun.figures(done.stdout)


def test_step_down_known_answer():
    values = simulate("step_down_known.sp")
    assert values["efficiency_pct"] == pytest.approx(60.0, rel=1e-3)
    assert values["vx1_ratio_pct"] == pytest.approx(90.0, rel=1e-3)
    assert values["ibat_ua"] == pytest.approx(2.5, rel=1e-3)
    assert values["f_khz"] == pytest.approx(1000.0, rel=1e-3)
    assert values["periods"] >= 8
    assert values["drop_loss_uw"] == pytest.approx(10 * 4.0 / 6 - 6.0, rel=1e-3)
    assert values["overhead_loss_uw"] == pytest.approx(10.0 - 10 * 4.0 / 6, rel=1e-3)


def test_step_down_spans_are_each_pair_of_rungs():
    values = simulate("step_down_known.sp")
    spans = [values[f"span{k}_v"] for k in range(2, 7)]
    assert spans == pytest.approx([1.2, 1.3, 1.5, 1.5, 1.3], abs=1e-6)


def test_step_down_without_clock_gives_no_figure():
    values = simulate("step_down_no_clock.sp")
    assert "efficiency_pct" not in values
    assert "vx1_mean_v" not in values
    assert "vx1_late_v" not in values


def test_step_down_end_voltage_with_and_without_clock():
    assert simulate("step_down_no_clock.sp")["vx1_end_v"] == pytest.approx(0.6, abs=1e-6)
    assert simulate("step_down_falling.sp")["vx1_end_v"] == pytest.approx(0.5, abs=1e-6)
    assert simulate("step_down_rising.sp")["vx1_end_v"] == pytest.approx(0.6, abs=1e-6)


def test_step_down_halves_hold_whole_periods():
    values = simulate("step_down_falling.sp")
    # edges near every whole us: 20 to 29 us is nine periods, split after four of them at 24 us,
    # so the halves' means are V_X1 at 22 us and at 26.5 us
    def vx1(t_us):
        return 0.6 - 0.1 * t_us / 30
    assert values["vx1_early_v"] == pytest.approx(vx1(22.0), abs=2e-4)
    assert values["vx1_late_v"] == pytest.approx(vx1(26.5), abs=2e-4)


@pytest.mark.parametrize("case, sign", [("step_down_falling.sp", 1), ("step_down_rising.sp", -1)])
def test_step_down_drift_follows_the_slope(case, sign):
    values = simulate(case)
    # 0.1 V over 30 us, halves of a window of about 8 us lie about 4 us apart
    drift = values["vx1_early_v"] - values["vx1_late_v"]
    assert sign * drift == pytest.approx(0.1 / 30e-6 * 4e-6, rel=0.25)
