"""Standby battery current at the lowest clock, over three whole periods after one discarded period.

Each window is its own ngspice process from t = 0: a second transient in one process reloads
the controller's co-simulator without its ports, and that window would run without the controller.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

FIRST_WINDOW_S = 20e-3
MOST_WINDOWS = 3
EDGES_NEEDED = 5
MARGIN = 1.5
MOST_SPREAD = 1.2

# code 0 of the clock bench (ring with its converter loads), f_lowest_khz at tt
LOWEST_HZ = {"tt": {3.1: 32.817, 4.1: 189.52}}


def lowest_period(corner, vdd):
    """Period of code 0 from the clock bench, interpolated in log frequency over the battery."""
    if corner not in LOWEST_HZ:
        raise spicerun.SimulationError(f"no lowest clock of the clock bench is recorded for {corner}")
    table = sorted(LOWEST_HZ[corner].items())
    if vdd <= table[0][0]:
        return 1 / table[0][1]
    for (v_low, f_low), (v_high, f_high) in zip(table, table[1:]):
        if vdd <= v_high:
            share = (vdd - v_low) / (v_high - v_low)
            return 1 / math.exp(math.log(f_low) + share * (math.log(f_high) - math.log(f_low)))
    return 1 / table[-1][1]


def edge_times(values):
    """The rising CK edges that a window listed, in order; raise if the list is incomplete."""
    count = int(values["rising_edges"])
    missing = [k for k in range(1, min(count, EDGES_NEEDED) + 1) if f"edge_{k}" not in values]
    if missing:
        raise spicerun.MissingFigure(f"{count} rising edges counted but edge {missing[0]} not measured")
    edges = [values[f"edge_{k}"] for k in range(1, count + 1) if f"edge_{k}" in values]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise spicerun.MissingFigure(f"rising edges out of order: {edges}")
    return edges


def next_window(window, edges, fallback_period):
    """A window that should hold the fifth rising edge, from the edges that the last window saw.

    The gap after the last edge bounds the period from below, so a start-up glitch of two close
    edges cannot shrink the next window.
    """
    if len(edges) >= 2:
        period = max((edges[-1] - edges[0]) / (len(edges) - 1), window - edges[-1])
        fifth = edges[-1] + (EDGES_NEEDED - len(edges)) * period
    elif len(edges) == 1:
        period = max(fallback_period, window - edges[0])
        fifth = edges[0] + (EDGES_NEEDED - 1) * period
    else:
        fifth = window + EDGES_NEEDED * fallback_period
    return MARGIN * max(fifth, window)


def whole_periods(edges):
    """The three periods after the discarded start-up period."""
    return [later - earlier for earlier, later in zip(edges[1:EDGES_NEEDED - 1], edges[2:EDGES_NEEDED])]


def steady(periods):
    return max(periods) <= MOST_SPREAD * min(periods)


def simulate(window, folder, attempt):
    text = spicerun.signoff_deck(Path(__file__).parent / "iq_run.sp", {"tstop": f"{window:.6g}"})
    return spicerun.run(text, folder, f"iq_window{attempt}", ["rising_edges"])


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    window = FIRST_WINDOW_S
    for attempt in range(MOST_WINDOWS):
        values = simulate(window, folder, attempt)
        edges = edge_times(values)
        shown = ", ".join(f"{1e3 * edge:.4g}" for edge in edges[:10])
        print(f"window {1e3 * window:.4g} ms: {len(edges)} rising CK edges (ms: {shown})")
        if len(edges) >= EDGES_NEEDED:
            break
        if attempt + 1 < MOST_WINDOWS:
            fallback = lowest_period(corner, vdd) if len(edges) < 2 else None
            window = next_window(window, edges, fallback)
    else:
        print(f"fewer than {EDGES_NEEDED} rising CK edges in {MOST_WINDOWS} windows, the longest "
              f"{1e3 * window:.4g} ms, so no standby figure")
        return 0

    # a clock that stalls and bursts leaves the ladder unsettled, and its average is no standby figure
    periods = whole_periods(edges)
    listed = ", ".join(f"{1e3 * period:.4g}" for period in periods)
    if not steady(periods):
        print(f"the three periods after the discarded one ({listed} ms) differ by more than "
              f"{100 * (MOST_SPREAD - 1):.0f}%, so the clock is not steady and there is no standby figure")
        return 0
    if "ibat_na" not in values:
        raise spicerun.MissingFigure(f"window {attempt}: {len(edges)} edges but no battery current")
    print(f"periods_ms: {listed}")
    print(f"window_ms = {1e3 * window:.6g}")
    print(f"f_lowest_hz = {3 / (edges[EDGES_NEEDED - 1] - edges[1]):.6g}")
    print(f"ibat_na = {values['ibat_na']:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spicerun.SimulationError as error:
        sys.exit(f"iq failed: {error}")
