"""Largest voltage across any 1.8 V device in a short window of the main run."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import device_voltage  # noqa: E402
import spicerun  # noqa: E402

WINDOW = 3e-6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = spicerun.signoff_deck(Path(__file__).parent / "overstress_run.sp", {"tstop_run": WINDOW})
    spicerun.run(text, folder, "overstress", [])
    listing, raw = folder / "expanded.txt", folder / "overstress.raw"
    for path in (listing, raw):
        if not path.exists():
            raise spicerun.SimulationError(f"the run wrote no {path.name}")
    device_voltage.report(listing, raw)
    raw.unlink()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationError, device_voltage.InputError) as error:
        sys.exit(f"overstress failed: {error}")
