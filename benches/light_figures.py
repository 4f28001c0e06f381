#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pumpgen import sizing, stress, tech  # noqa: E402
from pumpgen.power import PowerError  # noqa: E402

FAILURES = (PowerError, sizing.SizingError, tech.TechError, tech.RuleError)

WAVES = "light_waves.txt"
TABLE = "stress_devices.txt"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: light_figures.py BLOCK_SIZING")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("light_figures: SIGNOFF_DIR is not set")
    try:
        devices = stress.pump_devices(sys.argv[1])
        waves = stress.read_named(Path(folder) / WAVES)
        found, worst = stress.stress(devices, waves)
        if "v(vout)" not in waves:
            raise stress.StressError("no waveform v(vout)")
    except FAILURES as error:
        sys.exit(f"light_figures: {error}")

    # Every device read goes in the run's folder, so a device left out shows there
    lines = [f"{name} {value:.6g}" for name, value in sorted(found.items())]
    (Path(folder) / TABLE).write_text("\n".join(lines) + "\n")
    print(f"vstress_v = {found[worst]:.6g}")
    print(f"vout_peak_v = {waves['v(vout)'].max():.6g}")


if __name__ == "__main__":
    main()
