#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# signoff runs this from the project root with the venv python, which has the sizing reader's laygo2
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pumpgen.netlist import sizing  # noqa: E402
from pumpgen.netlist import benches as decks  # noqa: E402
from pumpgen.measure import stress  # noqa: E402
from pumpgen.measure import pump as pump_figures  # noqa: E402
from pumpgen.measure.power import PowerError  # noqa: E402

WAVES = "load_waves.txt"


def main():
    if len(sys.argv) > 3:
        sys.exit("usage: load_figures.py [BLOCK_SIZING [DECK]]")
    block = sys.argv[1] if len(sys.argv) > 1 else decks.BLOCK
    deck = sys.argv[2] if len(sys.argv) > 2 else "benches/load.sp"
    names = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_ILOAD", "SIGNOFF_CLOAD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"load_figures: {', '.join(missing)} not set")
    try:
        vdd, iload, cload = (pump_figures.spice_number(os.environ[name]) for name in names[1:])
        waves = stress.read_named(Path(os.environ["SIGNOFF_DIR"]) / WAVES)
        start = pump_figures.start_state(waves, pump_figures.deck_start(deck, {"vdd": vdd, "iload": iload,
                                                                                "cload": cload}))
        figures = pump_figures.load_figures(waves, vdd, iload, decks.switches(block))
    except (PowerError, sizing.SizingError) as error:
        sys.exit(f"load_figures: {error}")
    for vector, (first, level) in start.items():
        print(f"start {vector} {first:.6g} V, .ic {level:.6g} V")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
