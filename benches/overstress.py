"""Largest voltage across any 1.8 V device in a run that saves every node.

The bench in CI reads a short window of the main run; the ramp and the forced
states are read by make targets outside CI, since their raw files run to
gigabytes.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import device_voltage  # noqa: E402
import spicerun  # noqa: E402

RUNS = {
    "main": ("overstress_run.sp", 3e-6),
    "ramp": ("overstress_ramp.sp", 80e-6),
    "forced": ("overstress_forced.sp", 6e-6),
}


def main(kind):
    deck, window = RUNS[kind]
    folder = Path(os.environ["SIGNOFF_DIR"])
    settings = {"tstop_run": window}
    if kind == "forced":
        settings["pattern"] = int(float(os.environ["SIGNOFF_PATTERN"]))
    text = spicerun.signoff_deck(Path(__file__).parent / deck, settings)
    spicerun.run(text, folder, f"overstress_{kind}", [])
    listing, raw = folder / "expanded.txt", folder / "overstress.raw"
    for path in (listing, raw):
        if not path.exists():
            raise spicerun.SimulationError(f"the run wrote no {path.name}")
    device_voltage.report(listing, raw)
    raw.unlink()
    return 0


if __name__ == "__main__":
    kind = sys.argv[1] if len(sys.argv) > 1 else "main"
    if kind not in RUNS:
        sys.exit(f"usage: overstress.py [{'|'.join(RUNS)}]")
    try:
        sys.exit(main(kind))
    except (spicerun.SimulationError, device_voltage.InputError, KeyError) as error:
        sys.exit(f"overstress failed: {error!r}")
