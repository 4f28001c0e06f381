#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# signoff runs this from the project root with the venv python, which has the sizing reader's laygo2
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pumpgen.measure import stress  # noqa: E402
from pumpgen.measure import pump as pump_figures  # noqa: E402
from pumpgen.measure.power import PowerError  # noqa: E402

WAVES = "startup_waves.txt"
DECK = Path(__file__).resolve().parent / "startup.sp"


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        sys.exit(f"startup_figures: {', '.join(missing)} not set")
    try:
        vdd = pump_figures.spice_number(os.environ["SIGNOFF_VDD"])
        waves = stress.read_named(Path(os.environ["SIGNOFF_DIR"]) / WAVES)
        start = pump_figures.start_state(waves, pump_figures.deck_start(DECK, {"vdd": vdd}))
        missing = [vector for vector in ("v(en)", "v(vout)") if vector not in waves]
        if missing:
            raise PowerError(f"no waveform {', '.join(missing)}")
        figures = pump_figures.startup({"time": waves["time"], "en": waves["v(en)"], "vout": waves["v(vout)"]}, vdd)
    except PowerError as error:
        sys.exit(f"startup_figures: {error}")
    for vector, (first, level) in start.items():
        print(f"start {vector} {first:.6g} V, .ic {level:.6g} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
