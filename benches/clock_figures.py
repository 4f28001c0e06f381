#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

# signoff runs this with the system python3, outside the venv
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pumpgen.measure import clock as clock_figures  # noqa: E402
from pumpgen.measure.power import PowerError  # noqa: E402

WAVES = "clock_waves.txt"
SUPPLY = "clock_supply.txt"
LOG = "run.log"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder:
        sys.exit("clock_figures: SIGNOFF_DIR is not set, so the run's folder is unknown")
    if not supply:
        sys.exit("clock_figures: SIGNOFF_VDD is not set, so the thresholds are unknown")
    try:
        vdd = float(supply)
    except ValueError:
        sys.exit(f"clock_figures: SIGNOFF_VDD is {supply!r}, not a number of volts")
    if not math.isfinite(vdd) or vdd <= 0:
        sys.exit(f"clock_figures: SIGNOFF_VDD is {supply!r}, not a positive number of volts")

    # Every figure is measured before any is printed, so a failure leaves no partial set
    try:
        folder = Path(folder)
        figures = clock_figures.measure(clock_figures.read(folder / WAVES), vdd,
                                        supply=clock_figures.read_supply(folder / SUPPLY),
                                        plate_load=clock_figures.plate_load(folder / LOG))
    except PowerError as error:
        sys.exit(f"clock_figures: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
