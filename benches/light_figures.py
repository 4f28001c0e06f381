#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pumpgen.layout import technology as tech  # noqa: E402
from pumpgen.netlist import sizing  # noqa: E402
from pumpgen.measure import stress  # noqa: E402
from pumpgen.measure import pump as pump_figures  # noqa: E402
from pumpgen.measure.power import PowerError  # noqa: E402

FAILURES = (PowerError, sizing.SizingError, tech.TechError, tech.RuleError)

WAVES = "light_waves.txt"
TABLE = "stress_devices.txt"
DECK = Path(__file__).resolve().parent / "light.sp"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: light_figures.py BLOCK_SIZING")
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        sys.exit(f"light_figures: {', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        vdd = pump_figures.spice_number(os.environ["SIGNOFF_VDD"])
        devices = stress.pump_devices(sys.argv[1])
        waves = stress.read_named(folder / WAVES)
        start = pump_figures.start_state(waves, pump_figures.deck_start(DECK, {"vdd": vdd}))
        found, worst = stress.stress(devices, waves)
        if "v(vout)" not in waves:
            raise stress.StressError("no waveform v(vout)")
    except FAILURES as error:
        sys.exit(f"light_figures: {error}")

    # Every device read goes in the run's folder, so a device left out shows there
    lines = [f"{name} {value:.6g}" for name, value in sorted(found.items())]
    (folder / TABLE).write_text("\n".join(lines) + "\n")
    for vector, (first, level) in start.items():
        print(f"start {vector} {first:.6g} V, .ic {level:.6g} V")
    print(f"stress_worst {worst}")
    print(f"vstress_v = {found[worst]:.6g}")
    print(f"vout_peak_v = {waves['v(vout)'].max():.6g}")


if __name__ == "__main__":
    main()
