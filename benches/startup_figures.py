#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# signoff runs this with the system python3, outside the venv
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pumpgen import pump_figures  # noqa: E402
from pumpgen.power import PowerError  # noqa: E402

WAVES = "startup_waves.txt"


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        sys.exit(f"startup_figures: {', '.join(missing)} not set")
    try:
        vdd = pump_figures.spice_number(os.environ["SIGNOFF_VDD"])
        waves = pump_figures.read(Path(os.environ["SIGNOFF_DIR"]) / WAVES, ("en", "vout"))
        figures = pump_figures.startup(waves, vdd)
    except PowerError as error:
        sys.exit(f"startup_figures: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
