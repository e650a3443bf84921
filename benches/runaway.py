"""Drop of the loaded ladder at 4.0 V and at 3.1 V, at the corner's active code.

A fixed code should keep its output resistance as the battery falls, so the
drop of V_X1 below VBAT/6 at 3.1 V should stay near the drop at 4.0 V.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import search  # noqa: E402
import spicerun  # noqa: E402

BATTERIES = {"4v0": 4.0, "3v1": 3.1}
TSTOP = 40e-6
MOST_RUNS = 3
SETTLED_V = 1e-3
COLLAPSED_V = 0.25
FIRST_DROP_V = 0.15
EXPECTED = ["vx1_mean_v", "vx1_early_v", "vx1_late_v", "f_khz", "periods"]


def next_guess(values):
    """Start the next run where the last one was heading: its late mean plus its drift again."""
    return values["vx1_late_v"] + (values["vx1_late_v"] - values["vx1_early_v"])


def clocked(values):
    return all(key in values for key in EXPECTED)


def settled(values):
    return clocked(values) and abs(values["vx1_late_v"] - values["vx1_early_v"]) < SETTLED_V


def collapsed(values):
    """A run whose clock stopped counts as collapsed, whatever V_X1 it ended at."""
    return not clocked(values) or values["vx1_late_v"] < COLLAPSED_V


def final_vx1(values):
    return values["vx1_late_v"] if clocked(values) else values["vx1_end_v"]


def settle(code, vbat, folder, name):
    """Run until V_X1 has settled or plainly collapsed, at most MOST_RUNS times."""
    guess = vbat / 6 - FIRST_DROP_V
    for attempt in range(MOST_RUNS):
        parameters = {"vdd": vbat, "sel": code, "v1_settled": guess, "tstop": TSTOP}
        text = spicerun.signoff_deck(Path(__file__).parent / "eff_run.sp", parameters)
        values = spicerun.run(text, folder, f"{name}_run{attempt}", ["vx1_end_v"])
        if clocked(values):
            print(f"{name} run {attempt}: start {guess:.4f} V, early {values['vx1_early_v']:.4f} V, "
                  f"late {values['vx1_late_v']:.4f} V at {values['f_khz']:.4g} kHz")
        else:
            print(f"{name} run {attempt}: start {guess:.4f} V, fewer than three CK edges in the last third, "
                  f"V_X1 {values['vx1_end_v']:.4f} V at the end")
        if settled(values) or collapsed(values):
            return values, settled(values)
        guess = next_guess(values)
    return values, False


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = search.BENCHES["eff"]["start"][corner]
    drops, moving = {}, []
    for name, vbat in BATTERIES.items():
        values, steady = settle(code, vbat, folder, name)
        drops[name] = vbat / 6 - final_vx1(values)
        state = "settled" if steady else ("collapsed" if collapsed(values) else "still moving")
        print(f"{name}: {state}")
        print(f"drop_{name}_mv = {1e3 * drops[name]:.6g}")
        if state == "still moving":
            moving.append(name)
    print(f"active_code = {code}")
    if moving:
        print(f"no drop_shift_mv: V_X1 neither settled nor collapsed in {MOST_RUNS} runs at {', '.join(moving)}")
        return 1
    print(f"drop_shift_mv = {1e3 * abs(drops['3v1'] - drops['4v0']):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicerun.SimulationError as error:
        sys.exit(f"runaway failed: {error}")
