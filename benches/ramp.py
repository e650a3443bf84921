"""Start-up from a 0 to 4.0 V battery ramp, judged against a settled run of the same circuit.

Each run is its own ngspice process: a second transient or a reset in one process reloads
the controller's co-simulator without its ports, and the rest of that run has no controller.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

BENCHES = Path(__file__).resolve().parent
LATEST_LOAD_EN_US = 100
START_MOST_V = 0.05


def settle_error_pct(vx1_settled, vx1_at_250us, load_en_us):
    """V_X1's error at 250 us against the settled run; None unless LOAD_EN rose in time."""
    if load_en_us is None or load_en_us >= LATEST_LOAD_EN_US:
        return None
    if vx1_settled <= 0:
        raise spicerun.SimulationError(f"settled V_X1 of {vx1_settled} V gives no reference")
    return 100 * abs(vx1_at_250us - vx1_settled) / vx1_settled


def simulate(stage, extra, folder, expected):
    text = spicerun.signoff_deck(BENCHES / f"ramp_{stage}.sp", {}, extra)
    return spicerun.run(text, folder, f"ramp_{stage}", expected)


def main(tolerances):
    folder = Path(os.environ["SIGNOFF_DIR"])
    extra = [BENCHES / "solver.sp"] if tolerances == "ci" else []

    reference = simulate("settled", extra, folder, ["vx1_settled_v"])
    print(f"vx1_settled_v = {reference['vx1_settled_v']:.6g}")

    start = simulate("start", extra, folder, ["vx1_at_250us_v", "vbat_start_v"])
    if start["vbat_start_v"] > START_MOST_V:
        raise spicerun.SimulationError(f"the start-up run began at VBAT = {start['vbat_start_v']:.3g} V, not from zero")
    load_en_us = start.get("load_en_us")
    if load_en_us is None:
        print("LOAD_EN never rose")
    else:
        print(f"load_en_us = {load_en_us:.6g}")
    if "clock_start_us" in start:
        print(f"clock_start_us = {start['clock_start_us']:.6g}")
    else:
        print("slice 4 of column a never switched, so no start-up time")
    print(f"vx1_at_250us_v = {start['vx1_at_250us_v']:.6g}")
    if "vx1_at_240us_v" in start:
        print(f"V_X1 moved {1e3 * (start['vx1_at_250us_v'] - start['vx1_at_240us_v']):.3g} mV from 240 to 250 us")
    levels = ("mode1_end_v", "mode0_end_v", "bod_low_end_v", "xgood_end_v")
    if all(key in start for key in levels):
        print("at 252 us: MODE1 {:.3g} V, MODE0 {:.3g} V, BOD_LOW {:.3g} V, XGOOD {:.3g} V".format(
            *(start[key] for key in levels)))

    error = settle_error_pct(reference["vx1_settled_v"], start["vx1_at_250us_v"], load_en_us)
    if error is None:
        print(f"LOAD_EN did not rise within {LATEST_LOAD_EN_US} us of the end of the ramp, so no settling figure")
    else:
        print(f"settle_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) > 2 or (len(sys.argv) == 2 and sys.argv[1] != "default"):
        sys.exit("usage: ramp.py [default]")
    try:
        sys.exit(main("default" if len(sys.argv) == 2 else "ci"))
    except spicerun.SimulationError as error:
        sys.exit(f"ramp failed: {error}")
