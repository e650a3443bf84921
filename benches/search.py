"""Clock-code search for the efficiency and harvest benches.

Runs the whole circuit at no more than four ring codes at the corner that
signoff set, and prints the best figure with the code that gave it.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

MOST_CODES = 4

# starting code per corner, the code nearest 450 khz in the ring's clock sweep at that corner;
# the fast codes climb by 1.3 to 1.9 times a step
BENCHES = {
    "eff": {
        "deck": "eff_run.sp",
        "figure": "efficiency_pct",
        "start": {"tt": 10, "ss_cold": 11, "ff_hot": 10},
        "expected": ["efficiency_pct", "vx1_mean_v", "ibat_ua", "f_khz", "periods"],
    },
    "harvest": {
        "deck": "harvest_run.sp",
        "figure": "ibat_charge_na",
        "start": {"tt": 10, "ss_cold": 11, "ff_hot": 10},
        "expected": ["ibat_charge_na", "vx1_mean_v", "f_khz", "periods"],
    },
}

TSTOP = 80e-6
LEAST_PERIODS = 8


WORST = float("-inf")


def next_code(results):
    """Walk uphill from the best code so far; None once both neighbours are known or worse.

    A code that gave no clock scores WORST, so the walk goes on past it.
    """
    best = max(results, key=lambda code: results[code])
    higher, lower = results.get(best + 1), results.get(best - 1)
    if best + 1 <= 15 and higher is None:
        return best + 1
    if best - 1 >= 0 and lower is None:
        return best - 1
    return None


def vx1_guess(vdd, kind):
    return vdd / 6 * (0.85 if kind == "eff" else 1.08)


def evaluate(kind, code, vdd, folder):
    settings = BENCHES[kind]
    parameters = {"sel": code, "v1_settled": vx1_guess(vdd, kind), "tstop": TSTOP}
    text = spicerun.signoff_deck(Path(__file__).parent / settings["deck"], parameters)
    values = spicerun.run(text, folder, f"code{code}", settings["expected"])
    if values["periods"] < LEAST_PERIODS:
        raise spicerun.MissingFigure(f"code {code}: only {values['periods']:g} whole periods after settling")
    return values


def main(kind):
    settings = BENCHES[kind]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    code = settings["start"].get(corner, 9)
    figures, results = {}, {}
    failed = []
    while code is not None and len(results) < MOST_CODES:
        try:
            figures[code] = evaluate(kind, code, vdd, folder)
        except spicerun.MissingFigure as error:
            failed.append(code)
            results[code] = WORST
            print(f"code {code}: no figure, scored as the worst ({error})")
        else:
            results[code] = figures[code][settings["figure"]]
            print(f"code {code}: {settings['figure']} {results[code]:.4g} at {figures[code]['f_khz']:.4g} kHz")
        code = next_code(results)
    print(f"codes tried {len(results)}, codes without a figure {len(failed)}"
          + (f" ({', '.join(map(str, failed))})" if failed else ""))
    if not figures:
        raise spicerun.SimulationError("no code gave a figure")
    best = max(figures, key=lambda one: results[one])
    chosen = figures[best]
    print(f"{settings['figure']} = {chosen[settings['figure']]:.6g}")
    print(f"best_code = {best}")
    print(f"f_best_khz = {chosen['f_khz']:.6g}")
    print(f"vx1_best_v = {chosen['vx1_mean_v']:.6g}")
    spans = [chosen[key] for key in chosen if key.startswith("span")]
    if spans:
        print(f"span_max_v = {max(spans):.6g}")
    for key in ("drop_loss_uw", "overhead_loss_uw"):
        if key in chosen:
            print(f"{key} = {chosen[key]:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: search.py {'|'.join(BENCHES)}")
    try:
        sys.exit(main(sys.argv[1]))
    except spicerun.SimulationError as error:
        sys.exit(f"search failed: {error}")
